"""Row-cell layout assembly with klayout.db."""

import argparse
import importlib.util
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from whichfirst import cdl, devices, template

BREAK = "break"
SUPPLIES = ("VDD", "VSS")
ROWS = ("n", "p")
NATURAL_RAIL = {"n": "VSS", "p": "VDD"}


class LayoutError(RuntimeError):
    pass


def nm(value):
    return int(round(value * 1000))


@dataclass
class Device:
    """One kit device, moved so that its gate centre is at x = 0 and its Activ starts at y = 0."""
    name: str
    w: int
    l: int
    activ: db.Box
    contacts: dict
    metal: dict


@dataclass
class Node:
    net: str
    row: str
    kind: str                 # contact, open or end
    devices: list = field(default_factory=list)
    keeper: str = ""          # device whose contacts stay
    shift: int = 0
    x: int = 0


@dataclass
class Slot:
    kind: str                 # boundary or column
    index: int
    x: int = 0


class Rules:
    """Kit rule values in dbu."""

    def __init__(self, table):
        self.table = table

    def __getattr__(self, name):
        try:
            return nm(self.table[name])
        except KeyError:
            raise LayoutError(f"the template has no rule {name}") from None


def load_recipe(cell, cells_dir="cells"):
    path = Path(cells_dir) / cell / "layout.py"
    if not path.is_file():
        raise LayoutError(f"{cell}: no layout recipe at {path}")
    spec = importlib.util.spec_from_file_location(f"recipe_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for key in ("COLUMNS", "PADS", "PINS"):
        if not hasattr(module, key):
            raise LayoutError(f"{cell}: {path} defines no {key}")
    return module


class Assembly:
    """Places a cell's devices in columns and wires them from its recipe."""

    def __init__(self, cell, tech, schematic, recipe, drawn):
        self.cell = cell
        self.tech = tech
        self.rule = Rules(tech["rules"])
        self.schematic = schematic
        self.recipe = recipe
        self.layers = {name: tuple(value) for name, value in tech["layers"].items()}
        self.layout = db.Layout()
        self.layout.dbu = tech["cell"]["dbu"]
        self.top = self.layout.create_cell(cell)
        self.devices = {name: self.normalise(name, path) for name, (path, _) in drawn.items()}
        self.site = nm(tech["cell"]["site_width"])
        self.height = nm(tech["cell"]["height"])

    # geometry helpers

    def shapes(self, layer):
        number, datatype = self.layers[layer]
        return self.top.shapes(self.layout.layer(number, datatype))

    def box(self, layer, x0, y0, x1, y1):
        self.shapes(layer).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    # devices

    def normalise(self, name, path):
        source = db.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"{self.cell}: unreadable device GDS {path}: {error}") from None
        top = source.top_cell()
        region = {}
        for layer in ("Activ", "GatPoly", "Cont", "Metal1"):
            index = source.find_layer(*self.layers[layer])
            shapes = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
            shapes.merge()
            region[layer] = shapes
        scale = source.dbu / self.layout.dbu
        gate = (region["Activ"] & region["GatPoly"])
        if gate.count() != 1:
            raise LayoutError(f"{self.cell}: device {name} in {path} has {gate.count()} gates, not one")
        gate_box = gate.bbox()
        activ = region["Activ"].bbox()
        move = db.ICplxTrans(scale, 0, False, -gate_box.center().x * scale, -activ.bottom * scale)
        contacts, metal = {"left": [], "right": []}, {"left": [], "right": []}
        for side, store, layer in (("contacts", contacts, "Cont"), ("metal", metal, "Metal1")):
            for polygon in region[layer].each():
                placed = polygon.bbox().transformed(move)
                store["left" if placed.center().x < 0 else "right"].append(placed)
        activ = activ.transformed(move)
        gate_box = gate_box.transformed(move)
        return Device(name, activ.height(), gate_box.width(), activ, contacts, metal)

    # chains and nodes

    def chains(self):
        """Split the recipe's columns into chains of diffusion, with the nodes of each row."""
        chains, current = [], []
        for column in self.recipe.COLUMNS:
            if column == BREAK:
                if current:
                    chains.append(current)
                current = []
            else:
                if len(column) != 2 or not all(column):
                    raise LayoutError(f"{self.cell}: column {column} needs a P and an N device")
                for name in column:
                    if name not in self.schematic["devices"]:
                        raise LayoutError(f"{self.cell}: recipe device {name} is not in the schematic")
                current.append(column)
        if current:
            chains.append(current)
        placed = [name for chain in chains for column in chain for name in column]
        missing = set(self.schematic["devices"]) - set(placed)
        if missing or len(placed) != len(set(placed)):
            raise LayoutError(f"{self.cell}: recipe places devices {sorted(placed)}, "
                              f"schematic has {sorted(self.schematic['devices'])}")
        return chains

    def orient(self, names):
        """Left and right nets of each device of one row of a chain."""
        terminals = [(self.schematic["devices"][name]["s"], self.schematic["devices"][name]["d"]) for name in names]
        if len(names) == 1:
            hint = getattr(self.recipe, "LEFT", {}).get(names[0])
            if hint is None:
                raise LayoutError(f"{self.cell}: lone device {names[0]} needs a LEFT net in the recipe")
            left = hint
        else:
            shared = set(terminals[0]) & set(terminals[1])
            hint = getattr(self.recipe, "LEFT", {}).get(names[0])
            if hint is not None:
                left = hint
            elif len(shared) == 1:
                left = (set(terminals[0]) - shared).pop() if len(set(terminals[0])) == 2 else shared.pop()
            elif len(shared) == 2 and len(shared & set(SUPPLIES)) == 1:
                # parallel devices: put the supply at the ends and the signal between them
                left = (shared & set(SUPPLIES)).pop()
            else:
                raise LayoutError(f"{self.cell}: devices {names[0]} and {names[1]} share {sorted(shared)}; "
                                  f"name the left net of {names[0]} in LEFT")
        sides = []
        for name, pair in zip(names, terminals):
            if left not in pair:
                raise LayoutError(f"{self.cell}: device {name} does not touch net {left} of its neighbour")
            right = pair[1] if pair[0] == left else pair[0]
            sides.append((left, right))
            left = right
        return sides

    def uses(self, net):
        """How many device terminals, gates and ports a net reaches."""
        count = sum((device["s"] == net) + (device["d"] == net) + (device["g"] == net)
                    for device in self.schematic["devices"].values())
        return count + (net in self.schematic["ports"])

    def nodes(self, chains):
        """Boundary nodes of every row, chain by chain."""
        result = []
        for chain in chains:
            rows = {}
            for index, row in enumerate(("p", "n")):
                names = [column[index] for column in chain]
                sides = self.orient(names)
                row_nodes = [Node(sides[0][0], row, "end", [names[0]])]
                for k in range(1, len(names)):
                    net = sides[k][0]
                    kind = "open" if self.uses(net) == 2 and net not in SUPPLIES else "contact"
                    row_nodes.append(Node(net, row, kind, [names[k - 1], names[k]]))
                row_nodes.append(Node(sides[-1][1], row, "end", [names[-1]]))
                for node in row_nodes:
                    node.keeper = max(node.devices, key=lambda name: (self.devices[name].w, name))
                rows[row] = row_nodes
            result.append(rows)
        return result

    def run(self):
        chains = self.chains()
        self.chain_nodes = self.nodes(chains)
        self.columns = [column for chain in chains for column in chain]
        self.rows_y()
        self.slots()
        self.levels()
        self.place_x()
        self.draw_devices()
        self.draw_gates()
        self.draw_contacts()
        self.draw_middle()
        self.draw_row_wires()
        self.draw_frame()
        self.draw_pins()
        return self.layout

    # vertical frame

    def rows_y(self):
        """Activ of the N row rests on its lowest edge and the P row hangs from its highest."""
        taps, psd, rule = self.tech["taps"], self.tech["psd"], self.rule
        self.n_bottom = max(nm(taps["VSS"]["y1"]) + rule.Gat_d + rule.Gat_c, nm(psd["tap"]["y1"]) + rule.pSD_j)
        self.p_top = min(nm(taps["VDD"]["y0"]) - rule.Gat_d - rule.Gat_c, nm(psd["pmos"]["y1"]) - rule.pSD_i)

    def device_y(self, name):
        device = self.devices[name]
        row = "p" if self.schematic["devices"][name]["type"].endswith("pmos") else "n"
        return self.n_bottom if row == "n" else self.p_top - device.w

    def stub_extent(self, row):
        """Highest N contact metal and lowest P contact metal."""
        edges = []
        for column in self.columns:
            name = column[0] if row == "p" else column[1]
            y = self.device_y(name)
            for side in ("left", "right"):
                merged = db.Box()
                for box in self.devices[name].metal[side]:
                    merged += box
                if merged.empty():
                    continue
                stub = self.stretched(merged.moved(0, y), row)
                edges.append(stub.bottom if row == "p" else stub.top)
        if not edges:
            raise LayoutError(f"{self.cell}: no contact metal in the {row} row")
        return min(edges) if row == "p" else max(edges)

    def levels(self):
        """Horizontal wiring levels between the rows."""
        half = self.pad_height() // 2
        low = self.stub_extent("n") + self.rule.M1_b + half
        high = self.stub_extent("p") - self.rule.M1_b - half
        pitch = max(self.rule.Mn_a + self.rule.Mn_b, self.pad_height() + self.rule.M1_b)
        count = (high - low) // pitch + 1
        if count < 1:
            raise LayoutError(f"{self.cell}: no room for a wiring level between the rows")
        step = (high - low) // max(count - 1, 1)
        step -= step % self.rule.grid if self.rule.grid else 0
        self.level_y = [low + k * step for k in range(count)]
        used = self.used_levels()
        if used and max(used) >= count:
            raise LayoutError(f"{self.cell}: the recipe uses level {max(used)}, the rows leave {count} "
                              f"({', '.join(f'{y / 1000:.3f}' for y in self.level_y)} um)")

    def used_levels(self):
        used = [level for entry in self.recipe.PADS.values() for level in self.pad_levels(entry)]
        used += [bridge[2] for bridge in getattr(self.recipe, "BRIDGES", [])]
        used += [wire[1] for wire in getattr(self.recipe, "WIRES", [])]
        return used

    # sizes

    def pad_width(self):
        return self.rule.Cnt_a + 2 * self.rule.Cnt_d

    def pad_height(self):
        """First metal over a gate contact: a Via1 landing that also meets the area rule."""
        landing = self.rule.V1_a + 2 * self.rule.V1_c1
        return max(landing, self.snap_up(self.rule.M1_d * 1000 // self.metal_pad_width()))

    def metal_pad_width(self):
        landing = self.rule.V1_a + 2 * self.rule.V1_c1
        return max(landing, self.snap_up(math.isqrt(self.rule.M1_d * 1000)))

    def snap_up(self, value):
        grid = self.rule.grid
        return -(-value // grid) * grid

    # horizontal placement

    def slots(self):
        """Boundaries and columns, left to right; a break is two neighbouring boundaries."""
        self.sequence = []
        column = 0
        for chain_index, rows in enumerate(self.chain_nodes):
            for k in range(len(rows["p"])):
                self.sequence.append(Slot("boundary", (chain_index, k)))
                if k < len(rows["p"]) - 1:
                    self.sequence.append(Slot("column", column))
                    column += 1

    def node_pair(self, slot):
        chain, k = slot.index
        return self.chain_nodes[chain]["p"][k], self.chain_nodes[chain]["n"][k]

    def length(self, column):
        p_name, n_name = self.columns[column]
        if self.devices[p_name].l != self.devices[n_name].l:
            raise LayoutError(f"{self.cell}: {p_name} and {n_name} share a column but not a gate length")
        return self.devices[p_name].l

    def middle_metal(self, slot):
        """Half width of the first metal that a boundary carries between the rows, or 0."""
        if slot.kind != "boundary":
            return 0
        if self.pin_at(slot):
            return self.metal_pad_width() // 2
        p, n = self.node_pair(slot)
        if self.joined(p, n) or self.crosses(p) or self.crosses(n):
            return (self.rule.V1_a + 2 * self.rule.V1_c1) // 2
        if self.bridge_at(slot):
            return self.metal_pad_width() // 2
        return 0

    def column_metal(self, column):
        return self.metal_pad_width() // 2 if self.pad_of(column) is not None or self.column_pin(column) else 0

    def joined(self, p, n):
        return p.net == n.net and p.net not in SUPPLIES and p.kind != "open"

    def crosses(self, node):
        return node.kind != "open" and node.net in SUPPLIES and node.net != NATURAL_RAIL[node.row]

    def pad_of(self, column):
        return self.recipe.PADS.get(column)

    @staticmethod
    def pad_levels(entry):
        """Levels of a PADS entry: one level, or (P level, N level) for a split gate."""
        return list(entry) if isinstance(entry, tuple) else [entry]

    def gate_pads(self, column):
        """(net, level) of each gate contact of a column."""
        entry = self.pad_of(column)
        if entry is None:
            return []
        p_name, n_name = self.columns[column]
        if isinstance(entry, tuple):
            return [(self.schematic["devices"][p_name]["g"], entry[0]), (self.schematic["devices"][n_name]["g"], entry[1])]
        return [(self.schematic["devices"][p_name]["g"], entry)]

    def bridge_at(self, slot):
        for left, right, level in getattr(self.recipe, "BRIDGES", []):
            if slot.kind == "boundary" and self.column_after(slot) == right and left == right - 1:
                return (left, right, level)
        return None

    def bridged(self, column):
        return any(column in bridge[:2] for bridge in getattr(self.recipe, "BRIDGES", []))

    def column_after(self, slot):
        position = self.sequence.index(slot)
        for later in self.sequence[position:]:
            if later.kind == "column":
                return later.index
        return None

    def pin_at(self, slot):
        for pin, (kind, where) in self.recipe.PINS.items():
            if kind == "boundary" and slot.kind == "boundary" and self.sequence.index(slot) == self.boundary_position(where):
                return pin
        return None

    def column_pin(self, column):
        return next((pin for pin, (kind, where) in self.recipe.PINS.items() if kind == "column" and where == column), None)

    def boundary_position(self, number):
        boundaries = [k for k, slot in enumerate(self.sequence) if slot.kind == "boundary"]
        if not 0 <= number < len(boundaries):
            raise LayoutError(f"{self.cell}: the recipe names boundary {number}, the cell has {len(boundaries)}")
        return boundaries[number]

    def spacing(self, left, right):
        """Least centre distance between two neighbouring slots."""
        rule = self.rule
        if left.kind == "boundary" and right.kind == "boundary":
            needed = rule.Cnt_a + 2 * rule.Cnt_c + rule.Act_b
            metal = self.middle_metal(left) + self.middle_metal(right)
            return max(needed, metal + rule.M1_b if metal else 0)
        if left.kind == "column" and right.kind == "column":
            return self.column_spacing(left.index, right.index)
        boundary, column = (left, right) if left.kind == "boundary" else (right, left)
        p, n = self.node_pair(boundary)
        needed = 0
        for node in (p, n):
            if node.kind == "open":
                continue
            needed = max(needed, rule.Cnt_a // 2 + rule.Cnt_f + self.length(column.index) // 2)
            widths = {self.devices[name].w for name in node.devices}
            here = self.columns[column.index][0 if node.row == "p" else 1]
            if len(widths) > 1 and self.devices[here].w < max(widths):
                # the wider diffusion must clear the narrower device's gate poly
                needed = max(needed, rule.Cnt_a // 2 + rule.Cnt_c + rule.Gat_d + self.length(column.index) // 2)
        metal = self.middle_metal(boundary)
        pad = self.column_metal(column.index)
        if metal and pad and not (self.bridge_at(boundary) and self.bridged(column.index)):
            needed = max(needed, metal + rule.M1_b + pad)
        return needed

    def column_spacing(self, left, right):
        rule = self.rule
        half_poly = [self.length(left) // 2, self.length(right) // 2]
        if self.bridged(left) and self.bridged(right):
            return rule.Cnt_a + 2 * rule.Cnt_f + sum(half_poly)
        for k, column in enumerate((left, right)):
            if self.pad_of(column) is not None and not self.bridged(column):
                half_poly[k] = max(half_poly[k], self.pad_width() // 2)
        needed = sum(half_poly) + rule.Gat_b
        metal = self.column_metal(left) and self.column_metal(right)
        if metal:
            needed = max(needed, self.column_metal(left) + self.column_metal(right) + rule.M1_b)
        return needed

    def place_x(self):
        self.shift_ends()
        first = self.sequence[0]
        edge = self.margin() + self.end_shift(first)
        first.x = self.snap_up(edge)
        for k in range(1, len(self.sequence)):
            slot = self.sequence[k]
            x = self.sequence[k - 1].x + self.spacing(self.sequence[k - 1], slot)
            if k >= 2 and self.sequence[k - 2].kind == slot.kind == "column":
                x = max(x, self.sequence[k - 2].x + self.spacing(self.sequence[k - 2], slot))
            slot.x = self.snap_up(x)
        for k, slot in enumerate(self.sequence):
            if slot.kind == "boundary" and all(node.kind == "open" for node in self.node_pair(slot)):
                slot.x = self.snap_up((self.sequence[k - 1].x + self.sequence[k + 1].x) // 2)
        last = self.sequence[-1]
        right = last.x + self.end_shift(last) + self.margin()
        self.width = -(-right // self.site) * self.site
        for slot in self.sequence:
            if slot.kind == "boundary":
                for node in self.node_pair(slot):
                    node.x = slot.x + node.shift

    def margin(self):
        """Least distance from a cell side to the centre of an end contact."""
        rule = self.rule
        psd = min(nm(part["extension_left"]) for part in self.tech["psd"].values())
        activ = max(rule.Act_b // 2, rule.pSD_c - psd)
        return max(rule.Cnt_a // 2 + rule.Cnt_c + activ, self.stub_half() + rule.M1_b // 2)

    def stub_half(self):
        return max(box.width() for device in self.devices.values()
                   for side in ("left", "right") for box in device.metal[side]) // 2

    def shift_ends(self):
        """Move a row's end contact outward where its supply crosses the other row."""
        rule = self.rule
        boundaries = [slot for slot in self.sequence if slot.kind == "boundary"]
        for slot in boundaries:
            p, n = self.node_pair(slot)
            for node, other in ((p, n), (n, p)):
                if not self.crosses(node) or other.kind == "open" or other.shift or node.shift:
                    continue
                if slot not in (boundaries[0], boundaries[-1]):
                    raise LayoutError(f"{self.cell}: {node.net} in the {node.row} row crosses the other row "
                                      "inside the cell; put that device at a cell end")
                outward = -1 if slot is boundaries[0] else 1
                other.shift = outward * (self.stub_half() + rule.M1_b + rule.M1_a // 2)

    def end_shift(self, slot):
        return max(abs(node.shift) for node in self.node_pair(slot))

    # drawing

    def all_nodes(self):
        for rows in self.chain_nodes:
            for row in ROWS:
                yield from rows[row]

    def device_x(self, column):
        return next(slot.x for slot in self.sequence if slot.kind == "column" and slot.index == column)

    def draw_devices(self):
        """Place Activ and contacts; cut facing contacts at open nodes."""
        for column, names in enumerate(self.columns):
            x = self.device_x(column)
            for name in names:
                self.place_device(name, x)

    def device_nodes(self, name):
        for node in self.all_nodes():
            if name in node.devices:
                yield node

    def place_device(self, name, x):
        device = self.devices[name]
        y = self.device_y(name)
        left, right = self.sides(name)
        reach = self.rule.Cnt_a // 2 + self.rule.Cnt_c
        x0 = left.x if left.kind == "open" else left.x - reach
        x1 = right.x if right.kind == "open" else right.x + reach
        self.box("Activ", x0, y, x1, y + device.w)
        for side, node in (("left", left), ("right", right)):
            if node.kind == "open" or node.keeper != name:
                continue
            offset = node.x - self.contact_centre(device, side)
            for box in device.contacts[side]:
                self.shapes("Cont").insert(box.moved(offset, y))
            for box in device.metal[side]:
                self.shapes("Metal1").insert(box.moved(offset, y))

    def contact_centre(self, device, side):
        boxes = device.contacts[side]
        if not boxes:
            raise LayoutError(f"{self.cell}: device {device.name} has no contacts on its {side}")
        return boxes[0].center().x

    def sides(self, name):
        found = list(self.device_nodes(name))
        row = "p" if self.schematic["devices"][name]["type"].endswith("pmos") else "n"
        found = [node for node in found if node.row == row]
        found.sort(key=lambda node: node.x)
        if len(found) != 2:
            raise LayoutError(f"{self.cell}: device {name} sits between {len(found)} nodes")
        return found

    def gate_span(self):
        """Gate poly of a column reaches past both rows by the endcap."""
        return self.n_bottom - self.rule.Gat_c, self.p_top + self.rule.Gat_c

    def draw_gates(self):
        for column, (p_name, n_name) in enumerate(self.columns):
            p_gate = self.schematic["devices"][p_name]["g"]
            n_gate = self.schematic["devices"][n_name]["g"]
            entry = self.pad_of(column)
            x = self.device_x(column)
            half = self.length(column) // 2
            bottom, top = self.gate_span()
            if isinstance(entry, tuple):
                self.split_gate(column, x, half, bottom, top, entry)
                continue
            if p_gate != n_gate:
                raise LayoutError(f"{self.cell}: column {column} has gates {p_gate} and {n_gate}; "
                                  "give it a (P level, N level) pad entry to split it")
            self.box("GatPoly", x - half, bottom, x + half, top)
            if entry is not None:
                self.gate_contact(x, self.level_y[entry])
            elif not self.bridged(column):
                raise LayoutError(f"{self.cell}: the gate of column {column} ({p_gate}) has no contact")
        for left, right, level in getattr(self.recipe, "BRIDGES", []):
            x0 = self.device_x(left) - self.length(left) // 2
            x1 = self.device_x(right) + self.length(right) // 2
            y = self.level_y[level]
            self.centred("GatPoly", (x0 + x1) // 2, y, x1 - x0, self.pad_width())
            self.gate_contact((self.device_x(left) + self.device_x(right)) // 2, y)

    def split_gate(self, column, x, half, bottom, top, levels):
        """A column whose P and N gates are different nets: the poly is cut between two contacts."""
        p_level, n_level = levels
        if self.column_pin(column):
            raise LayoutError(f"{self.cell}: a pin bar would join the split gates of column {column}")
        p_y, n_y = self.level_y[p_level], self.level_y[n_level]
        pad = self.pad_width() // 2
        if (p_y - pad) - (n_y + pad) < self.rule.Gat_b:
            raise LayoutError(f"{self.cell}: the split gate of column {column} needs its contacts further apart "
                              f"than levels {p_level} and {n_level}")
        self.box("GatPoly", x - half, p_y - pad, x + half, top)
        self.box("GatPoly", x - half, bottom, x + half, n_y + pad)
        self.gate_contact(x, p_y)
        self.gate_contact(x, n_y)

    def gate_contact(self, x, y):
        self.centred("GatPoly", x, y, self.pad_width(), self.pad_width())
        self.centred("Cont", x, y, self.rule.Cnt_a, self.rule.Cnt_a)
        self.centred("Metal1", x, y, self.metal_pad_width(), self.pad_height())

    def stub(self, node):
        """First-metal box of a contacted node, in cell coordinates."""
        device = self.devices[node.keeper]
        side = "left" if node.x < self.device_x(self.column_of(node.keeper)) else "right"
        y = self.device_y(node.keeper)
        boxes = device.metal[side]
        x = node.x - self.contact_centre(device, side)
        merged = db.Box()
        for box in boxes:
            merged += box
        return self.stretched(merged.moved(x, y), node.row)

    def column_of(self, name):
        return next(k for k, column in enumerate(self.columns) if name in column)

    def draw_contacts(self):
        """Stretch contact metal to rails, across the other row and between the rows."""
        rule = self.rule
        rails = self.tech["rails"]
        for rows in self.chain_nodes:
            for k in range(len(rows["p"])):
                p, n = rows["p"][k], rows["n"][k]
                for node in (p, n):
                    if node.kind == "open":
                        continue
                    stub = self.stub(node)
                    self.shapes("Metal1").insert(stub)
                    if node.net == NATURAL_RAIL[node.row]:
                        edge = nm(rails["VSS"]["y1"]) if node.row == "n" else nm(rails["VDD"]["y0"])
                        self.box("Metal1", stub.left, stub.bottom if node.row == "p" else edge,
                                 stub.right, edge if node.row == "p" else stub.top)
                    elif self.crosses(node):
                        edge = nm(rails["VDD"]["y0"]) if node.row == "n" else nm(rails["VSS"]["y1"])
                        self.centred("Metal1", node.x, (edge + (stub.bottom if node.row == "n" else stub.top)) // 2,
                                     rule.M1_a, abs(edge - (stub.bottom if node.row == "n" else stub.top)))
                if self.joined(p, n) and p.kind != "open":
                    top, bottom = self.stub(p), self.stub(n)
                    width = self.metal_pad_width() if self.pin_at(self.slot_of(p)) else rule.M1_a
                    self.box("Metal1", p.x - width // 2, bottom.top - rule.M1_a, p.x + width - width // 2,
                             top.bottom + rule.M1_a)

    def stretched(self, stub, row):
        """A contact stub grown away from its rail to meet the first-metal area rule."""
        need = self.snap_up(-(-self.rule.M1_d * 1000 // stub.width()))
        if stub.height() >= need:
            return stub
        grow = need - stub.height()
        if row == "n":
            return db.Box(stub.left, stub.bottom, stub.right, stub.top + grow)
        return db.Box(stub.left, stub.bottom - grow, stub.right, stub.top)

    def slot_of(self, node):
        for slot in self.sequence:
            if slot.kind == "boundary" and node in self.node_pair(slot):
                return slot
        raise LayoutError(f"{self.cell}: node {node.net} is on no boundary")

    def anchors(self, net, level):
        """Places where a middle wire of a net meets first metal at a level."""
        y = self.level_y[level]
        found = []
        for column in range(len(self.columns)):
            if (net, level) in self.gate_pads(column):
                found.append(self.device_x(column))
        for left, right, bridge_level in getattr(self.recipe, "BRIDGES", []):
            if bridge_level == level and self.schematic["devices"][self.columns[left][0]]["g"] == net:
                found.append((self.device_x(left) + self.device_x(right)) // 2)
        for slot in self.sequence:
            if slot.kind == "boundary":
                p, n = self.node_pair(slot)
                if self.joined(p, n) and p.net == net:
                    found.append(p.x)
        for pin, (kind, where) in self.recipe.PINS.items():
            if pin == net and kind == "column":
                found.append(self.device_x(where))
        return sorted(set(found)), y

    def draw_middle(self):
        """Wires between the rows, on Metal1 or Metal2."""
        for net, level, *layer in getattr(self.recipe, "WIRES", []):
            layer = layer[0] if layer else "Metal2"
            xs, y = self.anchors(net, level)
            if len(xs) < 2:
                raise LayoutError(f"{self.cell}: wire {net} at level {level} meets {len(xs)} anchors")
            if layer == "Metal1":
                self.box("Metal1", xs[0], y - self.rule.M1_a // 2, xs[-1], y + self.rule.M1_a // 2)
                continue
            self.metal2_run(xs, y)

    def metal2_run(self, xs, y):
        rule = self.rule
        end = rule.V1_a // 2 + rule.V1_c1
        self.box("Metal2", xs[0] - end, y - rule.Mn_a // 2, xs[-1] + end, y + rule.Mn_a // 2)
        for x in xs:
            self.via(x, y)

    def via(self, x, y):
        rule = self.rule
        landing = rule.V1_a + 2 * rule.V1_c1
        self.centred("Via1", x, y, rule.V1_a, rule.V1_a)
        self.centred("Metal1", x, y, landing, landing)

    def draw_row_wires(self):
        """Second-metal wires inside a row, such as the midpoints of a stack."""
        for net, row in getattr(self.recipe, "ROW_WIRES", []):
            nodes = [node for node in self.all_nodes() if node.net == net and node.row == row and node.kind != "open"]
            if len(nodes) < 2:
                raise LayoutError(f"{self.cell}: row wire {net} meets {len(nodes)} contacts in the {row} row")
            stubs = [self.stub(node) for node in nodes]
            landing = self.rule.V1_a + 2 * self.rule.V1_c1
            if row == "n":
                y = max(stub.bottom for stub in stubs) + landing // 2
            else:
                y = min(stub.top for stub in stubs) - landing // 2
            self.metal2_run(sorted(node.x for node in nodes), y)

    def draw_frame(self):
        tech = self.tech
        width = self.width
        for name, rail in tech["rails"].items():
            self.box("Metal1", 0, nm(rail["y0"]), width, nm(rail["y1"]))
            self.box("Metal1_pin", 0, nm(rail["y0"]), width, nm(rail["y1"]))
            self.text(name, width // 2, nm(rail["centre"]))
        well = tech["nwell"]
        self.box("NWell", -nm(well["extension_left"]), nm(well["y0"]), width + nm(well["extension_right"]), nm(well["y1"]))
        for part in tech["psd"].values():
            self.box("pSD", -nm(part["extension_left"]), nm(part["y0"]), width + nm(part["extension_right"]), nm(part["y1"]))
        for tap in tech["taps"].values():
            self.box("Activ", -nm(tap["extension_left"]), nm(tap["y0"]), width + nm(tap["extension_right"]), nm(tap["y1"]))
            x = nm(tap["contact_offset"])
            while x + nm(tap["contact_size"]) <= width:
                self.box("Cont", x, nm(tap["contact_y0"]), x + nm(tap["contact_size"]), nm(tap["contact_y1"]))
                x += nm(tap["contact_pitch"])
        self.box("prBoundary", 0, 0, width, self.height)

    def text(self, name, x, y):
        number, datatype = self.layers["Metal1_text"]
        self.top.shapes(self.layout.layer(number, datatype)).insert(db.Text(name, db.Trans(db.Vector(x, y))))

    def draw_pins(self):
        for pin, (kind, where) in self.recipe.PINS.items():
            if pin not in self.schematic["ports"]:
                raise LayoutError(f"{self.cell}: pin {pin} is not a port of the schematic")
            width = self.metal_pad_width()
            if kind == "column":
                x = self.device_x(where)
                y0 = self.level_y[0] - self.pad_height() // 2
                y1 = self.level_y[-1] + self.pad_height() // 2
            elif kind == "pad":
                # a pin on one gate contact of a split column
                column, row = where
                pads = dict((level_net[1], level_net[0]) for level_net in self.gate_pads(column))
                level = self.pad_of(column)[0 if row == "p" else 1] if isinstance(self.pad_of(column), tuple) else None
                if level is None or pads.get(level) != pin:
                    raise LayoutError(f"{self.cell}: pin {pin} is not on a split gate contact of column {column}")
                x = self.device_x(column)
                y0 = self.level_y[level] - self.pad_height() // 2
                y1 = y0 + self.pad_height()
            else:
                slot = self.sequence[self.boundary_position(where)]
                p, n = self.node_pair(slot)
                if not self.joined(p, n) or p.net != pin:
                    raise LayoutError(f"{self.cell}: pin {pin} at boundary {where} is not a joined {pin} contact")
                x = p.x
                y0 = self.stub(n).top - self.rule.M1_a
                y1 = self.stub(p).bottom + self.rule.M1_a
            self.box("Metal1", x - width // 2, y0, x + width - width // 2, y1)
            self.box("Metal1_pin", x - width // 2, y0, x + width - width // 2, y1)
            self.text(pin, x, (y0 + y1) // 2)
        missing = set(self.schematic["ports"]) - set(self.recipe.PINS) - set(SUPPLIES)
        if missing:
            raise LayoutError(f"{self.cell}: ports without a pin in the recipe: {', '.join(sorted(missing))}")


def build(cell, out=None, generator="magic", cells_dir="cells", build_dir="build", template_path="tech/template.toml",
          reports_dir="reports"):
    tech = template.load(template_path)
    schematic = cdl.read(Path(cells_dir) / cell / f"{cell}.cdl", cell)
    recipe = load_recipe(cell, cells_dir)
    sizing, drawn = devices.generate(cell, Path(build_dir) / "devices" / cell, generator, cells_dir)
    check_sizing(cell, sizing, schematic)
    assembly = Assembly(cell, tech, schematic, recipe, drawn)
    layout = assembly.run()
    out = Path(out or Path(build_dir) / "gds" / f"{cell}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    devices.write_report(cell, sizing, drawn, Path(reports_dir) / "devices" / f"{cell}.csv")
    return out, assembly


def check_sizing(cell, sizing, schematic):
    """The sizing table and the hand schematic must name the same devices and sizes."""
    table = {device["name"]: device for device in sizing}
    if set(table) != set(schematic["devices"]):
        raise LayoutError(f"{cell}: sizing table devices {sorted(table)} differ from the schematic's "
                          f"{sorted(schematic['devices'])}")
    for name, device in schematic["devices"].items():
        row = table[name]
        if (row["type"], round(row["w"], 4), round(row["l"], 4)) != (device["type"], round(device["w"], 4), round(device["l"], 4)):
            raise LayoutError(f"{cell}: {name} is {row['type']} {row['w']}/{row['l']} in the sizing table "
                              f"and {device['type']} {device['w']}/{device['l']} in the schematic")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Assemble a row cell's layout")
    parser.add_argument("cell")
    parser.add_argument("--generator", choices=["magic", "klayout"], default="magic")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        out, assembly = build(args.cell, args.out, args.generator)
    except (LayoutError, devices.DeviceError, cdl.CdlError, template.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {out}, {assembly.width / 1000:.2f} um wide ({assembly.width // assembly.site} sites)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
