# Activ and diffusion contacts of each finger

from whichfirst.layout.placement import device_x, device_y
from whichfirst.layout.rules import LayoutError


def nodes_of(assembly, name):
    """The two nodes beside a finger in its own row, left first."""
    row = "p" if assembly.devices[name]["type"].endswith("pmos") else "n"
    found = [node for rows in assembly.chain_nodes for node in rows[row] if name in node.devices]
    found.sort(key=lambda node: node.x)
    if len(found) != 2:
        raise LayoutError(f"{assembly.cell}: device {name} sits between {len(found)} nodes")
    return found


def contact_centre(assembly, part, side):
    boxes = part.contacts[side]
    if not boxes:
        raise LayoutError(f"{assembly.cell}: device {part.name} has no contacts on its {side}")
    return boxes[0].center().x


def draw_finger(assembly, name, x, y):
    """Activ of one finger, and its contacts where it keeps them; open nodes have none."""
    part = assembly.parts[name]
    left, right = nodes_of(assembly, name)
    reach = assembly.rule.Cnt_a // 2 + assembly.rule.Cnt_c
    x0 = left.x if left.kind == "open" else left.x - reach
    x1 = right.x if right.kind == "open" else right.x + reach
    if part.channel == part.w:
        assembly.canvas.box("Activ", x0, y, x1, y + part.w)
    else:
        # a narrow channel with the full height only around each contact, as the kit's generator draws it
        assembly.canvas.box("Activ", x0, y + part.channel_y, x1, y + part.channel_y + part.channel)
        for node in (left, right):
            if node.kind != "open":
                assembly.canvas.box("Activ", node.x - reach, y, node.x + reach, y + part.w)
    for side, node in (("left", left), ("right", right)):
        if node.kind == "open" or node.keeper != name:
            continue
        offset = node.x - contact_centre(assembly, part, side)
        for box in part.contacts[side]:
            assembly.canvas.insert("Cont", box.moved(offset, y))
        for box in part.metal[side]:
            assembly.canvas.insert("Metal1", box.moved(offset, y), node.net)


def draw(assembly):
    for column, names in enumerate(assembly.recipe.columns):
        for name in names:
            draw_finger(assembly, name, device_x(assembly, column), device_y(assembly, name))
