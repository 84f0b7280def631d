"""The kit's KLayout LVS deck on one cell."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from whichfirst import hung

MATCHED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


class KitLvsError(RuntimeError):
    pass


class Mismatch(NamedTuple):
    """One circuit, pin, net, device or subcircuit that the comparison did not match."""
    circuit: str
    kind: str
    layout: str | None
    schematic: str | None
    status: str

    def __str__(self):
        return (f"{self.circuit} {self.kind} {self.layout or '(none)'} in the layout, "
                f"{self.schematic or '(none)'} in the schematic: {self.status}")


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
        try:
            hung.run(command, "the kit's LVS", log, stdout=out, stderr=subprocess.STDOUT,
                     stdin=subprocess.DEVNULL, cwd=folder)
        except hung.HungTool as error:
            raise KitLvsError(f"{cell}: {error}") from None
    database = folder / f"{cell}.lvsdb"
    if not database.is_file():
        raise KitLvsError(f"{cell}: the kit's LVS wrote no {database.name}; see {log}")
    return database


def read_database(database, cell):
    """An LVS database whose cross-reference compares the cell."""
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
    names = [circuit_name(pair) for pair in xref.each_circuit_pair()]
    if not names:
        raise KitLvsError(f"{cell}: {database} compares no circuits")
    if cell.upper() not in {name.upper() for name in names}:
        raise KitLvsError(f"{cell}: {database} does not compare {cell}")
    return lvs


def circuit_name(pair):
    return (pair.first() or pair.second()).name


def mismatches(database, cell):
    """Circuits, pins, nets, devices and subcircuits of an LVS database that are not a match."""
    # Keep the database in scope while the pairs are read, because they point into it
    lvs = read_database(database, cell)
    xref = lvs.xref()
    found = []
    for pair in xref.each_circuit_pair():
        circuit = circuit_name(pair)
        if pair.status() not in MATCHED:
            found.append(Mismatch(circuit, "circuit", pair.first() and pair.first().name,
                                  pair.second() and pair.second().name, str(pair.status())))

        # Collect the unmatched items of the circuit
        for kind, items in (("pin", xref.each_pin_pair(pair)), ("net", xref.each_net_pair(pair)),
                            ("device", xref.each_device_pair(pair)),
                            ("subcircuit", xref.each_subcircuit_pair(pair))):
            for item in items:
                if item.status() not in MATCHED:
                    found.append(Mismatch(circuit, kind, item.first() and item.first().expanded_name(),
                                          item.second() and item.second().expanded_name(), str(item.status())))
    return found


def verdict(database, cell):
    """Match status of every circuit pair in an LVS database that is not a match."""
    return {item.circuit: item.status for item in mismatches(database, cell) if item.kind == "circuit"}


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
            bad = mismatches(database, cell)
        except KitLvsError as error:
            print(f"{cell}: kit LVS ERROR: {error}", flush=True)
            failed += 1
            continue
        if bad:
            print(f"{cell}: kit LVS MISMATCH in {len(bad)} items; cross-reference in {database}", flush=True)
            for item in bad:
                print(f"  {item}", flush=True)
            failed += 1
        else:
            print(f"{cell}: kit LVS match; cross-reference in {database}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
