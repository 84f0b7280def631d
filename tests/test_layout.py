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


@pytest.fixture(scope="module")
def split_build(tmp_path_factory, root):
    folder = tmp_path_factory.mktemp("split")
    os.chdir(root)
    out, assembly = layout.build("whf_test_split", out=folder / "whf_test_split.gds",
                                 cells_dir=root / "tests" / "cases" / "cells", build_dir=folder,
                                 reports_dir=folder / "reports")
    return folder, out, assembly


def test_split_gate_cell_matches_its_schematic(split_build, root):
    from whichfirst import kitlvs
    folder, gds, _ = split_build
    schematic = root / "tests" / "cases" / "cells" / "whf_test_split" / "whf_test_split.cdl"
    database = kitlvs.run("whf_test_split", gds, schematic, folder / "lvs")
    assert kitlvs.verdict(database, "whf_test_split") == {}


def test_split_gate_poly_is_cut(split_build):
    _, gds, assembly = split_build
    source = db.Layout()
    source.read(str(gds))
    poly = db.Region(source.top_cell().begin_shapes_rec(source.layer(5, 0)))
    poly.merge()
    x = assembly.device_x(0)
    column = poly & db.Region(db.Box(x - 10, 0, x + 10, assembly.height))
    assert column.count() == 2


def test_split_levels_too_close_fail(tmp_path, root, split_build):
    import shutil
    cells = tmp_path / "cells"
    shutil.copytree(root / "tests" / "cases" / "cells", cells)
    recipe_path = cells / "whf_test_split" / "layout.py"
    recipe_path.write_text(recipe_path.read_text().replace("PADS = {0: (2, 0)", "PADS = {0: (2, 2)"))
    folder, _, _ = split_build
    tech = template.load(root / "tech" / "template.toml")
    schematic = cdl.read(cells / "whf_test_split" / "whf_test_split.cdl", "whf_test_split")
    recipe = layout.load_recipe("whf_test_split", cells)
    drawn = {path.stem: (path, "magic") for path in (folder / "devices" / "whf_test_split").glob("*.gds")}
    with pytest.raises(layout.LayoutError, match="further apart"):
        layout.Assembly("whf_test_split", tech, schematic, recipe, drawn).run()
