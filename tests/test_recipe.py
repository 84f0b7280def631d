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


def test_device_placed_twice_fails(cell_copy):
    fails(cell_copy, "BREAK,\n    (\"MPA\"", "BREAK,\n    (\"MPFS\", \"MNFS\"),\n    (\"MPA\"", "COLUMNS", "MPFS")


def test_device_placed_nowhere_fails(cell_copy):
    fails(cell_copy, ', ("MPFS", "MNFS"),', ",", "COLUMNS", "MPFS", "no column")


def test_unknown_device_fails(cell_copy):
    fails(cell_copy, '("MPY", "MNY")', '("MPZ", "MNY")', "COLUMNS", "MPZ", "not in the schematic")


def test_column_in_wrong_order_fails(cell_copy):
    fails(cell_copy, '("MPY", "MNY")', '("MNY", "MPY")', "COLUMNS", "PMOS")


def test_unknown_key_fails(cell_copy):
    fails(cell_copy, "PINS = {", "PIN = {'A': 'MPA'}\nPINS = {", "PIN", "unknown key")


def test_missing_key_fails(cell_copy):
    fails(cell_copy, "PADS = {", "PADZ = {", "PADZ", "unknown key")


def test_syntax_error_names_line(cell_copy):
    message = fails(cell_copy, "PINS = {", "PINS = {{", "syntax error")
    assert ":23:" in message or ":24:" in message


def test_runtime_error_names_line(cell_copy):
    fails(cell_copy, "PINS = {", "PINS = undefined_name or {", "NameError", "undefined_name")


def test_swapped_pins_fail(cell_copy):
    fails(cell_copy, '"A": "MPA", "B": "MPB"', '"A": "MPB", "B": "MPA"', "PINS", "pin A is at MPB")


def test_pin_on_missing_device_fails(cell_copy):
    fails(cell_copy, '"A": "MPA"', '"A": "MPQ"', "PINS", "MPQ", "not in the schematic")


def test_port_without_pin_fails(cell_copy):
    fails(cell_copy, ', "B": "MPB"', "", "PINS", "ports without a pin: B")


def test_supply_as_pin_fails(cell_copy):
    fails(cell_copy, '"A": "MPA"', '"A": "MPA", "VDD": "MPA"', "PINS", "VDD")


def test_wire_on_missing_net_fails(cell_copy):
    fails(cell_copy, '("CNB", 0)', '("CNX", 0)', "WIRES", "CNX", "not in the schematic")


def test_wire_on_unknown_layer_fails(cell_copy):
    fails(cell_copy, '("CNB", 0)', '("CNB", 0, "Metal3")', "WIRES", "Metal3")


def test_negative_level_fails(cell_copy):
    fails(cell_copy, '("CNB", 0)', '("CNB", -1)', "WIRES", "-1")


def test_row_wire_in_unknown_row_fails(cell_copy):
    fails(cell_copy, '("NM", "n")', '("NM", "x")', "ROW_WIRES", "'x'")


def test_bridge_of_columns_apart_fails(cell_copy):
    fails(cell_copy, '("MPY", "MPKI", 1)', '("MPY", "MPA", 1)', "BRIDGES", "neighbouring")


def test_bridge_of_two_gate_nets_fails(cell_copy):
    fails(cell_copy, "BRIDGES = [(\"MPY\", \"MPKI\", 1)]", "BRIDGES = [(\"MPA\", \"MPKW\", 1)]", "BRIDGES",
          "gate net")


def test_pad_on_both_devices_of_one_gate_fails(cell_copy):
    fails(cell_copy, '"MPA": 1,', '"MPA": 1, "MNA": 1,', "PADS", "give one of them a level")


def test_left_net_not_on_device_fails(cell_copy):
    fails(cell_copy, "PINS = {", "LEFT = {'MPY': 'CNB'}\nPINS = {", "LEFT", "CNB")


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
