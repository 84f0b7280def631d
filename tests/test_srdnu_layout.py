"""Assembly of whf_srdnu_1."""

import os
import shutil

import klayout.db as db
import pytest

from whichfirst import cdl, layout, recipe, template
from whichfirst.layout import placement, wiring

CELL = "whf_srdnu_1"


@pytest.fixture(scope="module")
def latch(tmp_path_factory, root):
    folder = tmp_path_factory.mktemp("latch")
    os.chdir(root)
    out, assembly = layout.build(CELL, out=folder / "gds" / f"{CELL}.gds", build_dir=folder,
                                 reports_dir=folder / "reports")
    source = db.Layout()
    source.read(str(out))
    return folder, source, source.top_cell(), assembly


def region(source, top, number, datatype=0):
    return db.Region(top.begin_shapes_rec(source.layer(number, datatype)))


def column_x(assembly, name):
    return placement.device_x(assembly, assembly.column_of[name])


def boundary_beside(assembly, name, row, net):
    """The node of a net beside a device in one row."""
    for slot in assembly.boundaries_of[assembly.column_of[name]]:
        node = placement.node_pair(assembly, slot)[0 if row == "p" else 1]
        if node.net == net:
            return slot, node
    raise AssertionError(f"no {net} beside {name} in the {row} row")


def test_narrow_rows_leave_four_levels_a_metal2_pitch_apart(latch):
    _, _, _, assembly = latch
    steps = [high - low for low, high in zip(assembly.level_y, assembly.level_y[1:])]
    print(f"levels at {[y / 1000 for y in assembly.level_y]} um")
    assert len(assembly.level_y) == 4
    # Metal2 width and spacing, 0.20 + 0.21 um
    assert min(steps) >= 410


def test_only_lone_contacts_are_stretched(latch):
    _, _, _, assembly = latch
    # NM beside MNB.0 is joined only by the N-row Metal2 wire; Q beside MPQ.0 is a strapped pin
    _, lone = boundary_beside(assembly, "MNB.0", "n", "NM")
    _, strapped = boundary_beside(assembly, "MPQ.0", "n", "Q")
    lone_box, raw_box = wiring.stub(assembly, lone), wiring.raw_stub(assembly, lone)
    print(f"NM stub {lone_box.height()} nm tall, contact metal {raw_box.height()} nm")
    assert lone_box.area() >= assembly.rule.M1_d > raw_box.area()
    assert wiring.stub(assembly, strapped) == wiring.raw_stub(assembly, strapped)


def test_slot_pins_stand_clear_of_second_metal(latch):
    _, source, top, assembly = latch
    pins = {text.string: text for text in db.Texts(top.begin_shapes_rec(source.layer(8, 25))).each()}
    shapes = [polygon.bbox() for polygon in region(source, top, 8, 2).each()]
    metal2 = [polygon.bbox() for polygon in region(source, top, 10).each()]
    for name, half in (("S_N", "p"), ("R_N", "n")):
        text = pins[name]
        pin = next(box for box in shapes if box.contains(db.Point(text.x, text.y)))
        gap = min(pin.left - box.right if box.right <= pin.left else box.left - pin.right for box in metal2)
        print(f"pin {name}: {pin}, least Metal2 gap {gap} nm")
        assert gap >= 410
        assert all(box.right <= pin.left or box.left >= pin.right for box in metal2)
        # S_N lies in the upper half of the cell and R_N in the lower
        assert (pin.bottom > 1890) if half == "p" else (pin.top < 1890)


def test_bars_reach_the_row_wire(latch):
    _, source, top, assembly = latch
    via = region(source, top, 19)
    metal1 = region(source, top, 8).merged()
    for bar in assembly.recipe.bars:
        x = placement.device_x(assembly, bar.column)
        y = wiring.row_track(assembly, bar.row)
        pad = assembly.level_y[bar.level]
        cut = via & db.Region(db.Box(x - 5, y - 5, x + 5, y + 5))
        line = metal1 & db.Region(db.Box(x - 5, min(pad, y), x + 5, max(pad, y)))
        assert not cut.is_empty(), f"no Via1 on the bar of {bar.net} at x {x}"
        # one Metal1 piece from the gate contact to the Via1
        assert line.merged().count() == 1
    assert {bar.net for bar in assembly.recipe.bars} == {"S_N", "R_N"}


def test_single_row_drop_leaves_the_other_row_alone(latch):
    _, source, top, assembly = latch
    # NQ1's P contact beside MP1F is led down to level 3; the N row there is the open stack midpoint MID7
    slot, node = boundary_beside(assembly, "MP1F", "p", "NQ1")
    other = placement.node_pair(assembly, slot)[1]
    assert other.kind == "open"
    metal1 = region(source, top, 8).merged()
    lowest = min(polygon.bbox().bottom for polygon in (metal1 & db.Region(
        db.Box(node.x - 5, assembly.level_y[0], node.x + 5, assembly.p_top))).each())
    print(f"NQ1 drop ends at {lowest} nm, level 3 at {assembly.level_y[3]} nm")
    assert assembly.level_y[2] < lowest <= assembly.level_y[3]


def test_landing_only_where_second_metal_lands(latch):
    _, source, top, assembly = latch
    via = region(source, top, 19)
    metal1 = region(source, top, 8).merged()
    # NQ2 runs on Metal1 at level 1; Q1 on Metal2 at level 0
    _, nq2 = boundary_beside(assembly, "MP3F", "p", "NQ2")
    _, q1 = boundary_beside(assembly, "MP2S", "p", "Q1")
    near = lambda node: via & db.Region(db.Box(node.x - 5, 0, node.x + 5, assembly.height))
    assert near(nq2).is_empty()
    y = assembly.level_y[0]
    assert not (via & db.Region(db.Box(q1.x - 5, y - 5, q1.x + 5, y + 5))).is_empty()
    # between levels 1 and 2 the lead of NQ2 is a plain line
    middle = (assembly.level_y[1] + assembly.level_y[2]) // 2
    cut = metal1 & db.Region(db.Box(nq2.x - 300, middle - 5, nq2.x + 300, middle + 5))
    widths = [polygon.bbox().width() for polygon in cut.each() if polygon.bbox().left <= nq2.x <= polygon.bbox().right]
    print(f"NQ2 lead {widths} nm wide at {middle} nm")
    assert widths == [assembly.rule.M1_a]


def test_crossing_supplies_at_a_chain_end_inside_the_cell(latch):
    _, _, _, assembly = latch
    slot, vss = boundary_beside(assembly, "MPFS", "p", "VSS")
    vdd = placement.node_pair(assembly, slot)[1]
    following = assembly.sequence[assembly.sequence.index(slot) + 1]
    print(f"VSS contact at {vss.x}, VDD contact at {vdd.x}, next chain at {following.x} nm")
    assert vdd.net == "VDD" and vdd.x > vss.x and following.kind == "boundary"
    # the moved contact and its crossing line keep a break's spacing from the next chain
    assert following.x - vdd.x >= assembly.rule.Cnt_a + 2 * assembly.rule.Cnt_c + assembly.rule.Act_b


def test_area_beside_the_kit_latch(latch):
    _, _, _, assembly = latch
    area = assembly.width * assembly.height / 1e6
    print(f"{CELL}: {assembly.width // assembly.site} sites, {area:.2f} um2, "
          f"{area / 30.8448:.2f} times sg13g2_dlhq_1")
    assert assembly.width % assembly.site == 0


# Faulty recipes

def load(cells):
    schematic = cdl.read(cells / CELL / f"{CELL}.cdl", CELL)
    return recipe.load(CELL, schematic, cells)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path} no longer holds {old!r}"
    path.write_text(text.replace(old, new))


REFUSED = {
    "slot pin without PIN": ([('PIN("S_N"), PIN("R_N"),', 'PIN("R_N"),')], "PINS: pin S_N stands in a slot, but"),
    "PIN without slot pin": ([('"S_N": ("slot", "p")', '"S_N": "MP2S"')], "COLUMNS: PIN('S_N') stands in COLUMNS"),
    "lead in no row": ([('"S_N": ("slot", "p")', '"S_N": ("slot", "q")')], "the lead of pin S_N runs in row 'q'"),
    "bar without gate contact": ([('"MP1F": 1, "MP1S": 0,', '"MP1F": 1,')],
                                 "BARS: the gate of MP1S has no contact of its own in PADS"),
    "bar into no row": ([('("MP1S", "n")', '("MP1S", "x")')], "BARS: the bar of MP1S runs into row 'x'"),
    "drop with no level": ([('("NQ4", "MN7F", None, 2)', '("NQ4", "MN7F", None, None)')],
                           "DROPS: the contacts of NQ4 beside MN7F need a level in at least one row"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_faulty_recipe_is_refused(case, cell_copy):
    edits, message = REFUSED[case]
    for old, new in edits:
        edit(cell_copy / CELL / "layout.py", old, new)
    with pytest.raises(recipe.RecipeError) as caught:
        load(cell_copy)
    print(caught.value)
    assert message in str(caught.value)


def assemble(cells, folder):
    tech = template.load("tech/template.toml")
    schematic = cdl.read(cells / CELL / f"{CELL}.cdl", CELL)
    drawn = {path.stem: (path, "magic") for path in (folder / "devices" / CELL).glob("*.gds")}
    return layout.Assembly(CELL, tech, schematic, load(cells), drawn)


STOPPED = {
    # both rows carry CN beside MPB.1, so one level is not enough
    "single-row drop on a strap": ([('("Q2", "MN4F", None, 3),', '("Q2", "MN4F", None, 3), ("CN", "MPB.1", 2, None),')],
                                   "DROPS: both rows carry CN beside MPB.1; give a level for each row"),
    "drop where its row lacks the net": ([('("NQ4", "MN7F", None, 2)', '("NQ4", "MN7F", 2, None)')],
                                         "DROPS: no boundary beside MP1F carries NQ4 in the P row"),
    "chains joined where the supplies cross": ([('("MPF", "MNF"), ("MPFS", "MNFS"),\n    BREAK,\n    ("MPA.1", "MNA.1"),',
                                  '("MPF", "MNF"), ("MPFS", "MNFS"),\n    ("MPA.1", "MNA.1"),')],
                                "does not touch net"),
    "lead without row wire": ([('("S_N", "p"), ', '')], "PINS: the lead of pin S_N ends in the p row, but"),
}


@pytest.mark.parametrize("case", STOPPED)
def test_faulty_recipe_stops_the_assembly(case, cell_copy, root, latch):
    os.chdir(root)
    folder, _, _, _ = latch
    edits, message = STOPPED[case]
    for old, new in edits:
        edit(cell_copy / CELL / "layout.py", old, new)
    with pytest.raises((layout.LayoutError, recipe.RecipeError)) as caught:
        assemble(cell_copy, folder).run()
    print(caught.value)
    assert message in str(caught.value)


# Spacing by the height of first metal

class Rule:
    M1_b = 180


class Stub:
    rule = Rule()


@pytest.mark.parametrize("gap, needed", [(179, 80 + 180 + 150), (180, 0)])
def test_metal_gap_at_the_spacing_limit(gap, needed):
    # a line 160 nm wide ending 'gap' below a gate contact 300 nm wide
    line, pad = [(0, 1000, 80)], [(1000 + gap, 1300 + gap, 150)]
    assert placement.metal_gap(Stub(), line, pad) == needed
    assert placement.metal_gap(Stub(), pad, line) == needed


def test_metal_gap_takes_the_widest_pair_in_either_order():
    line = (0, 2000, 80)
    landing = (900, 1190, 145)
    pad = (1000, 1300, 150)
    far = (3000, 3300, 150)
    for left, right in (([line, landing], [far, pad]), ([landing, line], [pad, far])):
        print(f"{left} beside {right}: {placement.metal_gap(Stub(), left, right)} nm")
        assert placement.metal_gap(Stub(), left, right) == 145 + 180 + 150
        assert placement.metal_gap(Stub(), right, left) == 145 + 180 + 150
