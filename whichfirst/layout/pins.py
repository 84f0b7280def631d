# Pin shapes and labels

from whichfirst.layout.placement import device_x, node_pair, pad_of
from whichfirst.layout.rules import LayoutError
from whichfirst.layout.wiring import stub


def extent(assembly, pin, where):
    """x and the lowest and highest y of a pin bar."""
    rule = assembly.rule
    if where.kind == "slot":
        return slot_bar(assembly, pin, where)
    if where.kind == "column" and where.up:
        return (device_x(assembly, where.column),) + rising(assembly, pin, where)
    if where.kind == "column":
        return (device_x(assembly, where.column), assembly.level_y[0] - rule.pad_height() // 2,
                assembly.level_y[-1] + rule.pad_height() // 2)
    if where.kind == "pad":
        # a pin on one gate contact of a split column
        level = pad_of(assembly, where.column)[0 if where.row == "p" else 1]
        y0 = assembly.level_y[level] - rule.pad_height() // 2
        return device_x(assembly, where.column), y0, y0 + rule.pad_height()
    p, n = node_pair(assembly, assembly.pin_slots[pin])
    return p.x, stub(assembly, n).top - rule.M1_a, stub(assembly, p).bottom + rule.M1_a


def draw(assembly):
    canvas, width = assembly.canvas, assembly.rule.metal_pad_width()
    for pin, where in assembly.recipe.pins.items():
        x, y0, y1 = extent(assembly, pin, where)
        if where.kind == "slot":
            draw_lead(assembly, pin, where, x)
        canvas.box("Metal1", x - width // 2, y0, x + width - width // 2, y1, pin)
        canvas.box("Metal1_pin", x - width // 2, y0, x + width - width // 2, y1)
        canvas.text("Metal1_text", pin, x, (y0 + y1) // 2)


def rising(assembly, pin, where):
    """From the gate contact up over two first-metal tracks, short of the VDD rail."""
    rule, tech = assembly.rule, assembly.tech
    tracks = tech["tracks"]["make_tracks"]["metal1"]
    offset, pitch = rule.to_dbu(tracks["y_offset"]), rule.to_dbu(tracks["y_pitch"])
    y = assembly.level_y[pad_of(assembly, where.column)]
    bottom = y - rule.pad_height() // 2
    half = rule.landing() // 2
    first = offset + -(-(bottom + half - offset) // pitch) * pitch
    top = max(y + rule.pad_height() // 2, first + pitch + half)
    ceiling = rule.to_dbu(tech["rails"]["VDD"]["y0"]) - rule.M1_b
    if top > ceiling:
        raise LayoutError(f"{assembly.recipe.path}: PINS: pin {pin} needs first metal up to "
                          f"{top * rule.dbu:.3f} um to hold two tracks, past the VDD rail's spacing at "
                          f"{ceiling * rule.dbu:.3f} um")
    return bottom, rule.snap_up(top)


def slot_bar(assembly, pin, where):
    """A pin in a slot covers two first-metal tracks in its half of the cell and reaches the lead in its row."""
    from whichfirst.layout.placement import group_pin_x
    from whichfirst.layout.wiring import row_track
    rule, tech = assembly.rule, assembly.tech
    tracks = tech["tracks"]["make_tracks"]["metal1"]
    offset, pitch = rule.to_dbu(tracks["y_offset"]), rule.to_dbu(tracks["y_pitch"])
    half = rule.landing() // 2
    lead = row_track(assembly, where.row)
    x = group_pin_x(assembly, assembly.pin_groups[pin], pin)
    if where.row == "p":
        ceiling = rule.to_dbu(tech["rails"]["VDD"]["y0"]) - rule.M1_b
        top = offset + (ceiling - half - offset) // pitch * pitch
        return x, top - pitch - half, max(top, lead) + half
    floor = rule.to_dbu(tech["rails"]["VSS"]["y1"]) + rule.M1_b
    bottom = offset + -(-(floor + half - offset) // pitch) * pitch
    return x, min(bottom, lead) - half, bottom + pitch + half


def draw_lead(assembly, pin, where, x):
    """First metal from a slot pin along its row to the Via1 of that row's second-metal wire."""
    from whichfirst.layout.placement import group_via_x
    from whichfirst.layout.wiring import row_track
    rule = assembly.rule
    y = row_track(assembly, where.row)
    end = group_via_x(assembly, assembly.pin_groups[pin])
    assembly.canvas.box("Metal1", x, y - rule.M1_a // 2, end, y + rule.M1_a - rule.M1_a // 2, pin)
    if not any(net == pin and row == where.row for net, row in assembly.recipe.row_wires):
        raise LayoutError(f"{assembly.recipe.path}: PINS: the lead of pin {pin} ends in the {where.row} row, "
                          f"but ROW_WIRES has no wire {pin} there")
