"""Layout recipe reader."""

import pytest

from whichfirst import cdl, recipe

CELL = "whf_celem2_1"


def load(cell_copy, old=None, new=None):
    path = cell_copy / CELL / "layout.py"
    if old is not None:
        text = path.read_text()
        assert old in text, f"the recipe no longer holds {old!r}"
        path.write_text(text.replace(old, new))
    schematic = cdl.read(cell_copy / CELL / f"{CELL}.cdl", CELL)
    return recipe.load(CELL, schematic, cell_copy)


def fails(cell_copy, old, new, *words):
    with pytest.raises(recipe.RecipeError) as caught:
        load(cell_copy, old, new)
    message = str(caught.value)
    print(message)
    assert "layout.py" in message
    for word in words:
        assert word in message
    return message


def test_celem_recipe_resolves_names(cell_copy):
    read = load(cell_copy)
    assert read.columns[2] == ("MPA", "MNA")
    assert read.chain_ends == [2, 7]
    assert read.pads == {2: 1, 3: 0, 4: 2, 5: 1, 6: 2}
    assert read.bridges == [(0, 1, 1)]
    assert (read.pins["A"].kind, read.pins["A"].column) == ("column", 2)
    assert (read.pins["Y"].kind, read.pins["Y"].column) == ("boundary", 0)


def test_moved_column_keeps_its_pad(cell_copy):
    read = load(cell_copy, '("MPA", "MNA"), ("MPKW", "MNKW"), ("MPB", "MNB"), ("MPF", "MNF"), ("MPFS", "MNFS")',
                '("MPFS", "MNFS"), ("MPA", "MNA"), ("MPKW", "MNKW"), ("MPB", "MNB"), ("MPF", "MNF")')
    assert read.columns[2] == ("MPFS", "MNFS")
    assert read.pads[2] == 2 and read.pads[3] == 1
    assert read.pins["A"].column == 3


# each case: recipe text, its replacement, and words that the one-line message must hold
REFUSED = {
    "device placed twice": ('BREAK,\n    ("MPA"', 'BREAK,\n    ("MPFS", "MNFS"),\n    ("MPA"', "COLUMNS", "MPFS"),
    "device placed nowhere": (', ("MPFS", "MNFS"),', ",", "COLUMNS", "MPFS", "no column"),
    "unknown device": ('("MPY", "MNY")', '("MPZ", "MNY")', "COLUMNS", "MPZ", "not in the schematic"),
    "column in wrong order": ('("MPY", "MNY")', '("MNY", "MPY")', "COLUMNS", "PMOS"),
    "unknown key": ("PINS = {", "PIN = {'A': 'MPA'}\nPINS = {", "PIN", "unknown key"),
    "missing key": ("PADS = {", "pads = {", "PADS: missing"),
    "syntax error": ("PINS = {", "PINS = {{", "layout.py:24: syntax error"),
    "runtime error": ("PINS = {", "PINS = undefined_name or {", "layout.py:24: NameError", "undefined_name"),
    "swapped pins": ('"A": "MPA", "B": "MPB"', '"A": "MPB", "B": "MPA"', "PINS", "pin A is at MPB"),
    "pin on missing device": ('"A": "MPA"', '"A": "MPQ"', "PINS", "MPQ", "not in the schematic"),
    "port without pin": (', "B": "MPB"', "", "PINS", "ports without a pin: B"),
    "supply as pin": ('"A": "MPA"', '"A": "MPA", "VDD": "MPA"', "PINS", "VDD"),
    "wire on missing net": ('("CNB", 0)', '("CNX", 0)', "WIRES", "CNX", "not in the schematic"),
    "wire on unknown layer": ('("CNB", 0)', '("CNB", 0, "Metal3")', "WIRES", "Metal3"),
    "negative level": ('("CNB", 0)', '("CNB", -1)', "WIRES", "-1"),
    "row wire in unknown row": ('("NM", "n")', '("NM", "x")', "ROW_WIRES", "'x'"),
    "bridge of columns apart": ('("MPY", "MPKI", 1)', '("MPY", "MPA", 1)', "BRIDGES", "neighbouring"),
    "bridge of two gate nets": ('("MPY", "MPKI", 1)', '("MPA", "MPKW", 1)', "BRIDGES", "gate net"),
    "pad on both devices of one gate": ('"MPA": 1,', '"MPA": 1, "MNA": 1,', "PADS", "give one of them a level"),
    "left net not on the device": ("PINS = {", "LEFT = {'MPY': 'CNB'}\nPINS = {", "LEFT", "CNB"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_faulty_recipe_is_refused(case, cell_copy):
    old, new, *words = REFUSED[case]
    fails(cell_copy, old, new, *words)


def test_missing_recipe_fails(tmp_path, root):
    schematic = cdl.read(root / "cells" / CELL / f"{CELL}.cdl", CELL)
    with pytest.raises(recipe.RecipeError, match="no layout recipe"):
        recipe.load(CELL, schematic, tmp_path)


def test_finger_needs_its_index(root):
    cells = root / "tests" / "cases" / "cells"
    schematic = cdl.read(cells / "whf_test_fingers" / "whf_test_fingers.cdl", "whf_test_fingers")
    read = recipe.load("whf_test_fingers", schematic, cells)
    assert read.columns == [("MP.0", "MN.0"), ("MP.1", "MN.1")]
    reader = recipe.Reader(cells / "whf_test_fingers" / "layout.py", schematic)
    with pytest.raises(recipe.RecipeError, match="MP has 2 fingers"):
        reader.finger("PADS", "MP")
