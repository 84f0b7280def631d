"""The kit's KLayout LVS deck on one cell."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db


class KitLvsError(RuntimeError):
    pass


def deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitLvsError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not path.is_file():
        raise KitLvsError(f"no kit LVS deck at {path}")
    return path


def run(cell, gds, netlist, folder, python=None):
    """Run the deck in a fresh folder and return the path of its cross-reference database."""
    gds, netlist, folder = Path(gds).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    for path in (gds, netlist):
        if not path.is_file():
            raise KitLvsError(f"{cell}: no file {path}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [python or sys.executable, str(deck()), f"--layout={gds}", f"--netlist={netlist}",
               f"--run_dir={folder}", f"--topcell={cell}", "--run_mode=deep"]
    log = folder / "run.out"
    with open(log, "w") as out:
        subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                       cwd=folder, timeout=900)
    database = folder / f"{cell}.lvsdb"
    if not database.is_file():
        raise KitLvsError(f"{cell}: the kit's LVS wrote no {database.name}; see {log}")
    return database


def verdict(database, cell):
    """Match status of every circuit pair in an LVS database; raises on anything but a full match."""
    database = Path(database)
    if not database.is_file():
        raise KitLvsError(f"{cell}: no LVS database {database}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(database))
    except RuntimeError as error:
        raise KitLvsError(f"{cell}: unreadable LVS database {database}: {error}") from None
    xref = lvs.xref()
    if xref is None:
        raise KitLvsError(f"{cell}: {database} holds no cross-reference")
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise KitLvsError(f"{cell}: {database} compares no circuits")
    statuses = {}
    for pair in pairs:
        name = (pair.first() or pair.second()).name
        statuses[name] = pair.status()
    top = [name for name in statuses if name.upper() == cell.upper()]
    if not top:
        raise KitLvsError(f"{cell}: {database} does not compare {cell}")
    bad = {name: str(status) for name, status in statuses.items()
           if status not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)}
    return bad


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the kit's KLayout LVS on built cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    parser.add_argument("--schematics", default="cells")
    args = parser.parse_args(argv)
    failed = 0
    for cell in args.cells:
        try:
            database = run(cell, Path(args.build) / "gds" / f"{cell}.gds",
                           Path(args.schematics) / cell / f"{cell}.cdl", Path(args.build) / "lvs" / cell)
            bad = verdict(database, cell)
        except KitLvsError as error:
            print(f"{cell}: kit LVS ERROR: {error}", flush=True)
            failed += 1
            continue
        if bad:
            print(f"{cell}: kit LVS MISMATCH: {', '.join(f'{name} {status}' for name, status in bad.items())}",
                  flush=True)
            failed += 1
        else:
            print(f"{cell}: kit LVS match; cross-reference in {database}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
