"""Device generation with the kit's generators."""

import argparse
import csv
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

MAGIC = "magic"
KLAYOUT = "klayout"
KIT_TYPES = ("sg13_lv_nmos", "sg13_lv_pmos")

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


def load_sizing(cell, cells_dir="cells"):
    path = Path(cells_dir) / cell / "sizing.py"
    if not path.is_file():
        raise DeviceError(f"{cell}: no sizing table at {path}")
    spec = importlib.util.spec_from_file_location(f"sizing_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    devices = getattr(module, "DEVICES", None)
    if not devices:
        raise DeviceError(f"{cell}: {path} defines no DEVICES")
    for device in devices:
        check_device(cell, device)
    names = [device["name"] for device in devices]
    if len(set(names)) != len(names):
        raise DeviceError(f"{cell}: device names repeat in {path}")
    return devices


def check_device(cell, device):
    missing = {"name", "type", "w", "l", "nf"} - set(device)
    if missing:
        raise DeviceError(f"{cell}: device {device.get('name', '?')} lacks {', '.join(sorted(missing))}")
    if device["type"] not in KIT_TYPES:
        raise DeviceError(f"{cell}: device {device['name']} has type {device['type']}, "
                          f"not one of {', '.join(KIT_TYPES)}")
    if device["nf"] != 1:
        raise DeviceError(f"{cell}: device {device['name']} has {device['nf']} fingers; "
                          "the column placer takes one finger a device, so draw two devices")


def magic_script(devices, folder):
    lines = []
    for device in devices:
        out = folder / f"{device['name']}.gds"
        lines += [
            f"load {device['name']} -force",
            "box 0 0 0 0",
            f"magic::gencell sg13g2::{device['type']} {device['name']}_dev "
            f"w {device['w']} l {device['l']} nf {device['nf']} m 1 {MAGIC_OPTIONS}",
            f"gds write {out}",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def run_magic(devices, folder):
    rcfile = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not shutil.which(MAGIC):
        raise DeviceError("magic is not on PATH")
    script = folder / "devices.tcl"
    script.write_text(magic_script(devices, folder))
    log = folder / "magic.log"
    with open(log, "w") as out:
        result = subprocess.run([MAGIC, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                                stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                cwd=folder, timeout=600)
    drawn = {device["name"]: folder / f"{device['name']}.gds" for device in devices}
    missing = [name for name, path in drawn.items() if not path.is_file()]
    if result.returncode != 0 or missing:
        raise DeviceError(f"Magic drew no GDS for {', '.join(missing) or 'some devices'} "
                          f"(exit {result.returncode}); see {log}")
    return drawn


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
        result = subprocess.run([KLAYOUT, "-zz", "-r", str(script)], stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=env, cwd=folder, timeout=600)
    drawn = {device["name"]: folder / f"{device['name']}.gds" for device in devices}
    missing = [name for name, path in drawn.items() if not path.is_file()]
    if result.returncode != 0 or missing:
        raise DeviceError(f"KLayout drew no GDS for {', '.join(missing) or 'some devices'} "
                          f"(exit {result.returncode}); see {log}")
    return drawn


def generate(cell, folder, generator="magic", cells_dir="cells"):
    """Draw every device of a cell; return {name: (gds path, generator)}."""
    devices = load_sizing(cell, cells_dir)
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    drawn = {}
    if generator == "magic":
        try:
            drawn = {name: (path, "magic:sg13g2::" + type_of(devices, name))
                     for name, path in run_magic(devices, folder).items()}
        except DeviceError as error:
            print(f"{cell}: Magic failed ({error}); falling back to KLayout PCells", flush=True)
    elif generator != "klayout":
        raise DeviceError(f"unknown device generator {generator}")
    if not drawn:
        drawn = {name: (path, "klayout:SG13_dev." + PCELLS[type_of(devices, name)])
                 for name, path in run_klayout(devices, folder).items()}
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
    except DeviceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {len(devices)} devices drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
