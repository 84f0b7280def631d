"""Layout recipe reader."""

import pytest

from whichfirst import cdl, layout, recipe, template
from whichfirst.layout import diffusion

CELL = "whf_celem2_1"
LATCH = "whf_srdnu_1"


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path.name} no longer holds {old!r}"
    path.write_text(text.replace(old, new))


def load(cell_copy, old=None, new=None, cell=CELL):
    if old is not None:
        edit(cell_copy / cell / "layout.py", old, new)
    schematic = cdl.read(cell_copy / cell / f"{cell}.cdl", cell)
    return recipe.load(cell, schematic, cell_copy)


def fails(cell_copy, old, new, *words, cell=CELL):
    with pytest.raises(recipe.RecipeError) as caught:
        load(cell_copy, old, new, cell)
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
    "pin given twice": ('"B": ("MPFS", "up")}', '"B": ("MPFS", "up"), "A": "MPKA"}',
                        "layout.py:43: PINS: key 'A' given twice (first on line 43)"),
    "pad given twice": ('"MPF": 0,', '"MPF": 0, "MPF": 1,', "layout.py:19: PADS: key 'MPF' given twice"),
    "recipe key given twice": ("PINS = {", 'PINS = {"Y": "MPY"}\nPINS = {',
                               "layout.py:44: PINS: given twice (first on line 43)"),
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
    schematic = cdl.read(cells / "whf_test_fingers" / "whf_test_fingers.cdl", "whf_test_fingers",
                         config=root / "tests" / "cases" / "cdl" / "cells.toml")
    read = recipe.load("whf_test_fingers", schematic, cells)
    assert read.columns == [("MP.0", "MN.0"), ("MP.1", "MN.1")]
    reader = recipe.Reader(cells / "whf_test_fingers" / "layout.py", schematic)
    with pytest.raises(recipe.RecipeError, match="MP has 2 fingers"):
        reader.finger("PADS", "MP")


def line_of(path, start):
    return next(k for k, line in enumerate(path.read_text().splitlines(), 1) if line.startswith(start))


def test_latch_pin_given_twice_is_refused(cell_copy):
    path = cell_copy / LATCH / "layout.py"
    message = fails(cell_copy, '"Q": "MPQ.0",', '"Q": "MPQ.0", "Q": "MPQN.0",', cell=LATCH)
    line = line_of(path, "PINS = {")
    assert message == (f"{path}:{line}: PINS: key 'Q' given twice (first on line {line}); "
                       "Python would keep only the last")


@pytest.mark.parametrize("old, new", [
    ('PIN("S_N"), PIN("R_N"),', 'PIN("S_N"), PIN("R_N"), PIN("S_N"),'),
    ('    BREAK,\n    ("MPQN.0"', '    BREAK,\n    PIN("S_N"),\n    ("MPQN.0"'),
], ids=["same slot", "another slot"])
def test_pin_slot_given_twice_is_refused(cell_copy, old, new):
    message = fails(cell_copy, old, new, cell=LATCH)
    assert message.endswith(": COLUMNS: PIN('S_N') stands twice; each pin takes one slot")


# Names that differ from the schematic's only in case

def test_net_in_another_case_names_the_schematic(cell_copy):
    schematic = cell_copy / LATCH / f"{LATCH}.cdl"
    schematic.write_text(schematic.read_text().replace("NQ1", "nq1"))
    message = fails(cell_copy, None, None, cell=LATCH)
    assert message.endswith(f"layout.py: DROPS: net NQ1 is not in the schematic {schematic}, which spells it nq1")


def test_device_in_another_case_names_the_schematic(cell_copy):
    schematic = cell_copy / CELL / f"{CELL}.cdl"
    edit(schematic, "MPKI CNB", "mpki CNB")
    message = fails(cell_copy, None, None)
    assert message.endswith(f"layout.py: COLUMNS: device MPKI is not in the schematic {schematic}, "
                            "which spells it mpki")


def test_left_net_in_another_case_names_the_schematic(cell_copy):
    schematic = cell_copy / CELL / f"{CELL}.cdl"
    schematic.write_text(schematic.read_text().replace("PM", "pm"))
    message = fails(cell_copy, '("PM", "p")', '("pm", "p")')
    assert message.endswith(f"layout.py: LEFT: 'PM' is neither the source nor the drain of MPB.0, "
                            f"which the schematic {schematic} spells pm")


def test_port_in_another_case_names_the_schematic(cell_copy):
    path = cell_copy / LATCH / f"{LATCH}.cdl"
    schematic = cdl.read(path, LATCH)

    # respell port Q in the schematic as read, so that no port check of the reader stands in the way
    schematic["ports"] = ["q" if port == "Q" else port for port in schematic["ports"]]
    schematic["directions"] = {("q" if port == "Q" else port): kind for port, kind in schematic["directions"].items()}
    for device in schematic["devices"].values():
        for node in ("d", "g", "s"):
            if device[node] == "Q":
                device[node] = "q"

    with pytest.raises(recipe.RecipeError) as caught:
        recipe.load(LATCH, schematic, cell_copy)
    print(caught.value)
    assert str(caught.value) == (f"{cell_copy / LATCH / 'layout.py'}: PINS: 'Q' is not a signal port of the "
                                 f"schematic {path}, which spells it q")


# Chains that the assembly cannot orient

def orient_fails(cells, cell, old, new, root):
    edit(cells / cell / "layout.py", old, new)
    schematic = cdl.read(cells / cell / f"{cell}.cdl", cell)
    read = recipe.load(cell, schematic, cells)
    built = layout.Assembly(cell, template.load(root / "tech" / "template.toml"), schematic, read, {})
    with pytest.raises(layout.LayoutError) as caught:
        for chain in read.chains():
            for index in (0, 1):
                diffusion.orient(built, [column[index] for column in chain])
    print(caught.value)
    return str(caught.value)


ORIENTED = {
    "swapped columns": ('("MP1F", "MN7F"), ("MP1S", "MN7S")', '("MP1S", "MN7S"), ("MP1F", "MN7F")',
                        "COLUMNS: MN8S does not touch net NQ4 of its left neighbour MN7F (MN7F has source MID7 and "
                        "drain NQ4, MN8S has source VSS and drain MID8)"),
    "left net at the wrong end": ('LEFT = {"MPB.0": "PM"', 'LEFT = {"MPB.0": "CN"',
                                  "LEFT: MPF does not touch net CN of its left neighbour MPB.1, with MPB.0 started on "
                                  "CN by LEFT (MPB.1 has source PM and drain CN, MPF has source PF and drain PM), so "
                                  "LEFT must start MPB.0 on PM"),
    "chains joined after a left net": ('("MPFS", "MNFS"),\n    BREAK,\n', '("MPFS", "MNFS"),\n',
                                       "COLUMNS: MPA.1 does not touch net VSS of its left neighbour MPFS, with MPB.0 "
                                       "started on PM by LEFT (MPFS has source VSS and drain PF, MPA.1 has source VDD "
                                       "and drain PM)"),
    "left net missing": ('LEFT = {"MPB.0": "PM", ', "LEFT = {",
                         "LEFT: devices MPB.0 and MPB.1 share CN and PM; name the left net of MPB.0 in LEFT"),
    "lone device without a left net": ('("MPKWB", "MNKWB"),\n    ("MPKB"',
                                       '("MPKWB", "MNKWB"),\n    BREAK,\n    ("MPKB"',
                                       "LEFT: lone device MPKB needs a left net, VDD or KPB"),
    "chain opened by a stranger": ('("MPB.0", "MNB.0"), ("MPB.1", "MNB.1"), ("MPF", "MNF"), ("MPFS", "MNFS")',
                                   '("MPFS", "MNFS"), ("MPB.0", "MNB.0"), ("MPB.1", "MNB.1"), ("MPF", "MNF")',
                                   "COLUMNS: MPB.0 shares no net with its left neighbour MPFS (MPFS has source VSS "
                                   "and drain PF, MPB.0 has source PM and drain CN)"),
}


@pytest.mark.parametrize("case", ORIENTED)
def test_broken_chain_names_recipe_key_and_nets(case, cell_copy, root):
    old, new, problem = ORIENTED[case]
    message = orient_fails(cell_copy, LATCH, old, new, root)
    assert message == f"{cell_copy / LATCH / 'layout.py'}: {problem}"

