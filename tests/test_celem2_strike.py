"""whf_celem2_1 strikes: bench, study and their checks"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches.celem2_strike import run as study
from benches.celem2_strike import signoff_bench as bench
from benches.celem2_strike import strike
from whichfirst import hung, spice

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "whf_celem2_1.gds"
VDD = 1.2


def states():
    return {state.key: state for state in spice.states("whf_celem2_1", ROOT / "cells")}


# Strike fragments

@pytest.mark.parametrize("key, node, sign", [
    ("a1b1cn0", "CN", 1), ("a1b1cn0", "CNB", -1), ("a1b1cn0", "Y", -1),
    ("a0b0cn1", "CN", -1), ("a0b0cn1", "CNB", 1), ("a0b0cn1", "Y", 1),
])
def test_strike_pushes_the_node_to_the_other_rail(key, node, sign):
    case = strike.Case("1", states()[key], node, 500e-15)
    assert case.sign() == sign
    lines = strike.case_lines(case, ["A", "B", "Y", "VDD", "VSS"], VDD)
    source = next(line for line in lines if line.startswith("IS1 "))
    print(lines)
    assert f"EXP(0 {sign * 500e-15 / 45e-12:.10g} " in source
    assert lines[-1] == ".meas tran q_1 INTEG i(VS1) from=0 to=7e-09"


def test_held_state_moves_one_input():
    case = strike.Case("7", states()["a0b1cn0"], "CN", "q")
    lines = strike.case_lines(case, ["A", "B", "Y", "VDD", "VSS"], VDD)
    print(lines)
    assert "VA_7 a_7 0 PWL(0 1.2 2e-10 1.2 2.2e-10 0)" in lines
    assert "VB_7 b_7 0 PWL(0 1.2 2e-10 1.2 2.2e-10 1.2)" in lines
    assert "X7 a_7 b_7 y_7 vdd 0 whf_celem2_1" in lines
    assert any(line.startswith("IS7 0 s7_sense EXP(0 {1*q/4.5e-11} ") for line in lines)


def held_wave(y, cn, stop=strike.T_STOP):
    return {"time": [0.0, strike.T_SETTLE, stop], "v(y_1)": [y] * 3, "v(x1.cn)": [cn] * 3}


def test_judge_checks_the_charge_just_past_its_tolerance():
    case = strike.Case("1", states()["a1b1cn0"], "CN", 500e-15)
    within = {"q_1": 500e-15 * (1 + 0.99 * strike.CHARGE_TOLERANCE)}
    outcome = strike.judge(case, 500e-15, within, held_wave(VDD, 0.0), VDD, "deck")
    assert not outcome.upset and outcome.width == 0
    past = {"q_1": 500e-15 * (1 + 1.01 * strike.CHARGE_TOLERANCE)}
    with pytest.raises(spice.SpiceError, match="took 5.025e-13 C"):
        strike.judge(case, 500e-15, past, held_wave(VDD, 0.0), VDD, "deck")
    with pytest.raises(spice.SpiceError, match="expected -5e-13 C"):
        strike.judge(strike.Case("1", states()["a0b0cn1"], "CN", 500e-15), 500e-15, within,
                     held_wave(0.0, VDD), VDD, "deck")


@pytest.mark.parametrize("wave, message", [
    (held_wave(0.0, 0.0), "Y not at 1 before the strike"),
    (held_wave(VDD, VDD), "CN not at 0 before the strike"),
    (held_wave(VDD, 0.0, stop=5e-9), "ends at 5e-09 s"),
])
def test_judge_refuses_a_wrong_start(wave, message):
    case = strike.Case("1", states()["a1b1cn0"], "CN", 500e-15)
    with pytest.raises(spice.SpiceError, match=message):
        strike.judge(case, 500e-15, {"q_1": 500e-15}, wave, VDD, "deck")


# Signoff bench figures

def outcome(key, width, upset=False):
    case = next(case for case in bench.cases() if case.tag == key)
    return strike.Outcome(case=case, charge=case.charge, injected=case.charge, upset=upset,
                          width=width, final_cn=0.0)


def test_bench_strikes_both_agreeing_states():
    assert [(case.tag, case.state.key, case.node) for case in bench.cases()] == [
        ("11", "a1b1cn0", "CN"), ("00", "a0b0cn1", "CN")]


@pytest.mark.parametrize("widths", [(300e-12, 600e-12), (600e-12, 300e-12)])
def test_figures_take_the_wider_glitch(widths):
    values = bench.figures([outcome("11", widths[0]), outcome("00", widths[1])])
    assert values["glitch_cn_11_ps"] == pytest.approx(widths[0] * 1e12)
    assert values["glitch_cn_00_ps"] == pytest.approx(widths[1] * 1e12)
    assert values["glitch_cn_ps_max"] == pytest.approx(600)
    assert values["upset_cn_cases"] == 0


@pytest.mark.parametrize("upsets", [(True, False), (False, True)])
def test_figures_count_an_upset(upsets):
    values = bench.figures([outcome("11", math.inf if upsets[0] else 400e-12, upsets[0]),
                            outcome("00", math.inf if upsets[1] else 400e-12, upsets[1])])
    assert values["upset_cn_cases"] == 1
    assert values["glitch_cn_ps_max"] == pytest.approx(5000)


def test_figures_need_both_cases():
    with pytest.raises(ValueError, match="one outcome for each"):
        bench.figures([outcome("11", 400e-12)])
    with pytest.raises(ValueError, match="one outcome for each"):
        bench.figures([outcome("11", 400e-12), outcome("11", 400e-12)])


# Critical charge search

class FakeSearch:
    """A search whose Y flips from a set charge on, without ngspice."""

    def __init__(self, threshold, garble=None):
        self.design, self.state, self.node = "fake", states()["a1b0cn0"], "CN"
        self.threshold, self.garble, self.runs = threshold, garble, []

    def run(self, charge):
        flipped = charge >= self.threshold
        result = study.Result(state=self.state, node=self.node, charge=charge, injected=charge,
                              upset=flipped if self.garble is None else self.garble,
                              width=math.inf if flipped else 0.0, final_cn=0.0,
                              peak_current=0.0, seconds=0.0)
        self.runs.append(result)
        return result


def test_bisection_steps_reach_the_resolution():
    steps = study.bisection_steps(study.CRITICAL_RESOLUTION)
    assert steps == 10
    assert study.Q_LIMIT / 2 ** steps <= study.CRITICAL_RESOLUTION
    assert study.Q_LIMIT / 2 ** (steps - 1) > study.CRITICAL_RESOLUTION


@pytest.mark.parametrize("threshold", [0.3e-15, 8.04e-15, 37.3e-15, 250e-15, 412.9e-15,
                                       499.9e-15, 500e-15])
def test_search_finds_the_least_flipping_charge(threshold):
    search = FakeSearch(threshold)
    bracket, runs = study.search_charge(search, study.flips, study.CRITICAL_RESOLUTION)
    low, high = bracket
    print(f"threshold {threshold * 1e15:.2f} fC, bracket {low * 1e15:.3f} to {high * 1e15:.3f}")
    assert low < threshold <= high
    assert high - low <= study.CRITICAL_RESOLUTION
    assert len(runs) == study.bisection_steps(study.CRITICAL_RESOLUTION) + 1
    assert study.describe_charge(bracket) == f"{high * 1e15:.1f}"


def test_search_reuses_the_case_at_the_limit():
    search = FakeSearch(60e-15)
    known = search.run(study.Q_LIMIT)
    bracket, runs = study.search_charge(search, study.flips, study.CRITICAL_RESOLUTION, known)
    assert bracket[0] < 60e-15 <= bracket[1]
    assert len(runs) == study.bisection_steps(study.CRITICAL_RESOLUTION)
    assert study.Q_LIMIT not in [run.charge for run in runs]


def test_search_without_a_flip_reports_none():
    search = FakeSearch(math.inf)
    bracket, runs = study.search_charge(search, study.flips, study.CRITICAL_RESOLUTION)
    assert bracket is None
    assert [run.charge for run in runs] == [study.Q_LIMIT]
    assert study.describe_charge(bracket) == "none up to 500 fC"


@pytest.mark.parametrize("verdict", ["yes", 1, float("nan")])
def test_garbled_verdict_raises(verdict):
    with pytest.raises(ValueError, match="not a verdict"):
        study.bisect_charge(lambda charge: verdict, 10, "garbled")
    with pytest.raises(ValueError, match="not a verdict"):
        study.search_charge(FakeSearch(1e-15, garble=verdict), study.flips,
                            study.CRITICAL_RESOLUTION)


def plain_deck(state, charge, vdd=VDD):
    """A held state struck on CN, written without the simulation module."""
    start = vdd * (1 - state["CN"])
    amplitude = charge / (50e-12 - 5e-12)
    sign = 1 if state["CN"] == 0 else -1
    return "\n".join([
        "whf_celem2_1 held state, plain strike on CN",
        ".lib cornerMOSlv.lib mos_tt",
        ".include cell.cir",
        ".temp 25",
        f"VDD vdd 0 {vdd}",
        f"VA a 0 PWL(0 {start} 200p {start} 220p {vdd * state['A']})",
        f"VB b 0 PWL(0 {start} 200p {start} 220p {vdd * state['B']})",
        "X1 a b y vdd 0 whf_celem2_1",
        "CL y 0 5f",
        "* double exponential as one EXP source, rising and falling from 1 ns",
        f"ISTRIKE 0 sense EXP(0 {sign * amplitude:.9e} 1n 5p 1n 50p)",
        "VSENSE sense x1.cn 0",
        ".tran 1p 7n 0 1p",
        ".meas tran y_after FIND v(y) AT=6n",
        ".meas tran q_in INTEG i(VSENSE) from=0 to=7n",
        ".end",
        "",
    ])


def run_plain(folder, state, charge):
    name = f"plain_{charge * 1e15:.3f}fC"
    (folder / f"{name}.sp").write_text(plain_deck(state, charge))
    environ = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    completed = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environ,
                               capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (folder / f"{name}.log").write_text(log)
    assert completed.returncode == 0, log[-2000:]
    values = {}
    for key in ("y_after", "q_in"):
        match = re.search(rf"^{key}\s*=\s*(\S+)", log, re.MULTILINE)
        assert match, f"{name}: {key} missing"
        values[key] = float(match.group(1))
    print(f"{name}: Y {values['y_after']:.4f} V at 6 ns, injected "
          f"{values['q_in'] * 1e15:+.3f} fC")
    assert values["q_in"] == pytest.approx((1 if state["CN"] == 0 else -1) * charge, rel=0.005)
    return values["y_after"]


def test_critical_charge_agrees_with_plain_decks(tmp_path):
    state = states()["a1b0cn0"]

    # Search the critical charge with the study's session
    search = study.Search("conditional", state, "CN", tmp_path / "bench",
                          spice.corner("tt", ROOT / spice.LIMITS))
    try:
        bracket, runs = study.search_charge(search, study.flips, study.CRITICAL_RESOLUTION)
    finally:
        search.close()
    assert bracket is not None
    critical = bracket[1]
    print(f"study: {study.describe_charge(bracket)} fC after {len(runs)} runs")

    # Strike the cell in plain decks just below and at that charge
    folder = tmp_path / "plain"
    folder.mkdir()
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
                folder / ".spiceinit")
    cdl = (ROOT / "cells" / "whf_celem2_1" / "whf_celem2_1.cdl").read_text()
    (folder / "cell.cir").write_text(re.sub(r"^M", "XM", cdl, flags=re.MULTILINE))
    below = run_plain(folder, state, critical - study.CRITICAL_RESOLUTION)
    at = run_plain(folder, state, critical)

    # Y is high in this state and must end low only at the critical charge
    assert below > 0.9 * VDD
    assert at < 0.1 * VDD


# Glitch on the extracted cell

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """whf_celem2_1 extracted by signoff."""
    if not GDS.is_file():
        pytest.fail(f"{GDS} missing, run make gds")
    folder = tmp_path_factory.mktemp("extracted")
    completed = subprocess.run(
        ["signoff", "extract", "signoff/whichfirst.toml", "whf_celem2_1",
         "--out", str(folder / "extract"), "--to", str(folder)],
        cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return folder / "whf_celem2_1.spice"


def signoff_like(netlist, folder):
    corner = spice.corner("tt", ROOT / spice.LIMITS)
    setup = spice.own_setup(corner, folder / "kit")
    return spice.SignoffRun(setup, netlist, folder)


INDEPENDENT = """independent strike on CN of whf_celem2_1, A = B = 1
.lib {models} mos_tt
.temp 25
.include {netlist}
vsupply supply 0 1.2
va in_a 0 1.2
vb in_b 0 1.2
xdut in_a in_b out supply 0 whf_celem2_1
cout out 0 5f
* 500 fC into CN from 1 ns, as the difference of two exponentials
bstrike 0 xdut.cn I={{500f/45p*(exp(-max(time-1n,0)/50p)-exp(-max(time-1n,0)/5p))}}
.tran 0.5p 3n 0 0.5p
.meas tran out_falls WHEN v(out)=0.6 FALL=1
.meas tran out_rises WHEN v(out)=0.6 RISE=1
.end
"""


def test_glitch_width_agrees_with_an_independent_deck(extracted, tmp_path, independent_deck):
    outcomes = bench.measure(signoff_like(extracted, tmp_path / "bench"))
    width = next(outcome.width for outcome in outcomes if outcome.case.tag == "11")

    # Strike the same cell with a behavioural source on a uniform 0.5 ps step
    figures = independent_deck(INDEPENDENT, tmp_path / "plain", "tt", ["out_falls", "out_rises"], netlist=extracted)
    falls, rises = figures["out_falls"], figures["out_rises"]
    print(f"bench {width * 1e12:.2f} ps, independent deck {(rises - falls) * 1e12:.2f} ps "
          f"(Y below VDD/2 from {falls * 1e9:.4f} ns to {rises * 1e9:.4f} ns)")

    # Within 2 %, where a factor of 2 or a glitch read on the wrong edge is far off
    assert width == pytest.approx(rises - falls, rel=0.02)


def test_halved_step_moves_the_glitch_under_one_percent(extracted, tmp_path):
    chosen = bench.measure(signoff_like(extracted, tmp_path / "chosen"))
    halved = bench.measure(signoff_like(extracted, tmp_path / "halved"), strike.STEPS.halved())
    for first, second in zip(chosen, halved):
        print(f"{first.case.tag}: {first.width * 1e12:.2f} ps at {strike.STEPS.fine * 1e12:g} ps, "
              f"{second.width * 1e12:.2f} ps at half")
        assert abs(first.width - second.width) < 0.01 * second.width


# Command line

LOAD = ("import importlib.util, sys; "
        "spec = importlib.util.spec_from_file_location('bench', sys.argv[1]); "
        "spec.loader.exec_module(importlib.util.module_from_spec(spec))")


@pytest.fixture
def bare_bench(tmp_path):
    """The strike scripts under an empty root, with an ngspice that only leaves a mark."""
    root = tmp_path / "root"
    shutil.copytree(ROOT / "benches" / "celem2_strike", root / "benches" / "celem2_strike")
    tools = tmp_path / "tools"
    tools.mkdir()
    mark = tmp_path / "ngspice_ran"
    (tools / "ngspice").write_text(f"#!/bin/sh\ntouch {mark}\nexit 1\n")
    (tools / "ngspice").chmod(0o755)

    # Give the signoff bench everything it needs to start a run
    run_folder = tmp_path / "signoff_dir"
    run_folder.mkdir()
    (tmp_path / "header.spice").write_text(".temp 25\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environ = dict(os.environ, SIGNOFF_CORNER="typ_1p20V_25C", SIGNOFF_PROCESS="tt",
                   SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25",
                   SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                   SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(run_folder),
                   PYTHONPATH=str(ROOT), PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    return root, environ, mark, run_folder


def assert_ran_nothing(root, mark, run_folder):
    assert not mark.exists()
    assert not (root / "build").exists()
    assert not any(run_folder.iterdir())


@pytest.mark.parametrize("script", ["run.py", "signoff_bench.py"])
def test_help_runs_nothing(bare_bench, script):
    root, environ, mark, run_folder = bare_bench
    path = root / "benches" / "celem2_strike" / script
    completed = subprocess.run([sys.executable, str(path), "--help"], env=environ,
                               capture_output=True, text=True, timeout=hung.GUARD)
    print(completed.stdout)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.startswith("usage:")
    assert "whf_celem2_1" in completed.stdout
    assert_ran_nothing(root, mark, run_folder)


@pytest.mark.parametrize("script", ["run.py", "signoff_bench.py", "strike.py"])
def test_import_runs_nothing(bare_bench, script):
    root, environ, mark, run_folder = bare_bench
    path = root / "benches" / "celem2_strike" / script
    completed = subprocess.run([sys.executable, "-c", LOAD, str(path)], env=environ,
                               capture_output=True, text=True, timeout=hung.GUARD)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout == ""
    assert_ran_nothing(root, mark, run_folder)
