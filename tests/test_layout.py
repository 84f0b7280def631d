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
    # MPY (0.8 um) and MPKI (0.3 um) share the VDD contact between their columns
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
    assert labels["A"] == round(column_x(assembly, "MPKA") * 1000)
    assert labels["B"] == round(column_x(assembly, "MPFS") * 1000)


def test_second_metal_keeps_clear_of_every_pin(celem_build):
    _, gds, _ = celem_build
    source, top = read_gds(gds)
    metal2 = list(db.Region(top.begin_shapes_rec(source.layer(10, 0))).each())
    pins = [box.bbox() for box in db.Region(top.begin_shapes_rec(source.layer(8, 2))).each()
            if box.bbox().width() < 1000]
    gaps = []
    for pin in pins:
        for shape in metal2:
            box = shape.bbox()
            assert box.right <= pin.left or box.left >= pin.right, f"Metal2 {box} over pin {pin}"
            gaps.append(pin.left - box.right if box.right <= pin.left else box.left - pin.right)
    print(f"least Metal2 gap to a pin: {min(gaps)} nm")
    # one Metal2 width and spacing (0.20 + 0.21 um); the widened gaps stop exactly there
    assert min(gaps) == 410


def test_rising_pin_holds_two_tracks_below_the_rail(celem_build):
    _, gds, _ = celem_build
    source, top = read_gds(gds)
    pins = [box.bbox() for box in db.Region(top.begin_shapes_rec(source.layer(8, 2))).each()
            if box.bbox().width() < 1000 and box.bbox().height() < 1500]
    assert len(pins) == 2
    for pin in pins:
        # Metal1 tracks every 0.48 um; a 0.29 um Via1 landing must fit around two of them
        tracks = [y for y in range(0, 3780, 480) if pin.bottom + 145 <= y <= pin.top - 145]
        assert len(tracks) >= 2, f"pin {pin} holds tracks {tracks}"
        assert 3560 - pin.top >= 180


def test_narrow_device_keeps_its_channel_width(celem_build):
    _, gds, assembly = celem_build
    source, top = read_gds(gds)
    channels = (db.Region(top.begin_shapes_rec(source.layer(1, 0)))
                & db.Region(top.begin_shapes_rec(source.layer(5, 0))))
    x = round(column_x(assembly, "MNKA") * 1000)
    heights = [box.bbox().height() for box in channels.each() if box.bbox().left < x < box.bbox().right
               and box.bbox().top < 1500]
    # MNKA is 0.2 um wide, narrower than the 0.3 um its contacts need
    assert heights == [200]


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
    schematic = cdl.read(cells / cell / f"{cell}.cdl", cell,
                         config="tests/cases/cdl/cells.toml" if cell.startswith("whf_test_") else cdl.CONFIG)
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
    edit(cell_copy / "whf_celem2_1" / "layout.py", '"MPF": 0,', f'"MPF": {count},')
    with pytest.raises(layout.LayoutError, match=f"PADS: the gate contact of MPF is on level {count}"):
        assemble(cell_copy, "whf_celem2_1", folder).run()


def test_last_level_is_taken(celem_build):
    _, gds, assembly = celem_build
    # By hand: the widest NMOS (0.5 um) ends at 0.48 + 0.5 = 0.98 um and the widest PMOS (0.8 um)
    # starts at 3.30 - 0.8 = 2.50 um; their contact metal stops Cnt.c = 0.07 um inside, at 0.91
    # and 2.57 um. A gate contact pad is 0.30 um high and keeps M1.b = 0.18 um from it, so levels
    # run from 0.91 + 0.18 + 0.15 = 1.24 um to 2.57 - 0.18 - 0.15 = 2.24 um on the Metal2 pitch
    # of 0.41 um: three levels, 1.24, 1.74 and 2.24 um
    levels = [1.24, 1.74, 2.24]
    assert [y / 1000 for y in assembly.level_y] == pytest.approx(levels)

    # the cell is drawn with gate contacts on the last level and on none past it
    source, top = read_gds(gds)
    contacts = db.Region(top.begin_shapes_rec(source.layer(6, 0)))
    poly = db.Region(top.begin_shapes_rec(source.layer(5, 0)))
    active = db.Region(top.begin_shapes_rec(source.layer(1, 0)))
    gate_contacts = (contacts & poly) - active
    heights = sorted({polygon.bbox().center().y / 1000 for polygon in gate_contacts.each()})
    print(f"gate contacts at {heights} um")
    assert heights == pytest.approx(levels)


# each case: recipe edits, then the start of the message that must stop the assembly
REFUSED = {
    "gate without contact": ([('"MPF": 0, ', "")], "PADS: the gate CN of MPF and MNF has no contact"),
    # B on Metal1 at level 0 runs from MPKB over the CNB gate contact of MPKWB
    "Metal1 wire over another net": ([('"MPKB": 1,', '"MPKB": 0,'), ('"MPB.0": 1,', '"MPB.0": 0,'),
                                      ('("B", 1, "Metal1")', '("B", 0, "Metal1")')], "Metal1 of B and CN meet"),
    # CNB on Metal2 at level 0 lies under the CN wire that runs there from the bridge to the keeper
    "Metal2 wires of two nets on one level": ([('("CNB", 0, "Metal1")', '("CNB", 0)')], "Metal2 of CN and CNB meet"),
    "Metal2 across a pin": ([('("B", 2, "Metal1")', '("B", 2, "Metal2")')],
                            "WIRES: wire B on level 2 crosses the x-range of pin B"),
    "row wire across a pin": ([('("NM", "n")]', '("NM", "n"), ("VSS", "n")]')],
                              "ROW_WIRES: wire VSS in the n row crosses the x-range of pin"),
    "wire with one anchor": ([('("CNB", 0, "Metal1")', '("CNB", 2, "Metal1")')],
                             "WIRES: wire CNB on level 2 meets 1 gate contact, pin or joined contact of CNB there "
                             "and needs two"),
    "drop where one row lacks the net": ([('("CN", "MPKWB", 2, 0)', '("PM", "MPA.0", 2, 0)')],
                                         "DROPS: no boundary beside MPA.0 carries PM in both rows"),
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


def test_rising_pin_past_the_rail_fails(cell_copy, root, celem_build):
    os.chdir(root)
    folder, _, _ = celem_build
    built = assemble(cell_copy, "whf_celem2_1", folder)
    # lower the VDD rail to 2.9 um; pin A's second track at 2.88 um would need first metal to 3.025 um
    built.tech["rails"]["VDD"]["y0"] = 2.9
    with pytest.raises(layout.LayoutError) as caught:
        built.run()
    print(caught.value)
    assert "PINS: pin A needs first metal up to 3.025 um to hold two tracks" in str(caught.value)


def test_sizing_and_schematic_must_agree(cell_copy, root):
    os.chdir(root)
    edit(cell_copy / "whf_celem2_1" / "whf_celem2_1.cdl", "MPY Y CN VDD VDD sg13_lv_pmos m=1 w=800.00n",
         "MPY Y CN VDD VDD sg13_lv_pmos m=1 w=810.00n")
    with pytest.raises(layout.LayoutError, match="MPY is sg13_lv_pmos W/L 0.8/0.13 nf 1 m 1 in the sizing"):
        layout.build("whf_celem2_1", out=cell_copy / "x.gds", cells_dir=cell_copy, build_dir=cell_copy / "b",
                     reports_dir=cell_copy / "r")


@pytest.mark.parametrize("old, new, words", [
    ("ng=2\nMPB", "ng=1\nMPB", "MPA is sg13_lv_pmos W/L 1.6/0.13 nf 2 m 1 in the sizing table and "
                               "sg13_lv_pmos W/L 1.6/0.13 nf 1 m 1"),
    ("MPA PM A VDD VDD sg13_lv_pmos m=1", "MPA PM A VDD VDD sg13_lv_pmos m=2", "nf 2 m 2 in the schematic"),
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
    edit(cell_copy / "whf_celem2_1" / "layout.py", '"A": ("MPKA", "up")', '"A": ("MPKB", "up")')
    shutil.copytree(cell_copy, tmp_path / "project" / "cells")
    for name in ("tech", "signoff"):
        shutil.copytree(root / name, tmp_path / "project" / name)
    os.chdir(tmp_path / "project")
    try:
        assert layout.main(["whf_celem2_1"]) == 1
    finally:
        os.chdir(root)
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "PINS: pin A is at MPKB" in error


# Split gates

def build_case(tmp_path_factory, root, cell):
    """A test cell of tests/cases/cells drawn into its own folder."""
    folder = tmp_path_factory.mktemp(cell)
    os.chdir(root)
    out, assembly = layout.build(cell, out=folder / f"{cell}.gds", cells_dir=root / CASES, build_dir=folder,
                                 reports_dir=folder / "reports", config=root / "tests" / "cases" / "cdl" / "cells.toml")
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
    schematic = cdl.read(cells / "whf_test_split" / "whf_test_split.cdl", "whf_test_split",
                         config=root / "tests" / "cases" / "cdl" / "cells.toml")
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


# Pins and the cell sides

def signal_pins(gds):
    source, top = read_gds(gds)
    return [box.bbox() for box in db.Region(top.begin_shapes_rec(source.layer(8, 2))).each()
            if box.bbox().width() < 1000]


@pytest.mark.parametrize("cell", ["whf_celem2_1", "whf_srdnu_1"])
def test_pins_keep_a_landing_from_the_sides(cell, tmp_path_factory, root, celem_build):
    if cell == "whf_celem2_1":
        _, gds, assembly = celem_build
    else:
        folder = tmp_path_factory.mktemp("sides")
        os.chdir(root)
        gds, assembly = layout.build(cell, out=folder / "gds" / f"{cell}.gds", build_dir=folder,
                                     reports_dir=folder / "reports")
    # half a 0.29 um Via1 landing and half the 0.18 um Metal1 spacing, on the 5 nm grid
    side = 235
    assert assembly.rule.pin_side() == side
    pins = signal_pins(gds)
    gaps = [min(pin.left, assembly.width - pin.right) for pin in pins]
    print(f"{cell}: pins {[str(pin) for pin in pins]}, least gap to a side {min(gaps)} nm")
    assert min(gaps) == side


def test_pin_side_shift_just_past_and_at_the_limit(monkeypatch, celem_build):
    from whichfirst.layout import placement
    _, _, assembly = celem_build
    side = assembly.rule.pin_side()
    for ranges, shift in (({"A": (3, side - 5, side + 295), "Y": (0, side + 400, side + 700)}, 5),
                          ({"A": (3, side + 400, side + 700), "Y": (0, side - 5, side + 295)}, 5),
                          ({"A": (3, side, side + 300), "Y": (0, side + 10, side + 310)}, None)):
        monkeypatch.setattr(placement, "pin_ranges", lambda _assembly, ranges=ranges: ranges)
        found = placement.pin_sides(assembly)
        print(ranges, found)
        assert found == ([(0, shift)] if shift else [])


@pytest.mark.parametrize("past, sites", [(5, 21), (0, 20)])
def test_pin_near_the_right_side_widens_the_cell(monkeypatch, celem_build, past, sites):
    from whichfirst.layout import placement
    _, _, assembly = celem_build
    side, width = assembly.rule.pin_side(), assembly.width
    for near in ({"B": (3, width - side - 300 + past, width - side + past), "Y": (0, 300, 600)},
                 {"Y": (0, 300, 600), "B": (3, width - side - 300 + past, width - side + past)}):
        monkeypatch.setattr(placement, "pin_ranges", lambda _assembly, near=near: near)
        found = placement.cell_width(assembly, width - 1000)
        print(f"pins {near} nm in a cell of {width} nm give {found // assembly.site} sites")
        assert found // assembly.site == sites
