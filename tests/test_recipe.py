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
    assert read.columns[2] == ("MPKB", "MNKB")
    assert read.columns[6] == ("MPA.0", "MNA.0")
    assert read.chain_ends == [2, 8, 12]
    assert read.pads == {2: 1, 3: 0, 5: 2, 8: 1, 9: 2, 10: 0, 11: 2}
    assert read.bridges == [(0, 1, 0), (0, 1, 2)]
    assert read.joins == [(3, 4, 1), (5, 6, 1), (6, 7, 1), (8, 9, 0)]
    assert [(drop.net, drop.column, drop.p_level, drop.n_level) for drop in read.drops] == [("CN", 3, 2, 0)]
    assert read.wires[0].span == (0, 4) and read.wires[3].span is None
    assert (read.pins["A"].kind, read.pins["A"].column, read.pins["A"].up) == ("column", 5, True)
    assert (read.pins["Y"].kind, read.pins["Y"].column, read.pins["Y"].up) == ("boundary", 0, False)


def test_moved_column_keeps_its_pad(cell_copy):
    read = load(cell_copy, '("MPB.0", "MNB.0"), ("MPB.1", "MNB.1"), ("MPF", "MNF"), ("MPFS", "MNFS")',
                '("MPFS", "MNFS"), ("MPB.0", "MNB.0"), ("MPB.1", "MNB.1"), ("MPF", "MNF")')
    assert read.columns[8] == ("MPFS", "MNFS")
    assert read.pads[8] == 2 and read.pads[9] == 1
    assert read.pins["B"].column == 8


# each case: recipe text, its replacement, and words that the one-line message must hold
REFUSED = {
    "device placed twice": ('BREAK,\n    ("MPB.0"', 'BREAK,\n    ("MPFS", "MNFS"),\n    ("MPB.0"', "COLUMNS", "MPFS"),
    "device placed nowhere": (', ("MPFS", "MNFS"),', ",", "COLUMNS", "MPFS", "no column"),
    "unknown device": ('("MPY", "MNY")', '("MPZ", "MNY")', "COLUMNS", "MPZ", "not in the schematic"),
    "finger without its index": ('("MPA.0", "MNA.0")', '("MPA", "MNA.0")', "COLUMNS", "MPA has 2 fingers"),
    "column in wrong order": ('("MPY", "MNY")', '("MNY", "MPY")', "COLUMNS", "PMOS"),
    "unknown key": ("PINS = {", "PIN = {'A': 'MPKA'}\nPINS = {", "PIN", "unknown key"),
    "missing key": ("PADS = {", "pads = {", "PADS: missing"),
    "syntax error": ("PINS = {", "PINS = {{", "layout.py:43: syntax error"),
    "runtime error": ("PINS = {", "PINS = undefined_name or {", "layout.py:43: NameError", "undefined_name"),
    "swapped pins": ('"A": ("MPKA", "up"), "B": ("MPFS", "up")', '"A": ("MPFS", "up"), "B": ("MPKA", "up")',
                     "PINS", "pin A is at MPFS"),
    "pin on missing device": ('"A": ("MPKA", "up")', '"A": "MPQ"', "PINS", "MPQ", "not in the schematic"),
    "port without pin": (', "B": ("MPFS", "up")', "", "PINS", "ports without a pin: B"),
    "supply as pin": ('"Y": "MPY"', '"Y": "MPY", "VDD": "MPY"', "PINS", "VDD"),
    "rising pin without its own contact": ('"A": ("MPKA", "up")', '"A": ("MPA.0", "up")', "PINS",
                                           "has none of its own in PADS"),
    "rising pin on a drain": ('"Y": "MPY"', '"Y": ("MPY", "up")', "PINS", "only a gate pin rises"),
    "pin of unknown form": ('"A": ("MPKA", "up")', '"A": ("MPKA", "down")', "PINS", "not a device,"),
    "wire on missing net": ('("CNB", 0, "Metal1")', '("CNX", 0, "Metal1")', "WIRES", "CNX", "not in the schematic"),
    "wire on unknown layer": ('("CNB", 0, "Metal1")', '("CNB", 0, "Metal3")', "WIRES", "Metal3"),
    "negative level": ('("CNB", 0, "Metal1")', '("CNB", -1, "Metal1")', "WIRES", "-1"),
    "wire span right to left": ('("CN", 0, "Metal1", "MPKWB", "MPF")', '("CN", 0, "Metal1", "MPF", "MPKWB")',
                                "WIRES", "name the left device first"),
    "wire span of four words": ('("CN", 0, "Metal1", "MPKWB", "MPF")', '("CN", 0, "Metal1", "MPKWB")', "WIRES",
                                "is not (net, level)"),
    "row wire in unknown row": ('("NM", "n")', '("NM", "x")', "ROW_WIRES", "'x'"),
    "bridge of columns apart": ('("MPY", "MPKI", 0)', '("MPY", "MPKB", 0)', "BRIDGES", "neighbouring"),
    "bridge of two gate nets": ('("MPY", "MPKI", 0)', '("MPKWA", "MPKA", 0)', "BRIDGES", "gate net"),
    "join across a break": ('("MPB.0", "MPB.1", 0)', '("MPA.1", "MPB.0", 0)', "JOINS", "neighbouring"),
    "join of two gate nets": ('("MPKWB", "MPKWA", 1)', '("MPKWA", "MPKA", 1)', "JOINS", "gate net"),
    "drop beside a device without the net": ('("CN", "MPKWB", 2, 0)', '("CN", "MPKB", 2, 0)', "DROPS",
                                             "CN is not a signal on the source or drain of MPKB"),
    "drop of a supply": ('("CN", "MPKWB", 2, 0)', '("VDD", "MPKB", 2, 0)', "DROPS", "VDD is not a signal"),
    "drop with the P level below the N level": ('("CN", "MPKWB", 2, 0)', '("CN", "MPKWB", 0, 2)', "DROPS",
                                                "must not be below the N level"),
    "drop of three words": ('("CN", "MPKWB", 2, 0)', '("CN", "MPKWB", 2)', "DROPS", "is not (net, device"),
    "pad on both devices of one gate": ('"MPF": 0,', '"MPF": 0, "MNF": 0,', "PADS", "give one of them a level"),
    "left net not on the device": ('LEFT = {"MPB.0": "PM",', 'LEFT = {"MPB.0": "CNB",', "LEFT", "CNB"),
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
