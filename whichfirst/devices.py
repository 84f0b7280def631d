"""Device generation with the kit's generators."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

from whichfirst import hung, source, template

MAGIC = "magic"
KLAYOUT = "klayout"
KIT_TYPES = ("sg13_lv_nmos", "sg13_lv_pmos")
MARK = "whichfirst:"

# Magic draws diffusion, poly, contacts and first metal only; the assembly adds the rest
MAGIC_OPTIONS = ("guard 0 doports 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 "
                 "topc 0 botc 0 gate_ring 0 conn_gates 0")

# KLayout's PCell names for the fallback
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class DeviceError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise DeviceError(f"no ihp-sg13g2 kit under PDK_ROOT={root}")
    return kit


def execute(path):
    """Run a sizing table and return its DEVICES."""
    names = source.execute(path, DeviceError)
    unknown = sorted(name for name in names if name != "DEVICES")
    if unknown:
        raise DeviceError(f"{path}: {unknown[0]}: unknown key; a sizing table defines DEVICES only")
    return names.get("DEVICES")


def load_sizing(cell, cells_dir="cells", tech=None):
    """The sizing table, each device checked against the kit's limits."""
    path = Path(cells_dir) / cell / "sizing.py"
    if not path.is_file():
        raise DeviceError(f"{cell}: no sizing table at {path}")
    devices = execute(path)
    if not devices or not isinstance(devices, (list, tuple)):
        raise DeviceError(f"{path}: DEVICES: missing or empty")
    tech = tech or template.load()
    for device in devices:
        check_device(path, device, tech["models"], tech["rules"]["grid"])
    names = [device["name"] for device in devices]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DeviceError(f"{path}: DEVICES: {', '.join(twice)} named more than once")
    return devices


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def check_device(path, device, limits, grid):
    """One row of the sizing table against the kit's models and generator limits."""
    if not isinstance(device, dict):
        raise DeviceError(f"{path}: DEVICES: {device!r} is not a dict")
    name = device.get("name", "?")
    where = f"{path}: DEVICES: {name}"
    missing = {"name", "type", "w", "l", "nf"} - set(device)
    if missing:
        raise DeviceError(f"{where} lacks {', '.join(sorted(missing))}")
    unknown = set(device) - {"name", "type", "w", "l", "nf", "m"}
    if unknown:
        raise DeviceError(f"{where} has unknown fields {', '.join(sorted(unknown))}")
    if device["type"] not in limits["mos"]:
        raise DeviceError(f"{where} has model {device['type']}, which the kit does not have")
    if device["type"] not in KIT_TYPES:
        raise DeviceError(f"{where} has model {device['type']}; the library draws only {', '.join(KIT_TYPES)}")
    kind = limits[device["type"]]
    nf, m = device["nf"], device.get("m", 1)
    if isinstance(nf, bool) or not isinstance(nf, int) or not 1 <= nf <= kind["nf_max"]:
        raise DeviceError(f"{where} has nf {nf!r}; the kit takes a whole number from 1 to {kind['nf_max']}")
    if m != 1:
        raise DeviceError(f"{where} has m {m!r}; the column placer draws m = 1, so list the devices apart")
    for key in ("w", "l"):
        if not number(device[key]):
            raise DeviceError(f"{where} has {key} {device[key]!r}, not a number in um")
    finger = device["w"] / nf
    if not kind["finger_w_min"] <= finger <= kind["finger_w_max"]:
        raise DeviceError(f"{where} has W {device['w']} um in {nf} finger{'s' if nf > 1 else ''}, "
                          f"{finger:g} um each; the kit takes {kind['finger_w_min']} to {kind['finger_w_max']} um "
                          "a finger")
    if not kind["l_min"] <= device["l"] <= kind["l_max"]:
        raise DeviceError(f"{where} has L {device['l']} um; the kit takes {kind['l_min']} to {kind['l_max']} um")
    if abs(finger / grid - round(finger / grid)) > 1e-6 or abs(device["l"] / grid - round(device["l"] / grid)) > 1e-6:
        raise DeviceError(f"{where}: W a finger ({finger:g} um) and L ({device['l']} um) must be whole "
                          f"steps of the manufacturing grid, which the row template gives as {grid} um ([rules] grid)")


def finger_width(device):
    return round(device["w"] / device["nf"], 6)


def magic_script(devices, folder):
    lines = []
    for device in devices:
        name = device["name"]
        lines += [
            f"load {name} -force",
            "box 0 0 0 0",
            f"puts \"{MARK} begin {name}\"",
            f"if {{[catch {{magic::gencell sg13g2::{device['type']} {name}_dev "
            f"w {finger_width(device)} l {device['l']} nf {device['nf']} m 1 {MAGIC_OPTIONS}}} message]}} {{",
            f"    puts \"{MARK} error {name} $message\"",
            "} else {",
            f"    puts \"{MARK} end {name}\"",
            f"    gds write {folder / (name + '.gds')}",
            "}",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generator_messages(log):
    """What Magic printed while each device's generator ran, and how it ended: end, error or neither."""
    messages, current = {}, None
    for line in Path(log).read_text(errors="replace").splitlines():
        words = line.split(maxsplit=3)
        if len(words) >= 3 and words[0] == MARK and words[1] in ("begin", "end", "error"):
            name = words[2]
            if words[1] == "begin":
                messages[name], current = ([], None), name
            else:
                lines, _ = messages.get(name, ([], None))
                if words[1] == "error":
                    lines = lines + [words[3] if len(words) > 3 else "no message"]
                messages[name], current = (lines, words[1]), None
        elif current is not None and line.strip():
            messages[current][0].append(line.strip())
    return messages


def run_magic(devices, folder):
    """Draw every device in one Magic run; return the GDS drawn and why the others were not."""
    rcfile = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not shutil.which(MAGIC):
        raise DeviceError(f"{MAGIC} is not on PATH; install Magic 8.3, or draw with the kit's PCells "
                          "through --generator klayout")
    script = folder / "devices.tcl"
    script.write_text(magic_script(devices, folder))
    log = folder / "magic.log"
    with open(log, "w") as out:
        try:
            result = hung.run([MAGIC, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], "Magic", log,
                              stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=folder)
        except hung.HungTool as error:
            raise DeviceError(str(error)) from None
    messages = generator_messages(log)

    # a size that the generator changed would give a device other than the one in the schematic
    for name, (lines, ending) in messages.items():
        if lines and ending == "end":
            raise DeviceError(f"Magic's generator warned on {name}: {'; '.join(lines)}; see {log}")

    drawn, failed = {}, {}
    for device in devices:
        name = device["name"]
        path = folder / f"{name}.gds"
        lines, ending = messages.get(name, ([], None))
        if ending == "end" and path.is_file():
            drawn[name] = path
        elif ending == "error":
            failed[name] = "; ".join(lines)
        else:
            failed[name] = f"Magic stopped before this device (exit {result.returncode}); see {log}"
    return drawn, failed


def klayout_script(devices, folder):
    """The fallback script, run by klayout -zz with the kit's PCell library."""
    rows = [(device["name"], PCELLS[device["type"]], f"{device['w']}u", f"{device['l']}u", str(device["nf"]))
            for device in devices]
    return f"""import pya
import sg13g2_pycell_lib
folder = {str(folder)!r}
for name, pcell, w, l, ng in {rows!r}:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("no SG13_dev library")
    top = layout.create_cell(name)
    device = layout.create_cell(pcell, "SG13_dev", {{"w": w, "l": l, "ng": ng}})
    if device is None:
        raise SystemExit("no PCell " + pcell)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    layout.flatten(top.cell_index(), -1, True)
    layout.write(folder + "/" + name + ".gds")
"""


def run_klayout(devices, folder):
    if not shutil.which(KLAYOUT):
        raise DeviceError("klayout is not on PATH")
    tech = kit_root() / "libs.tech" / "klayout"
    script = folder / "devices_klayout.py"
    script.write_text(klayout_script(devices, folder))
    env = dict(os.environ, KLAYOUT_PATH=str(tech), KLAYOUT_HOME=str(folder / "klayout_home"))
    log = folder / "klayout.log"
    with open(log, "w") as out:
        try:
            result = hung.run([KLAYOUT, "-zz", "-r", str(script)], "KLayout", log, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env, cwd=folder)
        except hung.HungTool as error:
            raise DeviceError(str(error)) from None
    drawn = {device["name"]: folder / f"{device['name']}.gds" for device in devices}
    missing = [name for name, path in drawn.items() if not path.is_file()]
    if result.returncode != 0 or missing:
        raise DeviceError(f"KLayout drew no GDS for {', '.join(missing) or 'some devices'} "
                          f"(exit {result.returncode}); see {log}")
    return drawn


def generate(cell, folder, generator="magic", cells_dir="cells", tech=None):
    """Draw every device of a cell; return the sizing table and {name: (gds path, generator)}."""
    devices = load_sizing(cell, cells_dir, tech)
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if generator not in ("magic", "klayout"):
        raise DeviceError(f"unknown device generator {generator}")
    drawn, left = {}, devices
    if generator == "magic":
        paths, failed = run_magic(devices, folder)
        drawn = {name: (path, "magic:sg13g2::" + type_of(devices, name)) for name, path in paths.items()}
        for name, reason in failed.items():
            print(f"{cell}: Magic could not draw {name} ({reason}); drawing it with the kit's KLayout PCell",
                  flush=True)
        left = [device for device in devices if device["name"] in failed]
    if left:
        drawn |= {name: (path, "klayout:SG13_dev." + PCELLS[type_of(devices, name)])
                  for name, path in run_klayout(left, folder).items()}
    return devices, drawn


def type_of(devices, name):
    return next(device["type"] for device in devices if device["name"] == name)


def write_report(cell, devices, drawn, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        handle.write(f"# Generated by whichfirst.devices for {cell}; do not edit.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["device", "type", "w_um", "l_um", "nf", "generator"])
        for device in devices:
            writer.writerow([device["name"], device["type"], device["w"], device["l"], device["nf"],
                             drawn[device["name"]][1]])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a cell's devices with the kit's generators")
    parser.add_argument("cell")
    parser.add_argument("--generator", choices=["magic", "klayout"], default="magic",
                        help="klayout forces the fallback to the kit's SG13_dev PCells")
    parser.add_argument("--build", default="build")
    parser.add_argument("--report", default=None)
    args = parser.parse_args(argv)
    try:
        devices, drawn = generate(args.cell, Path(args.build) / "devices" / args.cell, args.generator)
        write_report(args.cell, devices, drawn, args.report or f"reports/devices/{args.cell}.csv")
    except (DeviceError, template.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {len(devices)} devices drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
