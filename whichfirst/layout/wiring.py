# Contacts, wiring levels and wires

import klayout.db as db

from whichfirst.layout.activ import contact_centre
from whichfirst.layout.diffusion import NATURAL_RAIL, SUPPLIES, crosses, joined
from whichfirst.layout.gates import gate_net, gate_pads
from whichfirst.layout.placement import device_x, device_y, drop_at, node_pair, pin_at
from whichfirst.layout.rules import LayoutError


# contact stubs

def stretched(assembly, stub, row):
    """A contact stub grown away from its rail to meet the first-metal area rule."""
    need = assembly.rule.area_height(stub.width())
    if stub.height() >= need:
        return stub
    grow = need - stub.height()
    if row == "n":
        return db.Box(stub.left, stub.bottom, stub.right, stub.top + grow)
    return db.Box(stub.left, stub.bottom - grow, stub.right, stub.top)


def merged(boxes):
    found = db.Box()
    for box in boxes:
        found += box
    return found


def isolated(assembly, node):
    """A signal contact that no strap, drop or pin joins to other first metal, so its stub alone must meet the area rule."""
    from whichfirst.layout.placement import slot_of
    if node.net in SUPPLIES:
        return False
    slot = slot_of(assembly, node)
    p, n = node_pair(assembly, slot)
    drop = drop_at(assembly, slot)
    dropped = drop is not None and (drop.p_level if node.row == "p" else drop.n_level) is not None
    return not (joined(p, n) or dropped or pin_at(assembly, slot))


def raw_stub(assembly, node):
    part = assembly.parts[node.keeper]
    column = assembly.column_of[node.keeper]
    side = "left" if node.x < device_x(assembly, column) else "right"
    x = node.x - contact_centre(assembly, part, side)
    return merged(part.metal[side]).moved(x, device_y(assembly, node.keeper))


def stub(assembly, node):
    """First-metal box of a contacted node, in cell coordinates."""
    box = raw_stub(assembly, node)
    return stretched(assembly, box, node.row) if isolated(assembly, node) else box


def stub_extent(assembly, row):
    """Highest N contact metal and lowest P contact metal, stretched only where a contact stands alone."""
    from whichfirst.layout.placement import stub_span
    spans = [stub_span(assembly, node) for rows in assembly.chain_nodes for node in rows[row] if node.kind != "open"]
    if not spans:
        raise LayoutError(f"{assembly.cell}: no contact metal in the {row} row")
    return min(low for low, _ in spans) if row == "p" else max(high for _, high in spans)


# levels

def levels(assembly):
    """Horizontal wiring levels between the rows."""
    rule = assembly.rule
    half = rule.pad_height() // 2
    low = stub_extent(assembly, "n") + rule.M1_b + half
    high = stub_extent(assembly, "p") - rule.M1_b - half
    # second-metal pitch, so that a Metal2 wire can run on every level
    pitch = rule.Mn_a + rule.Mn_b
    count = (high - low) // pitch + 1
    if count < 1:
        raise LayoutError(f"{assembly.cell}: no room for a wiring level between the rows")
    step = (high - low) // max(count - 1, 1)
    step -= step % rule.grid
    assembly.level_y = [low + k * step for k in range(count)]
    for key, what, level in assembly.recipe.levels_named:
        if level >= count:
            places = ", ".join(f"{y * rule.dbu:.3f}" for y in assembly.level_y)
            raise LayoutError(f"{assembly.recipe.path}: {key}: {what} is on level {level}, but the rows leave "
                              f"{count} levels, 0 to {count - 1} ({places} um); the devices came from "
                              f"{assembly.generators}")


# contacts

def draw_contacts(assembly):
    """Stretch contact metal to rails, across the other row and between the rows."""
    rule, canvas = assembly.rule, assembly.canvas
    rails = assembly.tech["rails"]
    for slot in assembly.sequence:
        if slot.kind != "boundary":
            continue
        p, n = node_pair(assembly, slot)
        for node in (p, n):
            if node.kind == "open":
                continue
            box = stub(assembly, node)
            canvas.insert("Metal1", box, node.net)
            if node.net == NATURAL_RAIL[node.row]:
                edge = rule.to_dbu(rails["VSS"]["y1"] if node.row == "n" else rails["VDD"]["y0"])
                canvas.box("Metal1", box.left, box.bottom if node.row == "p" else edge,
                           box.right, edge if node.row == "p" else box.top, node.net)
            elif crosses(node):
                edge = rule.to_dbu(rails["VDD"]["y0"] if node.row == "n" else rails["VSS"]["y1"])
                end = box.bottom if node.row == "n" else box.top
                canvas.centred("Metal1", node.x, (edge + end) // 2, rule.M1_a, abs(edge - end), node.net)
        drop = drop_at(assembly, slot)
        if drop:
            draw_drop(assembly, p, n, drop)
        elif joined(p, n):
            top, bottom = stub(assembly, p), stub(assembly, n)
            width = rule.metal_pad_width() if pin_at(assembly, slot) else rule.M1_a
            canvas.box("Metal1", p.x - width // 2, bottom.top - rule.M1_a, p.x + width - width // 2,
                       top.bottom + rule.M1_a, p.net)


def draw_drop(assembly, p, n, drop):
    """Lead the P contact down and the N contact up to their own levels; a Metal2 wire there brings its own landing."""
    rule, canvas = assembly.rule, assembly.canvas
    for node, level in ((p, drop.p_level), (n, drop.n_level)):
        if level is None:
            continue
        box = stub(assembly, node)
        y = assembly.level_y[level]
        end = box.bottom if node.row == "p" else box.top
        reach = rule.M1_a // 2 if node.row == "p" else -(rule.M1_a // 2)
        canvas.box("Metal1", node.x - rule.M1_a // 2, min(y - reach, end), node.x + rule.M1_a - rule.M1_a // 2,
                   max(y - reach, end), node.net)


# wires between the rows

def anchors(assembly, net, level):
    """Places where a middle wire of a net meets first metal at a level."""
    found = []
    for column in range(len(assembly.recipe.columns)):
        if (net, level) in gate_pads(assembly, column):
            found.append(device_x(assembly, column))
    for left, right, bridge_level in assembly.recipe.bridges:
        if bridge_level == level and gate_net(assembly, assembly.recipe.columns[left][0]) == net:
            found.append((device_x(assembly, left) + device_x(assembly, right)) // 2)
    for slot in assembly.sequence:
        if slot.kind == "boundary":
            p, n = node_pair(assembly, slot)
            drop = drop_at(assembly, slot)
            if drop is not None:
                if drop.net == net and reaches(assembly, drop, level):
                    found.append(p.x)
            elif joined(p, n) and p.net == net:
                found.append(p.x)
    for pin, where in assembly.recipe.pins.items():
        if pin == net and where.kind == "column" and not where.up:
            found.append(device_x(assembly, where.column))
    return sorted(set(found))


def reaches(assembly, drop, level):
    """A P contact led down passes every level from its own up; an N contact led up every level to its own."""
    top = len(assembly.level_y) - 1
    if drop.p_level is not None and drop.p_level <= level <= top:
        return True
    return drop.n_level is not None and 0 <= level <= drop.n_level


def within(assembly, xs, span):
    if span is None:
        return xs
    first, last = (device_x(assembly, column) for column in span)
    return [x for x in xs if first <= x <= last]


def metal2_extents(assembly):
    """Name and x-range of every second-metal wire that the recipe asks for."""
    rule = assembly.rule
    end = rule.V1_a // 2 + rule.V1_c1
    found = []
    for wire in assembly.recipe.wires:
        xs = within(assembly, anchors(assembly, wire.net, wire.level), wire.span)
        if wire.layer == "Metal2" and xs:
            found.append((f"WIRES: wire {wire.net} on level {wire.level}", xs[0] - end, xs[-1] + end))
    for net, row in assembly.recipe.row_wires:
        xs = row_anchors(assembly, net, row)
        if xs:
            found.append((f"ROW_WIRES: wire {net} in the {row} row", min(xs) - end, max(xs) + end))
    return found


def draw_middle(assembly):
    """Wires between the rows, on Metal1 or Metal2."""
    rule = assembly.rule
    for wire in assembly.recipe.wires:
        xs = within(assembly, anchors(assembly, wire.net, wire.level), wire.span)
        y = assembly.level_y[wire.level]
        if len(xs) < 2:
            raise LayoutError(f"{assembly.recipe.path}: WIRES: wire {wire.net} on level {wire.level} meets "
                              f"{len(xs)} gate contact{'s' if len(xs) != 1 else ''}, pin or joined contact of "
                              f"{wire.net} there and needs two")
        if wire.layer == "Metal1":
            assembly.canvas.box("Metal1", xs[0], y - rule.M1_a // 2, xs[-1], y + rule.M1_a // 2, wire.net)
            continue
        metal2_run(assembly, xs, y, wire.net)


def metal2_run(assembly, xs, y, net):
    rule = assembly.rule
    end = rule.V1_a // 2 + rule.V1_c1
    assembly.canvas.box("Metal2", xs[0] - end, y - rule.Mn_a // 2, xs[-1] + end, y + rule.Mn_a // 2, net)
    for x in xs:
        via(assembly, x, y, net)


def via(assembly, x, y, net):
    rule = assembly.rule
    assembly.canvas.centred("Via1", x, y, rule.V1_a, rule.V1_a)
    assembly.canvas.centred("Metal1", x, y, rule.landing(), rule.landing(), net)


# wires inside a row

def row_track(assembly, row, track=0):
    """y of a second-metal track inside a row: at the contacts, and clear of the nearest level's gate contacts."""
    rule = assembly.rule
    landing, pitch = rule.landing(), rule.Mn_a + rule.Mn_b
    edges = [raw_stub(assembly, node) for rows in assembly.chain_nodes for node in rows[row] if node.kind != "open"]
    if row == "p":
        limit = assembly.level_y[-1] + rule.pad_height() // 2 + rule.M1_b + landing // 2
        return max(min(box.top for box in edges) - landing // 2, limit) - track * pitch
    limit = assembly.level_y[0] - rule.pad_height() // 2 - rule.M1_b - landing // 2
    return min(max(box.bottom for box in edges) + landing // 2, limit) + track * pitch


def bar_span(assembly, bar):
    """Lowest and highest y and half width of a gate contact led into a row."""
    rule = assembly.rule
    y = assembly.level_y[bar.level]
    track = row_track(assembly, bar.row)
    if bar.row == "p":
        return y - rule.pad_height() // 2, track + rule.landing() // 2, rule.landing() // 2
    return track - rule.landing() // 2, y + rule.pad_height() // 2, rule.landing() // 2


def row_anchors(assembly, net, row):
    """x of every contact, bar and pin lead of a net that a second-metal wire in a row joins."""
    from whichfirst.layout.placement import group_via_x
    xs = [node.x for rows in assembly.chain_nodes for node in rows[row] if node.net == net and node.kind != "open"]
    xs += [device_x(assembly, bar.column) for bar in assembly.recipe.bars if bar.net == net and bar.row == row]
    for pin, where in assembly.recipe.pins.items():
        if pin == net and where.kind == "slot" and where.row == row:
            xs.append(group_via_x(assembly, assembly.pin_groups[pin]))
    return sorted(set(xs))


def draw_row_wires(assembly):
    """Second-metal wires inside a row, such as the midpoints of a stack; each takes its own track."""
    rule = assembly.rule
    pitch = rule.Mn_a + rule.Mn_b
    taken = {"p": [], "n": []}
    for net, row in assembly.recipe.row_wires:
        nodes = [node for rows in assembly.chain_nodes for node in rows[row]
                 if node.net == net and node.kind != "open"]
        xs = row_anchors(assembly, net, row)
        if len(xs) < 2:
            raise LayoutError(f"{assembly.recipe.path}: ROW_WIRES: wire {net} meets {len(xs)} contact"
                              f"{'s' if len(xs) != 1 else ''}, bar or pin lead of {net} in the {row} row and "
                              "needs two")
        reach = rule.V1_a // 2 + rule.V1_c1 + rule.Mn_b
        track = 0
        while any(track == other and xs[0] - reach < right and left < xs[-1] + reach
                  for other, left, right in taken[row]):
            track += 1
        y = row_track(assembly, row, track)
        landing = rule.landing()
        stubs = [stub(assembly, node) for node in nodes]
        if track and any(y + landing // 2 <= box.bottom or y - landing // 2 >= box.top for box in stubs):
            raise LayoutError(f"{assembly.recipe.path}: ROW_WIRES: wire {net} needs track {track} of the {row} "
                              f"row, which leaves its contacts; move the wires that it crosses")
        if track and any(bar.net == net and bar.row == row for bar in assembly.recipe.bars):
            raise LayoutError(f"{assembly.recipe.path}: BARS: the bars of {net} reach only the first track of "
                              f"the {row} row, and wire {net} needs track {track}")
        taken[row].append((track, xs[0], xs[-1]))
        for bar in assembly.recipe.bars:
            if bar.net == net and bar.row == row:
                draw_bar(assembly, bar, y)
        metal2_run(assembly, xs, y, net)


def draw_bar(assembly, bar, y):
    """First metal from a gate contact into its row, up or down to the row's second-metal track."""
    rule = assembly.rule
    x = device_x(assembly, bar.column)
    pad = assembly.level_y[bar.level]
    assembly.canvas.box("Metal1", x - rule.M1_a // 2, min(pad, y), x + rule.M1_a - rule.M1_a // 2, max(pad, y), bar.net)
