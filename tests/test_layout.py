"""Layout assembly of whf_celem2_1 and the test cells."""

import os
import shutil

import klayout.db as db
import pytest

from whichfirst import cdl, kitlvs, layout, recipe, template
from whichfirst.layout.rules import Rules

# rule values read from the kit's DRC rule table for this test (um)
CNT_A, CNT_C, CNT_F, GAT_D = 0.16, 0.07, 0.11, 0.07
CASES = "tests/cases/cells"


def boundary_x(assembly, k):
    slots = [slot for slot in assembly.sequence if slot.kind == "boundary"]
    return slots[k].x / 1000


def column_x(assembly, name):
    return layout.placement.device_x(assembly, assembly.column_of[name]) / 1000


def read_gds(path):
    source = db.Layout()
    source.read(str(path))
    return source, source.top_cell()


def test_contacted_pitch_matches_hand_calculation(celem_build):
    _, _, assembly = celem_build
    # MPY (0.8 um) and MPKI (0.5 um) share the VDD contact between their columns
    wide = CNT_A / 2 + CNT_F + 0.13 / 2
    narrow = CNT_A / 2 + CNT_C + GAT_D + 0.13 / 2
    assert boundary_x(assembly, 1) - column_x(assembly, "MPY") == pytest.approx(wide)
    assert column_x(assembly, "MPKI") - boundary_x(assembly, 1) == pytest.approx(narrow)


def test_rows_sit_inside_the_implant_rules(celem_build):
    _, _, assembly = celem_build
    # pSD over the VSS tap ends at 0.18 um, over the PMOS area at 3.60 um, and pSD.j and pSD.i are 0.30 um
    assert assembly.n_bottom / 1000 == pytest.approx(0.18 + 0.30)
    assert assembly.p_top / 1000 == pytest.approx(3.60 - 0.30)


def test_boundary_is_whole_sites_and_row_height(celem_build):
    _, gds, assembly = celem_build
    source, top = read_gds(gds)
    boundary = db.Region(top.begin_shapes_rec(source.layer(189, 4)))
    assert boundary.count() == 1
    box = boundary.bbox()
    assert (box.left, box.bottom, box.height()) == (0, 0, 3780)
    assert box.width() == assembly.width and box.width() % 480 == 0


def test_every_port_is_labelled(celem_build):
    _, gds, _ = celem_build
    source, top = read_gds(gds)
    texts = {shape.text_string for shape in top.shapes(source.layer(8, 25)).each() if shape.is_text()}
    assert texts == {"A", "B", "Y", "VDD", "VSS"}


def test_pins_sit_on_their_devices(celem_build):
    _, gds, assembly = celem_build
    source, top = read_gds(gds)
    labels = {text.string: text.x for text in db.Texts(top.begin_shapes_rec(source.layer(8, 25))).each()}
    assert labels["A"] == round(column_x(assembly, "MPA") * 1000)
    assert labels["B"] == round(column_x(assembly, "MPB") * 1000)


# Rules

def test_rules_follow_the_database_unit():
    tech = {"cell": {"dbu": 0.0005}, "rules": {"M1_b": 0.18, "M1_d": 0.09, "grid": 0.005},
            "rule_units": {"area_um2": ["M1_d"]}}
    rule = Rules(tech)
    assert rule.M1_b == 360
    assert rule.M1_d == 360000
    tech["cell"]["dbu"] = 0.001
    rule = Rules(tech)
    assert (rule.M1_b, rule.M1_d) == (180, 90000)


def test_rules_on_the_kit_give_the_area_rule_as_area(root):
    rule = Rules(template.load(root / "tech" / "template.toml"))
    assert rule.M1_d == 90000 and rule.Mn_d == 144000
    # the first-metal pad meets 0.09 um2 and is no smaller than a Via1 landing
    assert rule.metal_pad_width() * rule.pad_height() >= rule.M1_d
    assert rule.metal_pad_width() >= rule.landing()


def test_missing_rule_fails(root):
    rule = Rules(template.load(root / "tech" / "template.toml"))
    with pytest.raises(layout.LayoutError, match="no rule M9_z"):
        rule.M9_z


# Assembly with a changed recipe, on the devices drawn for the celem_build fixture

def assemble(cells, cell, folder):
    tech = template.load("tech/template.toml")
    schematic = cdl.read(cells / cell / f"{cell}.cdl", cell)
    read = recipe.load(cell, schematic, cells)
    drawn = {path.stem: (path, "magic") for path in (folder / "devices" / cell).glob("*.gds")}
    return layout.Assembly(cell, tech, schematic, read, drawn)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path} no longer holds {old!r}"
    path.write_text(text.replace(old, new))


def test_level_equal_to_count_fails(cell_copy, root, celem_build):
    os.chdir(root)
    folder, _, assembly = celem_build
    count = len(assembly.level_y)
    edit(cell_copy / "whf_celem2_1" / "layout.py", '"MPA": 1,', f'"MPA": {count},')
    with pytest.raises(layout.LayoutError, match=f"PADS: the gate contact of MPA is on level {count}"):
        assemble(cell_copy, "whf_celem2_1", folder).run()


def test_last_level_is_taken(cell_copy, root, celem_build):
    os.chdir(root)
    folder, _, assembly = celem_build
    # the recipe already uses the highest level; one below the count is legal
    assert max(level for _, _, level in assembly.recipe.levels_named) == len(assembly.level_y) - 1


# each case: recipe edits, then the start of the message that must stop the assembly
REFUSED = {
    "gate without contact": ([('"MPA": 1, ', "")], "PADS: the gate A of MPA and MNA has no contact"),
    # CN on Metal1 at level 1 runs from the bridge over the A gate contact to MPF
    "Metal1 wire over another net": ([('("CN", 1)', '("CN", 1, "Metal1")')], "Metal1 of A and CN meet"),
    # B and CN both on level 2, where the B wire reaches from MPB to MPFS past MPF
    "Metal2 wires of two nets on one level": ([('"MPF": 1,', '"MPF": 2,'), ('("CN", 1)', '("CN", 2)')],
                                              "Metal2 of B and CN meet"),
    # VSS in the N row spans NM, so it needs track 1, and the N contacts are too short for it
    "second row wire over another": ([('("NM", "n")]', '("NM", "n"), ("VSS", "n")]')],
                                     "ROW_WIRES: wire VSS needs track 1 of the n row"),
    "wire with one anchor": ([('("CNB", 0)', '("CNB", 2)')],
                             "WIRES: wire CNB on level 2 meets 1 gate contact, pin or joined contact of CNB there "
                             "and needs two"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_faulty_recipe_stops_the_assembly(case, cell_copy, root, celem_build):
    os.chdir(root)
    folder, _, _ = celem_build
    edits, message = REFUSED[case]
    for old, new in edits:
        edit(cell_copy / "whf_celem2_1" / "layout.py", old, new)
    with pytest.raises(layout.LayoutError) as caught:
        assemble(cell_copy, "whf_celem2_1", folder).run()
    print(caught.value)
    assert message in str(caught.value)


def test_sizing_and_schematic_must_agree(cell_copy, root):
    os.chdir(root)
    edit(cell_copy / "whf_celem2_1" / "whf_celem2_1.cdl", "MPY Y CN VDD VDD sg13_lv_pmos m=1 w=800.00n",
         "MPY Y CN VDD VDD sg13_lv_pmos m=1 w=810.00n")
    with pytest.raises(layout.LayoutError, match="MPY is sg13_lv_pmos W/L 0.8/0.13 nf 1 m 1 in the sizing"):
        layout.build("whf_celem2_1", out=cell_copy / "x.gds", cells_dir=cell_copy, build_dir=cell_copy / "b",
                     reports_dir=cell_copy / "r")


@pytest.mark.parametrize("old, new, words", [
    ("ng=1\nMPB", "ng=2\nMPB", "MPA is sg13_lv_pmos W/L 0.8/0.13 nf 1 m 1 in the sizing table and "
                               "sg13_lv_pmos W/L 0.8/0.13 nf 2 m 1"),
    ("MPA PM A VDD VDD sg13_lv_pmos m=1", "MPA PM A VDD VDD sg13_lv_pmos m=2", "nf 1 m 2 in the schematic"),
])
def test_sizing_compares_fingers_and_multiplier(cell_copy, root, old, new, words):
    os.chdir(root)
    edit(cell_copy / "whf_celem2_1" / "whf_celem2_1.cdl", old, new)
    with pytest.raises(layout.LayoutError) as caught:
        layout.build("whf_celem2_1", out=cell_copy / "x.gds", cells_dir=cell_copy, build_dir=cell_copy / "b",
                     reports_dir=cell_copy / "r")
    assert words in str(caught.value)


def test_extra_device_is_named(cell_copy, root):
    os.chdir(root)
    edit(cell_copy / "whf_celem2_1" / "whf_celem2_1.cdl", ".ENDS",
         "MNX Y CN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1\n.ENDS")
    with pytest.raises(layout.LayoutError, match=r"^whf_celem2_1: MNX only in the schematic$"):
        layout.build("whf_celem2_1", out=cell_copy / "x.gds", cells_dir=cell_copy, build_dir=cell_copy / "b",
                     reports_dir=cell_copy / "r")


def test_missing_device_is_named(cell_copy, root):
    os.chdir(root)
    edit(cell_copy / "whf_celem2_1" / "whf_celem2_1.cdl",
         "MNY Y CN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1\n", "")
    with pytest.raises(layout.LayoutError, match=r"^whf_celem2_1: MNY only in the sizing table$"):
        layout.build("whf_celem2_1", out=cell_copy / "x.gds", cells_dir=cell_copy, build_dir=cell_copy / "b",
                     reports_dir=cell_copy / "r")


def test_cli_reports_errors_in_one_line(cell_copy, root, tmp_path, capsys):
    os.chdir(root)
    edit(cell_copy / "whf_celem2_1" / "layout.py", '"A": "MPA"', '"A": "MPB"')
    shutil.copytree(cell_copy, tmp_path / "project" / "cells")
    for name in ("tech",):
        shutil.copytree(root / name, tmp_path / "project" / name)
    os.chdir(tmp_path / "project")
    try:
        assert layout.main(["whf_celem2_1"]) == 1
    finally:
        os.chdir(root)
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "PINS: pin A is at MPB" in error


# Split gates

def build_case(tmp_path_factory, root, cell):
    """A test cell of tests/cases/cells drawn into its own folder."""
    folder = tmp_path_factory.mktemp(cell)
    os.chdir(root)
    out, assembly = layout.build(cell, out=folder / f"{cell}.gds", cells_dir=root / CASES, build_dir=folder,
                                 reports_dir=folder / "reports")
    return folder, out, assembly


@pytest.fixture(scope="module")
def split_build(tmp_path_factory, root):
    return build_case(tmp_path_factory, root, "whf_test_split")


@pytest.fixture(scope="module")
def fingers_build(tmp_path_factory, root):
    return build_case(tmp_path_factory, root, "whf_test_fingers")


@pytest.mark.parametrize("cell", ["whf_test_split", "whf_test_fingers"])
def test_case_cell_matches_its_schematic(cell, request, root):
    folder, gds, _ = request.getfixturevalue("split_build" if cell == "whf_test_split" else "fingers_build")
    database = kitlvs.run(cell, gds, root / CASES / cell / f"{cell}.cdl", folder / "lvs")
    assert kitlvs.verdict(database, cell) == {}


def test_split_gate_poly_is_cut(split_build):
    _, gds, assembly = split_build
    source, top = read_gds(gds)
    poly = db.Region(top.begin_shapes_rec(source.layer(5, 0))).merged()
    x = layout.placement.device_x(assembly, 0)
    column = poly & db.Region(db.Box(x - 10, 0, x + 10, assembly.height))
    assert column.count() == 2


def test_split_levels_too_close_fail(tmp_path, root, split_build):
    os.chdir(root)
    cells = tmp_path / "cells"
    shutil.copytree(root / CASES, cells)
    edit(cells / "whf_test_split" / "layout.py", '"MN1": 0', '"MN1": 2')
    folder, _, _ = split_build
    with pytest.raises(layout.LayoutError, match="PADS: the split gate of MP1 and MN1 needs its contacts further"):
        assemble(cells, "whf_test_split", folder).run()


@pytest.mark.parametrize("pads", ['"MP1": 2, ', ""])
def test_split_gate_with_one_level_or_none_fails(pads, tmp_path, root):
    cells = tmp_path / "cells"
    shutil.copytree(root / CASES, cells)
    edit(cells / "whf_test_split" / "layout.py", '"MP1": 2, "MN1": 0, ', pads)
    schematic = cdl.read(cells / "whf_test_split" / "whf_test_split.cdl", "whf_test_split")
    with pytest.raises(recipe.RecipeError, match="PADS: MP1 and MN1 have gates A and B, so each needs its own"):
        recipe.load("whf_test_split", schematic, cells)


# Fingers

def test_two_finger_cell_has_two_gates_a_device(fingers_build):
    _, gds, assembly = fingers_build
    source, top = read_gds(gds)
    gates = (db.Region(top.begin_shapes_rec(source.layer(1, 0))) &
             db.Region(top.begin_shapes_rec(source.layer(5, 0)))).merged()
    # each finger is half the total width: 0.8 um in the P row and 0.5 um in the N row
    heights = sorted(polygon.bbox().height() for polygon in gates.each())
    assert heights == [500, 500, 800, 800]
    assert assembly.parts["MP.0"].w == 800 and assembly.parts["MN.1"].w == 500


def test_two_finger_report_gives_total_width(fingers_build):
    folder, _, _ = fingers_build
    lines = (folder / "reports" / "devices" / "whf_test_fingers.csv").read_text().splitlines()
    assert "MP,sg13_lv_pmos,1.6,0.13,2,magic:sg13g2::sg13_lv_pmos" in lines


def test_wrong_finger_width_does_not_match(fingers_build, root, tmp_path):
    folder, gds, _ = fingers_build
    text = (root / CASES / "whf_test_fingers" / "whf_test_fingers.cdl").read_text()
    (tmp_path / "wide.cdl").write_text(text.replace("w=1.6u", "w=3.2u"))
    database = kitlvs.run("whf_test_fingers", gds, tmp_path / "wide.cdl", tmp_path / "lvs")
    assert kitlvs.verdict(database, "whf_test_fingers") != {}
