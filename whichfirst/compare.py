# Latch figures beside the kit's sg13g2_dlhq_1

import argparse
import sys
from pathlib import Path

from whichfirst import kitlib, libparse

CELL = "whf_srdnu_1"
KIT_CELL = "sg13g2_dlhq_1"
OURS = "views/lib/whichfirst_{corner}.lib"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# Each row: figure, our pin and related pin, the kit's, and the table
ROWS = (
    ("Set to Q rising (D to Q rising)", ("Q", "S_N"), ("Q", "D"), "cell_rise"),
    ("Reset to Q falling (D to Q falling)", ("Q", "R_N"), ("Q", "D"), "cell_fall"),
)


class CompareError(RuntimeError):
    pass


def read(path):
    try:
        return libparse.parse(path)
    except (libparse.LibertyError, OSError) as error:
        raise CompareError(f"{path}: {error}") from None


def cell(library, name, path):
    found = libparse.find_cell(library, name)
    if found is None:
        raise CompareError(f"{path}: no cell {name}")
    return found


def delay(library, group, pin, related, table, point):
    """The table entry at point (slew index, load index) of an arc without a when."""
    pins = libparse.pins(group)
    if pin not in pins:
        raise CompareError(f"{group.where()}: no pin {pin}")
    for timing in pins[pin].find("timing"):
        if timing.attribute("related_pin") == related and timing.attribute("when") is None:
            found = timing.find(table)
            if found:
                values = libparse.read_table(found[0], library)
                return values.values[point[0]][point[1]], values.index_1[point[0]], \
                    values.index_2[point[1]]
    raise CompareError(f"{group.where()}: no {table} from {related} to {pin}")


def figures(ours_path, kit_path, point=(0, 0)):
    """Rows of (figure, ours, kit's) at one table point, in ps, pW and um2."""
    ours, kit = read(ours_path), read(kit_path)
    mine, theirs = cell(ours, CELL, ours_path), cell(kit, KIT_CELL, kit_path)
    rows = []
    for name, (pin, related), (kit_pin, kit_related), table in ROWS:
        value, slew, load = delay(ours, mine, pin, related, table, point)
        kit_value, kit_slew, kit_load = delay(kit, theirs, kit_pin, kit_related, table, point)
        if (slew, load) != (kit_slew, kit_load):
            raise CompareError(f"{ours_path} and {kit_path} differ at point {point}: "
                               f"{slew}/{load} against {kit_slew}/{kit_load}")
        rows.append((f"{name} at {slew * 1e3:g} ps, {load * 1e3:g} fF", value * 1e3,
                     kit_value * 1e3, "ps"))
    for name, attribute, unit in (("Mean leakage", "cell_leakage_power", "pW"),
                                  ("Area", "area", "um2")):
        values = [group.attribute(attribute) for group in (mine, theirs)]
        if None in values:
            raise CompareError(f"{attribute} missing in {ours_path} or {kit_path}")
        rows.append((name, float(values[0]), float(values[1]), unit))
    return rows


def table(corner, rows):
    lines = [f"| {corner} | {CELL} | {KIT_CELL} | Ratio |", "|---|---|---|---|"]
    for name, mine, theirs, unit in rows:
        lines.append(f"| {name} | {mine:.5g} {unit} | {theirs:.5g} {unit} | {mine / theirs:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Print {CELL} beside {KIT_CELL} from the "
                                                 f"committed and the kit's Liberty files.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    try:
        for corner in args.corners:
            print(table(corner, figures(Path(OURS.format(corner=corner)), kitlib.path(corner))))
            print()
    except (CompareError, kitlib.KitLibError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
