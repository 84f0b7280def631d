"""CDL reader for cell schematics."""

import argparse
import math
import re
import sys
from pathlib import Path

from whichfirst import template

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TEMPLATE = "tech/template.toml"
LENGTHS = ("w", "l")
COUNTS = ("m", "ng", "nf")
PARAMETER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*=\S+")
MOS_LINE = "NAME D G S B MODEL key=value ..."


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
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt(path, cell):
    """Ports and body lines of one .SUBCKT, which must end, continuation lines joined."""
    ports, body, ended = subckt_lines(path, cell)
    if not ended:
        raise CdlError(f"{cell}: {path} has no .ENDS after .SUBCKT {cell}")
    return ports, body


def subckt_lines(path, cell):
    """Ports and body lines of one .SUBCKT, and whether its .ENDS was found."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{cell}: no schematic at {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CdlError(f"{cell}: cannot read schematic {path}: {error}") from None
    ports, body, inside, ended = None, [], False, False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT" and inside:
            break
        if head == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif head == ".ENDS" and inside:
            ended = True
            break
        elif inside:
            body.append(line)
    if ports is None:
        raise CdlError(f"{cell}: {path} has no .SUBCKT {cell}")
    return ports, body, ended


def pin_info(body):
    """Pin directions of a *.PININFO line, as the letters written (I, O, B)."""
    directions = {}
    for line in body:
        if line.startswith("*.PININFO"):
            for item in line.split()[1:]:
                name, _, kind = item.partition(":")
                directions[name] = kind.upper()
    return directions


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


def read(path, cell, template_path=TEMPLATE):
    """Ports, pin directions and MOS devices of one .SUBCKT, each device checked against the kit."""
    models = kit_models(template_path)
    ports, body, ended = subckt_lines(path, cell)
    devices = {}
    for line in body:
        words = line.split()
        if words[0].upper().startswith("M"):
            if words[0] in devices:
                raise CdlError(f"{cell}: device {words[0]} in {path}: the name is used twice")
            devices[words[0]] = device(cell, path, words, models)
        elif not line.startswith("*"):
            raise CdlError(f"{cell}: {path} has a line this reader does not take: {line.strip()}")
    if not devices:
        raise CdlError(f"{cell}: {path} has no devices")
    if not ended:
        raise CdlError(f"{cell}: {path} has no .ENDS after .SUBCKT {cell}")
    return {"ports": ports, "directions": pin_info(body), "devices": devices}


def device(cell, path, words, models):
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

    # Check sizes against the kit where the library draws this model
    limits = models[model]
    fingers = int(params.get("ng", params.get("nf", 1)))
    if limits:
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


def normalise(path, cell, out, template_path=TEMPLATE):
    """A normalised copy of a hand schematic: one line a device, sizes in um, no comments."""
    schematic = read(path, cell, template_path)
    lines = [f"* Generated by whichfirst.cdl from {path}; do not edit.",
             f".SUBCKT {cell} {' '.join(schematic['ports'])}",
             "*.PININFO " + " ".join(f"{name}:{schematic['directions'][name]}" for name in schematic["ports"]
                                     if name in schematic["directions"])]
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
    args = parser.parse_args(argv)
    out = args.out or f"views/cdl/{args.cell}.cdl"
    try:
        normalise(Path(args.cells) / args.cell / f"{args.cell}.cdl", args.cell, out, args.template)
    except CdlError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
