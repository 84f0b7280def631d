#!/usr/bin/env python3
# whf_celem2_1 CN strike bench for signoff

import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

BENCH = Path(__file__).resolve().parent
CELL = "whf_celem2_1"
STRIKE_CELL = f"{CELL}_strike"
STRUCK_NODE = "cn"
SENSE_NODE = "strike_sense"
STEP_LIMIT = 2e-12
LOAD = "5f"
NGSPICE_TIMEOUT = 300
SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
            "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def load_runner():
    name = "celem2_strike_run"
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, BENCH / "run.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


runner = load_runner()


@dataclass(frozen=True)
class Settings:
    corner: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


@dataclass(frozen=True)
class Case:
    key: str
    level: int
    state: object

    @property
    def charge(self):
        # Push CN toward the other rail
        return runner.Q_LIMIT if self.state.cn == 0 else -runner.Q_LIMIT


CASES = (
    Case("11", 1, runner.State(1, 1, 0)),
    Case("00", 0, runner.State(0, 0, 1)),
)


@dataclass
class CaseResult:
    case: Case
    injected: float
    upset: bool
    width: float
    seconds: float


# Settings

def read_settings(environ):
    missing = [name for name in SETTINGS if not environ.get(name)]
    if missing:
        raise RuntimeError(f"environment lacks {' '.join(missing)}, run this bench under signoff")
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(environ[name])
        except ValueError:
            raise RuntimeError(f"{name}={environ[name]!r} is not a number") from None
    if not numbers["SIGNOFF_VDD"] > 0:
        raise RuntimeError(f"SIGNOFF_VDD={environ['SIGNOFF_VDD']} is not a positive supply")
    settings = Settings(
        corner=environ["SIGNOFF_CORNER"], vdd=numbers["SIGNOFF_VDD"],
        temp=numbers["SIGNOFF_TEMP"], header=Path(environ["SIGNOFF_HEADER"]),
        netlist=Path(environ["SIGNOFF_NETLIST"]), folder=Path(environ["SIGNOFF_DIR"]))
    for path in (settings.header, settings.netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: file missing")
    if not settings.folder.is_dir():
        raise FileNotFoundError(f"{settings.folder}: run folder missing")
    return settings


# Subcircuit rewriting

def logical_lines(lines):
    """Join SPICE continuation lines."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def find_subckt(text, cell, source):
    """Line range of the one .subckt CELL ... .ends block in text."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line.strip(), re.IGNORECASE)]
    if not starts:
        raise ValueError(f"{source}: no .subckt {cell}")
    if len(starts) > 1:
        raise ValueError(f"{source}: .subckt {cell} defined {len(starts)} times")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        word = lines[end].strip().split()[:1]
        if not word:
            continue
        if word[0].lower() == ".ends":
            return lines, start, end
        if word[0].lower() == ".subckt":
            raise ValueError(f"{source}: .subckt {cell} has no .ends before line {end + 1}")
    raise ValueError(f"{source}: .subckt {cell} has no .ends")


def body_nodes(body):
    """Lower-cased words of the body's device lines, a superset of its nets."""
    words = set()
    for line in logical_lines(body):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "$")):
            continue
        words.update(field.lower() for field in fields[1:] if "=" not in field)
    return words


def strike_subckt(text, source):
    """Copy of the cell as STRIKE_CELL with a double-exponential current into CN."""
    lines, start, end = find_subckt(text, CELL, source)
    first = start + 1
    while first < end and lines[first].startswith("+"):
        first += 1
    ports = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:first]]).split()[2:]
    if not ports or any("=" in port for port in ports):
        raise ValueError(f"{source}: .subckt {CELL} has a garbled port list {' '.join(ports)!r}")
    if STRUCK_NODE in (port.lower() for port in ports):
        raise ValueError(f"{source}: {STRUCK_NODE} is a port of {CELL}, expected an inner net")
    body = lines[first:end]
    nodes = body_nodes(body)
    if STRUCK_NODE not in nodes:
        raise ValueError(f"{source}: .subckt {CELL} has no net {STRUCK_NODE.upper()}")
    if SENSE_NODE in nodes:
        raise ValueError(f"{source}: .subckt {CELL} already has a net {SENSE_NODE}")

    # Write the pulse with run.py's time constants
    pulse = (f"qstrike/(taufall-taurise)*(exp(-max(time-tstrike,0)/taufall)"
             f"-exp(-max(time-tstrike,0)/taurise))")
    return "\n".join([
        f".subckt {STRIKE_CELL} {' '.join(ports)} qstrike=0 tstrike={runner.T_STRIKE:g} "
        f"taurise={runner.TAU_RISE:g} taufall={runner.TAU_FALL:g}",
        *body,
        "* strike into CN through a 0 V sense source",
        f"BSTRIKE 0 {SENSE_NODE} I={{{pulse}}}",
        f"VSTRIKE {SENSE_NODE} {STRUCK_NODE} 0",
        f".ends {STRIKE_CELL}",
        "",
    ])


# Decks

def case_stem(case):
    return f"strike_cn_{case.key}"


def write_deck(settings, case):
    stem = case_stem(case)
    level = settings.vdd * case.level
    stop = runner.T_STOP
    deck = "\n".join([
        f"{CELL} strike on CN, A {case.state.a} B {case.state.b}, {settings.corner}",
        f".include {settings.header}",
        f".include {settings.netlist}",
        f".include {settings.folder / 'strike_cell.spice'}",
        "",
        "* supply, agreeing inputs and load",
        f"VDD vdd 0 {settings.vdd:g}",
        f"VA a 0 {level:g}",
        f"VB b 0 {level:g}",
        f"X1 a b y vdd 0 {STRIKE_CELL} qstrike={case.charge:g}",
        f"CL y 0 {LOAD}",
        "",
        f".tran {STEP_LIMIT:g} {stop:g} 0 {STEP_LIMIT:g}",
        f".meas tran q_injected INTEG i(v.x1.vstrike) from=0 to={stop:g}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {stem}.txt v(y) v(x1.cn) v(x1.cnb)",
        ".endc",
        ".end",
        "",
    ])
    path = settings.folder / f"{stem}.sp"
    path.write_text(deck)
    return path


def run_case(settings, case, environment):
    deck = write_deck(settings, case)
    stem = case_stem(case)
    wave_path = settings.folder / f"{stem}.txt"
    log_path = settings.folder / f"{stem}.log"
    wave_path.unlink(missing_ok=True)

    # Run ngspice
    started = time.perf_counter()
    try:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=settings.folder,
                                   env=environment, capture_output=True, text=True,
                                   timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice passed {NGSPICE_TIMEOUT} s on {deck}") from None
    seconds = time.perf_counter() - started
    log_text = completed.stdout + completed.stderr
    log_path.write_text(log_text)
    if completed.returncode != 0 or re.search(r"^\s*error", log_text, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"ngspice failed on {deck}, see {log_path}")

    # Check the injected charge
    injected = runner.parse_measures(log_text, ["q_injected"], log_path)["q_injected"]
    tolerance = runner.CHARGE_TOLERANCE * abs(case.charge)
    if abs(injected - case.charge) > tolerance:
        raise RuntimeError(f"{log_path}: injected {injected:.4g} C, expected {case.charge:.4g} C")

    # Check the state before the strike
    wave = runner.read_wave(wave_path)
    times, output, cn = wave["time"], wave["v(y)"], wave["v(x1.cn)"]
    expect_high = case.state.cn == 0
    name = str(wave_path)
    if runner.is_upset(times, output, expect_high, runner.T_SETTLE_CHECK, settings.vdd, name):
        raise RuntimeError(f"{wave_path}: Y not at {1 - case.state.cn} before the strike")
    cn_high = runner.level_at(times, cn, runner.T_SETTLE_CHECK, name) > settings.vdd / 2
    if cn_high != bool(case.state.cn):
        raise RuntimeError(f"{wave_path}: CN not at {case.state.cn} before the strike")

    return CaseResult(
        case=case, injected=injected, seconds=seconds,
        upset=runner.is_upset(times, output, expect_high, runner.T_CHECK, settings.vdd, name),
        width=runner.glitch_width(times, output, expect_high, runner.T_STRIKE, runner.T_CHECK,
                                  settings.vdd, name),
    )


# Figures

def width_ps(result):
    # Give a glitch without return the whole window, so that it fails any max below 5 ns.
    if math.isinf(result.width):
        return (runner.T_CHECK - runner.T_STRIKE) * 1e12
    return result.width * 1e12


def figures(results):
    keys = [result.case.key for result in results]
    if sorted(keys) != sorted(case.key for case in CASES):
        raise ValueError(f"expected one result for each of the cases "
                         f"{' '.join(case.key for case in CASES)}, got {' '.join(keys)}")
    values = {f"glitch_cn_{result.case.key}_ps": width_ps(result) for result in results}
    values["glitch_cn_ps_max"] = max(width_ps(result) for result in results)
    values["upset_cn_cases"] = sum(result.upset for result in results)
    return values


def run_bench(settings, environment):
    cell_path = settings.folder / "strike_cell.spice"
    cell_path.write_text(strike_subckt(settings.netlist.read_text(), settings.netlist))
    results = []
    for case in CASES:
        result = run_case(settings, case, environment)
        results.append(result)
        print(f"{settings.corner} case {case.key}: glitch {width_ps(result):.1f} ps, "
              f"{'upset' if result.upset else 'held'}, injected {result.injected * 1e15:+.1f} fC, "
              f"{result.seconds:.1f} s", file=sys.stderr, flush=True)
    return figures(results)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"{CELL} CN strike bench, started by signoff as the [[bench]] "
                    f"celem2_strike of signoff/whichfirst.toml. It strikes CN in both agreeing "
                    f"states on the netlist and corner that signoff gives, and prints the "
                    f"figures as 'name = value' lines.",
        epilog=f"It reads {', '.join(SETTINGS)} from the environment and writes its decks, "
               f"logs and waveforms into SIGNOFF_DIR.")
    parser.parse_args(argv)

    try:
        settings = read_settings(os.environ)
        values = run_bench(settings, dict(os.environ, OMP_NUM_THREADS="1"))
    except (OSError, RuntimeError, ValueError) as error:
        print(f"celem2_strike: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
