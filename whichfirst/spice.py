# ngspice benches on the kit's models

import math
import os
import re
import select
import subprocess
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from whichfirst import cdl, source

KIT = "ihp-sg13g2"
LIMITS = "signoff/whichfirst.limits.toml"
CONFIG = "signoff/whichfirst.toml"
LEDGER = "build/simulation"
MOS_LIBRARY = "cornerMOSlv.lib"

# Double-exponential strike and the fixed stress pulse
STRIKE_RISE = 5e-12
STRIKE_FALL = 50e-12
STRIKE_LENGTH = 10
STRESS_CURRENT = 10e-3
STRESS_WIDTH = 500e-12
STRESS_EDGE = 50e-12

# ngspice cuts its step to a tenth at every breakpoint and doubles it again, so breakpoints
# 1.8 fine steps apart keep every step of a window near 0.95 of the fine step
WINDOW_SPACING = 1.8

# Time points that a run may take, over the points that its steps plan for
POINT_MARGIN = 20

# Last resort against a hung ngspice, far above any healthy run
HANG_FACTOR = 100
HANG_FLOOR = 900.0

SIGNOFF_SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                    "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

ERRORS = re.compile(
    r"^\s*(error|fatal|warning)\b|iteration limit|simulation\(s\) aborted|timestep too small|singular matrix|"
    r"no such command|unable to open|could not find|unknown (subckt|model|parameter)|"
    r"is not a valid|undefined parameter|too (few|many) parameters|ic on non-existent node|"
    r"no convergence|cannot (open|recover)", re.IGNORECASE)
BENIGN = re.compile(r"^\s*warning: command 'stop' would set breakpoint in the past", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*(error: measure\s+(\w+)|\.meas\w*\s+\w+\s+(\w+)\b.*failed!)",
                            re.IGNORECASE)
PROMPT = re.compile(rb"[^\n]*\? *y/n *\?? *$|[^\n]*y/n *\? *$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"


def real(value, what):
    """A finite number from a table or the environment, never a flag."""
    if isinstance(value, bool):
        raise SpiceError(f"{what} = {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SpiceError(f"{what} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise SpiceError(f"{what} = {value!r} is not a finite number")
    return number


def corners(path=LIMITS):
    """The [[corner]] entries of the limits file."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            entries = tomllib.load(handle).get("corner")
    except OSError as error:
        raise SpiceError(f"{path}: cannot read the corner table: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None
    if not entries or not isinstance(entries, list):
        raise SpiceError(f"{path}: no [[corner]] entries")
    found = []
    for number, entry in enumerate(entries, start=1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SpiceError(f"{path}: [[corner]] {number} has no {', '.join(missing)}")
        vdd = real(entry["vdd"], f"{path}: [[corner]] {entry['name']} vdd")
        if vdd <= 0:
            raise SpiceError(f"{path}: [[corner]] {entry['name']} vdd = {vdd} is not a supply")
        found.append(Corner(name=str(entry["name"]), process=str(entry["process"]), vdd=vdd,
                            temp=real(entry["temp"], f"{path}: [[corner]] {entry['name']} temp")))
    return tuple(found)


def corner(key, path=LIMITS):
    """One corner, by its name or its process."""
    found = corners(path)
    for entry in found:
        if key in (entry.name, entry.process):
            return entry
    raise SpiceError(f"{path}: no corner {key}; it has {', '.join(entry.name for entry in found)}")


# Kit set-up

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (folder / "models" / MOS_LIBRARY).is_file():
        raise SpiceError(f"{folder / 'models' / MOS_LIBRARY}: the kit's MOS corner library is missing")
    return folder


def header_lines(corner):
    """Models, temperature and supply of a corner, as signoff writes them for its benches."""
    return [f".lib {kit_folder() / 'models' / MOS_LIBRARY} {corner.section}",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}"]


def init_lines():
    """The start-up file: one thread and the kit's compiled models."""
    models = sorted((kit_folder() / "osdi").glob("*.osdi"))
    if not models:
        raise SpiceError(f"{kit_folder() / 'osdi'}: the kit's OSDI models are missing")
    return ["set num_threads=1", *(f"osdi '{path}'" for path in models)]


@dataclass(frozen=True)
class Setup:
    corner: Corner
    header: Path
    environment: dict


def own_setup(corner, folder):
    """Write the kit's start-up file and a header for corner into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init_lines()) + "\n")
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n" + "\n".join(header_lines(corner)) + "\n")
    environment = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(folder.resolve()),
                       OMP_NUM_THREADS="1")
    return Setup(corner=corner, header=header.resolve(), environment=environment)


@dataclass(frozen=True)
class SignoffRun:
    setup: Setup
    netlist: Path
    folder: Path


def signoff_run(environ):
    """Corner, header, netlist and run folder that signoff gives a bench command."""
    missing = [name for name in SIGNOFF_SETTINGS if not environ.get(name)]
    if missing:
        raise SpiceError(f"environment lacks {' '.join(missing)}, run this bench under signoff")
    vdd = real(environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    if vdd <= 0:
        raise SpiceError(f"SIGNOFF_VDD={environ['SIGNOFF_VDD']} is not a supply")
    corner = Corner(name=environ["SIGNOFF_CORNER"], process=environ["SIGNOFF_PROCESS"], vdd=vdd,
                    temp=real(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"))
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    folder = Path(environ["SIGNOFF_DIR"])
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"{path}: file missing")
    if not folder.is_dir():
        raise SpiceError(f"{folder}: run folder missing")
    environment = dict(environ, OMP_NUM_THREADS="1")
    return SignoffRun(Setup(corner, header.resolve(), environment), netlist.resolve(),
                      folder.resolve())


# Netlists

def ports(path, cell):
    """Port order of .subckt CELL in a SPICE or CDL file."""
    try:
        found, _ = cdl.subckt(path, cell)
    except cdl.CdlError as error:
        raise SpiceError(str(error)) from None
    return found


def cell_ports(cell, config=CONFIG):
    """Port order of a library cell, as the sign-off configuration gives it."""
    try:
        return cdl.cell_ports(cell, config)
    except cdl.CdlError as error:
        raise SpiceError(str(error)) from None


def check_ports(path, cell, expected):
    """Ports of .subckt CELL in path, which must be expected in that order."""
    found = ports(path, cell)
    if [port.upper() for port in found] != [port.upper() for port in expected]:
        raise SpiceError(f"{path}: .subckt {cell} has ports {' '.join(found) or 'none'}, "
                         f"expected {' '.join(expected)}")
    return found


def schematic(cell, path=None, template=cdl.TEMPLATE):
    """The hand schematic as a subcircuit, each MOS device a call of the kit's model."""
    path = Path(path or f"cells/{cell}/{cell}.cdl")
    try:
        circuit = cdl.read(path, cell, template)
    except cdl.CdlError as error:
        raise SpiceError(str(error)) from None
    lines = [f"* {cell} from {path}", f".subckt {cell} {' '.join(circuit['ports'])}"]
    for name, device in circuit["devices"].items():
        lines.append(f"X{name} {device['d']} {device['g']} {device['s']} {device['b']} "
                     f"{device['type']} w={device['w']:g}u l={device['l']:g}u "
                     f"ng={device['nf']} m={device['m']}")
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def instance(name, cell, cell_ports, nets):
    """X line of cell with each port on the net that nets names for it."""
    wanted = {port.upper() for port in cell_ports}
    given = {port.upper(): net for port, net in nets.items()}
    missing = [port for port in cell_ports if port.upper() not in given]
    extra = [port for port in nets if port.upper() not in wanted]
    if missing or extra:
        raise SpiceError(f"{cell}: instance {name} leaves {' '.join(missing) or 'no port'} open "
                         f"and names {' '.join(extra) or 'no other port'}")
    return f"X{name} {' '.join(given[port.upper()] for port in cell_ports)} {cell}"


# Sources

def value(number):
    """A number for a deck; text stands for a parameter expression."""
    if isinstance(number, str):
        return number
    return f"{number:.10g}"


def pwl_text(points):
    """PWL( ... ) of (time, level) points."""
    return f"PWL({' '.join(f'{value(t)} {value(level)}' for t, level in points)})"


def ramp(name, node, start, end, at, transition):
    """A voltage source that holds start until at, then moves to end in transition."""
    return f"V{name} {node} 0 {pwl_text(((0, start), (at, start), (at + transition, end)))}"


def pwl(name, node, points):
    """A voltage source through (time, level) points."""
    times = [time for time, _ in points]
    if not times or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SpiceError(f"V{name}: PWL times must rise, got {times}")
    return f"V{name} {node} 0 {pwl_text(points)}"


def injected(name, node, waveform):
    """A current source into node through a 0 V sense source V{name}."""
    sense = f"{name.lower()}_sense"
    return [f"I{name} 0 {sense} {waveform}", f"V{name} {sense} {node} 0"]


def strike(name, node, charge, at, rise=STRIKE_RISE, fall=STRIKE_FALL):
    """Double-exponential strike of charge into node; a negative charge pulls the node down."""
    span = fall - rise
    amplitude = f"{{{charge}/{span:.10g}}}" if isinstance(charge, str) else charge / span
    return injected(name, node, f"EXP(0 {value(amplitude)} {value(at)} {value(rise)} "
                                f"{value(at)} {value(fall)})")


def strike_window(at, fall=STRIKE_FALL):
    """The time a strike lasts, until its current has fallen to e^-10."""
    return (at, at + STRIKE_LENGTH * fall)


def trapezoid(name, node, current, at, width=STRESS_WIDTH, edge=STRESS_EDGE):
    """Stress pulse: current held for width, with linear edges before and after it, as the
    width of a SPICE PULSE source leaves its edges out."""
    points = ((0, 0), (at, 0), (at + edge, current), (at + edge + width, current),
              (at + 2 * edge + width, 0))
    return injected(name, node, pwl_text(points))


def trapezoid_window(at, width=STRESS_WIDTH, edge=STRESS_EDGE):
    return (at, at + 2 * edge + width)


# Time steps

@dataclass(frozen=True)
class Steps:
    """Time steps of a transient: at most fine inside the windows, coarse elsewhere."""
    fine: float
    coarse: float
    windows: tuple = ()

    def __post_init__(self):
        if not 0 < self.fine <= self.coarse:
            raise SpiceError(f"steps: fine {self.fine} and coarse {self.coarse} must be "
                             f"positive with fine <= coarse")
        for start, end in self.windows:
            if not 0 <= start < end:
                raise SpiceError(f"steps: window {start} to {end} is empty or negative")

    def halved(self):
        return replace(self, fine=self.fine / 2, coarse=self.coarse / 2)

    def breakpoints(self):
        times = set()
        for start, end in self.windows:
            count = math.ceil((end - start) / (WINDOW_SPACING * self.fine))
            times.update(round(start + i * (end - start) / count, 18) for i in range(count + 1))
        return sorted(times)

    def lines(self, stop):
        """The .tran card, and a source whose corners hold the step fine in each window."""
        lines = [f".tran {value(self.coarse)} {value(stop)} 0 {value(self.coarse)}"]
        times = [t for t in self.breakpoints() if t < stop]
        if times:
            if times[0] > 0:
                times.insert(0, 0.0)
            lines += [pwl("STEPS", "steps", [(t, 0) for t in times]), "RSTEPS steps 0 1meg"]
        return lines

    def points(self, stop):
        """Time points that these steps plan for a run to stop."""
        fine = sum(max(0.0, min(end, stop) - start) for start, end in self.windows)
        return math.ceil(stop / self.coarse + 3 * fine / self.fine) + 100

    def check(self, times, source):
        """Raise where a step inside a window is longer than the fine step."""
        for start, end in self.windows:
            inside = [t for t in times if start <= t <= end]
            for earlier, later in zip(inside, inside[1:]):
                if later - earlier > self.fine * (1 + 1e-6):
                    raise SpiceError(f"{source}: step of {(later - earlier) * 1e12:.3f} ps at "
                                     f"{earlier * 1e9:.4f} ns inside the window "
                                     f"{start * 1e9:g} to {end * 1e9:g} ns, over the "
                                     f"{self.fine * 1e12:g} ps fine step")


def deck(title, setup, netlists, body, steps=None, stop=None):
    """A whole deck: the corner's header, the netlists, the body and a transient to stop, or
    an operating point without steps."""
    if "\n" in title or not title.strip():
        raise SpiceError(f"deck title {title!r} must be one line")
    lines = [title, f".include {setup.header}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    analysis = steps.lines(stop) if steps else [".op"]
    lines += ["", *body, "", *analysis, ".end", ""]
    return "\n".join(lines)


# Measurements

def edge(rises):
    return "RISE" if rises else "FALL"


def measure_delay(name, trigger, trigger_level, trigger_rises, target, target_level,
                  target_rises):
    return (f".meas tran {name} TRIG v({trigger}) VAL={value(trigger_level)} "
            f"{edge(trigger_rises)}=1 TARG v({target}) VAL={value(target_level)} "
            f"{edge(target_rises)}=1")


def measure_level(name, node, at):
    return f".meas tran {name} FIND v({node}) AT={value(at)}"


def measure_charge(name, source, start, end):
    return f".meas tran {name} INTEG i({source}) from={value(start)} to={value(end)}"


def measure_peak(name, source, start, end, positive=True):
    """Largest current through source, or the most negative one."""
    return (f".meas tran {name} {'MAX' if positive else 'MIN'} i({source}) from={value(start)} "
            f"to={value(end)}")


def log_errors(text):
    """Lines of an ngspice log that void its results; a failed measure is not one."""
    return [line.strip() for line in text.splitlines()
            if ERRORS.search(line) and not FAILED_MEASURE.match(line) and not BENIGN.match(line)]


def failed_measures(text):
    found = []
    for line in text.splitlines():
        match = FAILED_MEASURE.match(line)
        if match:
            found.append((match.group(2) or match.group(3)).lower())
    return found


def measured(text, names, may_fail, source):
    """The values that ngspice printed for names; a missing one fails unless it may."""
    failed = set(failed_measures(text))
    values = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text,
                             re.MULTILINE | re.IGNORECASE)
        if matches and name.lower() not in failed:
            values[name] = float(matches[-1])
        elif name in may_fail:
            values[name] = None
        else:
            raise SpiceError(f"measurement {name} missing in {source}")
    return values


# Waveforms

def read_wave(path, names):
    """Columns of a wrdata file: time first, then names, repeated time points dropped."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: waveform file missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = ["time", *names]
    if not rows or [word.lower() for word in rows[0]] != [word.lower() for word in header]:
        raise SpiceError(f"{path}: header is not {' '.join(header)}")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise SpiceError(f"{path}: line {number} has {len(row)} fields, not {len(header)}")
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            raise SpiceError(f"{path}: line {number} is not numeric") from None
        if not all(map(math.isfinite, numbers)):
            raise SpiceError(f"{path}: line {number} is not finite")
        if columns["time"] and numbers[0] <= columns["time"][-1]:
            if numbers[0] < columns["time"][-1]:
                raise SpiceError(f"{path}: time falls at line {number}")
            continue
        for name, number_value in zip(header, numbers):
            columns[name].append(number_value)
    if len(columns["time"]) < 2:
        raise SpiceError(f"{path}: fewer than two time points")
    return columns


def level_at(times, values, t, name="waveform"):
    if not times[0] <= t <= times[-1]:
        raise SpiceError(f"{name}: t = {t} outside {times[0]} to {times[-1]}")
    for i in range(1, len(times)):
        if times[i] >= t:
            t0, t1, v0, v1 = times[i - 1], times[i], values[i - 1], values[i]
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return values[-1]


def wrong_at(times, values, expect_high, t, vdd, name="waveform"):
    """Whether the wave is on the wrong side of vdd/2 at t."""
    level = level_at(times, values, t, name)
    return level < vdd / 2 if expect_high else level > vdd / 2


def glitch_width(times, values, expect_high, start, end, vdd, name="waveform"):
    """First crossing of vdd/2 toward the wrong rail to the last return: 0 if none, inf if
    the wave is still wrong at end."""
    if not times[0] <= start < end <= times[-1]:
        raise SpiceError(f"{name}: window {start} to {end} outside {times[0]} to {times[-1]}")
    half = vdd / 2

    def wrong(level):
        return level < half if expect_high else level > half

    inside = [(t, v) for t, v in zip(times, values) if start < t < end]
    points = ([(start, level_at(times, values, start, name))] + inside
              + [(end, level_at(times, values, end, name))])
    if wrong(points[0][1]):
        raise SpiceError(f"{name}: already on the wrong side of {half:g} V at {start}")
    first, last = None, None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if wrong(v0) == wrong(v1):
            continue
        crossing = t0 + (half - v0) * (t1 - t0) / (v1 - v0)
        if wrong(v1):
            first = crossing if first is None else first
        else:
            last = crossing
    if first is None:
        return 0.0
    if wrong(points[-1][1]):
        return math.inf
    return last - first


# Runs

def ledger_path(bench):
    folder = Path(os.environ.get("WHICHFIRST_LEDGER", LEDGER))
    folder.mkdir(parents=True, exist_ok=True)
    return folder / f"{bench}.{os.getpid()}.tsv"


def record(bench, corner, runs, seconds):
    """Add runs and their ngspice core-seconds to the simulation ledger."""
    with ledger_path(bench).open("a") as handle:
        handle.write(f"{bench}\t{corner}\t{runs}\t{seconds:.3f}\n")


def cpu_seconds(pid):
    """User and system time of a running process, from /proc."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


@dataclass
class Run:
    case: str
    values: dict
    wave: dict
    seconds: float
    points: int
    paused: bool


class Session:
    """One ngspice process with a deck loaded, running many transients."""

    def __init__(self, folder, setup, text, name, bench, steps=None, stop=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.setup, self.bench, self.name = setup, bench, name
        self.steps, self.stop = steps, stop
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(text)
        self.log_path = self.folder / f"{name}.log"
        self.log = self.log_path.open("w")
        self.runs, self.longest, self.marks = 0, 0.0, 0
        self.points = None
        self.process = None
        try:
            self.process = subprocess.Popen(
                ["stdbuf", "-oL", "-eL", "ngspice", "-p"], cwd=self.folder, env=setup.environment,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            self.log.close()
            raise SpiceError(f"cannot start ngspice for {self.deck}: {error}") from None
        self.cpu = 0.0
        started = time.perf_counter()
        output = self.send(["set noinit", "set wr_singlescale", "set wr_vecnames",
                            "set numdgt=10", f"source {self.deck.name}"], "load")
        self.check(output, "load")
        self.longest = time.perf_counter() - started
        record(bench, setup.corner.name, 0, self.used())

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def close(self):
        if self.process and self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()

    def used(self):
        """ngspice core-seconds since the last call."""
        total = cpu_seconds(self.process.pid)
        if total is None:
            raise SpiceError(f"cannot read the CPU time of ngspice for {self.deck} from /proc")
        used, self.cpu = total - self.cpu, total
        return used

    def send(self, commands, case):
        """Send commands and return what ngspice printed up to a mark after them."""
        self.marks += 1
        mark = f"@@whichfirst {self.marks}@@"
        text = "".join(f"{command}\n" for command in commands) + f"echo {mark}\n"
        self.log.write(f"### {case}\n")
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except OSError:
            raise self.lost(case) from None
        guard = max(HANG_FLOOR, HANG_FACTOR * self.longest)
        started, chunks, tail = time.perf_counter(), [], b""
        stream = self.process.stdout.fileno()
        while True:
            waited = time.perf_counter() - started
            ready, _, _ = select.select([stream], [], [], max(0.0, guard - waited))
            if not ready:
                self.process.kill()
                self.log.write(b"".join(chunks).decode(errors="replace"))
                self.log.flush()
                raise SpiceError(f"ngspice hung: no answer for {guard:.0f} s ({HANG_FACTOR} times "
                                 f"the longest step of this session) on {self.deck}, case "
                                 f"{case}; see {self.log_path}. This is a hung tool, not a result")
            chunk = os.read(stream, 65536)
            if not chunk:
                self.log.write(b"".join(chunks).decode(errors="replace"))
                self.log.flush()
                raise self.lost(case)
            chunks.append(chunk)
            tail = (tail + chunk)[-4096:]
            if f"\n{mark}\n".encode() in b"\n" + tail:
                break
            if PROMPT.search(tail):
                self.process.kill()
                output = b"".join(chunks).decode(errors="replace")
                self.log.write(output)
                self.log.flush()
                errors = log_errors(output) or [PROMPT.search(tail).group(0).decode().strip()]
                raise SpiceError(f"ngspice failed on {self.deck}, case {case}, and stopped to "
                                 f"ask whether to go on: {errors[0]}; see {self.log_path}")
        output = b"".join(chunks).decode(errors="replace")
        output = output[:output.rfind(mark)]
        self.log.write(output)
        self.log.flush()
        return output

    def lost(self, case):
        self.process.wait()
        return SpiceError(f"ngspice ended (exit {self.process.returncode}) on {self.deck}, case "
                          f"{case}; see {self.log_path}")

    def check(self, output, case):
        errors = log_errors(output)
        if errors:
            raise SpiceError(f"ngspice failed on {self.deck}, case {case}: {errors[0]}; "
                             f"see {self.log_path}")

    def limit(self):
        if self.points:
            return self.points
        return POINT_MARGIN * self.steps.points(self.stop) if self.steps else None

    def run(self, case, params=None, measures=(), may_fail=(), wave=(), pause=None,
            analysis=None, points=None):
        """One transient with params changed; returns its measures and the waves named.
        analysis replaces the deck's own, and points then limits its time points."""
        started = time.perf_counter()
        self.points = POINT_MARGIN * points if analysis and points else None
        commands = [f"alterparam {name}={value(number)}" for name, number in (params or {}).items()]
        if params or self.runs:
            commands.append("reset")
        commands.append("delete all")
        if self.limit():
            commands.append(f"stop after {self.limit()}")
        if pause is not None:
            commands.append(f"stop when time > {value(pause)}")
        commands.append(analysis or "run")
        self.runs += 1
        output = self.send(commands, case)
        result = self.finish(case, output, measures, may_fail, wave, pause)
        self.longest = max(self.longest, time.perf_counter() - started)
        record(self.bench, self.setup.corner.name, 1, result.seconds)
        return result

    def resume(self, case, pause=None, wave=()):
        """Go on with a paused transient, to pause or to its end."""
        started = time.perf_counter()
        commands = ["delete all"]
        if self.limit():
            commands.append(f"stop after {self.limit()}")
        if pause is not None:
            commands.append(f"stop when time > {value(pause)}")
        commands.append("resume")
        output = self.send(commands, case)
        result = self.finish(case, output, (), (), wave, pause)
        self.longest = max(self.longest, time.perf_counter() - started)
        record(self.bench, self.setup.corner.name, 0, result.seconds)
        return result

    def finish(self, case, output, measures, may_fail, wave, pause):
        self.check(output, case)
        source = f"{self.deck}, case {case}; see {self.log_path}"
        if re.search(r"condition met: stop\s+after", output):
            raise SpiceError(f"ngspice passed the limit of {self.limit()} time points on {source}")
        paused = "simulation interrupted" in output
        if paused and pause is None:
            raise SpiceError(f"ngspice stopped before the end on {source}")
        values = measured(output, measures, may_fail, source)
        points = 1
        if self.stop is not None:
            count = self.values(case, {"points": "length(time)"})
            points = int(count["points"])
        names = list(wave)
        if self.steps and self.steps.windows and not names:
            names = ["v(steps)"]
        waves = self.wave(case, names) if names else {}
        if self.steps and waves:
            self.steps.check(waves["time"], source)
        return Run(case=case, values=values, wave=waves if wave else {}, seconds=self.used(),
                   points=points, paused=paused)

    def measure(self, case, lines, may_fail=()):
        """Send .meas lines as commands after a run; their values by name."""
        names = [line.split()[2] for line in lines]
        output = self.send([line.lstrip(".") for line in lines], case)
        self.check(output, case)
        return measured(output, names, may_fail, f"{self.deck}, case {case}; see {self.log_path}")

    def values(self, case, expressions):
        """Values of ngspice expressions after a run, by the names given to them."""
        commands = [f"let {name} = {expression}" for name, expression in expressions.items()]
        output = self.send([*commands, f"print {' '.join(expressions)}"], case)
        self.check(output, case)
        return measured(output, list(expressions), (), f"{self.deck}, case {case}; see {self.log_path}")

    def wave(self, case, names):
        """The vectors names of the current transient so far, time first."""
        path = self.folder / f"{re.sub(r'[^A-Za-z0-9_.-]+', '_', case)}.txt"
        path.unlink(missing_ok=True)
        output = self.send([f"wrdata {path.name} {' '.join(names)}"], case)
        self.check(output, case)
        return read_wave(path, names)


def run(folder, setup, text, name, bench, steps=None, stop=None, **options):
    """One deck, one transient, in its own session."""
    with Session(folder, setup, text, name, bench, steps, stop) as session:
        return session.run(name, **options)


# Continuation of latent cases

RAIL_BAND = 0.1
DRIFT = 1e-3
WINDOW = 1e-6


@dataclass
class Continuation:
    verdict: str
    end: float
    windows: int
    levels: dict
    flip: float = None


def moving(level, before, vdd, window=WINDOW):
    """Seconds until a node off its rail, or leaving it, reaches vdd/2 or the rail it heads
    for; None for a node at rest or settling onto a rail."""
    slope = (level - before) / window
    if abs(level - before) <= DRIFT:
        return None
    low, high = RAIL_BAND * vdd, (1 - RAIL_BAND) * vdd
    if (level <= low and slope < 0) or (level >= high and slope > 0):
        return None
    half = vdd / 2
    if (level - half) * slope < 0:
        return (half - level) / slope
    target = low if slope < 0 else high
    return (target - level) / slope


def verdict(levels, befores, rails, vdd, window=WINDOW):
    """moving, recovered or static after one window, and the time to go on for if moving.
    A node at its right rail that drifts away from it is still moving."""
    times = [moving(levels[name], befores[name], vdd, window) for name in rails]
    times = [t for t in times if t is not None]
    if times:
        return "moving", max(window, min(times))
    band = RAIL_BAND * vdd
    if all(abs(levels[name] - rail * vdd) <= band for name, rail in rails.items()):
        return "recovered", None
    return "static", None


def first_wrong(wave, outputs, vdd, start):
    """Earliest time from start at which an output is on the wrong side of vdd/2."""
    found = None
    for name, expect_high in outputs.items():
        for t, level in zip(wave["time"], wave[name]):
            if t >= start and (level < vdd / 2 if expect_high else level > vdd / 2):
                found = t if found is None else min(found, t)
                break
    return found


def continue_latent(session, case, rails, outputs, vdd, start, windows, window=WINDOW):
    """Continue a transient paused at start, window by window, until the nodes of rails
    (name: 0 or 1) are back at those rails, or no node off its rail moves by more than
    DRIFT in a window, or an output (name: expected high) turns wrong, at most windows times.
    A moving node's slope is carried forward to vdd/2 to set the next pause."""
    names = [*rails, *outputs]
    pause = start + window
    levels, count = {}, 0
    for count in range(1, windows + 1):
        result = session.resume(case, pause=pause, wave=names)
        wave, end = result.wave, result.wave["time"][-1]
        flip = first_wrong(wave, outputs, vdd, start)
        levels = {name: wave[name][-1] for name in names}
        if flip is not None:
            return Continuation("upset", end, count, levels, flip)
        if end - window < wave["time"][0]:
            raise SpiceError(f"{session.deck}, case {case}: the run is shorter than one window")
        befores = {name: level_at(wave["time"], wave[name], end - window, name) for name in rails}
        state, ahead = verdict(levels, befores, rails, vdd, window)
        if state != "moving":
            return Continuation(state, end, count, levels)
        if not result.paused:
            break
        pause = end + ahead
    return Continuation("undecided", end, count, levels)


# Cell states

@dataclass(frozen=True)
class State:
    levels: tuple

    def __getitem__(self, net):
        return dict(self.levels)[net]

    @property
    def label(self):
        return " ".join(f"{net}={level}" for net, level in self.levels)

    @property
    def key(self):
        return "".join(f"{net.lower()}{level}" for net, level in self.levels)


def states(cell, cells="cells"):
    """The states of cells/CELL/states.py, each a level of 0 or 1 for the same nets."""
    path = Path(cells) / cell / "states.py"
    if not path.is_file():
        raise SpiceError(f"{path}: states of {cell} missing")
    table = source.execute(path, SpiceError).get("STATES")
    if not isinstance(table, list) or not table:
        raise SpiceError(f"{path}: STATES must be a list of states")
    found = []
    for number, entry in enumerate(table, start=1):
        if not isinstance(entry, dict) or not entry:
            raise SpiceError(f"{path}: STATES entry {number} is not a table of nets")
        if found and list(entry) != [net for net, _ in found[0].levels]:
            raise SpiceError(f"{path}: STATES entry {number} names {' '.join(entry)}, "
                             f"not {' '.join(net for net, _ in found[0].levels)}")
        for net, level in entry.items():
            if not isinstance(net, str) or level not in (0, 1) or isinstance(level, bool):
                raise SpiceError(f"{path}: STATES entry {number} gives {net} = {level!r}, "
                                 f"not 0 or 1")
        state = State(tuple(entry.items()))
        if state in found:
            raise SpiceError(f"{path}: STATES entry {number} repeats {state.label}")
        found.append(state)
    return tuple(found)
