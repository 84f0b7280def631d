"""Layout assembly of whf_celem2_1."""

import os

import klayout.db as db
import pytest

from whichfirst import cdl, layout, template

# rule values read from the kit's DRC rule table for this test (um)
CNT_A, CNT_C, CNT_F, GAT_D = 0.16, 0.07, 0.11, 0.07


def slot_x(assembly, kind, index):
    if kind == "column":
        return assembly.device_x(index) / 1000
    slots = [slot for slot in assembly.sequence if slot.kind == "boundary"]
    return slots[index].x / 1000


def test_contacted_pitch_matches_hand_calculation(celem_build):
    _, _, assembly = celem_build
    # MPY (0.8 um) and MPKI (0.5 um) share the VDD contact of boundary 1
    wide = CNT_A / 2 + CNT_F + 0.13 / 2
    narrow = CNT_A / 2 + CNT_C + GAT_D + 0.13 / 2
    assert slot_x(assembly, "boundary", 1) - slot_x(assembly, "column", 0) == pytest.approx(wide)
    assert slot_x(assembly, "column", 1) - slot_x(assembly, "boundary", 1) == pytest.approx(narrow)


def test_rows_sit_inside_the_implant_rules(celem_build):
    folder, gds, assembly = celem_build
    # pSD over the VSS tap ends at 0.18 um, over the PMOS area at 3.60 um, and pSD.j and pSD.i are 0.30 um
    assert assembly.n_bottom / 1000 == pytest.approx(0.18 + 0.30)
    assert assembly.p_top / 1000 == pytest.approx(3.60 - 0.30)


def test_cell_is_whole_sites_and_row_height(celem_build):
    _, gds, assembly = celem_build
    source = db.Layout()
    source.read(str(gds))
    boundary = source.top_cell().dbbox()
    assert assembly.width % 480 == 0
    assert round(boundary.height(), 3) >= 3.78


def test_every_port_is_labelled(celem_build):
    _, gds, _ = celem_build
    source = db.Layout()
    source.read(str(gds))
    texts = {shape.text_string for shape in source.top_cell().shapes(source.layer(8, 25)).each() if shape.is_text()}
    assert texts == {"A", "B", "Y", "VDD", "VSS"}


def assemble(cell_copy, root):
    os.chdir(root)
    tech = template.load(root / "tech" / "template.toml")
    schematic = cdl.read(cell_copy / "whf_celem2_1" / "whf_celem2_1.cdl", "whf_celem2_1")
    recipe = layout.load_recipe("whf_celem2_1", cell_copy)
    return tech, schematic, recipe


def test_sizing_and_schematic_must_agree(cell_copy, root):
    schematic_path = cell_copy / "whf_celem2_1" / "whf_celem2_1.cdl"
    schematic_path.write_text(schematic_path.read_text().replace("MPY Y CN VDD VDD sg13_lv_pmos m=1 w=800.00n",
                                                                 "MPY Y CN VDD VDD sg13_lv_pmos m=1 w=810.00n"))
    tech, schematic, recipe = assemble(cell_copy, root)
    from whichfirst import devices
    sizing = devices.load_sizing("whf_celem2_1", cell_copy)
    with pytest.raises(layout.LayoutError, match="MPY"):
        layout.check_sizing("whf_celem2_1", sizing, schematic)


def test_recipe_device_missing_from_schematic_fails(cell_copy, root, celem_build):
    recipe_path = cell_copy / "whf_celem2_1" / "layout.py"
    recipe_path.write_text(recipe_path.read_text().replace('("MPY", "MNY")', '("MPZ", "MNY")'))
    tech, schematic, recipe = assemble(cell_copy, root)
    folder, _, _ = celem_build
    drawn = {path.stem: (path, "magic") for path in (folder / "devices" / "whf_celem2_1").glob("*.gds")}
    with pytest.raises(layout.LayoutError, match="MPZ"):
        layout.Assembly("whf_celem2_1", tech, schematic, recipe, drawn).run()


def test_gate_without_contact_fails(cell_copy, root, celem_build):
    recipe_path = cell_copy / "whf_celem2_1" / "layout.py"
    recipe_path.write_text(recipe_path.read_text().replace("PADS = {2: 1, ", "PADS = {"))
    tech, schematic, recipe = assemble(cell_copy, root)
    folder, _, _ = celem_build
    drawn = {path.stem: (path, "magic") for path in (folder / "devices" / "whf_celem2_1").glob("*.gds")}
    with pytest.raises(layout.LayoutError, match="no contact"):
        layout.Assembly("whf_celem2_1", tech, schematic, recipe, drawn).run()


def test_level_past_the_last_fails(cell_copy, root, celem_build):
    recipe_path = cell_copy / "whf_celem2_1" / "layout.py"
    recipe_path.write_text(recipe_path.read_text().replace("PADS = {2: 1, ", "PADS = {2: 9, "))
    tech, schematic, recipe = assemble(cell_copy, root)
    folder, _, _ = celem_build
    drawn = {path.stem: (path, "magic") for path in (folder / "devices" / "whf_celem2_1").glob("*.gds")}
    with pytest.raises(layout.LayoutError, match="level 9"):
        layout.Assembly("whf_celem2_1", tech, schematic, recipe, drawn).run()


def test_missing_recipe_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="no layout recipe"):
        layout.load_recipe("whf_celem2_1", tmp_path)
