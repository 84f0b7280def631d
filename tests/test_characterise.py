# Characteriser tests

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import pytest

from whichfirst import cdl, characterise, kitlib, spice
from whichfirst.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
KIT_LIBERTY = (Path(os.environ["PDK_ROOT"])
               / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
CORNER = "typ_1p20V_25C"
CELEM = "whf_celem2_1"
TEST_CELL = "whf_test_celem"
VDD = 1.2


# Slowest side state

@pytest.mark.parametrize("delays, expected", [((40e-12, 55e-12), "b"), ((55e-12, 40e-12), "a"),
                                             ((50e-12, 50e-12), "a")])
def test_slowest_picks_the_greater_delay(delays, expected):
    by_state = {"a": (delays[0], 10e-12), "b": (delays[1], 12e-12)}
    picked = characterise.slowest(by_state)
    print(f"delays {delays}: picked {picked}")
    assert picked == expected


@pytest.mark.parametrize("by_state", [{"a": (40e-12,), "b": (None,)},
                                      {"a": (float("nan"),), "b": (40e-12,)},
                                      {"a": (40e-12,), "b": (float("inf"),)}])
def test_slowest_refuses_a_missing_delay(by_state):
    print(f"picking from {by_state}")
    with pytest.raises(CharacteriseError, match="side state [ab] has no delay"):
        characterise.slowest(by_state)


def test_slowest_refuses_an_empty_table():
    with pytest.raises(CharacteriseError, match="no side state"):
        characterise.slowest({})


# Grids of the kit's templates

def test_grid_reads_the_kit_liberty():
    sheet = characterise.grid(KIT_LIBERTY)
    print(f"slews {sheet.slews}\nloads {sheet.loads}\nconstraint {sheet.constraint_slews}")
    constraint = (18.6e-12, 516.36e-12, 1.263e-9, 2.5074e-9)
    assert len(sheet.slews) == 7
    assert (sheet.slews[0], sheet.slews[-1]) == (pytest.approx(18.6e-12), pytest.approx(2.5074e-9))
    assert len(sheet.loads) == 7
    assert (sheet.loads[0], sheet.loads[-1]) == (pytest.approx(1e-15), pytest.approx(300e-15))
    assert sheet.constraint_slews == pytest.approx(constraint)
    assert sheet.pulse_slews == pytest.approx(constraint)
    assert sheet.passive_slews == pytest.approx(sheet.slews)


@pytest.mark.parametrize("template, pattern, new", [
    ("TIMING_DELAY_7x7ds1", r"\s*index_2 \([^)]*\);", ""),
    ("mpw_CONSTRAINT_4x4", r"\s*index_1 \([^)]*\);", ""),
    ("CONSTRAINT_4x4", r"1\.263,", "1.263;"),
    ("passive_POWER_7x1ds1", r"0\.0186, 0\.0966", "0.0966, 0.0186"),
    ("POWER_7x7ds1", r"0\.001,", "0.002,"),
    ("CONSTRAINT_4x4", r"\(CONSTRAINT_4x4\)", "(CONSTRAINT_4by4)"),
])
def test_grid_names_a_broken_template(tmp_path, template, pattern, new):
    # Change one template of a copy of the kit's header
    text = kitlib.header(KIT_LIBERTY)
    start = text.index(f"({template})")
    end = text.index("}", start)
    body, count = re.subn(pattern, new, text[start:end], count=1)
    assert count == 1
    liberty = tmp_path / "header.lib"
    liberty.write_text(text[:start] + body + text[end:])

    with pytest.raises(CharacteriseError, match=re.escape(template)) as error:
        characterise.grid(liberty)
    print(error.value)


# Judgement of a constraint run

@pytest.fixture(scope="module")
def latch():
    return characterise.model("whf_srdnu_1", ROOT / "cells", ROOT / spice.CONFIG)


def judged(latch, state):
    """The nodes that a constraint run judges: every net of the state beyond the inputs."""
    return {node: level for node, level in latch.states[state].items()
            if node not in latch.inputs}


def at_rails(levels):
    return {node: level * VDD for node, level in levels.items()}


def test_unwritten_pulse_fails(latch):
    assert not characterise.written(at_rails(judged(latch, "hold0")), judged(latch, "hold1"),
                                    0.0, VDD)


def test_split_state_fails(latch):
    levels = at_rails(judged(latch, "hold1")) | {"Q3": 0.58, "NQ3": 0.62}
    print(f"split levels {levels}")
    assert not characterise.written(levels, judged(latch, "hold1"), 0.0, VDD)


def test_wrong_winner_fails_and_right_state_passes(latch):
    entries = {entry["type"]: entry for entry in latch.constraints}
    recovery, removal = entries["recovery_rising"], entries["removal_rising"]
    assert recovery["from"] == removal["from"] and recovery["writes"] != removal["writes"]
    target = judged(latch, recovery["writes"])
    assert not characterise.written(at_rails(judged(latch, removal["writes"])), target, 0.0, VDD)
    assert characterise.written(at_rails(target), target, 0.0, VDD)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_static_current_limit(latch, sign, share, passes):
    current = sign * share * characterise.STATIC_CURRENT
    target = judged(latch, "hold1")
    print(f"{current * 1e6:.3f} uA")
    assert characterise.written(at_rails(target), target, current, VDD) is passes


@pytest.mark.parametrize("node", ["Q1", "NQ1"])
@pytest.mark.parametrize("offset, passes", [(-1e-3, True), (1e-3, False)])
def test_rail_band(latch, node, offset, passes):
    # Move one node toward the middle, to just inside or just past the band
    target = judged(latch, "hold1")
    distance = characterise.RAIL_BAND * VDD + offset
    levels = at_rails(target) | {node: VDD - distance if target[node] else distance}
    print(f"{node} at {levels[node]:.4f} V")
    assert characterise.written(levels, target, 0.0, VDD) is passes


def test_missing_node_raises(latch):
    target = judged(latch, "hold1")
    levels = at_rails(target)
    del levels["CN"]
    with pytest.raises(CharacteriseError, match="no level for CN"):
        characterise.written(levels, target, 0.0, VDD)


# Search for the least passing value

def threshold_judge(threshold, calls):
    def judge(value):
        calls.append(value)
        return value >= threshold
    return judge


@pytest.mark.parametrize("threshold, start", [(137.3e-12, 300e-12), (137.3e-12, 20e-12),
                                              (-45.7e-12, 20e-12)])
def test_search_finds_the_least_passing_value(threshold, start):
    calls = []
    value, runs = characterise.search(threshold_judge(threshold, calls), start, "test")
    print(f"threshold {threshold * 1e12:.2f} ps from {start * 1e12:.1f} ps: "
          f"{value * 1e12:.3f} ps in {runs} runs")
    assert threshold <= value < threshold + characterise.RESOLUTION
    assert runs == len(calls)


def test_search_floor_fails_without_the_judge():
    least, calls = 50e-12, []
    value, runs = characterise.search(threshold_judge(10e-12, calls), 200e-12, "test",
                                      least=least)
    print(f"{value * 1e12:.3f} ps, judged at {[round(call * 1e12, 2) for call in calls]} ps")
    assert min(calls) >= least
    assert least <= value < least + characterise.RESOLUTION


@pytest.mark.parametrize("verdict", [True, False])
def test_search_without_a_threshold_is_undecided(verdict):
    calls = []

    def judge(value):
        calls.append(value)
        return verdict

    with pytest.raises(CharacteriseError, match="test: undecided after 40 runs") as error:
        characterise.search(judge, 100e-12, "test")
    print(error.value)
    assert len(calls) == characterise.SEARCH_RUNS


# Stimulus of a constraint run

class RecordingSession:
    """Stands in for ngspice: keeps each run's parameters and measures every judged node
    at the levels given."""

    deck, log_path = "recorded.sp", "recorded.log"

    def __init__(self, levels):
        self.levels, self.params = levels, []

    def run(self, case, params, analysis, points, wave=()):
        self.params.append(params)

    def measure(self, case, lines):
        return {**{f"v_{node.lower()}": level for node, level in self.levels.items()},
                "i_vdd": 0.0}


def crossings(params, pin, level):
    """Times at which the PWL of pin crosses level."""
    p = pin.lower()
    points = [(params.get(f"{p}_t{i}", 0.0), params[f"{p}_v{i}"]) for i in range(5)]
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("share", [0.5, 1.0, 2.0])
def test_pulse_is_as_wide_as_asked(latch, share):
    entry = next(entry for entry in latch.constraints if entry["type"] == "min_pulse_width")
    corner = spice.corner(CORNER, ROOT / spice.LIMITS)
    thresholds = kitlib.thresholds(KIT_LIBERTY)
    slew = characterise.grid(KIT_LIBERTY).pulse_slews[0]
    width = share * thresholds.ramp(slew, not latch.level(entry["from"], entry["pin"]))
    ses = RecordingSession(at_rails(judged(latch, entry["writes"])))

    print(f"{entry['pin']} pulse of {width * 1e12:.3f} ps, {share:g} of its ramp")
    assert characterise.constraint_run(ses, latch, corner, thresholds, entry, slew, None, width)
    times = crossings(ses.params[0], entry["pin"], corner.vdd / 2)
    assert len(times) == 2
    assert times[1] - times[0] == pytest.approx(width, rel=1e-6)


# Timing models

def edited_model(tmp_path, old="", new=""):
    """A cell with the ports of the test cell and the model of whf_celem2_1, old replaced by new."""
    text = (ROOT / "cells" / "whf_celem2_1" / "timing.py").read_text()
    assert old in text
    path = tmp_path / "cells" / TEST_CELL / "timing.py"
    path.parent.mkdir(parents=True)
    path.write_text(text.replace(old, new, 1))
    return characterise.model(TEST_CELL, tmp_path / "cells", CASES / "cells.toml")


def test_sample_model_loads(tmp_path):
    found = edited_model(tmp_path)
    print(f"inputs {found.inputs}, outputs {found.outputs}, "
          f"edges {[edge.name for edge in found.delay_edges()]}")
    assert (found.inputs, found.outputs) == (("A", "B"), ("Y",))
    assert len(found.delay_edges()) == 4


@pytest.mark.parametrize("old, new, message", [
    ('"rise": ["a0b1_y0"]', '"rise": ["a0b1_y2"]', "ARCS entry 1: no state a0b1_y2"),
    ('"rise": ["a0b1_y0"]', '"rise": ["a0b1_y1"]', "ARCS entry 1: Y is already 1 in a0b1_y1"),
    ('FUNCTIONS = {', 'FUNCTIONS = {"Z": ("function", "IQ"), ',
     "FUNCTIONS names Z, not a port of whf_test_celem"),
    ("STATES = {", "STATE = {", "STATES missing"),
])
def test_model_refuses(tmp_path, old, new, message):
    with pytest.raises(CharacteriseError, match=re.escape(message)) as error:
        edited_model(tmp_path, old, new)
    print(error.value)


# Runs on the kit

@pytest.fixture(scope="module")
def celem_netlist():
    """The extracted whf_celem2_1, extracted by signoff if it is missing."""
    path = ROOT / "build" / "extracted" / f"{CELEM}.spice"
    if not path.is_file():
        print(f"extracting {CELEM}", flush=True)
        completed = subprocess.run(["signoff", "extract", "signoff/whichfirst.toml", CELEM],
                                   cwd=ROOT, capture_output=True, text=True)
        assert completed.returncode == 0, completed.stdout + completed.stderr
    assert path.is_file(), f"{path}: signoff extract wrote no netlist"
    return path


@pytest.fixture
def sessions(tmp_path, monkeypatch):
    """A ledger of the test's own, and no characteriser session left open after it."""
    monkeypatch.setenv("WHICHFIRST_LEDGER", str(tmp_path / "ledger"))
    yield
    while characterise._SESSIONS:
        characterise._SESSIONS.popitem()[1].close()


def leakage_job(netlist, folder):
    """The leakage job of whf_celem2_1 at the typical corner, run on netlist in folder."""
    found = characterise.jobs([CELEM], [CORNER], folder, limits=str(ROOT / spice.LIMITS),
                              cells_folder=str(ROOT / "cells"), config=str(ROOT / spice.CONFIG))
    job = next(job for job in found if job.kind == "leakage")
    return dataclasses.replace(job, netlist=str(netlist))


def deck_of(job):
    return Path(job.folder) / f"worker{os.getpid()}" / f"{job.cell}_{job.corner}" / f"{job.cell}.sp"


def cut_off(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:12])


def garbled_device(text):
    return re.sub(r"(?m)^(X\d+ \S+ \S+ \S+ \S+ sg13_lv_nmos) .*$", r"\1 w=", text, count=1)


def unknown_model(text):
    return text.replace("sg13_lv_nmos", "nokit_nmos")


@pytest.mark.parametrize("fault", [cut_off, garbled_device, unknown_model])
def test_broken_netlist_fails_naming_it(celem_netlist, tmp_path, sessions, fault):
    netlist = tmp_path / f"{CELEM}.spice"
    netlist.write_text(fault(celem_netlist.read_text()))
    job = leakage_job(netlist, tmp_path / "work")

    print(f"running {job.group} on a netlist with {fault.__name__}", flush=True)
    result = characterise.run_job(job)
    print(result)
    assert "figures" not in result
    assert str(netlist) in result["error"] or str(deck_of(job)) in result["error"]
    if str(deck_of(job)) in result["error"]:
        assert f".include {netlist.resolve()}" in deck_of(job).read_text()


# Logic level of every schematic net in the state a1b0_y0. PF sits a threshold above VSS
# behind MPFS and KNB floats between the off devices MNKB and MNKWB; both are taken at VSS,
# so the sum counts MPF at the full supply and MNKWB without the stack effect.
HAND_STATE = "a1b0_y0"
HAND_LEVELS = {"VDD": 1, "VSS": 0, "A": 1, "B": 0, "CN": 1, "CNB": 0, "Y": 0, "PM": 1, "NM": 0,
               "PF": 0, "NF": 0, "KPA": 1, "KPB": 1, "KNA": 0, "KNB": 0}
DEVICE = re.compile(r"^X(\w+) (\w+) (\w+) (\w+) (\w+) (sg13_lv_[np]mos) (.*)$", re.MULTILINE)

HAND = """whf_celem2_1 devices alone on the rails of {state}
.lib {models} {section}
.temp {temp:g}
{body}
.control
op
{prints}
.endc
.end
"""


def hand_deck(corner):
    """Every schematic device alone, each high terminal on the device's own supply."""
    text = spice.schematic(CELEM, ROOT / "cells" / CELEM / f"{CELEM}.cdl", ROOT / cdl.TEMPLATE)
    body, names = [], []
    for name, *nets, model, sizes in DEVICE.findall(text):
        levels = [HAND_LEVELS[net] for net in nets]
        if len(set(levels)) == 1:
            continue
        rail = f"h_{name.lower()}"
        body += [f"VH_{name} {rail} 0 {corner.vdd:g}",
                 f"X{name} {' '.join(rail if level else '0' for level in levels)} {model} {sizes}"]
        names.append(f"i_{name.lower()}")
    prints = [f"let {name} = -vh_{name[2:]}#branch" for name in names]
    prints += [f"let total = {' + '.join(names)}", *(f"print {name}" for name in names),
               "print total"]
    return dict(state=HAND_STATE, section=corner.section, temp=corner.temp,
                body="\n".join(body), prints="\n".join(prints)), names


def within(value, reference, factor):
    return reference / factor < value < reference * factor


def test_leakage_agrees_with_a_hand_sum(celem_netlist, tmp_path, sessions, independent_deck):
    found = characterise.model(CELEM, ROOT / "cells", ROOT / spice.CONFIG)
    corner = spice.corner(CORNER, ROOT / spice.LIMITS)
    assert all(HAND_LEVELS[net] == level for net, level in found.states[HAND_STATE].items())

    # Run the characteriser's leakage job on the extracted cell
    print(f"running the leakage job of {CELEM} at {CORNER}", flush=True)
    result = characterise.run_job(leakage_job(celem_netlist, tmp_path / "work"))
    assert "error" not in result, result["error"]
    simulated = result["figures"]["leakage"][HAND_STATE]

    # Sum the supply power of every schematic device alone on its rails. Keep the devices
    # that are on, since their gate leakage is nearly half of the total at this corner.
    fields, names = hand_deck(corner)
    currents = independent_deck(HAND, tmp_path / "hand", CORNER, [*names, "total"], **fields)
    hand = currents["total"] * corner.vdd
    for name in names:
        print(f"  {name[2:].upper():6} {currents[name] * 1e12:9.2f} pA")
    print(f"{HAND_STATE}: characteriser {simulated * 1e9:.4f} nW, hand sum {hand * 1e9:.4f} nW, "
          f"ratio {hand / simulated:.3f}")

    # Agree within 1.5 times, and catch a factor of 2 either way
    assert hand == pytest.approx(sum(currents[name] for name in names) * corner.vdd)
    assert within(hand, simulated, 1.5)
    assert not within(hand, 2 * simulated, 1.5)
    assert not within(hand, simulated / 2, 1.5)


def test_job_on_another_netlist_gets_its_own_session(celem_netlist, tmp_path, sessions):
    print("running the leakage job on the extracted netlist", flush=True)
    good = characterise.run_job(leakage_job(celem_netlist, tmp_path / "good"))
    if "figures" not in good:
        pytest.fail(good["error"])

    netlist = tmp_path / f"{CELEM}.spice"
    netlist.write_text(unknown_model(celem_netlist.read_text()))
    print("running it again on a netlist without the kit's models", flush=True)
    broken = characterise.run_job(leakage_job(netlist, tmp_path / "broken"))
    print(broken)
    assert "error" in broken
