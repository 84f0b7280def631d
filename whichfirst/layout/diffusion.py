# Diffusion sharing: chains of columns and the nodes between them

from dataclasses import dataclass, field

from whichfirst.layout.rules import LayoutError

SUPPLIES = ("VDD", "VSS")
NATURAL_RAIL = {"n": "VSS", "p": "VDD"}


@dataclass
class Node:
    net: str
    row: str
    kind: str                 # contact, open or end
    devices: list = field(default_factory=list)
    keeper: str = ""          # finger whose contacts stay
    shift: int = 0
    x: int = 0


def orient(assembly, names):
    """Left and right nets of each finger of one row of a chain."""
    devices = assembly.devices
    terminals = [(devices[name]["s"], devices[name]["d"]) for name in names]
    hint = assembly.recipe.left.get(names[0])
    if len(names) == 1:
        if hint is None:
            raise LayoutError(f"{assembly.cell}: lone device {names[0]} needs a LEFT net in the recipe")
        left = hint
    else:
        shared = set(terminals[0]) & set(terminals[1])
        if hint is not None:
            left = hint
        elif len(shared) == 1:
            left = (set(terminals[0]) - shared).pop() if len(set(terminals[0])) == 2 else shared.pop()
        elif len(shared) == 2 and len(shared & set(SUPPLIES)) == 1:
            # parallel devices: put the supply at the ends and the signal between them
            left = (shared & set(SUPPLIES)).pop()
        else:
            raise LayoutError(f"{assembly.cell}: devices {names[0]} and {names[1]} share {sorted(shared)}; "
                              f"name the left net of {names[0]} in LEFT")
    sides = []
    for name, pair in zip(names, terminals):
        if left not in pair:
            raise LayoutError(f"{assembly.cell}: device {name} does not touch net {left} of its neighbour")
        right = pair[1] if pair[0] == left else pair[0]
        sides.append((left, right))
        left = right
    return sides


def uses(assembly, net):
    """How many finger terminals, gates and ports a net reaches."""
    count = sum((device["s"] == net) + (device["d"] == net) + (device["g"] == net)
                for device in assembly.devices.values())
    return count + (net in assembly.schematic["ports"])


def row_nodes(assembly, names, row):
    sides = orient(assembly, names)
    nodes = [Node(sides[0][0], row, "end", [names[0]])]
    for k in range(1, len(names)):
        net = sides[k][0]
        kind = "open" if uses(assembly, net) == 2 and net not in SUPPLIES else "contact"
        nodes.append(Node(net, row, kind, [names[k - 1], names[k]]))
    nodes.append(Node(sides[-1][1], row, "end", [names[-1]]))
    for node in nodes:
        node.keeper = max(node.devices, key=lambda name: (assembly.parts[name].w, name))
    return nodes


def share(assembly):
    """Boundary nodes of every row, chain by chain."""
    assembly.chain_nodes = []
    for chain in assembly.recipe.chains():
        assembly.chain_nodes.append({row: row_nodes(assembly, [column[index] for column in chain], row)
                                     for index, row in enumerate(("p", "n"))})


def joined(p, n):
    return p.net == n.net and p.net not in SUPPLIES and p.kind != "open"


def crosses(node):
    return node.kind != "open" and node.net in SUPPLIES and node.net != NATURAL_RAIL[node.row]

