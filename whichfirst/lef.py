# LEF abstract writer

import argparse
import math
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from whichfirst import cdl
from whichfirst.template import TemplateError, load as load_template

GENERATOR = "whichfirst.lef"
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
RAIL_USES = {"top": "POWER", "bottom": "GROUND"}


class LefError(Exception):
    pass


# An access point is a Via1 landing, a square of the Via1 size (V1_a) grown on
# every side by the Metal1 end enclosure of Via1 (V1_c1). Its centre sits on a
# Metal1 track of make_tracks (y = y_offset + k * y_pitch with the cell placed
# R0 at the origin) at any x on the manufacturing grid, and the square lies
# wholly inside the union of the pin's shapes. Each track counts once.
@dataclass(frozen=True)
class AccessRule:
    landing: int
    track_offset: int
    track_pitch: int
    grid: int


# A Metal2 exit is a Via1 on the pin (landing wholly inside, any grid y), a jog of
# at most one pitch to a make_tracks Metal2 track inside the cell, and a wire on
# that track to the top or bottom edge, all clear of the cell's Metal2 and Via1 by
# Mn_b and V1_b, measured Euclidean as the kit's deck does. The template has no
# Metal2 end enclosure of Via1, so the Metal2 landing is the Metal1 landing.
@dataclass(frozen=True)
class ExitRule:
    cut: int
    landing: int
    cut_space: int
    wire: int
    space: int
    pitch: int
    offset: int
    site: int
    grid: int


@dataclass(frozen=True)
class Setup:
    dbu: float
    height: int
    site: str
    site_width: int
    layers: dict
    rails: dict
    edges: dict
    access: AccessRule
    exits: ExitRule


def steps(microns, dbu, what):
    if isinstance(microns, bool) or not isinstance(microns, (int, float)):
        raise LefError(f"template {what} is {microns!r}, not a length in um")
    value = Decimal(repr(microns)) / Decimal(repr(dbu))
    if value != value.to_integral_value():
        raise LefError(f"template {what} of {microns} um is off the {dbu} um database grid")
    return int(value)


def grid_steps(microns, dbu, grid, what):
    value = steps(microns, dbu, what)
    if value <= 0 or value % grid:
        raise LefError(f"template {what} of {microns} um is not a positive multiple of the manufacturing grid")
    return value


def read_setup(template):
    try:
        cell = template["cell"]
        dbu = cell["dbu"]
        tracks = template["tracks"]
        metal1 = tracks["make_tracks"]["metal1"]
        metal2 = tracks["make_tracks"]["metal2"]
        rules = template["rules"]
        layers = {name: tuple(template["layers"][name])
                  for name in ("prBoundary", "Metal1", "Metal1_pin", "Metal1_text", "Via1", "Metal2",
                               "Metal2_pin", "Metal2_text")}
        rails = {}
        edges = {}
        for name, rail in template["rails"].items():
            edge = rail["edge"]
            if edge not in RAIL_USES:
                raise LefError(f"template puts rail {name} on edge {edge!r}, expected top or bottom")
            if edge in edges:
                raise LefError(f"template puts rails {edges[edge][0]} and {name} on the {edge} edge")
            rails[name] = RAIL_USES[edge]

            # Keep the outer edge
            key = "y0" if edge == "bottom" else "y1"
            edges[edge] = (name, steps(rail[key], dbu, f"rail {name} {key}"))
        for edge in RAIL_USES:
            if edge not in edges:
                raise LefError(f"template has no rail on the {edge} edge")

        access = AccessRule(
            landing=steps(rules["V1_a"], dbu, "V1_a") + 2 * steps(rules["V1_c1"], dbu, "V1_c1"),
            track_offset=steps(metal1["y_offset"], dbu, "Metal1 make_tracks y_offset"),
            track_pitch=steps(metal1["y_pitch"], dbu, "Metal1 make_tracks y_pitch"),
            grid=steps(tracks["lef"]["manufacturing_grid"], dbu, "manufacturing grid"),
        )
        if access.grid <= 0:
            raise LefError(f"template manufacturing grid of {tracks['lef']['manufacturing_grid']} um is not positive")
        offset = steps(metal2["x_offset"], dbu, "Metal2 make_tracks x_offset")
        if offset % access.grid:
            raise LefError(f"template Metal2 make_tracks x_offset of {metal2['x_offset']} um "
                           f"is off the manufacturing grid")
        exits = ExitRule(
            cut=steps(rules["V1_a"], dbu, "V1_a"),
            landing=access.landing,
            cut_space=steps(rules["V1_b"], dbu, "V1_b"),
            wire=steps(rules["Mn_a"], dbu, "Mn_a"),
            space=steps(rules["Mn_b"], dbu, "Mn_b"),
            pitch=grid_steps(metal2["x_pitch"], dbu, access.grid, "Metal2 make_tracks x_pitch"),
            offset=offset,
            site=grid_steps(cell["site_width"], dbu, access.grid, "site width"),
            grid=access.grid,
        )
        return Setup(dbu=dbu, height=steps(cell["height"], dbu, "cell height"), site=cell["site"],
                     site_width=exits.site, layers=layers, rails=rails, edges=edges, access=access, exits=exits)
    except (KeyError, TypeError) as error:
        raise LefError(f"template lacks {error}; regenerate it with python -m whichfirst.template") from None


# Schematic

def read_pininfo(cdl_path, cell):
    cdl_path = Path(cdl_path)
    if not cdl_path.is_file():
        raise LefError(f"{cell}: schematic {cdl_path} not found")
    try:
        ports, body = cdl.subckt(cdl_path, cell)
    except cdl.CdlError as error:
        raise LefError(str(error)) from None

    directions = {}
    for name, kind in cdl.pin_info(body).items():
        if kind not in DIRECTIONS:
            raise LefError(f"{cell}: {cdl_path} gives pin {name} the direction {kind!r}, expected I, O or B")
        directions[name] = DIRECTIONS[kind]

    if not directions:
        raise LefError(f"{cell}: {cdl_path} has no *.PININFO line in .SUBCKT {cell}")
    for name in directions:
        if name not in ports:
            raise LefError(f"{cell}: {cdl_path} PININFO names {name}, which is not a port of .SUBCKT {cell}")
    for name in ports:
        if name not in directions:
            raise LefError(f"{cell}: {cdl_path} port {name} has no PININFO entry")
    return {name: directions[name] for name in ports}


# Layout

def read_gds(gds_path, cell):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LefError(f"{cell}: GDS {gds_path} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{cell}: cannot read GDS {gds_path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{cell}: GDS {gds_path} has no cell named {cell}")
    return layout, top


def flat_region(layout, top, number, name, where):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index)).merged()
    for polygon in region.each():
        if not polygon.is_rectilinear():
            raise LefError(f"{where}: {name} shape {polygon} is not rectilinear, so it has no LEF RECTs")
    return region


def flat_labels(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return []
    return [(text.string, db.Point(text.x, text.y)) for text in db.Texts(top.begin_shapes_rec(index)).each()]


def read_boundary(layout, top, setup, where, um):
    boundary = flat_region(layout, top, setup.layers["prBoundary"], "prBoundary", where)
    if boundary.is_empty():
        raise LefError(f"{where}: no prBoundary on {setup.layers['prBoundary']}")
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"{where}: prBoundary is not one rectangle")
    box = boundary.bbox()

    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{where}: prBoundary starts at {um(box.left)} {um(box.bottom)} um, not at the origin")
    if box.width() % setup.site_width:
        raise LefError(f"{where}: width {um(box.width())} um is not a whole number of "
                       f"{setup.site} sites of {um(setup.site_width)} um")
    if box.height() != setup.height:
        raise LefError(f"{where}: height {um(box.height())} um differs from the template's {um(setup.height)} um")
    return box


def label_pins(pins, labels, directions, where, um):
    """Group merged pin shapes by the label inside them."""
    for name, point in labels:
        if not any(polygon.inside(point) for polygon in pins.each()):
            raise LefError(f"{where}: label {name} at {spot(point, um)} lies outside every Metal1 pin shape")
        if name not in directions:
            raise LefError(f"{where}: label {name} has no PININFO entry")

    shapes = {}
    for polygon in pins.each():
        names = sorted({name for name, point in labels if polygon.inside(point)})
        if not names:
            raise LefError(f"{where}: Metal1 pin shape at {spot(polygon.bbox(), um)} carries no label")
        if len(names) > 1:
            raise LefError(f"{where}: Metal1 pin shape at {spot(polygon.bbox(), um)} carries labels {', '.join(names)}")
        shapes.setdefault(names[0], db.Region()).insert(polygon)

    for name in directions:
        if name not in shapes:
            raise LefError(f"{where}: PININFO pin {name} has no label on Metal1 text")
    return shapes


def check_rails(shapes, setup, box, where, um):
    for name, use in setup.rails.items():
        if name not in shapes:
            raise LefError(f"{where}: no {name} rail pin")
        edge = db.Box(0, box.top - 1, box.right, box.top) if use == "POWER" else db.Box(0, 0, box.right, 1)
        if not (db.Region(edge) - shapes[name]).is_empty():
            raise LefError(f"{where}: {name} pin shapes do not span the cell along its "
                           f"{'top' if use == 'POWER' else 'bottom'} edge")

        # Keep the rail within the sides
        for polygon in shapes[name].each():
            bounds = polygon.bbox()
            if bounds.left < box.left or bounds.right > box.right:
                side, x = ("left", box.left) if bounds.left < box.left else ("right", box.right)
                raise LefError(f"{where}: {name} rail on Metal1 pin at {spot(bounds, um)} runs past the {side} side "
                               f"at x {um(x)} um; the prBoundary is {spot(box, um)}")


def check_reach(layout, top, setup, box, where, um):
    """Refuse Metal1, Via1 and Metal2 past the prBoundary's sides or the rails' outer edges."""
    (low_rail, low), (high_rail, high) = setup.edges["bottom"], setup.edges["top"]
    allowed = db.Box(box.left, box.bottom + low, box.right, box.bottom + high)
    for name in ("Metal1", "Via1", "Metal2"):
        index = layout.find_layer(*setup.layers[name])
        if index is None:
            continue
        drawn = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(index)).each()]
        for shape in sorted(drawn, key=lambda item: (item.left, item.bottom, item.right, item.top)):
            if shape.left < allowed.left:
                limit = f"the left side at x {um(allowed.left)} um"
            elif shape.right > allowed.right:
                limit = f"the right side at x {um(allowed.right)} um"
            elif shape.bottom < allowed.bottom:
                limit = f"the outer edge of the {low_rail} rail at y {um(allowed.bottom)} um"
            elif shape.top > allowed.top:
                limit = f"the outer edge of the {high_rail} rail at y {um(allowed.top)} um"
            else:
                continue
            raise LefError(f"{where}: {name} shape at {spot(shape, um)} reaches past {limit}; "
                           f"the prBoundary is {spot(box, um)}")


# Access points

def doubled(region):
    """The region with every coordinate doubled, so that a landing's half side is a whole number."""
    return region.transformed(db.ICplxTrans(2.0)).merged()


def via_spans(pin, y, landing, grid):
    """Ranges in dbu of the grid x where a landing centred at height y lies inside the doubled pin."""
    bounds = pin.bbox()
    band = db.Box(bounds.left - 2, 2 * y - landing, bounds.right + 2, 2 * y + landing)

    # Block every x where the band leaves the pin
    blocked = []
    for polygon in (db.Region(band) - pin).each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            blocked.append((piece.bbox().left, piece.bbox().right))

    # Find the free stretches
    start = band.left
    stretches = []
    for left, right in sorted(blocked):
        if left > start:
            stretches.append((start, left))
        start = max(start, right)
    if band.right > start:
        stretches.append((start, band.right))

    # Fit landings centred on the grid
    step = 2 * grid
    spans = []
    for left, right in stretches:
        first = -((left + landing) // -step) * step
        last = (right - landing) // step * step
        if first <= last:
            spans.append((first // 2, last // 2))
    return spans


def access_tracks(region, rule):
    """Heights in dbu of the Metal1 tracks that hold an access point in region."""
    if region.is_empty():
        return []
    pin = doubled(region)
    first = -((pin.bbox().bottom // 2 - rule.track_offset) // -rule.track_pitch)
    last = (pin.bbox().top // 2 - rule.track_offset) // rule.track_pitch
    heights = [rule.track_offset + k * rule.track_pitch for k in range(first, last + 1)]
    return [y for y in heights if via_spans(pin, y, rule.landing, rule.grid)]


# Metal2 exits

def track_phases(rule):
    """Offsets in dbu of the Metal2 tracks in cell coordinates, one for each placement column."""
    # A flipped (MY) cell meets the same phases, because its width is whole sites and the track offset is 0.
    count = rule.pitch // math.gcd(rule.pitch, rule.site)
    return [(rule.offset - column * rule.site) % rule.pitch for column in range(count)]


def gap(first, second):
    """Squared Euclidean distance between two boxes given as (left, bottom, right, top)."""
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return dx * dx + dy * dy


def too_close(box, obstacles, space):
    return next((obstacle for obstacle in obstacles if gap(box, obstacle) < space * space), None)


def exit_blockers(x_via, x_track, y, rule, bounds, metal2, cuts):
    """Obstacles in the way of the exits up and down, empty if either exit is free; boxes in doubled dbu."""
    via, track, height = 2 * x_via, 2 * x_track, 2 * y
    landing, wire = rule.landing, rule.wire

    # Check cut, landing and jog
    cut = (via - rule.cut, height - rule.cut, via + rule.cut, height + rule.cut)
    blocker = too_close(cut, cuts, 2 * rule.cut_space)
    if blocker:
        return [blocker]
    boxes = [(via - landing, height - landing, via + landing, height + landing)]
    if via != track:
        boxes.append((min(via, track), height - wire, max(via, track), height + wire))
    for box in boxes:
        blocker = too_close(box, metal2, 2 * rule.space)
        if blocker:
            return [blocker]

    # Try the wire up, then down
    blockers = []
    for wire_box in ((track - wire, height - wire, track + wire, 2 * bounds.top),
                     (track - wire, 2 * bounds.bottom, track + wire, height + wire)):
        blocker = too_close(wire_box, metal2, 2 * rule.space)
        if not blocker:
            return []
        blockers.append(blocker)
    return blockers


def metal2_exits(region, metal2, via1, rule, bounds):
    """Tracks with a free Metal2 exit from the pin region in each phase, and what blocks the other tracks.

    Each phase gets a sorted list of track x in dbu and a dict of blocking
    shapes, from doubled (left, bottom, right, top) to layer name and box.
    """
    phases = track_phases(rule)
    found = [set() for _ in phases]
    blocked = [{} for _ in phases]
    if region.is_empty():
        return [[] for _ in phases], blocked

    # Gather obstacles in doubled dbu
    shapes = {}
    for layer, obstacles in (("Metal2", metal2), ("Via1", via1)):
        for box in rectangles(obstacles):
            shapes[(2 * box.left, 2 * box.bottom, 2 * box.right, 2 * box.top)] = (layer, box)
    metal2_boxes = [key for key, (layer, _) in shapes.items() if layer == "Metal2"]
    cut_boxes = [key for key, (layer, _) in shapes.items() if layer == "Via1"]

    # Walk the grid heights that fit a landing
    pin = doubled(region)
    step = 2 * rule.grid
    first = -((pin.bbox().bottom + rule.landing) // -step) * step // 2
    last = (pin.bbox().top - rule.landing) // step * step // 2
    for y in range(first, last + 1, rule.grid):
        spans = via_spans(pin, y, rule.landing, rule.grid)
        if not spans:
            continue
        low, high = spans[0][0] - rule.pitch, spans[-1][1] + rule.pitch

        # Try each track within a pitch of the pin
        for index, phase in enumerate(phases):
            start = phase - (phase - low) // rule.pitch * rule.pitch
            for track in range(start, high + 1, rule.pitch):
                # a track over the neighbouring cell counts for that cell, whose Metal2 is unknown here
                if track in found[index] or not bounds.left <= track <= bounds.right:
                    continue
                x_via = min((min(max(track, left), right) for left, right in spans),
                            key=lambda x: (abs(x - track), x))
                if abs(x_via - track) > rule.pitch:
                    continue
                blockers = exit_blockers(x_via, track, y, rule, bounds, metal2_boxes, cut_boxes)
                if blockers:
                    blocked[index].update((key, shapes[key]) for key in blockers)
                else:
                    found[index].add(track)
    return [sorted(tracks) for tracks in found], blocked


# Output

def rectangles(region):
    """Non-overlapping rectangles covering region, the fewer of two cuts."""
    cuts = []
    for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids):
        boxes = [piece.bbox() for polygon in region.each() for piece in polygon.decompose_trapezoids(mode)]
        cuts.append(sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top)))
    return min(cuts, key=len)


def make_um(dbu):
    unit = Decimal(repr(dbu))

    def um(value):
        return format((value * unit).normalize(), "f")
    return um


def spot(item, um):
    if isinstance(item, db.Box):
        return f"({um(item.left)}, {um(item.bottom)}) to ({um(item.right)}, {um(item.top)}) um"
    return f"({um(item.x)}, {um(item.y)}) um"


def rect_lines(boxes, um, indent):
    return [f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;" for box in boxes]


def lef_text(cell, source, box, setup, directions, ports, obstructions, um):
    lines = [
        f"# Generated by {GENERATOR} from {source}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {setup.site} ;",
    ]

    for name, direction in directions.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;"]
        if name in setup.rails:
            lines += [f"    USE {setup.rails[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
        for boxes in ports[name]:
            lines += ["    PORT", "      LAYER Metal1 ;", *rect_lines(boxes, um, "        "), "    END"]
        lines.append(f"  END {name}")

    if obstructions:
        lines.append("  OBS")
        for layer, boxes in obstructions.items():
            lines += [f"    LAYER {layer} ;", *rect_lines(boxes, um, "      ")]
        lines.append("  END")

    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def check_exits(shapes, metal2, via1, setup, box, where, um, report):
    """Count the Metal2 exits of every signal pin in each track phase and refuse a pin without one."""
    phases = track_phases(setup.exits)
    offsets = " ".join(um(phase) for phase in phases)
    failure = None
    for name, region in shapes.items():
        if name in setup.rails:
            continue
        tracks, blocked = metal2_exits(region, metal2, via1, setup.exits, box)
        counts = " ".join(str(len(found)) for found in tracks)
        if report:
            report(f"{where}: pin {name} has {counts} Metal2 exits in the track phases {offsets} um")

        # Name the first empty phase and its nearest blocking shape
        empty = [index for index, found in enumerate(tracks) if not found]
        if failure is None and empty:
            bounds = region.bbox()
            pin = (2 * bounds.left, 2 * bounds.bottom, 2 * bounds.right, 2 * bounds.top)
            nearest = min(blocked[empty[0]], key=lambda key: (gap(pin, key), key))
            layer, shape = blocked[empty[0]][nearest]
            failure = (f"{where}: pin {name} has no free Metal2 exit in the track phase {um(phases[empty[0]])} um; "
                       f"the nearest shape in the way is {layer} at {spot(shape, um)} "
                       f"({counts} exits in the phases {offsets} um)")
    if failure:
        raise LefError(failure)


def write_lef(gds_path, cell, cdl_path, out_path, template, report=None):
    """Write the LEF abstract of cell and return its text; report takes one line of Metal2 exits a pin."""
    setup = read_setup(template)
    where = f"{cell}: {gds_path}"
    directions = read_pininfo(cdl_path, cell)
    layout, top = read_gds(gds_path, cell)
    if abs(layout.dbu - setup.dbu) > 1e-12:
        raise LefError(f"{where}: database unit {layout.dbu} um differs from the kit's {setup.dbu} um")
    um = make_um(layout.dbu)

    # Read shapes
    layers = setup.layers
    box = read_boundary(layout, top, setup, where, um)
    metal1 = flat_region(layout, top, layers["Metal1"], "Metal1", where)
    pins = flat_region(layout, top, layers["Metal1_pin"], "Metal1 pin", where)
    via1 = flat_region(layout, top, layers["Via1"], "Via1", where)
    metal2 = flat_region(layout, top, layers["Metal2"], "Metal2", where)
    labels = [(name, point) for name, point in flat_labels(layout, top, layers["Metal1_text"]) if name]
    for name in ("Metal2_pin", "Metal2_text"):
        index = layout.find_layer(*layers[name])
        if index is not None and not top.bbox(index).empty():
            raise LefError(f"{where}: shapes on {name.replace('_', ' ')} {layers[name]}, but pins must be on Metal1")

    # Match pins to labels
    shapes = label_pins(pins, labels, directions, where, um)
    check_rails(shapes, setup, box, where, um)
    check_reach(layout, top, setup, box, where, um)
    stray = pins - metal1
    if not stray.is_empty():
        raise LefError(f"{where}: Metal1 pin shape at {spot(stray.bbox(), um)} has no Metal1 drawing under it")

    # Count access points
    for name, region in shapes.items():
        if name in setup.rails:
            continue
        count = len(access_tracks(region, setup.access))
        if count < 2:
            raise LefError(f"{where}: pin {name} has {count} access point{'s' if count != 1 else ''} "
                           f"on the Metal1 tracks and needs at least 2")
    check_exits(shapes, metal2, via1, setup, box, where, um, report)

    # Cut into rectangles
    ports = {name: [rectangles(db.Region(polygon)) for polygon in region.each()] for name, region in shapes.items()}
    obstructions = {}
    for layer, region in (("Metal1", metal1 - pins), ("Via1", via1), ("Metal2", metal2)):
        if not region.is_empty():
            obstructions[layer] = rectangles(region)

    # Check that PIN and OBS cover all metal
    written = db.Region()
    for boxes in [boxes for port in ports.values() for boxes in port] + [obstructions.get("Metal1", [])]:
        for rectangle in boxes:
            written.insert(rectangle)
    uncovered = metal1 - written
    if not uncovered.is_empty():
        raise LefError(f"{where}: Metal1 at {spot(uncovered.bbox(), um)} is under no PIN or OBS rectangle")

    text = lef_text(cell, gds_path, box, setup, directions, ports, obstructions, um)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text, encoding="utf-8")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}", description="Write the LEF abstract of a cell.")
    parser.add_argument("cell", help="cell name")
    parser.add_argument("--gds", help="layout, build/gds/CELL.gds by default")
    parser.add_argument("--cdl", help="schematic, cells/CELL/CELL.cdl by default")
    parser.add_argument("--out", help="LEF to write, views/lef/CELL.lef by default")
    parser.add_argument("--template", default="tech/template.toml", help="row template")
    args = parser.parse_args(argv)

    gds = args.gds or f"build/gds/{args.cell}.gds"
    cdl = args.cdl or f"cells/{args.cell}/{args.cell}.cdl"
    out = args.out or f"views/lef/{args.cell}.lef"
    try:
        write_lef(gds, args.cell, cdl, out, load_template(args.template), report=print)
    except (LefError, TemplateError) as error:
        print(f"{GENERATOR}: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
