# Placement of columns and boundaries

from dataclasses import dataclass

from whichfirst.layout.diffusion import crosses, joined
from whichfirst.layout.rules import LayoutError


@dataclass
class Slot:
    kind: str                 # boundary or column
    index: object             # (chain, k) of a boundary, column number of a column
    x: int = 0


# queries

def node_pair(assembly, slot):
    chain, k = slot.index
    return assembly.chain_nodes[chain]["p"][k], assembly.chain_nodes[chain]["n"][k]


def device_x(assembly, column):
    return assembly.column_slots[column].x


def device_y(assembly, name):
    """Activ of the N row rests on its lowest edge and the P row hangs from its highest."""
    if assembly.devices[name]["type"].endswith("pmos"):
        return assembly.p_top - assembly.parts[name].w
    return assembly.n_bottom


def length(assembly, column):
    p_name, n_name = assembly.recipe.columns[column]
    if assembly.parts[p_name].l != assembly.parts[n_name].l:
        raise LayoutError(f"{assembly.cell}: {p_name} and {n_name} share a column but not a gate length")
    return assembly.parts[p_name].l


def pad_of(assembly, column):
    return assembly.recipe.pads.get(column)


def bridged(assembly, column):
    return any(column in bridge[:2] for bridge in assembly.recipe.bridges)


def bridge_at(assembly, slot):
    """The bridge over a boundary between its two columns."""
    if slot.kind != "boundary":
        return None
    for left, right, level in assembly.recipe.bridges:
        if assembly.boundaries_of[right][0] is slot:
            return (left, right, level)
    return None


def pin_at(assembly, slot):
    return next((pin for pin, where in assembly.pin_slots.items() if where is slot), None)


def column_pin(assembly, column):
    return next((pin for pin, where in assembly.recipe.pins.items()
                 if where.kind == "column" and where.column == column), None)


# rows

def rows_y(assembly):
    tech, rule = assembly.tech, assembly.rule
    taps, psd = tech["taps"], tech["psd"]
    assembly.n_bottom = max(rule.to_dbu(taps["VSS"]["y1"]) + rule.Gat_d + rule.Gat_c,
                            rule.to_dbu(psd["tap"]["y1"]) + rule.pSD_j)
    assembly.p_top = min(rule.to_dbu(taps["VDD"]["y0"]) - rule.Gat_d - rule.Gat_c,
                         rule.to_dbu(psd["pmos"]["y1"]) - rule.pSD_i)


# slots

def slots(assembly):
    """Boundaries and columns, left to right; a break is two neighbouring boundaries, a pin slot stands alone."""
    assembly.sequence, assembly.column_slots, assembly.boundaries_of = [], {}, {}
    groups = {column: ports for ports, column in assembly.recipe.pin_slots}
    column = 0
    for chain, rows in enumerate(assembly.chain_nodes):
        if column in groups:
            assembly.sequence.append(Slot("pins", groups[column]))
        count = len(rows["p"])
        for k in range(count):
            boundary = Slot("boundary", (chain, k))
            assembly.sequence.append(boundary)
            if k:
                assembly.boundaries_of[column - 1] = (left, boundary)
            if k < count - 1:
                slot = Slot("column", column)
                assembly.sequence.append(slot)
                assembly.column_slots[column] = slot
                column += 1
            left = boundary
    if column in groups:
        assembly.sequence.append(Slot("pins", groups[column]))
    assembly.pin_slots = {pin: pin_boundary(assembly, pin, where) for pin, where in assembly.recipe.pins.items()
                          if where.kind == "boundary"}
    assembly.pin_groups = {port: slot for slot in assembly.sequence if slot.kind == "pins" for port in slot.index}
    assembly.node_slots = {id(node): slot for slot in assembly.sequence if slot.kind == "boundary"
                           for node in node_pair(assembly, slot)}
    assembly.drop_slots = {id(drop_boundary(assembly, drop)): drop for drop in assembly.recipe.drops}


def group_pin_x(assembly, slot, port):
    """x of a pin in a pin slot; the pins of one slot stand a site apart."""
    return slot.x + slot.index.index(port) * assembly.site


def group_via_x(assembly, slot):
    """x of the Via1 at the end of every lead of a pin slot, one Metal2 width and spacing clear of its pins."""
    rule = assembly.rule
    last = slot.x + (len(slot.index) - 1) * assembly.site
    return last + rule.metal_pad_width() // 2 + rule.Mn_a + rule.Mn_b + rule.V1_a // 2 + rule.V1_c1


def drop_boundary(assembly, drop):
    """The boundary beside a drop's device where the rows that the drop names carry its net."""
    rows = [row for row, level in (("P", drop.p_level), ("N", drop.n_level)) if level is not None]
    name = assembly.recipe.columns[drop.column][0]
    for slot in assembly.boundaries_of[drop.column]:
        p, n = node_pair(assembly, slot)
        named = [p if row == "P" else n for row in rows]
        if all(node.net == drop.net for node in named):
            if any(node.kind == "open" for node in named):
                raise LayoutError(f"{assembly.recipe.path}: DROPS: {drop.net} beside {name} has no contacts")
            if len(rows) == 1 and p.net == n.net:
                raise LayoutError(f"{assembly.recipe.path}: DROPS: both rows carry {drop.net} beside {name}; "
                                  "give a level for each row")
            return slot
    where = "both rows" if len(rows) == 2 else f"the {rows[0]} row"
    raise LayoutError(f"{assembly.recipe.path}: DROPS: no boundary beside {name} carries {drop.net} in {where}")


def slot_of(assembly, node):
    """The boundary slot that holds a node."""
    slot = assembly.node_slots.get(id(node))
    if slot is None:
        raise LayoutError(f"{assembly.cell}: node {node.net} in the {node.row} row has no boundary")
    return slot


def drop_at(assembly, slot):
    return assembly.drop_slots.get(id(slot))


def pin_boundary(assembly, pin, where):
    name = assembly.recipe.columns[where.column][0 if where.row == "p" else 1]
    for slot in assembly.boundaries_of[where.column]:
        p, n = node_pair(assembly, slot)
        node = p if where.row == "p" else n
        if node.net == pin:
            if not joined(p, n):
                raise LayoutError(f"{assembly.recipe.path}: PINS: pin {pin} at {name} needs a contact of {pin} "
                                  "in both rows of that boundary")
            return slot
    raise LayoutError(f"{assembly.recipe.path}: PINS: {name} has no {pin} contact beside it")


# spacing

def middle_metal(assembly, slot):
    """Half width of the first metal that a boundary carries between the rows, or 0."""
    rule = assembly.rule
    if slot.kind != "boundary":
        return 0
    if pin_at(assembly, slot):
        return rule.metal_pad_width() // 2
    p, n = node_pair(assembly, slot)
    if joined(p, n) or crosses(p) or crosses(n) or drop_at(assembly, slot):
        return rule.landing() // 2
    if bridge_at(assembly, slot):
        return rule.metal_pad_width() // 2
    return 0


def column_metal(assembly, column):
    if pad_of(assembly, column) is not None or column_pin(assembly, column):
        return assembly.rule.metal_pad_width() // 2
    return 0


def stub_span(assembly, node):
    """Lowest and highest y of a node's contact metal."""
    from whichfirst.layout.wiring import isolated, merged, stretched
    part = assembly.parts[node.keeper]
    box = merged(part.metal["left"] or part.metal["right"]).moved(0, device_y(assembly, node.keeper))
    if isolated(assembly, node):
        box = stretched(assembly, box, node.row)
    return box.bottom, box.top


def via_levels(assembly, net):
    """Levels on which a Metal2 wire of a net runs, where a Via1 may land on its contacts."""
    return {wire.level for wire in assembly.recipe.wires if wire.net == net and wire.layer == "Metal2"}


def vertical(assembly, net, low, high, levels):
    """A first-metal line from low to high, with a Via1 landing on each level where a Metal2 wire of the net runs."""
    rule = assembly.rule
    line, landing = rule.M1_a // 2, rule.landing() // 2
    spans = [(low, high, line)]
    for level in levels & via_levels(assembly, net):
        y = assembly.level_y[level]
        if low - landing <= y <= high + landing:
            spans.append((y - landing, y + landing, landing))
    return spans


def boundary_spans(assembly, slot):
    """First metal at a boundary: (lowest y, highest y, half width) of each part."""
    rule = assembly.rule
    landing, pad_half = rule.landing() // 2, rule.metal_pad_width() // 2
    p, n = node_pair(assembly, slot)
    spans = [stub_span(assembly, node) + (stub_half(assembly),) for node in (p, n) if node.kind != "open"]
    p_low = stub_span(assembly, p)[0] if p.kind != "open" else assembly.p_top
    n_high = stub_span(assembly, n)[1] if n.kind != "open" else assembly.n_bottom
    top = len(assembly.level_y) - 1
    drop = drop_at(assembly, slot)
    if pin_at(assembly, slot):
        spans.append((n_high, p_low, pad_half))
    elif drop is not None:
        if drop.p_level is not None:
            y = assembly.level_y[drop.p_level]
            spans += vertical(assembly, drop.net, y - rule.M1_a // 2, p_low, set(range(drop.p_level, top + 1)))
        if drop.n_level is not None:
            y = assembly.level_y[drop.n_level]
            spans += vertical(assembly, drop.net, n_high, y + rule.M1_a // 2, set(range(0, drop.n_level + 1)))
    elif joined(p, n):
        spans += vertical(assembly, p.net, n_high, p_low, set(range(top + 1)))
    elif crosses(p) or crosses(n):
        spans.append((n_high, p_low, landing))
    bridge = bridge_at(assembly, slot)
    if bridge is not None:
        y = assembly.level_y[bridge[2]]
        spans.append((y - rule.pad_height() // 2, y + rule.pad_height() // 2, pad_half))
    return spans


def column_spans(assembly, column):
    """First metal over a column: pads, pin bars and bars into a row, as (lowest y, highest y, half width)."""
    from whichfirst.layout.gates import gate_pads
    rule = assembly.rule
    pad_half, pad_height = rule.metal_pad_width() // 2, rule.pad_height()
    spans = []
    for _, level in gate_pads(assembly, column):
        y = assembly.level_y[level]
        spans.append((y - pad_height // 2, y + pad_height // 2, pad_half))
    pin = column_pin(assembly, column)
    if pin:
        from whichfirst.layout.pins import extent
        _, low, high = extent(assembly, pin, assembly.recipe.pins[pin])
        spans.append((low, high, pad_half))
    for bar in assembly.recipe.bars:
        if bar.column == column:
            from whichfirst.layout.wiring import bar_span
            spans.append(bar_span(assembly, bar))
    return spans


def metal_gap(assembly, left_spans, right_spans):
    """Least centre distance that keeps first metal of two neighbouring slots apart, or 0."""
    needed = 0
    for low, high, half in left_spans:
        for other_low, other_high, other_half in right_spans:
            if low - other_high < assembly.rule.M1_b and other_low - high < assembly.rule.M1_b:
                needed = max(needed, half + assembly.rule.M1_b + other_half)
    return needed


def spacing(assembly, left, right):
    """Least centre distance between two neighbouring slots."""
    rule = assembly.rule
    if "pins" in (left.kind, right.kind):
        return pin_slot_spacing(assembly, left, right)
    if left.kind == "boundary" and right.kind == "boundary":
        needed = rule.Cnt_a + 2 * rule.Cnt_c + rule.Act_b
        metal = middle_metal(assembly, left) + middle_metal(assembly, right)
        shift = end_shift(assembly, left) + end_shift(assembly, right)
        if shift:
            # a contact moved into the break must clear the next chain as a chain end would
            needed = max(needed + shift, shift + 2 * stub_half(assembly) + rule.M1_b)
        return max(needed, metal + rule.M1_b if metal else 0)
    if left.kind == "column" and right.kind == "column":
        return column_spacing(assembly, left.index, right.index)
    boundary, column = (left, right) if left.kind == "boundary" else (right, left)
    needed = 0
    for node in node_pair(assembly, boundary):
        if node.kind == "open":
            continue
        needed = max(needed, rule.Cnt_a // 2 + rule.Cnt_f + length(assembly, column.index) // 2)
        widths = {assembly.parts[name].w for name in node.devices}
        here = assembly.recipe.columns[column.index][0 if node.row == "p" else 1]
        narrow = assembly.parts[here].channel < assembly.parts[here].w
        if narrow or (len(widths) > 1 and assembly.parts[here].w < max(widths)):
            # the wider diffusion must clear the narrower device's gate poly
            needed = max(needed, rule.Cnt_a // 2 + rule.Cnt_c + rule.Gat_d + length(assembly, column.index) // 2)
    if not (bridge_at(assembly, boundary) and bridged(assembly, column.index)):
        needed = max(needed, metal_gap(assembly, boundary_spans(assembly, boundary),
                                       column_spans(assembly, column.index)))
    return needed


def pin_slot_spacing(assembly, left, right):
    """A pin slot keeps first metal spacing from the contacts beside it; its leads reach right to their Via1."""
    rule = assembly.rule
    if left.kind == "pins":
        reach = group_via_x(assembly, left) - left.x + rule.landing() // 2
        return reach + rule.M1_b + max(stub_half(assembly), rule.metal_pad_width() // 2)
    return max(stub_half(assembly), rule.metal_pad_width() // 2) + rule.M1_b + rule.metal_pad_width() // 2


def column_spacing(assembly, left, right):
    rule = assembly.rule
    half_poly = [length(assembly, left) // 2, length(assembly, right) // 2]
    if bridged(assembly, left) and bridged(assembly, right):
        return rule.Cnt_a + 2 * rule.Cnt_f + sum(half_poly)
    for k, column in enumerate((left, right)):
        if pad_of(assembly, column) is not None and not bridged(assembly, column):
            half_poly[k] = max(half_poly[k], rule.pad_width() // 2)
    needed = sum(half_poly) + rule.Gat_b
    if column_metal(assembly, left) and column_metal(assembly, right):
        needed = max(needed, column_metal(assembly, left) + column_metal(assembly, right) + rule.M1_b)
    return needed


# x placement

def stub_half(assembly):
    return max(box.width() for part in assembly.parts.values()
               for side in ("left", "right") for box in part.metal[side]) // 2


def margin(assembly):
    """Least distance from a cell side to the centre of an end contact."""
    rule = assembly.rule
    psd = min(rule.to_dbu(part["extension_left"]) for part in assembly.tech["psd"].values())
    activ = max(rule.Act_b // 2, rule.pSD_c - psd)
    return max(rule.Cnt_a // 2 + rule.Cnt_c + activ, stub_half(assembly) + rule.M1_b // 2)


def shift_ends(assembly):
    """Move a row's end contact outward where its supply crosses the other row, at the cell's or a chain's end."""
    rule = assembly.rule
    sequence = assembly.sequence
    for k, slot in enumerate(sequence):
        if slot.kind != "boundary":
            continue
        p, n = node_pair(assembly, slot)
        for node, other in ((p, n), (n, p)):
            if not crosses(node) or other.kind == "open" or other.shift or node.shift:
                continue
            first = k == 0 or sequence[k - 1].kind != "column"
            last = k == len(sequence) - 1 or sequence[k + 1].kind != "column"
            if not (first or last):
                raise LayoutError(f"{assembly.cell}: {node.net} in the {node.row} row crosses the other row "
                                  "inside a chain; put that device at a chain end")
            outward = -1 if first else 1
            other.shift = outward * (stub_half(assembly) + rule.M1_b + rule.M1_a // 2)


def end_shift(assembly, slot):
    if slot.kind != "boundary":
        return 0
    return max(abs(node.shift) for node in node_pair(assembly, slot))


def place(assembly):
    """Place every slot, then widen gaps until all second metal keeps clear of the pins and every pin keeps
    its distance from the sides."""
    shift_ends(assembly)
    extra = {}
    for _ in range(len(assembly.sequence)):
        position(assembly, extra)
        fixes = {}
        for index, amount in pin_clearance(assembly) + pin_sides(assembly):
            fixes[index] = max(fixes.get(index, 0), assembly.rule.snap_up(amount))
        if not fixes:
            return
        for index, amount in fixes.items():
            extra[index] = extra.get(index, 0) + amount
    raise LayoutError(f"{assembly.cell}: second metal still crowds a pin after widening every gap")


def position(assembly, extra):
    rule, sequence = assembly.rule, assembly.sequence
    edge = rule.metal_pad_width() // 2 + rule.pin_side() if sequence[0].kind == "pins" else margin(assembly)
    sequence[0].x = rule.snap_up(edge + end_shift(assembly, sequence[0]) + extra.get(0, 0))
    for k in range(1, len(sequence)):
        slot = sequence[k]
        x = sequence[k - 1].x + spacing(assembly, sequence[k - 1], slot)
        if k >= 2 and sequence[k - 2].kind == slot.kind == "column":
            x = max(x, sequence[k - 2].x + spacing(assembly, sequence[k - 2], slot))
        slot.x = rule.snap_up(x + extra.get(k, 0))
    for k, slot in enumerate(sequence):
        if slot.kind == "boundary" and all(node.kind == "open" for node in node_pair(assembly, slot)) \
                and sequence[k - 1].kind == sequence[k + 1].kind == "column":
            slot.x = rule.snap_up((sequence[k - 1].x + sequence[k + 1].x) // 2)
    if sequence[-1].kind == "pins":
        right = group_via_x(assembly, sequence[-1]) + rule.landing() // 2 + rule.M1_b // 2
    else:
        right = sequence[-1].x + end_shift(assembly, sequence[-1]) + margin(assembly)
    assembly.width = cell_width(assembly, right)
    for slot in sequence:
        if slot.kind == "boundary":
            for node in node_pair(assembly, slot):
                node.x = slot.x + node.shift


# second metal clear of the pins


def pin_ranges(assembly):
    """Index of the pin's slot and the x-range of its first metal, for every signal pin."""
    half = assembly.rule.metal_pad_width() // 2
    ranges = {}
    for pin, where in assembly.recipe.pins.items():
        if where.kind == "slot":
            slot = assembly.pin_groups[pin]
            x = group_pin_x(assembly, slot, pin)
            ranges[pin] = (assembly.sequence.index(slot), x - half, x + half)
            continue
        slot = assembly.pin_slots[pin] if where.kind == "boundary" else assembly.column_slots[where.column]
        ranges[pin] = (assembly.sequence.index(slot), slot.x - half, slot.x + half)
    return ranges


def cell_width(assembly, right):
    """Whole sites past the last slot's reach and past every pin's distance from the right side."""
    right = max([right] + [high + assembly.rule.pin_side() for _, _, high in pin_ranges(assembly).values()])
    return -(-right // assembly.site) * assembly.site


def pin_sides(assembly):
    """Shift of the whole row that keeps every pin its distance from the left side."""
    lowest = min((low for _, low, _ in pin_ranges(assembly).values()), default=None)
    side = assembly.rule.pin_side()
    return [(0, side - lowest)] if lowest is not None and lowest < side else []


def pin_clearance(assembly):
    """Gaps to widen so that every second-metal wire keeps one Metal2 width and spacing from every pin."""
    from whichfirst.layout.wiring import metal2_extents

    rule = assembly.rule
    clearance = rule.Mn_a + rule.Mn_b
    fixes = []
    pins = pin_ranges(assembly)
    for what, left, right in metal2_extents(assembly):
        for pin, (index, low, high) in pins.items():
            if right <= low and low - right < clearance:
                fixes.append((index, clearance - (low - right)))
            elif left >= high and left - high < clearance:
                fixes.append((index + 1, clearance - (left - high)))
            elif right > low and left < high:
                raise LayoutError(f"{assembly.recipe.path}: {what} crosses the x-range of pin {pin}; "
                                  "second metal must keep clear of every pin so the router can leave it")
    return fixes
