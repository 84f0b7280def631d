"""C-element strike classification"""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "benches" / "celem2_strike" / "run.py"


@pytest.fixture(scope="module")
def runner():
    spec = importlib.util.spec_from_file_location("celem2_strike_run", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pwl(points, step=1e-12, stop=7e-9):
    """Sample a piecewise-linear wave on a fixed grid."""
    times = [i * step for i in range(int(round(stop / step)) + 1)]
    values = []
    for t in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return times, values


def dip(start, end, low, high=1.2):
    return [(0, high), (start, high), (start + 20e-12, low),
            (end, low), (end + 20e-12, high), (7e-9, high)]


def classify(runner, wave, expect_high=True):
    times, values = wave
    return (runner.glitch_width(times, values, expect_high, 1e-9, 6e-9),
            runner.is_upset(times, values, expect_high, 6e-9))


# Classification

def test_clean_wave(runner):
    assert classify(runner, pwl([(0, 1.2), (7e-9, 1.2)])) == (0.0, False)


def test_glitch_of_known_width(runner):
    width, upset = classify(runner, pwl(dip(1.0e-9, 1.2e-9, 0.0)))
    assert width == pytest.approx(200e-12, abs=0.5e-12)
    assert not upset


def test_glitch_toward_high_rail(runner):
    wave = pwl([(0, 0), (1.0e-9, 0), (1.02e-9, 1.2), (1.3e-9, 1.2), (1.32e-9, 0), (7e-9, 0)])
    width, upset = classify(runner, wave, expect_high=False)
    assert width == pytest.approx(300e-12, abs=0.5e-12)
    assert not upset


def test_dip_just_short_of_half_is_clean(runner):
    assert classify(runner, pwl(dip(1.0e-9, 1.2e-9, 0.61))) == (0.0, False)


def test_dip_just_past_half_is_a_glitch(runner):
    width, upset = classify(runner, pwl(dip(1.0e-9, 1.2e-9, 0.59)))
    crossing = 20e-12 * 0.6 / 0.61
    assert width == pytest.approx(200e-12 - crossing + (20e-12 - crossing), abs=0.5e-12)
    assert not upset


@pytest.mark.parametrize("order", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_two_glitches_give_the_full_span(runner, order):
    first, second = order
    points = (dip(1.0e-9, 1.0e-9 + first, 0.0)[:-1]
              + dip(2.0e-9, 2.0e-9 + second, 0.0)[1:])
    width, upset = classify(runner, pwl(points))
    assert width == pytest.approx(1.0e-9 + second, abs=0.5e-12)
    assert not upset


def test_permanent_flip(runner):
    width, upset = classify(runner, pwl([(0, 1.2), (1.0e-9, 1.2), (1.02e-9, 0), (7e-9, 0)]))
    assert math.isinf(width)
    assert upset


def test_return_just_after_check_is_upset(runner):
    width, upset = classify(runner, pwl(dip(1.0e-9, 6.0e-9, 0.0)))
    assert math.isinf(width)
    assert upset


# Garbled input

@pytest.mark.parametrize("times, values", [
    ([], []),
    ([0.0], [1.2]),
    ([0.0, 1e-9, 7e-9], [1.2, 1.2]),
    ([0.0, 1e-9, 7e-9], [1.2, float("nan"), 1.2]),
    ([0.0, 2e-9, 1e-9, 7e-9], [1.2, 1.2, 1.2, 1.2]),
])
def test_garbled_wave_raises(runner, times, values):
    with pytest.raises(ValueError):
        runner.glitch_width(times, values, True, 1e-9, 6e-9)
    with pytest.raises(ValueError):
        runner.is_upset(times, values, True, 6e-9)


def test_window_outside_wave_raises(runner):
    times, values = pwl([(0, 1.2), (7e-9, 1.2)], stop=3e-9)
    with pytest.raises(ValueError):
        runner.glitch_width(times, values, True, 1e-9, 6e-9)
    with pytest.raises(ValueError):
        runner.is_upset(times, values, True, 6e-9)


def test_wrong_before_strike_raises(runner):
    times, values = pwl([(0, 0), (7e-9, 0)])
    with pytest.raises(ValueError, match="wrong side"):
        runner.glitch_width(times, values, True, 1e-9, 6e-9)


# Files

def write_wave(path, rows):
    header = " ".join(("time", "v(y)", "v(x1.cn)", "v(x1.cnb)"))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_read_wave(runner, tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, ["0 1.2 0 1.2", "1e-9 1.2 0 1.2", "1e-9 1.2 0 1.2", "7e-9 1.2 0 1.2"])
    wave = runner.read_wave(path)
    assert wave["time"] == [0.0, 1e-9, 7e-9]
    assert wave["v(x1.cn)"] == [0.0, 0.0, 0.0]


@pytest.mark.parametrize("rows", [
    [],
    ["0 1.2 0 1.2", "7e-9 1.2 0"],
    ["0 1.2 0 1.2", "7e-9 1.2 x 1.2"],
    ["0 1.2 0 1.2", "5e-9 1.2 0 1.2"],
])
def test_garbled_wave_file_raises(runner, tmp_path, rows):
    path = tmp_path / "wave.txt"
    write_wave(path, rows)
    with pytest.raises(ValueError, match="wave.txt"):
        runner.read_wave(path)


def test_empty_or_missing_wave_file_raises(runner, tmp_path):
    path = tmp_path / "wave.txt"
    with pytest.raises(FileNotFoundError):
        runner.read_wave(path)
    path.write_text("")
    with pytest.raises(ValueError, match="header"):
        runner.read_wave(path)


def test_missing_measurement_raises(runner):
    log = "qcn_integ           =   5.00136e-13 from=  0.00000e+00 to=  7.00000e-09\n"
    assert runner.parse_measures(log, ["qcn_integ"], "log")["qcn_integ"] == 5.00136e-13
    with pytest.raises(ValueError, match="icn_peak"):
        runner.parse_measures(log, ["icn_peak"], "log")


def test_convert_cdl(runner):
    text = ".SUBCKT whf_celem2_1 A B Y VDD VSS\nMNA NM A VSS VSS sg13_lv_nmos w=1u\n.ENDS\n"
    assert "XMNA NM A VSS VSS sg13_lv_nmos" in runner.convert_cdl(text)
    with pytest.raises(ValueError, match="SUBCKT"):
        runner.convert_cdl("MNA NM A VSS VSS sg13_lv_nmos\n")
    with pytest.raises(ValueError, match="MOS"):
        runner.convert_cdl(".SUBCKT whf_celem2_1 A B Y VDD VSS\n.ENDS\n")


def test_missing_param_raises(runner):
    assert runner.set_params(".param qcn=0\n", {"qcn": 1e-13}) == ".param qcn=1e-13\n"
    with pytest.raises(ValueError, match="qy"):
        runner.set_params(".param qcn=0\n", {"qy": 0})


# Critical charge search

# Flipping charges on CN and CNB of the held states in STATES order
HELD_THRESHOLDS = ((37.3e-15, 412.9e-15), (250e-15, 0.3e-15),
                   (8.04e-15, 499.9e-15), (121.75e-15, 500e-15))


def held_thresholds(runner):
    held = [state for state in runner.STATES if not state.agreeing]
    return {(state, node): charge
            for state, charges in zip(held, HELD_THRESHOLDS, strict=True)
            for node, charge in zip(("CN", "CNB"), charges)}


UNGARBLED = object()


def fake_run_case(runner, thresholds, calls, garble=UNGARBLED):
    """A run_case that flips Y from a set charge on, without ngspice."""
    def run_case(state, node, charge, environment, template, folder=None):
        calls.append((state, node, charge))
        flipped = charge >= thresholds[(state, node)]
        return runner.Result(state=state, node=node, charge=charge, injected=charge,
                             upset=flipped if garble is UNGARBLED else garble,
                             width=math.inf if flipped else 0.0,
                             final_cn=0.0, peak_current=0.0, seconds=0.0)
    return run_case


def test_bisection_steps_reach_the_resolution(runner):
    steps = runner.bisection_steps(runner.CRITICAL_RESOLUTION)
    assert steps == 10
    assert runner.Q_LIMIT / 2 ** steps <= runner.CRITICAL_RESOLUTION
    assert runner.Q_LIMIT / 2 ** (steps - 1) > runner.CRITICAL_RESOLUTION


def test_search_finds_each_least_flipping_charge(runner, monkeypatch):
    thresholds = held_thresholds(runner)
    calls = []
    monkeypatch.setattr(runner, "run_case", fake_run_case(runner, thresholds, calls))
    steps = runner.bisection_steps(runner.CRITICAL_RESOLUTION)
    for (state, node), threshold in thresholds.items():
        calls.clear()
        bracket, runs = runner.search_charge(state, node, runner.flips,
                                             runner.CRITICAL_RESOLUTION, {}, "")
        low, high = bracket
        print(f"{state.label} {node}: threshold {threshold * 1e15:.2f} fC, "
              f"bracket {low * 1e15:.3f} to {high * 1e15:.3f} fC")
        assert low < threshold <= high
        assert high - low <= runner.CRITICAL_RESOLUTION
        assert len(runs) == len(calls) == steps + 1
        assert {(s, n) for s, n, _ in calls} == {(state, node)}
        assert runner.describe_charge(bracket) == f"{high * 1e15:.1f}"


def test_search_reuses_the_case_at_the_limit(runner, monkeypatch):
    state = runner.State(1, 0, 0)
    calls = []
    monkeypatch.setattr(runner, "run_case",
                        fake_run_case(runner, {(state, "CN"): 60e-15}, calls))
    known = runner.run_case(state, "CN", runner.Q_LIMIT, {}, "")
    calls.clear()
    bracket, runs = runner.search_charge(state, "CN", runner.flips,
                                         runner.CRITICAL_RESOLUTION, {}, "", known=known)
    assert bracket[0] < 60e-15 <= bracket[1]
    assert len(runs) == runner.bisection_steps(runner.CRITICAL_RESOLUTION)
    assert runner.Q_LIMIT not in [charge for _, _, charge in calls]


def test_search_without_a_flip_reports_none(runner, monkeypatch):
    state = runner.State(0, 1, 1)
    calls = []
    monkeypatch.setattr(runner, "run_case",
                        fake_run_case(runner, {(state, "CN"): math.inf}, calls))
    bracket, runs = runner.search_charge(state, "CN", runner.flips,
                                         runner.CRITICAL_RESOLUTION, {}, "")
    assert bracket is None
    assert [charge for _, _, charge in calls] == [runner.Q_LIMIT]
    assert runner.describe_charge(bracket) == "none up to 500 fC"


@pytest.mark.parametrize("verdict", [None, "yes", 1, float("nan")])
def test_garbled_verdict_raises(runner, monkeypatch, verdict):
    with pytest.raises(ValueError, match="not a verdict"):
        runner.bisect_charge(lambda charge: verdict, 10, "garbled")

    # Garble the upset flag of the simulated case
    state = runner.State(1, 0, 1)
    monkeypatch.setattr(runner, "run_case",
                        fake_run_case(runner, {(state, "CN"): 1e-15}, [], garble=verdict))
    with pytest.raises(ValueError, match="not a verdict"):
        runner.search_charge(state, "CN", runner.flips, runner.CRITICAL_RESOLUTION, {}, "")


def plain_deck(state, charge, vdd=1.2):
    """A held state struck on CN, written without the runner's template."""
    start = vdd * (1 - state.cn)
    amplitude = charge / (50e-12 - 5e-12)
    sign = 1 if state.cn == 0 else -1
    return "\n".join([
        "whf_celem2_1 held state, plain strike on CN",
        ".lib cornerMOSlv.lib mos_tt",
        ".include cell.cir",
        ".temp 25",
        f"VDD vdd 0 {vdd}",
        f"VA a 0 PWL(0 {start} 200p {start} 220p {vdd * state.a})",
        f"VB b 0 PWL(0 {start} 200p {start} 220p {vdd * state.b})",
        "X1 a b y vdd 0 whf_celem2_1",
        "CL y 0 5f",
        "* double exponential as one EXP source, rising and falling from 1 ns",
        f"ISTRIKE 0 sense EXP(0 {sign * amplitude:.9e} 1n 5p 1n 50p)",
        "VSENSE sense x1.cn 0",
        ".tran 1p 7n 0 1p",
        ".meas tran y_after FIND v(y) AT=6n",
        ".meas tran q_in INTEG i(VSENSE) from=0 to=7n",
        ".control",
        "set num_threads=1",
        "run",
        ".endc",
        ".end",
        "",
    ])


def run_plain(folder, state, charge):
    name = f"plain_{charge * 1e15:.3f}fC"
    (folder / f"{name}.sp").write_text(plain_deck(state, charge))
    environ = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    completed = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environ,
                               capture_output=True, text=True, timeout=300)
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
    assert values["q_in"] == pytest.approx((1 if state.cn == 0 else -1) * charge, rel=0.005)
    return values["y_after"]


def test_critical_charge_agrees_with_plain_decks(runner, root, tmp_path):
    state = runner.State(1, 0, 0)

    # Search the critical charge with the runner
    environment, _ = runner.prepare_run_folder(folder=tmp_path / "bench")
    bracket, runs = runner.search_charge(state, "CN", runner.flips,
                                         runner.CRITICAL_RESOLUTION, environment,
                                         runner.TEMPLATE.read_text(),
                                         folder=tmp_path / "bench")
    assert bracket is not None
    critical = bracket[1]
    print(f"runner: {runner.describe_charge(bracket)} fC after {len(runs)} runs")

    # Strike the cell in plain decks just below and at that charge
    folder = tmp_path / "plain"
    folder.mkdir()
    spiceinit, _ = runner.kit_environment()
    shutil.copy(spiceinit, folder / ".spiceinit")
    cdl = (root / "cells" / "whf_celem2_1" / "whf_celem2_1.cdl").read_text()
    (folder / "cell.cir").write_text(re.sub(r"^M", "XM", cdl, flags=re.MULTILINE))
    below = run_plain(folder, state, critical - runner.CRITICAL_RESOLUTION)
    at = run_plain(folder, state, critical)

    # Y is high in this state and must end low only at the critical charge
    assert below > 0.9 * runner.VDD
    assert at < 0.1 * runner.VDD


# Signoff bench

BENCH = RUNNER.parent / "signoff_bench.py"
SMALL_CELL = """* small netlist
.subckt other_cell A Y
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt whf_celem2_1 A B Y
+ VDD VSS
X3 nm B cn VSS sg13_lv_nmos w=0.5u l=0.13u
X9 VSS cn Y VSS sg13_lv_nmos w=0.5u l=0.13u
Cw29 cn cnb 4.6988e-16
.ends whf_celem2_1
"""


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("celem2_strike_signoff_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_strike_subckt_adds_source_on_cn(bench):
    text = bench.strike_subckt(SMALL_CELL, "small")
    lines = text.splitlines()
    assert lines[0].startswith(".subckt whf_celem2_1_strike A B Y VDD VSS qstrike=0 ")
    assert lines[-1] == ".ends whf_celem2_1_strike"
    assert "X3 nm B cn VSS sg13_lv_nmos w=0.5u l=0.13u" in lines
    assert "Cw29 cn cnb 4.6988e-16" in lines
    assert "VSTRIKE strike_sense cn 0" in lines
    assert any(line.startswith("BSTRIKE 0 strike_sense I={qstrike/") for line in lines)
    assert "other_cell" not in text
    assert "+ VDD VSS" not in text


def test_strike_subckt_of_the_schematic(bench, runner, root):
    cdl = root / "cells" / "whf_celem2_1" / "whf_celem2_1.cdl"
    text = bench.strike_subckt(runner.convert_cdl(cdl.read_text()), cdl)
    assert text.startswith(".subckt whf_celem2_1_strike A B Y VDD VSS ")
    assert "XMPY Y CN VDD VDD sg13_lv_pmos" in text
    assert text.count("sg13_lv_") == 20


def test_netlist_without_subckt_raises(bench):
    text = SMALL_CELL.replace("whf_celem2_1", "whf_celem2_2")
    with pytest.raises(ValueError, match="no .subckt whf_celem2_1"):
        bench.strike_subckt(text, "small")
    with pytest.raises(ValueError, match="no .subckt"):
        bench.strike_subckt("", "empty")


@pytest.mark.parametrize("text, message", [
    (SMALL_CELL.replace(".ends whf_celem2_1\n", ""), "no .ends"),
    (SMALL_CELL.replace(".ends whf_celem2_1\n", ".subckt inner A\n.ends\n"), "no .ends"),
    (SMALL_CELL + SMALL_CELL.split(".ends\n", 1)[1], "2 times"),
    (SMALL_CELL.replace(" cn ", " cx "), "no net CN"),
    (SMALL_CELL.replace("+ VDD VSS", "+ VDD VSS cn"), "is a port"),
    (SMALL_CELL.replace(" A B Y\n+ VDD VSS", ""), "port list"),
    (SMALL_CELL.replace("B Y\n", "B Y w=1u\n"), "port list"),
    (SMALL_CELL.replace("Cw29 cn cnb", "Cw29 cn strike_sense"), "strike_sense"),
])
def test_garbled_netlist_raises(bench, text, message):
    with pytest.raises(ValueError, match=message):
        bench.strike_subckt(text, "small")


def settings_environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 25\n")
    netlist.write_text(SMALL_CELL)
    environ = {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
               "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_DIR": str(tmp_path)}
    environ.update(changes)
    return environ


def test_read_settings(bench, tmp_path):
    settings = bench.read_settings(settings_environment(tmp_path))
    assert settings.vdd == 1.2
    assert settings.netlist == tmp_path / "cells.spice"


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_NETLIST": ""}, "SIGNOFF_NETLIST"),
    ({"SIGNOFF_VDD": "1.2V"}, "SIGNOFF_VDD"),
    ({"SIGNOFF_VDD": "0"}, "SIGNOFF_VDD"),
    ({"SIGNOFF_TEMP": "hot"}, "SIGNOFF_TEMP"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "header.spice"),
    ({"SIGNOFF_DIR": "/nonexistent/run"}, "run folder"),
])
def test_garbled_settings_raise(bench, tmp_path, changes, message):
    with pytest.raises((RuntimeError, FileNotFoundError), match=message):
        bench.read_settings(settings_environment(tmp_path, **changes))


def bench_result(bench, key, width, upset=False):
    case = next(case for case in bench.CASES if case.key == key)
    return bench.CaseResult(case=case, injected=case.charge, upset=upset, width=width,
                            seconds=1.0)


@pytest.mark.parametrize("widths", [(300e-12, 600e-12), (600e-12, 300e-12)])
def test_figures_take_the_wider_glitch(bench, widths):
    values = bench.figures([bench_result(bench, "11", widths[0]),
                            bench_result(bench, "00", widths[1])])
    assert values["glitch_cn_11_ps"] == pytest.approx(widths[0] * 1e12)
    assert values["glitch_cn_00_ps"] == pytest.approx(widths[1] * 1e12)
    assert values["glitch_cn_ps_max"] == pytest.approx(600)
    assert values["upset_cn_cases"] == 0


@pytest.mark.parametrize("upsets", [(True, False), (False, True)])
def test_figures_count_an_upset(bench, upsets):
    results = [bench_result(bench, "11", math.inf if upsets[0] else 400e-12, upsets[0]),
               bench_result(bench, "00", math.inf if upsets[1] else 400e-12, upsets[1])]
    values = bench.figures(results)
    assert values["upset_cn_cases"] == 1
    assert values["glitch_cn_ps_max"] == pytest.approx(5000)


def test_figures_need_both_cases(bench):
    with pytest.raises(ValueError, match="one result for each"):
        bench.figures([bench_result(bench, "11", 400e-12)])
    with pytest.raises(ValueError, match="one result for each"):
        bench.figures([bench_result(bench, "11", 400e-12), bench_result(bench, "11", 400e-12)])


def test_bench_agrees_with_runner_on_the_schematic(bench, root, tmp_path, monkeypatch):
    old = bench.runner
    spiceinit, environment = old.kit_environment()

    # Run the old runner's A=1 B=1 CN case
    monkeypatch.setattr(old, "RUN_FOLDER", tmp_path / "old")
    old_environment, _ = old.prepare_run_folder()
    reference = old.run_case(old.State(1, 1, 0), "CN", old.Q_LIMIT, old_environment,
                             old.TEMPLATE.read_text())
    print(f"run.py glitch {reference.width * 1e12:.1f} ps")

    # Run the signoff bench on the hand schematic at tt, 1.2 V, 25 C
    folder = tmp_path / "bench"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    models = spiceinit.parent / "models" / "cornerMOSlv.lib"
    (folder / "header.spice").write_text(f".lib {models} mos_tt\n.temp 25\n")
    cdl = root / "cells" / "whf_celem2_1" / "whf_celem2_1.cdl"
    (folder / "cells.spice").write_text(old.convert_cdl(cdl.read_text()))
    settings = bench.Settings(corner="schematic_tt", vdd=old.VDD, temp=25.0,
                              header=folder / "header.spice",
                              netlist=folder / "cells.spice", folder=folder)
    values = bench.run_bench(settings, dict(environment, SPICE_USERINIT_DIR=str(folder)))
    print(f"signoff bench glitch {values['glitch_cn_11_ps']:.1f} ps")

    assert math.isfinite(reference.width) and reference.width > 0
    assert values["upset_cn_cases"] == 0
    assert values["glitch_cn_11_ps"] == pytest.approx(reference.width * 1e12, rel=0.15)


# Command line

LOAD = ("import importlib.util, sys; "
        "spec = importlib.util.spec_from_file_location('bench', sys.argv[1]); "
        "spec.loader.exec_module(importlib.util.module_from_spec(spec))")


@pytest.fixture
def bare_bench(tmp_path):
    """The strike bench under an empty root, with an ngspice that only leaves a mark."""
    root = tmp_path / "root"
    shutil.copytree(RUNNER.parent, root / "benches" / "celem2_strike")
    tools = tmp_path / "tools"
    tools.mkdir()
    mark = tmp_path / "ngspice_ran"
    (tools / "ngspice").write_text(f"#!/bin/sh\ntouch {mark}\nexit 1\n")
    (tools / "ngspice").chmod(0o755)

    # Give the signoff bench everything it needs to start a run
    run_folder = tmp_path / "signoff_dir"
    run_folder.mkdir()
    environ = dict(os.environ, **settings_environment(tmp_path, SIGNOFF_DIR=str(run_folder)))
    environ["PATH"] = f"{tools}{os.pathsep}{environ['PATH']}"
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
                               capture_output=True, text=True, timeout=60)
    print(completed.stdout)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.startswith("usage:")
    assert "whf_celem2_1" in completed.stdout
    assert_ran_nothing(root, mark, run_folder)


@pytest.mark.parametrize("script", ["run.py", "signoff_bench.py"])
def test_import_runs_nothing(bare_bench, script):
    root, environ, mark, run_folder = bare_bench
    path = root / "benches" / "celem2_strike" / script
    completed = subprocess.run([sys.executable, "-c", LOAD, str(path)], env=environ,
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout == ""
    assert_ran_nothing(root, mark, run_folder)
