# Layout recipe reader

from dataclasses import dataclass, field
from pathlib import Path

from whichfirst import source

BREAK = "break"


class PIN:
    """A pin that stands between chains on its own, with a lead in a row to a Via1 for that row's second metal."""

    def __init__(self, port):
        self.port = port

    def __repr__(self):
        return f"PIN({self.port!r})"


ROWS = ("p", "n")
SUPPLIES = ("VDD", "VSS")
LAYERS = ("Metal1", "Metal2")
KEYS = {
    "COLUMNS": "P and N device of each column, left to right, with BREAK between chains of diffusion",
    "PADS": "gate contact level of a device, {device: level}",
    "BRIDGES": "one gate contact shared by two neighbouring columns, (left device, right device, level)",
    "JOINS": "poly strip without a contact between the gates of two neighbouring columns, (left device, right device, level)",
    "DROPS": "P and N contacts of a net led to a level each instead of strapped, (net, device beside them, P level, N level); None leaves a row out",
    "WIRES": "wire between the rows, (net, level), (net, level, layer) or (net, level, layer, first device, last device)",
    "ROW_WIRES": "Metal2 wire inside a row, (net, row)",
    "PINS": "pin of each signal port, {port: device}, {port: (device, \"up\")} or {port: (\"slot\", row)}",
    "BARS": "gate contact led into a row for that row's second metal, (device, row)",
    "LEFT": "net on the left of the first device of a row, {device: net}",
}
REQUIRED = ("COLUMNS", "PADS", "PINS")


class RecipeError(RuntimeError):
    pass


@dataclass
class Pin:
    kind: str                 # column, pad or boundary
    column: int
    row: str = ""
    up: bool = False          # a column pin that rises from its gate contact into the P row


@dataclass
class Bar:
    column: int
    row: str
    net: str
    level: int


@dataclass
class Wire:
    net: str
    level: int
    layer: str
    span: tuple = None        # first and last column that the wire may reach


@dataclass
class Drop:
    net: str
    column: int               # a column beside the boundary
    p_level: int
    n_level: int


@dataclass
class Recipe:
    path: Path
    columns: list             # (P finger, N finger) of each column, all chains in order
    chain_ends: list          # column index after the last column of each chain
    pads: dict                # column: level, or (P level, N level) for a split gate
    bridges: list             # (left column, right column, level)
    joins: list               # (left column, right column, level)
    drops: list
    wires: list
    row_wires: list           # (net, row)
    pins: dict
    left: dict                # finger: net
    bars: list = field(default_factory=list)
    pin_slots: list = field(default_factory=list)     # (ports, column before which they stand)
    levels_named: list = field(default_factory=list)   # (key, what, level) of every level used

    def chains(self):
        start = 0
        for end in self.chain_ends:
            yield self.columns[start:end]
            start = end


def finger_names(devices):
    """{finger name: (device, finger index)}; a device of nf fingers gives NAME.0 to NAME.(nf-1)."""
    names = {}
    for name, device in devices.items():
        if device["nf"] == 1:
            names[name] = (name, 0)
        else:
            for k in range(device["nf"]):
                names[f"{name}.{k}"] = (name, k)
    return names


class Reader:
    """Checks the recipe's values against the schematic and resolves names to columns."""

    def __init__(self, path, schematic):
        self.path = path
        self.schematic = schematic
        self.devices = schematic["devices"]
        self.fingers = finger_names(self.devices)
        self.nets = {net for device in self.devices.values() for net in (device["d"], device["g"], device["s"])}
        self.nets |= set(schematic["ports"])
        self.levels_named = []
        self.schematic_path = Path(path).parent / f"{Path(path).parent.name}.cdl"

    def fail(self, key, problem):
        raise RecipeError(f"{self.path}: {key}: {problem}")

    def respelt(self, name, known, named=True):
        """Words that give the schematic's spelling of a name that differs from it only in case, or nothing."""
        if not isinstance(name, str):
            return ""
        other = next((other for other in sorted(known) if other != name and other.lower() == name.lower()), None)
        if other is None:
            return ""
        return f", which spells it {other}" if named else f", which the schematic {self.schematic_path} spells {other}"

    def absent(self, key, what, name, known):
        shown = name if isinstance(name, str) else repr(name)
        self.fail(key, f"{what} {shown} is not in the schematic {self.schematic_path}{self.respelt(name, known)}")

    def finger(self, key, reference):
        if not isinstance(reference, str):
            self.fail(key, f"{reference!r} is not a device name")
        if reference in self.fingers:
            return reference
        device = self.devices.get(reference.split(".")[0])
        if device is not None and device["nf"] > 1:
            self.fail(key, f"{reference} has {device['nf']} fingers; name one of them as "
                           f"{reference.split('.')[0]}.0 to {reference.split('.')[0]}.{device['nf'] - 1}")
        self.absent(key, "device", reference, set(self.fingers) | set(self.devices))

    def net(self, key, name):
        if not isinstance(name, str) or name not in self.nets:
            self.absent(key, "net", name, self.nets)
        return name

    def level(self, key, value, what):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            self.fail(key, f"{what} has level {value!r}; a level is a whole number from 0")
        self.levels_named.append((key, what, value))
        return value

    def device_of(self, finger):
        return self.devices[self.fingers[finger][0]]

    def is_pmos(self, finger):
        return self.device_of(finger)["type"].endswith("pmos")

    # columns

    def columns(self, value):
        if not isinstance(value, (list, tuple)) or not value:
            self.fail("COLUMNS", "must be a list of (P device, N device) pairs")
        columns, ends = [], []
        self.pin_slots = []
        for position, entry in enumerate(value):
            if isinstance(entry, PIN):
                if any(entry.port in ports for ports, _ in self.pin_slots):
                    self.fail("COLUMNS", f"{entry!r} stands twice; each pin takes one slot")
                if columns and (not ends or ends[-1] != len(columns)):
                    ends.append(len(columns))
                if self.pin_slots and self.pin_slots[-1][1] == len(columns):
                    self.pin_slots[-1][0].append(entry.port)
                else:
                    self.pin_slots.append(([entry.port], len(columns)))
                continue
            if entry == BREAK:
                if columns and (not ends or ends[-1] != len(columns)):
                    ends.append(len(columns))
                continue
            if not isinstance(entry, (list, tuple)) or len(entry) != 2:
                self.fail("COLUMNS", f"entry {position} is {entry!r}, not a (P device, N device) pair or BREAK")
            p, n = (self.finger("COLUMNS", name) for name in entry)
            if not self.is_pmos(p) or self.is_pmos(n):
                self.fail("COLUMNS", f"column ({p}, {n}) must name a PMOS and then an NMOS")
            columns.append((p, n))
        if not ends or ends[-1] != len(columns):
            ends.append(len(columns))
        placed = [name for column in columns for name in column]
        twice = sorted({name for name in placed if placed.count(name) > 1})
        if twice:
            self.fail("COLUMNS", f"{', '.join(twice)} placed more than once")
        missing = sorted(set(self.fingers) - set(placed))
        if missing:
            self.fail("COLUMNS", f"the schematic's {', '.join(missing)} placed in no column")
        self.column_of = {name: k for k, column in enumerate(columns) for name in column}
        self.chain_of = {}
        start = 0
        for chain, end in enumerate(ends):
            for k in range(start, end):
                self.chain_of[k] = chain
            start = end
        self.placed = columns
        return columns, ends

    def gate(self, finger):
        return self.device_of(finger)["g"]

    def split(self, column):
        p, n = self.placed[column]
        return self.gate(p) != self.gate(n)

    # gate contacts

    def pads(self, value):
        if not isinstance(value, dict):
            self.fail("PADS", "must be a dict {device: level}")
        levels = {}
        for reference, level in value.items():
            finger = self.finger("PADS", reference)
            column = self.column_of[finger]
            row = 0 if self.is_pmos(finger) else 1
            levels.setdefault(column, [None, None])[row] = self.level("PADS", level, f"the gate contact of {finger}")
        pads = {}
        for column in range(len(self.placed)):
            if self.split(column):
                levels.setdefault(column, [None, None])
        for column, (p_level, n_level) in levels.items():
            p, n = self.placed[column]
            if self.split(column):
                if p_level is None or n_level is None:
                    self.fail("PADS", f"{p} and {n} have gates {self.gate(p)} and {self.gate(n)}, "
                                      "so each needs its own level")
                pads[column] = (p_level, n_level)
            elif p_level is not None and n_level is not None:
                self.fail("PADS", f"{p} and {n} share gate {self.gate(p)}; give one of them a level, not both")
            else:
                pads[column] = p_level if p_level is not None else n_level
        self.pad_levels = pads
        return pads

    def bridges(self, value, key="BRIDGES", what="bridge"):
        if not isinstance(value, (list, tuple)):
            self.fail(key, "must be a list of (left device, right device, level)")
        bridges = []
        for entry in value:
            if not isinstance(entry, (list, tuple)) or len(entry) != 3:
                self.fail(key, f"{entry!r} is not (left device, right device, level)")
            left, right = (self.column_of[self.finger(key, name)] for name in entry[:2])
            if right != left + 1 or self.chain_of[left] != self.chain_of[right]:
                self.fail(key, f"{entry[0]} and {entry[1]} are not in neighbouring columns of one chain")
            nets = {self.gate(name) for name in self.placed[left] + self.placed[right]}
            if len(nets) != 1:
                self.fail(key, f"{entry[0]} and {entry[1]} do not share one gate net ({', '.join(sorted(nets))})")
            level = self.level(key, entry[2], f"the {what} of {entry[0]} and {entry[1]}")
            bridges.append((left, right, level))
        return bridges

    def drops(self, value):
        if not isinstance(value, (list, tuple)):
            self.fail("DROPS", "must be a list of (net, device, P level, N level)")
        drops = []
        for entry in value:
            if not isinstance(entry, (list, tuple)) or len(entry) != 4:
                self.fail("DROPS", f"{entry!r} is not (net, device, P level, N level)")
            net = self.net("DROPS", entry[0])
            finger = self.finger("DROPS", entry[1])
            device = self.device_of(finger)
            if net in SUPPLIES or net not in (device["s"], device["d"]):
                self.fail("DROPS", f"{net} is not a signal on the source or drain of {finger}")
            if entry[2] is None and entry[3] is None:
                self.fail("DROPS", f"the contacts of {net} beside {finger} need a level in at least one row")
            p_level = None if entry[2] is None else self.level("DROPS", entry[2], f"the P contact of {net} beside {finger}")
            n_level = None if entry[3] is None else self.level("DROPS", entry[3], f"the N contact of {net} beside {finger}")
            if p_level is not None and n_level is not None and p_level < n_level:
                self.fail("DROPS", f"the P contact of {net} beside {finger} would cross its N contact "
                                   f"(levels {p_level} and {n_level}); the P level must not be below the N level")
            drops.append(Drop(net, self.column_of[finger], p_level, n_level))
        return drops

    # wiring

    def wires(self, value):
        if not isinstance(value, (list, tuple)):
            self.fail("WIRES", "must be a list of (net, level), (net, level, layer) or "
                               "(net, level, layer, first device, last device)")
        wires = []
        for entry in value:
            if not isinstance(entry, (list, tuple)) or len(entry) not in (2, 3, 5):
                self.fail("WIRES", f"{entry!r} is not (net, level), (net, level, layer) or "
                                   "(net, level, layer, first device, last device)")
            net = self.net("WIRES", entry[0])
            layer = entry[2] if len(entry) >= 3 else "Metal2"
            if layer not in LAYERS:
                self.fail("WIRES", f"wire {net} is on layer {layer!r}, not one of {', '.join(LAYERS)}")
            span = None
            if len(entry) == 5:
                span = tuple(self.column_of[self.finger("WIRES", name)] for name in entry[3:])
                if span[0] >= span[1]:
                    self.fail("WIRES", f"wire {net} runs from {entry[3]} to {entry[4]}; "
                                       "name the left device first")
            wires.append(Wire(net, self.level("WIRES", entry[1], f"wire {net}"), layer, span))
        return wires

    def row_wires(self, value):
        if not isinstance(value, (list, tuple)):
            self.fail("ROW_WIRES", "must be a list of (net, row)")
        wires = []
        for entry in value:
            if not isinstance(entry, (list, tuple)) or len(entry) != 2:
                self.fail("ROW_WIRES", f"{entry!r} is not (net, row)")
            if entry[1] not in ROWS:
                self.fail("ROW_WIRES", f"wire {entry[0]} is in row {entry[1]!r}, not p or n")
            wires.append((self.net("ROW_WIRES", entry[0]), entry[1]))
        return wires

    def pins(self, value):
        if not isinstance(value, dict):
            self.fail("PINS", "must be a dict {port: device}")
        pins = {}
        for port, reference in value.items():
            if port not in self.schematic["ports"] or port in SUPPLIES:
                self.fail("PINS", f"{port!r} is not a signal port of the schematic {self.schematic_path}"
                                  f"{self.respelt(port, self.schematic['ports'])}")
            up = False
            if isinstance(reference, (list, tuple)) and len(reference) == 2 and reference[0] == "slot":
                slot = next((column for ports, column in self.pin_slots if port in ports), None)
                if slot is None:
                    self.fail("PINS", f"pin {port} stands in a slot, but COLUMNS has no PIN({port!r})")
                if reference[1] not in ROWS:
                    self.fail("PINS", f"the lead of pin {port} runs in row {reference[1]!r}, not p or n")
                pins[port] = Pin("slot", slot, reference[1])
                continue
            if isinstance(reference, (list, tuple)):
                if len(reference) != 2 or reference[1] != "up":
                    self.fail("PINS", f"pin {port} is {reference!r}, not a device, (device, \"up\") or "
                                      "(\"slot\", row)")
                reference, up = reference[0], True
            finger = self.finger("PINS", reference)
            device = self.device_of(finger)
            column = self.column_of[finger]
            row = "p" if self.is_pmos(finger) else "n"
            if device["g"] == port:
                if up and (self.split(column) or column not in self.pad_levels):
                    self.fail("PINS", f"pin {port} rises from the gate contact of {finger}, which has none "
                                      "of its own in PADS")
                pins[port] = Pin("pad" if self.split(column) else "column", column, row, up)
            elif port in (device["s"], device["d"]):
                if up:
                    self.fail("PINS", f"pin {port} at {finger} is on its source or drain; only a gate pin rises")
                pins[port] = Pin("boundary", column, row)
            else:
                self.fail("PINS", f"pin {port} is at {finger}, whose gate, source and drain are "
                                  f"{device['g']}, {device['s']} and {device['d']}")
        missing = sorted(set(self.schematic["ports"]) - set(pins) - set(SUPPLIES))
        if missing:
            self.fail("PINS", f"ports without a pin: {', '.join(missing)}")
        unused = sorted(port for ports, _ in self.pin_slots for port in ports
                        if port not in pins or pins[port].kind != "slot")
        if unused:
            self.fail("COLUMNS", f"PIN({unused[0]!r}) stands in COLUMNS, but PINS does not put {unused[0]} in a slot")
        return pins

    def bars(self, value):
        if not isinstance(value, (list, tuple)):
            self.fail("BARS", "must be a list of (device, row)")
        bars = []
        for entry in value:
            if not isinstance(entry, (list, tuple)) or len(entry) != 2:
                self.fail("BARS", f"{entry!r} is not (device, row)")
            finger = self.finger("BARS", entry[0])
            if entry[1] not in ROWS:
                self.fail("BARS", f"the bar of {finger} runs into row {entry[1]!r}, not p or n")
            column = self.column_of[finger]
            pad = self.pad_levels.get(column)
            if pad is None:
                self.fail("BARS", f"the gate of {finger} has no contact of its own in PADS to lead into a row")
            level = pad if not isinstance(pad, tuple) else pad[0 if entry[1] == "p" else 1]
            device = self.placed[column][0 if entry[1] == "p" else 1]
            bars.append(Bar(column, entry[1], self.gate(device), level))
        return bars

    def left(self, value):
        if not isinstance(value, dict):
            self.fail("LEFT", "must be a dict {device: net}")
        left = {}
        for reference, net in value.items():
            finger = self.finger("LEFT", reference)
            device = self.device_of(finger)
            if net not in (device["s"], device["d"]):
                self.fail("LEFT", f"{net!r} is neither the source nor the drain of {finger}"
                                  f"{self.respelt(net, (device['s'], device['d']), False)}")
            left[finger] = net
        return left


def load(cell, schematic, cells_dir="cells"):
    path = Path(cells_dir) / cell / "layout.py"
    if not path.is_file():
        raise RecipeError(f"{cell}: no layout recipe at {path}")
    values = source.execute(path, RecipeError)
    values.pop("BREAK", None)
    if values.get("PIN") is PIN:
        values.pop("PIN")
    reader = Reader(path, schematic)
    for key in values:
        if key not in KEYS:
            reader.fail(key, f"unknown key; a recipe takes {', '.join(KEYS)}")
    for key in REQUIRED:
        if key not in values:
            reader.fail(key, "missing")
    columns, ends = reader.columns(values["COLUMNS"])
    return Recipe(
        path=path,
        columns=columns,
        chain_ends=ends,
        pads=reader.pads(values["PADS"]),
        bridges=reader.bridges(values.get("BRIDGES", [])),
        joins=reader.bridges(values.get("JOINS", []), "JOINS", "poly join"),
        drops=reader.drops(values.get("DROPS", [])),
        wires=reader.wires(values.get("WIRES", [])),
        row_wires=reader.row_wires(values.get("ROW_WIRES", [])),
        pins=reader.pins(values["PINS"]),
        left=reader.left(values.get("LEFT", {})),
        bars=reader.bars(values.get("BARS", [])),
        pin_slots=[(tuple(ports), column) for ports, column in reader.pin_slots],
        levels_named=reader.levels_named,
    )


def main(argv=None):
    import argparse
    import sys

    from whichfirst import cdl

    parser = argparse.ArgumentParser(prog="python -m whichfirst.recipe",
                                     description="Read a cell's layout recipe and print its columns")
    parser.add_argument("cell")
    parser.add_argument("--cells", default="cells", help="folder of the cell folders")
    args = parser.parse_args(argv)
    # read through the imported module, so that BREAK and PIN in a recipe are this module's own
    from whichfirst import recipe as module
    try:
        schematic = cdl.read(Path(args.cells) / args.cell / f"{args.cell}.cdl", args.cell)
        read = module.load(args.cell, schematic, args.cells)
    except (module.RecipeError, cdl.CdlError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # print one line a column with its gates and contact levels
    breaks = set(read.chain_ends[:-1])
    for column, (p, n) in enumerate(read.columns):
        if column in breaks:
            print("  break")
        pad = read.pads.get(column, "bridged or none")
        gates = f"{schematic['devices'][p.split('.')[0]]['g']}/{schematic['devices'][n.split('.')[0]]['g']}"
        print(f"{column:3d}  {p:>8s} {n:<8s} gates {gates:<12s} level {pad}")
    for pin, where in read.pins.items():
        print(f"pin {pin}: {where.kind} at column {where.column}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
