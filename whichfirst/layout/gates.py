# Gate poly and gate contacts

from whichfirst.layout.placement import bridged, device_x, length, pad_of
from whichfirst.layout.rules import LayoutError


def gate_net(assembly, name):
    return assembly.devices[name]["g"]


def gate_pads(assembly, column):
    """(net, level) of each gate contact of a column."""
    entry = pad_of(assembly, column)
    if entry is None:
        return []
    p_name, n_name = assembly.recipe.columns[column]
    if isinstance(entry, tuple):
        return [(gate_net(assembly, p_name), entry[0]), (gate_net(assembly, n_name), entry[1])]
    return [(gate_net(assembly, p_name), entry)]


def span(assembly):
    """Gate poly of a column reaches past both rows by the endcap."""
    return assembly.n_bottom - assembly.rule.Gat_c, assembly.p_top + assembly.rule.Gat_c


def contact(assembly, x, y, net):
    rule, canvas = assembly.rule, assembly.canvas
    canvas.centred("GatPoly", x, y, rule.pad_width(), rule.pad_width(), net)
    canvas.centred("Cont", x, y, rule.Cnt_a, rule.Cnt_a)
    canvas.centred("Metal1", x, y, rule.metal_pad_width(), rule.pad_height(), net)


def split(assembly, column, x, half, levels):
    """A column whose P and N gates are different nets: the poly is cut between two contacts."""
    p_name, n_name = assembly.recipe.columns[column]
    bottom, top = span(assembly)
    p_y, n_y = assembly.level_y[levels[0]], assembly.level_y[levels[1]]
    pad = assembly.rule.pad_width() // 2
    if (p_y - pad) - (n_y + pad) < assembly.rule.Gat_b:
        raise LayoutError(f"{assembly.recipe.path}: PADS: the split gate of {p_name} and {n_name} needs its "
                          f"contacts further apart than levels {levels[0]} and {levels[1]}")
    assembly.canvas.box("GatPoly", x - half, p_y - pad, x + half, top, gate_net(assembly, p_name))
    assembly.canvas.box("GatPoly", x - half, bottom, x + half, n_y + pad, gate_net(assembly, n_name))
    contact(assembly, x, p_y, gate_net(assembly, p_name))
    contact(assembly, x, n_y, gate_net(assembly, n_name))


def draw(assembly):
    for column, (p_name, n_name) in enumerate(assembly.recipe.columns):
        entry = pad_of(assembly, column)
        x = device_x(assembly, column)
        half = length(assembly, column) // 2
        if isinstance(entry, tuple):
            split(assembly, column, x, half, entry)
            continue
        net = gate_net(assembly, p_name)
        bottom, top = span(assembly)
        assembly.canvas.box("GatPoly", x - half, bottom, x + half, top, net)
        if entry is not None:
            contact(assembly, x, assembly.level_y[entry], net)
        elif not any(bridged(assembly, other) or pad_of(assembly, other) is not None
                     for other in poly_group(assembly, column)):
            raise LayoutError(f"{assembly.recipe.path}: PADS: the gate {net} of {p_name} and {n_name} "
                              "has no contact")
    for left, right, level in assembly.recipe.bridges:
        y = assembly.level_y[level]
        strip(assembly, left, right, y, assembly.rule.pad_width())
        net = gate_net(assembly, assembly.recipe.columns[left][0])
        contact(assembly, (device_x(assembly, left) + device_x(assembly, right)) // 2, y, net)
    for left, right, level in assembly.recipe.joins:
        strip(assembly, left, right, assembly.level_y[level], assembly.rule.Gat_a)


def strip(assembly, left, right, y, height):
    """Horizontal poly between the gates of two neighbouring columns."""
    net = gate_net(assembly, assembly.recipe.columns[left][0])
    x0 = device_x(assembly, left) - length(assembly, left) // 2
    x1 = device_x(assembly, right) + length(assembly, right) // 2
    assembly.canvas.centred("GatPoly", (x0 + x1) // 2, y, x1 - x0, height, net)


def poly_group(assembly, column):
    """Columns whose gates one poly shape joins through bridges and joins."""
    links = assembly.recipe.bridges + assembly.recipe.joins
    group, grown = {column}, True
    while grown:
        grown = False
        for left, right, _ in links:
            if (left in group) != (right in group):
                group |= {left, right}
                grown = True
    return group
