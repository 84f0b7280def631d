#!/usr/bin/env python3
# whf_celem2_1 delay beside sg13g2_nand2_1

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, fields
from pathlib import Path

CELL = "whf_celem2_1"
KIT_CELL = "sg13g2_nand2_1"
STATE_NET = "cn"

# Drive and load at the first index of the kit's delay tables
SLEW = 18.6e-12
LOAD = "1f"

T_EDGE = 20e-12
WINDOW = 1e-9
MAX_STEP = 1e-12
SETTLED = 0.1
NGSPICE_TIMEOUT = 120
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
NETS = {"a": "a", "b": "b", "y": "y", "vdd": "vdd", "vss": "0"}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Settings:
    corner: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


@dataclass(frozen=True)
class Thresholds:
    """Trip points of the kit's Liberty file in percent of VDD, and its slew derate."""
    slew_lower_threshold_pct_rise: float
    slew_upper_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float

    def ramp(self, rises):
        """Rail-to-rail time of a linear input whose Liberty transition is SLEW."""
        if rises:
            span = self.slew_upper_threshold_pct_rise - self.slew_lower_threshold_pct_rise
        else:
            span = self.slew_upper_threshold_pct_fall - self.slew_lower_threshold_pct_fall
        return SLEW * self.slew_derate_from_library / (span / 100)

    def delay_points(self, input_rises, output_rises):
        """Input and output trip points of a delay, in percent of VDD."""
        return ((self.input_threshold_pct_rise if input_rises else self.input_threshold_pct_fall),
                (self.output_threshold_pct_rise if output_rises else self.output_threshold_pct_fall))


@dataclass(frozen=True)
class Edge:
    figure: str
    cell: str
    last: str
    input_rises: bool
    output_rises: bool
    other: int
    cn: int | None = None

    @property
    def stem(self):
        return f"{self.figure}_{self.last.lower()}_last"


# Force CN of the C-element, whose start state is held; the NAND2 needs nothing
EDGES = tuple(edge for last in "AB" for edge in (
    Edge("y_rise", CELL, last, True, True, other=1, cn=1),
    Edge("y_fall", CELL, last, False, False, other=0, cn=0),
    Edge("nand2_rise", KIT_CELL, last, False, True, other=1),
    Edge("nand2_fall", KIT_CELL, last, True, False, other=1),
))
FIGURES = ("y_rise", "y_fall", "nand2_rise", "nand2_fall")


# Inputs

def read_settings(environ):
    missing = [name for name in SETTINGS if not environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {' '.join(missing)}, run this bench under signoff")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD={environ['SIGNOFF_VDD']!r} is not a number") from None
    settings = Settings(corner=environ["SIGNOFF_CORNER"], vdd=vdd,
                        header=Path(environ["SIGNOFF_HEADER"]),
                        netlist=Path(environ["SIGNOFF_NETLIST"]),
                        folder=Path(environ["SIGNOFF_DIR"]))
    for path in (settings.header, settings.netlist):
        if not path.is_file():
            raise BenchError(f"{path}: file missing")
    if not settings.folder.is_dir():
        raise BenchError(f"{settings.folder}: run folder missing")
    return settings


def liberty_path(corner, environ):
    if not environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    return Path(environ["PDK_ROOT"]) / LIBERTY.format(corner=corner)


def read_thresholds(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: Liberty file missing")
    head = path.read_text(errors="replace").split("cell (", 1)[0]
    values = {}
    for field in fields(Thresholds):
        match = re.search(rf"^\s*{field.name}\s*:\s*([0-9.eE+-]+)\s*;", head, re.MULTILINE)
        if not match:
            raise BenchError(f"{path}: no {field.name} in the library header")
        values[field.name] = float(match.group(1))
    spans = [values[f"slew_upper_threshold_pct_{edge}"] - values[f"slew_lower_threshold_pct_{edge}"]
             for edge in ("rise", "fall")]
    if min(spans) <= 0 or values["slew_derate_from_library"] <= 0:
        raise BenchError(f"{path}: slew thresholds or derate out of order")
    return Thresholds(**values)


def subckt_ports(text, cell, source):
    """Ports of .subckt CELL, after checking that it ends."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"{source}: no .subckt {cell}")
    body = joined[match.end():].split("\n")
    ends = next((i for i, line in enumerate(body) if re.match(r"\.(ends|subckt)\b", line, re.IGNORECASE)), None)
    if ends is None or not re.match(r"\.ends\b", body[ends], re.IGNORECASE):
        raise BenchError(f"{source}: .subckt {cell} has no .ends")
    ports = [port.lower() for port in match.group(1).split() if "=" not in port]
    if sorted(ports) != sorted(NETS):
        raise BenchError(f"{source}: .subckt {cell} has ports {' '.join(ports)}, "
                         f"expected {' '.join(NETS).upper()}")
    if cell == CELL and not re.search(rf"\s{STATE_NET}(\s|$)", "\n".join(body[:ends]), re.IGNORECASE):
        raise BenchError(f"{source}: .subckt {cell} has no net {STATE_NET.upper()}")
    return ports


# Decks

def write_deck(settings, thresholds, edge, ports, step=MAX_STEP):
    vdd = settings.vdd
    last, other = edge.last.lower(), "b" if edge.last == "A" else "a"
    start, end = (0, vdd) if edge.input_rises else (vdd, 0)
    ramp = thresholds.ramp(edge.input_rises)
    stop = T_EDGE + ramp + WINDOW
    trig, targ = (point / 100 * vdd
                  for point in thresholds.delay_points(edge.input_rises, edge.output_rises))
    lines = [
        f"{edge.cell} {edge.figure.replace('_', ' ')}, {edge.last} last, {settings.corner}",
        f".include {settings.header}",
        f".include {settings.netlist}",
        "",
        f"VDD vdd 0 {vdd:g}",
        f"V{last.upper()} {last} 0 PWL(0 {start:g} {T_EDGE:g} {start:g} {T_EDGE + ramp:g} {end:g})",
        f"V{other.upper()} {other} 0 {edge.other * vdd:g}",
        f"X1 {' '.join(NETS[port] for port in ports)} {edge.cell}",
        f"CL y 0 {LOAD}",
    ]
    if edge.cn is not None:
        lines.append(f".ic v(x1.{STATE_NET})={edge.cn * vdd:g}")

    # Run the edge alone from its operating point, so that the whole run takes the fine step
    direction = "RISE" if edge.input_rises else "FALL"
    output = "RISE" if edge.output_rises else "FALL"
    lines += [
        f".tran {step:g} {stop:g} 0 {step:g}",
        f".meas tran y_before FIND v(y) AT={T_EDGE:g}",
        f".meas tran y_after FIND v(y) AT={stop:g}",
        f".meas tran delay TRIG v({last}) VAL={trig:g} {direction}=1 "
        f"TARG v(y) VAL={targ:g} {output}=1",
        ".control",
        "set num_threads=1",
        "run",
        ".endc",
        ".end",
        "",
    ]
    path = settings.folder / f"{edge.stem}.sp"
    path.write_text("\n".join(lines))
    return path


def parse_measures(log_text, names, source):
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s", log_text,
                          re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BenchError(f"measurement {name} missing in {source}")
        values[name] = float(match.group(1))
    return values


def run_edge(settings, thresholds, edge, ports, environment, step=MAX_STEP):
    deck = write_deck(settings, thresholds, edge, ports, step)
    log_path = deck.with_suffix(".log")

    # Run ngspice
    try:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=settings.folder,
                                   env=environment, capture_output=True, text=True,
                                   timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"ngspice not found, deck {deck}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice passed {NGSPICE_TIMEOUT} s on {deck}") from None
    log_text = completed.stdout + completed.stderr
    log_path.write_text(log_text)

    # Tell a failed measure from other errors
    errors = [line for line in re.findall(r"^\s*error.*$", log_text, re.MULTILINE | re.IGNORECASE)
              if not re.match(r"\s*error: measure\b", line, re.IGNORECASE)]
    if completed.returncode != 0 or errors or "IC on non-existent node" in log_text:
        raise BenchError(f"ngspice failed on {deck}, see {log_path}")
    source = f"{deck}, see {log_path}"

    # Check Y on its rail before the edge, then the delay, then Y settled after it
    rail_before, rail_after = (0, settings.vdd) if edge.output_rises else (settings.vdd, 0)
    before = parse_measures(log_text, ("y_before",), source)["y_before"]
    if abs(before - rail_before) > SETTLED * settings.vdd:
        raise BenchError(f"{deck}: y before the edge is {before:.3f} V, expected {rail_before:g} V")
    values = parse_measures(log_text, ("delay", "y_after"), source)
    if abs(values["y_after"] - rail_after) > SETTLED * settings.vdd:
        raise BenchError(f"{deck}: y after the edge is {values['y_after']:.3f} V, "
                         f"expected {rail_after:g} V")
    if not values["delay"] > 0:
        raise BenchError(f"{deck}: delay {values['delay']:g} s is not positive")
    return values["delay"]


# Figures

def figures(delays):
    """Slower order of each edge in ps, and the C-element against the NAND2."""
    values = {}
    for figure in FIGURES:
        orders = [delays[f"{figure}_{last}_last"] for last in "ab"]
        values[f"{figure}_ps"] = max(orders) * 1e12
    values["y_rise_vs_nand2"] = values["y_rise_ps"] / values["nand2_rise_ps"]
    values["y_fall_vs_nand2"] = values["y_fall_ps"] / values["nand2_fall_ps"]
    return values


def run_bench(settings, thresholds, environment):
    text = settings.netlist.read_text(errors="replace")
    ports = {cell: subckt_ports(text, cell, settings.netlist) for cell in (CELL, KIT_CELL)}
    delays = {}
    for edge in EDGES:
        started = time.perf_counter()
        delays[edge.stem] = run_edge(settings, thresholds, edge, ports[edge.cell], environment)
        print(f"{settings.corner} {edge.stem}: {delays[edge.stem] * 1e12:.2f} ps, "
              f"{time.perf_counter() - started:.1f} s", file=sys.stderr, flush=True)
    return figures(delays)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Delay of {CELL} from its last input beside {KIT_CELL}, started by signoff "
                    f"as the [[bench]] celem2_delay of signoff/whichfirst.toml at each corner. "
                    f"Both cells are driven with the Liberty input transition {SLEW * 1e12:g} ps "
                    f"and loaded with {LOAD}F; each figure is the slower of A last and B last.",
        epilog=f"It reads {', '.join(SETTINGS)} and PDK_ROOT from the environment, takes the "
               f"slew and delay trip points from the kit's sg13g2_stdcell Liberty file of the "
               f"corner, and keeps every deck and log in SIGNOFF_DIR.")
    parser.parse_args(argv)

    try:
        settings = read_settings(os.environ)
        thresholds = read_thresholds(liberty_path(settings.corner, os.environ))
        values = run_bench(settings, thresholds, dict(os.environ, OMP_NUM_THREADS="1"))
    except (BenchError, OSError) as error:
        print(f"celem2_delay: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if name.endswith("_vs_nand2") else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
