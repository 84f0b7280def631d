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
    path = assembly.recipe.path
    terminals = [(devices[name]["s"], devices[name]["d"]) for name in names]
    hint = assembly.recipe.left.get(names[0])
    if len(names) == 1:
        if hint is None:
            raise LayoutError(f"{path}: LEFT: lone device {names[0]} needs a left net, "
                              f"{terminals[0][0]} or {terminals[0][1]}")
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
        elif not shared:
            raise LayoutError(f"{path}: COLUMNS: {names[1]} shares no net with its left neighbour {names[0]} "
                              f"({described(assembly, names[:2])})")
        else:
            raise LayoutError(f"{path}: LEFT: devices {names[0]} and {names[1]} share {' and '.join(sorted(shared))}; "
                              f"name the left net of {names[0]} in LEFT")
    sides, broken = walk(left, terminals)
    if broken:
        raise LayoutError(apart(assembly, names, terminals, sides, hint is not None))
    return sides


def walk(left, terminals):
    """Left and right nets of each finger from the first left net, and whether the chain breaks."""
    sides = []
    for pair in terminals:
        if left not in pair:
            return sides, True
        right = pair[1] if pair[0] == left else pair[0]
        sides.append((left, right))
        left = right
    return sides, False


def described(assembly, fingers):
    return ", ".join(f"{finger} has source {assembly.devices[finger]['s']} and drain {assembly.devices[finger]['d']}"
                     for finger in fingers)


def apart(assembly, names, terminals, sides, hinted):
    """One sentence on two neighbours of a chain that share no source or drain net."""
    before, name = names[len(sides) - 1], names[len(sides)]
    start, net = sides[0][0], sides[-1][1]
    nets = described(assembly, (before, name))
    problem = f"{name} does not touch net {net} of its left neighbour {before}"
    by = " by LEFT" if hinted else ""

    # Blame LEFT where the chain fits from the other end of its first device
    other = next(iter(set(terminals[0]) - {start}), None)
    if other is not None and not walk(other, terminals)[1]:
        return (f"{assembly.recipe.path}: LEFT: {problem}, with {names[0]} started on {start}{by} ({nets}), "
                f"so LEFT must start {names[0]} on {other}")
    started = f", with {names[0]} started on {start}{by}" if hinted else ""
    return f"{assembly.recipe.path}: COLUMNS: {problem}{started} ({nets})"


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

