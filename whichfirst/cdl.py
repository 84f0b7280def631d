"""CDL reader for cell schematics."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from whichfirst import template

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TEMPLATE = "tech/template.toml"
CONFIG = "signoff/whichfirst.toml"
LENGTHS = ("w", "l")
COUNTS = ("m", "ng", "nf")
PARAMETER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*=\S+")
MOS_LINE = "NAME D G S B MODEL key=value ..."
LIMITS = ("finger_w_min", "finger_w_max", "l_min", "l_max", "nf_max")
DIRECTIONS = ("I", "O", "B")
NODES = ("d", "g", "s", "b")


class CdlError(RuntimeError):
    pass


def value_um(text):
    """A CDL length such as 640.00n or 1.0u, in um."""
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise CdlError(f"unreadable length {text!r}")
    try:
        number = float(match.group(1)) * UNITS.get(match.group(2), 1.0)
    except ValueError:
        raise CdlError(f"unreadable length {text!r}") from None
    if not math.isfinite(number):
        raise CdlError(f"unreadable length {text!r}")
    return round(number * 1e6, 6)


def joined_lines(text):
    """Lines with continuation lines joined, each with the number of its first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    return lines


def subckt(path, cell):
    """Ports and body lines of one .SUBCKT, which must end, continuation lines joined."""
    ports, _, body, ending = subckt_lines(path, cell)
    if ending:
        raise CdlError(ending)
    return ports, [line for _, line in body]


def subckt_lines(path, cell):
    """Ports, line number and numbered body lines of one .SUBCKT, and the problem with its end if any."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{cell}: no schematic at {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CdlError(f"{cell}: cannot read schematic {path}: {error}") from None
    ports, start, body, inside = None, None, [], False
    ending = f"{cell}: {path} has no .ENDS after .SUBCKT {cell}"
    for number, line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT" and inside:
            ending = f"{cell}: .SUBCKT {cell} in {path} has no .ENDS before the next .SUBCKT on line {number}"
            break
        if head == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            ports, start, inside = words[2:], number, True
        elif head == ".ENDS" and inside:
            ending = None
            break
        elif inside:
            body.append((number, line))
    if ports is None:
        raise CdlError(f"{cell}: {path} has no .SUBCKT {cell}")
    return ports, start, body, ending


def pin_info(body):
    """Pin directions of a *.PININFO line, as the letters written (I, O, B)."""
    directions = {}
    for line in body:
        if line.startswith("*.PININFO"):
            for item in line.split()[1:]:
                name, _, kind = item.partition(":")
                directions[name] = kind.upper()
    return directions


def pin_directions(path, cell, ports, body):
    """Direction of every port, each given exactly once in *.PININFO."""
    directions, numbers = {}, []
    for number, line in body:
        if not line.startswith("*.PININFO"):
            continue
        numbers.append(number)
        where = f"{cell}: {path} line {number}: *.PININFO"
        for item in line.split()[1:]:
            name, _, kind = item.partition(":")
            if name not in ports:
                raise CdlError(f"{where} names {name}, which is not a port of .SUBCKT {cell}")
            if name in directions:
                raise CdlError(f"{where} gives the pin {name} twice")
            if kind.upper() not in DIRECTIONS:
                raise CdlError(f"{where} gives the pin {name} the direction {kind!r}; a pin is I, O or B")
            directions[name] = kind.upper()
    if not numbers:
        raise CdlError(f"{cell}: {path} has no *.PININFO line in .SUBCKT {cell}")
    missing = [port for port in ports if port not in directions]
    if missing:
        raise CdlError(f"{cell}: {path} line {numbers[0]}: *.PININFO gives no direction for the port {missing[0]}")
    return directions


def cell_ports(cell, config=CONFIG):
    """Port order of a library cell, as the sign-off configuration gives it."""
    config = Path(config)
    try:
        with config.open("rb") as handle:
            entries = tomllib.load(handle).get("cell", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CdlError(f"cannot read the sign-off configuration {config}: {error}") from None
    for entry in entries if isinstance(entries, list) else []:
        if isinstance(entry, dict) and entry.get("name") == cell and isinstance(entry.get("ports"), str):
            return entry["ports"].split()
    raise CdlError(f"{config} has no [[cell]] {cell} with its ports")


def check_ports(path, cell, start, ports, config):
    """The .SUBCKT ports, which must be the configuration's ports in the same order and spelling."""
    twice = [port for i, port in enumerate(ports) if port in ports[:i]]
    if twice:
        raise CdlError(f"{cell}: {path} line {start}: .SUBCKT {cell} names the port {twice[0]} twice")
    try:
        expected = cell_ports(cell, config)
    except CdlError as error:
        raise CdlError(f"{cell}: cannot check the ports of {path}: {error}") from None
    if ports != expected:
        raise CdlError(f"{cell}: {path} line {start}: .SUBCKT {cell} has the ports {' '.join(ports) or 'none'}, "
                       f"but {config} gives {' '.join(expected) or 'none'}")


def check_net_case(path, cell, start, ports, devices, numbers):
    """Every net spelt one way, since SPICE and LVS ignore case."""
    places = [(port, f".SUBCKT line {start}") for port in ports]
    for name, device in devices.items():
        places += [(device[node], f"device {name} on line {numbers[name]}") for node in NODES]
    spellings = {}
    for net, place in places:
        first, first_place = spellings.setdefault(net.upper(), (net, place))
        if net != first:
            raise CdlError(f"{cell}: {path}: nets {first} ({first_place}) and {net} ({place}) differ only in case; "
                           f"SPICE and LVS take them as one net")


def kit_models(template_path=TEMPLATE):
    """MOS models of the kit's template, each with its size limits where the library draws it."""
    try:
        tech = template.load(template_path)
    except template.TemplateError as error:
        raise CdlError(f"cannot check device models: {error}") from None
    models = tech["models"].get("mos") if isinstance(tech["models"], dict) else None
    if not models or not isinstance(models, list) or not all(isinstance(name, str) for name in models):
        raise CdlError(f"{template_path} lists no MOS models under [models] mos; "
                       f"regenerate it with python -m {template.GENERATOR}")
    return {name: tech["models"].get(name) for name in models}


def read(path, cell, template_path=TEMPLATE, config=CONFIG):
    """Ports, pin directions and MOS devices of one .SUBCKT, each checked against the kit and the configuration."""
    models = kit_models(template_path)
    ports, start, body, ending = subckt_lines(path, cell)

    # Read the devices
    devices, numbers = {}, {}
    for number, line in body:
        words = line.split()
        if words[0].upper().startswith("M"):
            if words[0] in devices:
                raise CdlError(f"{cell}: device {words[0]} in {path}: the name is used twice")
            devices[words[0]] = device(cell, path, words, models, template_path)
            numbers[words[0]] = number
        elif not line.startswith("*"):
            raise CdlError(f"{cell}: {path} line {number} is a line this reader does not take: {line.strip()}")
    if not devices:
        raise CdlError(f"{cell}: {path} has no devices")
    if ending:
        raise CdlError(ending)

    # Check ports, directions and nets
    check_ports(path, cell, start, ports, config)
    directions = pin_directions(path, cell, ports, body)
    check_net_case(path, cell, start, ports, devices, numbers)
    return {"ports": ports, "directions": directions, "devices": devices}


def device(cell, path, words, models, template_path=TEMPLATE):
    """One MOS line, split by its structure and checked."""
    name = words[0]

    def refused(problem):
        return CdlError(f"{cell}: device {name} in {path}: {problem}")

    # Split at the first parameter
    count = next((i for i, word in enumerate(words[1:]) if "=" in word), len(words) - 1)
    head, tail = words[1:1 + count], words[1 + count:]

    # Check the structure
    if len(head) < 5 and any("=" not in word for word in tail):
        raise refused(f"has the parameter {tail[0]} where a node or the model belongs; "
                      f"a MOS line is {MOS_LINE}")
    if not head:
        raise refused(f"has no nodes and no model; a MOS line is {MOS_LINE}")
    if len(head) != 5:
        raise refused(f"has {len(head) - 1} nodes before the model {head[-1]}, not 4 (D G S B); "
                      f"a MOS line is {MOS_LINE}")
    stray = [word for word in tail if "=" not in word]
    if stray:
        raise refused(f"has {stray[0]} after the model, where only key=value parameters belong")
    drain, gate, source, bulk, model = head

    # Check the model
    if model not in models:
        raise refused(f"model {model} is not one of the kit's MOS models ({', '.join(models)})")

    # Read the parameters
    params = {}
    for word in tail:
        if not PARAMETER.fullmatch(word):
            raise refused(f"has the malformed parameter {word}")
        key, value = word.split("=", 1)
        if key in params:
            raise refused(f"gives {key} twice")
        params[key] = value
    if "ng" in params and "nf" in params:
        raise refused("gives both ng and nf")

    # Check sizes and counts
    for key in LENGTHS:
        if key not in params:
            raise refused(f"has no {key}")
    sizes = {}
    for key in LENGTHS:
        try:
            sizes[key] = value_um(params[key])
        except CdlError:
            raise refused(f"{key}={params[key]} is an unreadable length") from None
        if sizes[key] <= 0:
            raise refused(f"{key}={params[key]} is not a positive length")
    for key in COUNTS:
        if key in params and not (re.fullmatch(r"[0-9]+", params[key]) and int(params[key]) > 0):
            raise refused(f"{key}={params[key]} is not a positive whole number")

    # Check the size table
    limits = models[model]
    if not isinstance(limits, dict):
        raise refused(f"{template_path} has no [models.{model}] size table, so the model cannot be checked or drawn")
    for key in LIMITS:
        number = limits.get(key)
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise refused(f"[models.{model}] in {template_path} has no number {key}, so the model cannot be checked")

    # Check sizes against the kit
    fingers = int(params.get("ng", params.get("nf", 1)))
    finger = round(sizes["w"] / fingers, 6)
    if not limits["finger_w_min"] <= finger <= limits["finger_w_max"]:
        raise refused(f"w={params['w']} in {fingers} finger{'s' if fingers > 1 else ''} is {finger:g} um a "
                      f"finger; the kit takes {limits['finger_w_min']} to {limits['finger_w_max']} um")
    if not limits["l_min"] <= sizes["l"] <= limits["l_max"]:
        raise refused(f"l={params['l']} is outside the kit's {limits['l_min']} to {limits['l_max']} um")
    if fingers > limits["nf_max"]:
        raise refused(f"has {fingers} fingers; the kit takes at most {limits['nf_max']}")

    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "type": model,
            "w": sizes["w"], "l": sizes["l"],
            "m": int(params.get("m", 1)), "nf": int(params.get("ng", params.get("nf", 1)))}


def length_text(value_in_um):
    return f"{value_in_um:g}u"


def normalise(path, cell, out, template_path=TEMPLATE, config=CONFIG):
    """A normalised copy of a hand schematic: one line a device, sizes in um, no comments."""
    schematic = read(path, cell, template_path, config)
    lines = [f"* Generated by whichfirst.cdl from {path}; do not edit.",
             f".SUBCKT {cell} {' '.join(schematic['ports'])}",
             "*.PININFO " + " ".join(f"{name}:{schematic['directions'][name]}" for name in schematic["ports"])]
    for name in sorted(schematic["devices"]):
        device = schematic["devices"][name]
        lines.append(f"{name} {device['d']} {device['g']} {device['s']} {device['b']} {device['type']} "
                     f"m={device['m']} w={length_text(device['w'])} l={length_text(device['l'])} ng={device['nf']}")
    lines.append(".ENDS")
    try:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise CdlError(f"{cell}: cannot write {out}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whichfirst.cdl",
                                     description="Write the normalised CDL view of a cell")
    parser.add_argument("cell")
    parser.add_argument("--cells", default="cells", help="folder of the cell sources")
    parser.add_argument("--out", help="CDL to write (default views/cdl/CELL.cdl)")
    parser.add_argument("--template", default=TEMPLATE, help="template that lists the kit's MOS models")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration that gives the cell's ports")
    args = parser.parse_args(argv)
    out = args.out or f"views/cdl/{args.cell}.cdl"
    try:
        normalise(Path(args.cells) / args.cell / f"{args.cell}.cdl", args.cell, out, args.template, args.config)
    except CdlError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
