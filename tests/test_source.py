"""Python sources of a cell."""

import pytest

from whichfirst import devices, source


class Refused(RuntimeError):
    pass


def run(tmp_path, text):
    path = tmp_path / "table.py"
    path.write_text(text)
    return path, source.execute(path, Refused)


def refused(tmp_path, text):
    with pytest.raises(Refused) as caught:
        run(tmp_path, text)
    print(caught.value)
    return str(caught.value)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path.name} no longer holds {old!r}"
    path.write_text(text.replace(old, new))


# each case: source text and the message after the file name
REFUSED = {
    "key twice": ('TABLE = {"A": 1, "B": 2, "A": 3}\n',
                  ":1: TABLE: key 'A' given twice (first on line 1); Python would keep only the last"),
    "key twice a few lines down": ('TABLE = [\n    {"A": 1},\n    {"B": 1,\n     "B": 2},\n]\n',
                                   ":4: TABLE: key 'B' given twice (first on line 3); Python would keep only the last"),
    "key twice in a nested dict": ('TABLE = {"A": {"W": 1, "W": 2}}\n', ":1: TABLE: key 'W' given twice"),
    "key twice outside an assignment": ('print({"A": 1, "A": 2})\n', ":1: key 'A' given twice"),
    "keys that Python holds equal": ("TABLE = {1: 'a', True: 'b'}\n", ":1: TABLE: key True given twice"),
    "name twice": ("TABLE = 1\nTABLE = 2\n",
                   ":2: TABLE: given twice (first on line 1); the second would replace the first"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_repeated_key_or_name_is_refused(case, tmp_path):
    text, words = REFUSED[case]
    message = refused(tmp_path, text)
    assert message.startswith(f"{tmp_path / 'table.py'}{words}")


def test_growing_tables_and_local_names_pass(tmp_path):
    text = ("TABLE = []\nTABLE += [{'A': 1}]\nTABLE = TABLE + [{'A': 2}]\n"
            "extra = {'B': 1}\nextra = {**extra, 'B': 2}\nMERGED = {**extra, 'C': 3}\n")
    _, names = run(tmp_path, text)
    print(names)
    assert names == {"TABLE": [{"A": 1}, {"A": 2}], "MERGED": {"B": 2, "C": 3}}


@pytest.mark.parametrize("cell, old, new", [
    ("whf_celem2_1", '{"name": "MPF", "type": "sg13_lv_pmos", "w": 0.3,',
     '{"name": "MPF", "type": "sg13_lv_pmos", "w": 0.3, "w": 0.4,'),
    ("whf_srdnu_1", '{"name": f"MP{gate}F", "type": "sg13_lv_pmos", "w": 0.45,',
     '{"name": f"MP{gate}F", "type": "sg13_lv_pmos", "w": 0.45, "w": 0.5,'),
], ids=["table", "table built in a loop"])
def test_sizing_width_given_twice_is_refused(cell, old, new, cell_copy):
    path = cell_copy / cell / "sizing.py"
    edit(path, old, new)
    line = next(k for k, text in enumerate(path.read_text().splitlines(), 1) if new in text)
    with pytest.raises(devices.DeviceError) as caught:
        devices.load_sizing(cell, cell_copy)
    print(caught.value)
    assert str(caught.value) == (f"{path}:{line}: DEVICES: key 'w' given twice (first on line {line}); "
                                 "Python would keep only the last")


def test_recipes_and_tables_of_the_library_pass(root):
    paths = sorted((root / "cells").glob("*/*.py")) + sorted((root / "tests" / "cases" / "cells").glob("*/*.py"))
    for path in paths:
        print(f"reading {path.relative_to(root)}")
        source.execute(path, Refused)
