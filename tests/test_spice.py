"""Simulation module"""

import math
import os
import shutil
import signal
from pathlib import Path

import pytest

from whichfirst import spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / spice.LIMITS
CONFIG = ROOT / spice.CONFIG
VDD = 1.2


@pytest.fixture(autouse=True)
def ledger(tmp_path, monkeypatch):
    """Keep the ledger of these tests apart from the run's."""
    folder = tmp_path / "ledger"
    monkeypatch.setenv("WHICHFIRST_LEDGER", str(folder))
    return folder


# Corners

def test_corners_come_from_the_limits_file():
    found = spice.corners(LIMITS)
    print(found)
    assert [corner.name for corner in found] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert spice.corner("ss", LIMITS) == spice.corner("slow_1p08V_125C", LIMITS)
    assert spice.corner("tt", LIMITS).section == "mos_tt"
    assert spice.corner("ss", LIMITS).vdd == 1.08


CORNER = '[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[corner\\]\\]"),
    (CORNER.replace('process = "tt"\n', ""), "has no process"),
    (CORNER.replace("vdd = 1.2", 'vdd = "1.2V"'), "not a number"),
    (CORNER.replace("vdd = 1.2", "vdd = true"), "not a number"),
    (CORNER.replace("vdd = 1.2", "vdd = 0"), "not a supply"),
    (CORNER.replace("temp = 25", "temp = nan"), "not a finite"),
    (CORNER + "[[corner\n", "limits.toml"),
])
def test_garbled_corner_table_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.corners(path)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.corners(tmp_path / "absent.toml")
    with pytest.raises(spice.SpiceError, match="no corner ff"):
        spice.corner("ff", LIMITS)


# Kit set-up

def test_own_setup_writes_the_kit_models(tmp_path):
    setup = spice.own_setup(spice.corner("ss", LIMITS), tmp_path)
    header = setup.header.read_text()
    init = (tmp_path / ".spiceinit").read_text()
    print(header, init)
    assert "cornerMOSlv.lib mos_ss" in header
    assert ".temp 125" in header and ".param vdd=1.08" in header
    assert "set num_threads=1" in init and "psp103.osdi" in init
    assert setup.environment["SPICE_USERINIT_DIR"] == str(tmp_path.resolve())
    assert setup.environment["OMP_NUM_THREADS"] == "1"


def test_kit_missing_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.own_setup(spice.corner("tt", LIMITS), tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="MOS corner library is missing"):
        spice.own_setup(spice.corner("tt", LIMITS), tmp_path)


def signoff_environment(tmp_path, **changes):
    (tmp_path / "header.spice").write_text(".temp 25\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environ = {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
               "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    environ.update(changes)
    return environ


def test_signoff_run_reads_the_settings(tmp_path):
    run = spice.signoff_run(signoff_environment(tmp_path))
    assert run.setup.corner == spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    assert run.netlist == (tmp_path / "cells.spice").resolve()
    assert run.setup.environment["OMP_NUM_THREADS"] == "1"


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_NETLIST": ""}, "SIGNOFF_NETLIST"),
    ({"SIGNOFF_PROCESS": ""}, "SIGNOFF_PROCESS"),
    ({"SIGNOFF_VDD": "1.2V"}, "SIGNOFF_VDD"),
    ({"SIGNOFF_VDD": "-1.2"}, "not a supply"),
    ({"SIGNOFF_TEMP": "hot"}, "SIGNOFF_TEMP"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "header.spice: file missing"),
    ({"SIGNOFF_DIR": "/nonexistent/run"}, "run folder missing"),
])
def test_garbled_signoff_settings_fail(tmp_path, changes, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.signoff_run(signoff_environment(tmp_path, **changes))


# Netlists

CELLS = """* two cells
.subckt whf_celem2_1 A B Y
+ VDD VSS
X3 nm B cn VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
X0 net1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_nand2_1
"""


def write(path, text):
    path.write_text(text)
    return path


def test_ports_follow_the_netlist(tmp_path):
    path = write(tmp_path / "cells.spice", CELLS)
    assert spice.ports(path, "sg13g2_nand2_1") == ["Y", "A", "B", "VDD", "VSS"]
    expected = spice.cell_ports("whf_celem2_1", CONFIG)
    assert expected == ["A", "B", "Y", "VDD", "VSS"]
    assert spice.check_ports(path, "whf_celem2_1", expected) == expected


@pytest.mark.parametrize("text, message", [
    (CELLS.replace("A B Y\n", "B A Y\n"), "has ports B A Y VDD VSS, expected A B Y VDD VSS"),
    (CELLS.replace("+ VDD VSS", "+ VDD"), "has ports A B Y VDD, expected"),
    (CELLS.replace(".ends\n", "", 1), "no .ENDS"),
    (CELLS.replace("whf_celem2_1", "whf_celem2_2"), "no .SUBCKT whf_celem2_1"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = write(tmp_path / "cells.spice", text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.check_ports(path, "whf_celem2_1", spice.cell_ports("whf_celem2_1", CONFIG))


def test_cell_missing_from_the_configuration_fails():
    with pytest.raises(spice.SpiceError, match="no \\[\\[cell\\]\\] nokit_inv"):
        spice.cell_ports("nokit_inv", CONFIG)


def test_schematic_calls_the_kit_models():
    text = spice.schematic("whf_celem2_1", ROOT / "cells/whf_celem2_1/whf_celem2_1.cdl",
                           ROOT / "tech/template.toml")
    print(text)
    assert text.splitlines()[1] == ".subckt whf_celem2_1 A B Y VDD VSS"
    assert "XMPA PM A VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 m=1" in text
    assert text.count(" sg13_lv_") == 20
    assert text.rstrip().endswith(".ends whf_celem2_1")


def test_schematic_goes_through_the_cdl_checks(tmp_path):
    cdl = (ROOT / "cells/whf_celem2_1/whf_celem2_1.cdl").read_text()
    path = write(tmp_path / "cell.cdl", cdl.replace("sg13_lv_nmos m=1 w=1.0u", "nokit_nmos m=1 w=1.0u", 1))
    with pytest.raises(spice.SpiceError, match="nokit_nmos is not one of the kit's MOS models"):
        spice.schematic("whf_celem2_1", path, ROOT / "tech/template.toml")


def test_instance_ties_ports_by_name():
    line = spice.instance("1", "sg13g2_nand2_1", ["Y", "A", "B", "VDD", "VSS"],
                          {"a": "in_a", "B": "in_b", "Y": "out", "VDD": "vdd", "VSS": "0"})
    assert line == "X1 out in_a in_b vdd 0 sg13g2_nand2_1"
    with pytest.raises(spice.SpiceError, match="leaves B open"):
        spice.instance("1", "sg13g2_nand2_1", ["Y", "A", "B", "VDD", "VSS"],
                       {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"})
    with pytest.raises(spice.SpiceError, match="names C"):
        spice.instance("1", "sg13g2_nand2_1", ["Y", "A", "B", "VDD", "VSS"],
                       {"A": "a", "B": "b", "C": "c", "Y": "y", "VDD": "vdd", "VSS": "0"})


# Sources

def test_strike_holds_its_charge():
    lines = spice.strike("S1", "x1.cn", -500e-15, 1e-9)
    print(lines)
    assert lines == ["IS1 0 s1_sense EXP(0 -0.01111111111 1e-09 5e-12 1e-09 5e-11)",
                     "VS1 s1_sense x1.cn 0"]
    assert spice.strike("S1", "n", "q", 0)[0].startswith("IS1 0 s1_sense EXP(0 {q/4.5e-11} ")
    assert spice.strike_window(1e-9) == (1e-9, 1e-9 + 500e-12)


def test_trapezoid_holds_its_current_for_its_width():
    line = spice.trapezoid("T1", "n", spice.STRESS_CURRENT, 1e-9)[0]
    print(line)
    assert line == "IT1 0 t1_sense PWL(0 0 1e-09 0 1.05e-09 0.01 1.55e-09 0.01 1.6e-09 0)"
    assert spice.trapezoid_window(1e-9) == pytest.approx((1e-9, 1.6e-9))


def test_ramp_and_pwl():
    assert spice.ramp("A", "a", 0, 1.2, 20e-12, 31e-12) == "VA a 0 PWL(0 0 2e-11 0 5.1e-11 1.2)"
    with pytest.raises(spice.SpiceError, match="must rise"):
        spice.pwl("A", "a", [(0, 0), (1e-9, 1), (1e-9, 0)])


# Time steps

def test_steps_refuse_a_bad_plan():
    with pytest.raises(spice.SpiceError, match="fine <= coarse"):
        spice.Steps(fine=20e-12, coarse=2e-12)
    with pytest.raises(spice.SpiceError, match="empty"):
        spice.Steps(fine=2e-12, coarse=20e-12, windows=((1e-9, 1e-9),))


def test_breakpoints_cover_each_window():
    steps = spice.Steps(fine=2e-12, coarse=50e-12, windows=((1e-9, 1.5e-9),))
    times = steps.breakpoints()
    gaps = [later - earlier for earlier, later in zip(times, times[1:])]
    assert times[0] == 1e-9 and times[-1] == pytest.approx(1.5e-9)
    assert max(gaps) <= spice.WINDOW_SPACING * 2e-12 * (1 + 1e-9)
    lines = steps.lines(7e-9)
    assert lines[0] == ".tran 5e-11 7e-09 0 5e-11"
    assert lines[1].startswith("VSTEPS steps 0 PWL(0 0 1e-09 0 ")
    assert steps.halved() == spice.Steps(1e-12, 25e-12, ((1e-9, 1.5e-9),))


def test_step_check_catches_a_step_just_past_the_fine_step():
    steps = spice.Steps(fine=2e-12, coarse=50e-12, windows=((1e-9, 1.5e-9),))
    inside = [1e-9 + i * 2e-12 for i in range(251)]
    steps.check([0.0, *inside, 2e-9], "ok")
    longer = [*inside[:100], inside[100] + 0.01e-12, *inside[101:]]
    with pytest.raises(spice.SpiceError, match="step of 2.010 ps at 1.1980 ns"):
        steps.check([0.0, *longer, 2e-9], "long")


# Log and measures

LOG = """Measurements for Transient Analysis
Error: measure  late  trig(TRIG) : out of interval
 .meas tran late trig v(a) val=0.6 rise=3 targ v(y) val=0.6 rise=1 failed!
delay               =  7.515504e-11 targ=  1.106550e-10 trig=  3.550000e-11
y_before            =  1.200000e+00
"""


def test_measures_are_read_and_a_missing_one_fails():
    values = spice.measured(LOG, ["delay", "y_before", "late"], ["late"], "deck")
    assert values == {"delay": 7.515504e-11, "y_before": 1.2, "late": None}
    with pytest.raises(spice.SpiceError, match="measurement late missing in deck"):
        spice.measured(LOG, ["late"], [], "deck")
    with pytest.raises(spice.SpiceError, match="measurement y_after missing"):
        spice.measured(LOG, ["y_after"], [], "deck")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 whf_celem2_1",
    "Warning: singular matrix:  check node x1.nm",
    "doAnalyses: TRAN:  Timestep too small; simulation aborted",
    "Warning: gmin stepping failed",
    "Error on line 12 : vdd vdd 0 {vdd",
])
def test_error_lines_void_a_log(line):
    assert spice.log_errors(f"Circuit: test\n{line}\nNote: done\n")


def test_failed_measure_and_a_past_breakpoint_are_no_errors():
    assert spice.log_errors(LOG) == []
    assert spice.log_errors("Warning: command 'stop' would set breakpoint in the past, ignored!\n") == []


# Waveforms

def write_wave(path, rows, names=("v(y)",)):
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(rows) + "\n")
    return path


def test_read_wave_drops_repeated_points(tmp_path):
    wave = spice.read_wave(write_wave(tmp_path / "w.txt", ["0 1.2", "1e-9 1.2", "1e-9 1.2",
                                                           "2e-9 0"]), ["v(y)"])
    assert wave == {"time": [0.0, 1e-9, 2e-9], "v(y)": [1.2, 1.2, 0.0]}


@pytest.mark.parametrize("rows, message", [
    ([], "fewer than two"),
    (["0 1.2", "1e-9"], "line 3 has 1 fields"),
    (["0 1.2", "1e-9 x"], "not numeric"),
    (["0 1.2", "1e-9 nan"], "not finite"),
    (["0 1.2", "2e-9 1.2", "1e-9 1.2"], "time falls"),
])
def test_garbled_wave_fails(tmp_path, rows, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_wave(write_wave(tmp_path / "w.txt", rows), ["v(y)"])


def test_wave_with_other_columns_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="header"):
        spice.read_wave(write_wave(tmp_path / "w.txt", ["0 1.2", "1e-9 1.2"]), ["v(q)"])
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read_wave(tmp_path / "absent.txt", ["v(y)"])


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


def dip(start, end, low, high=VDD):
    return [(0, high), (start, high), (start + 20e-12, low), (end, low), (end + 20e-12, high),
            (7e-9, high)]


def classify(wave, expect_high=True):
    times, values = wave
    return (spice.glitch_width(times, values, expect_high, 1e-9, 6e-9, VDD),
            spice.wrong_at(times, values, expect_high, 6e-9, VDD))


def test_clean_wave():
    assert classify(pwl([(0, VDD), (7e-9, VDD)])) == (0.0, False)


def test_glitch_of_known_width():
    width, upset = classify(pwl(dip(1.0e-9, 1.2e-9, 0.0)))
    assert width == pytest.approx(200e-12, abs=0.5e-12)
    assert not upset


def test_glitch_toward_the_high_rail():
    wave = pwl([(0, 0), (1.0e-9, 0), (1.02e-9, VDD), (1.3e-9, VDD), (1.32e-9, 0), (7e-9, 0)])
    width, upset = classify(wave, expect_high=False)
    assert width == pytest.approx(300e-12, abs=0.5e-12)
    assert not upset


def test_dip_just_short_of_half_is_clean():
    assert classify(pwl(dip(1.0e-9, 1.2e-9, 0.61))) == (0.0, False)


def test_dip_just_past_half_is_a_glitch():
    width, upset = classify(pwl(dip(1.0e-9, 1.2e-9, 0.59)))
    crossing = 20e-12 * 0.6 / 0.61
    assert width == pytest.approx(200e-12 - crossing + (20e-12 - crossing), abs=0.5e-12)
    assert not upset


@pytest.mark.parametrize("order", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_two_glitches_give_the_full_span(order):
    first, second = order
    points = dip(1.0e-9, 1.0e-9 + first, 0.0)[:-1] + dip(2.0e-9, 2.0e-9 + second, 0.0)[1:]
    width, upset = classify(pwl(points))
    assert width == pytest.approx(1.0e-9 + second, abs=0.5e-12)
    assert not upset


def test_permanent_flip_and_a_return_just_after_the_check():
    width, upset = classify(pwl([(0, VDD), (1.0e-9, VDD), (1.02e-9, 0), (7e-9, 0)]))
    assert math.isinf(width) and upset
    width, upset = classify(pwl(dip(1.0e-9, 6.0e-9, 0.0)))
    assert math.isinf(width) and upset


def test_window_outside_the_wave_and_a_wrong_start_fail():
    times, values = pwl([(0, VDD), (7e-9, VDD)], stop=3e-9)
    with pytest.raises(spice.SpiceError, match="outside"):
        spice.glitch_width(times, values, True, 1e-9, 6e-9, VDD)
    with pytest.raises(spice.SpiceError, match="outside"):
        spice.wrong_at(times, values, True, 6e-9, VDD)
    times, values = pwl([(0, 0), (7e-9, 0)])
    with pytest.raises(spice.SpiceError, match="wrong side"):
        spice.glitch_width(times, values, True, 1e-9, 6e-9, VDD)


# States

def test_states_of_the_c_element():
    found = spice.states("whf_celem2_1", ROOT / "cells")
    assert len(found) == 6
    assert found[0].label == "A=1 B=1 CN=0" and found[0].key == "a1b1cn0"
    assert found[2]["CN"] == 0


@pytest.mark.parametrize("text, message", [
    ("STATES = []\n", "list of states"),
    ("STATES = [{'A': 1}, {'B': 1}]\n", "names B, not A"),
    ("STATES = [{'A': 2}]\n", "A = 2, not 0 or 1"),
    ("STATES = [{'A': True}]\n", "A = True"),
    ("STATES = [{'A': 1}, {'A': 1}]\n", "repeats A=1"),
    ("STATES = [{'A': 1}\n", "syntax error"),
])
def test_garbled_states_fail(tmp_path, text, message):
    folder = tmp_path / "whf_test"
    folder.mkdir()
    (folder / "states.py").write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.states("whf_test", tmp_path)


def test_missing_states_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="states of whf_test missing"):
        spice.states("whf_test", tmp_path)


# Sessions on small decks

def plain_setup(folder):
    """Only what ngspice needs for decks of ideal elements: one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "header.spice").write_text("* no models\n")
    corner = spice.Corner("typ", "tt", VDD, 25.0)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    return spice.Setup(corner, folder / "header.spice", environment)


RC = ["VIN in 0 PWL(0 0 1n 0 1.01n 1.2)", "R1 in out {r}", "C1 out 0 1p", ".param r=1k",
      spice.measure_delay("delay", "in", 0.6, True, "out", 0.6, True)]


def test_session_runs_many_transients(tmp_path, ledger):
    setup = plain_setup(tmp_path)
    steps = spice.Steps(fine=1e-12, coarse=100e-12, windows=((1e-9, 1.2e-9),))
    text = spice.deck("rc", setup, [], RC, steps, 10e-9)
    with spice.Session(tmp_path, setup, text, "rc", "test_spice", steps, 10e-9) as session:
        first = session.run("1k", measures=["delay"], wave=["v(out)"])
        second = session.run("2k", {"r": "2k"}, measures=["delay"])
    print(first.values, second.values, first.points)

    # Compare with RC ln 2 after the middle of the input edge
    assert first.values["delay"] == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.02)
    assert second.values["delay"] == pytest.approx(2 * first.values["delay"], rel=0.02)
    assert first.wave["time"][-1] == pytest.approx(10e-9)
    assert (tmp_path / "rc.sp").is_file() and "alterparam r=2k" in (tmp_path / "rc.log").read_text()
    records = [line.split("\t") for path in ledger.glob("*.tsv") for line in path.read_text().splitlines()]
    assert [int(runs) for _, _, runs, _ in records] == [0, 1, 1]


def test_ledger_seconds_agree_with_the_process_rusage(tmp_path, ledger):
    setup = plain_setup(tmp_path)
    steps = spice.Steps(fine=0.1e-12, coarse=0.1e-12)
    text = spice.deck("rc", setup, [], RC, steps, 20e-9)
    session = spice.Session(tmp_path, setup, text, "rc", "test_spice", steps, 20e-9)
    session.run("1k", measures=["delay"])

    # Take the CPU time of ngspice from the kernel when it ends, apart from /proc
    session.process.stdin.write(b"quit\n")
    session.process.stdin.close()
    _, _, usage = os.wait4(session.process.pid, 0)
    session.process.returncode = 0
    session.close()
    kernel = usage.ru_utime + usage.ru_stime
    recorded = sum(float(line.split("\t")[3]) for path in ledger.glob("*.tsv")
                   for line in path.read_text().splitlines())
    print(f"ledger {recorded:.2f} s, rusage {kernel:.2f} s")
    assert kernel > 0.5
    assert recorded == pytest.approx(kernel, rel=0.1, abs=0.05)


def test_session_error_names_the_deck(tmp_path):
    setup = plain_setup(tmp_path)
    text = spice.deck("broken", setup, [], ["X1 in out nokit_cell"], spice.Steps(1e-12, 1e-10), 1e-9)
    with pytest.raises(spice.SpiceError) as error:
        spice.run(tmp_path, setup, text, "broken", "test_spice", spice.Steps(1e-12, 1e-10), 1e-9)
    print(error.value)
    assert f"ngspice failed on {tmp_path / 'broken.sp'}" in str(error.value)
    assert str(tmp_path / "broken.log") in str(error.value)


def test_question_from_ngspice_fails_at_once(tmp_path):
    setup = plain_setup(tmp_path)
    steps = spice.Steps(1e-12, 100e-12)
    text = spice.deck("rc", setup, [], [*RC, "R2 out 0 {1k*nokit}"], steps, 10e-9)
    with pytest.raises(spice.SpiceError, match="stopped to ask whether to go on") as error:
        spice.run(tmp_path, setup, text, "rc", "test_spice", steps, 10e-9)
    print(error.value)
    assert f"ngspice failed on {tmp_path / 'rc.sp'}" in str(error.value)


def test_missing_measure_names_the_deck(tmp_path):
    setup = plain_setup(tmp_path)
    steps = spice.Steps(1e-12, 100e-12)
    body = RC + [spice.measure_delay("late", "in", 0.6, True, "out", 0.6, False)]
    text = spice.deck("rc", setup, [], body, steps, 10e-9)
    with pytest.raises(spice.SpiceError, match=f"measurement late missing in {tmp_path / 'rc.sp'}"):
        spice.run(tmp_path, setup, text, "rc", "test_spice", steps, 10e-9, measures=["late"])


def test_run_past_its_point_limit_fails(tmp_path):
    setup = plain_setup(tmp_path)
    plan = spice.Steps(1e-9, 1e-9)
    limit = spice.POINT_MARGIN * plan.points(100e-9)

    # Write a transient that takes far more points than the plan allows
    text = spice.deck("rc", setup, [], RC, spice.Steps(1e-12, 1e-12), 100e-9)
    with pytest.raises(spice.SpiceError, match=f"limit of {limit} time points"):
        spice.run(tmp_path, setup, text, "rc", "test_spice", plan, 100e-9)


def test_lost_session_fails(tmp_path):
    setup = plain_setup(tmp_path)
    steps = spice.Steps(1e-12, 100e-12)
    text = spice.deck("rc", setup, [], RC, steps, 10e-9)
    with spice.Session(tmp_path, setup, text, "rc", "test_spice", steps, 10e-9) as session:
        os.kill(session.process.pid, signal.SIGKILL)
        with pytest.raises(spice.SpiceError, match="ngspice ended"):
            session.run("1k")


def test_silent_ngspice_is_a_hung_tool(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\nexec sleep 60\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setattr(spice, "HANG_FLOOR", 1.0)
    setup = plain_setup(tmp_path / "run")
    setup.environment["PATH"] = f"{tools}{os.pathsep}{os.environ['PATH']}"
    with pytest.raises(spice.SpiceError, match="hung tool, not a result"):
        spice.Session(tmp_path / "run", setup, "title\n.end\n", "hang", "test_spice")


def test_ngspice_missing_fails(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "stdbuf").symlink_to(shutil.which("stdbuf"))
    setup = plain_setup(tmp_path / "run")
    setup.environment["PATH"] = str(tools)
    with pytest.raises(spice.SpiceError, match="ngspice ended"):
        spice.Session(tmp_path / "run", setup, "title\n.end\n", "none", "test_spice")
    setup.environment["PATH"] = str(tmp_path / "empty")
    with pytest.raises(spice.SpiceError, match="cannot start ngspice"):
        spice.Session(tmp_path / "run", setup, "title\n.end\n", "none", "test_spice")


# Continuation of latent cases

WINDOW = spice.WINDOW
BAND = spice.RAIL_BAND * VDD


@pytest.mark.parametrize("level, before, moves", [
    (0.5, 0.5 - 0.99 * spice.DRIFT, False),
    (0.5, 0.5 - 1.01 * spice.DRIFT, True),
    (0.5, 0.5 + 1.01 * spice.DRIFT, True),
    (BAND, BAND + 0.01, False),
    (BAND + 0.001, BAND + 0.011, True),
    (0.0, -0.01, True),
    (VDD - BAND, VDD - BAND - 0.01, False),
    (VDD - BAND - 0.001, VDD - BAND - 0.011, True),
])
def test_moving_node_just_past_each_limit(level, before, moves):
    ahead = spice.moving(level, before, VDD)
    print(level, before, ahead)
    assert (ahead is not None) == moves


def test_moving_node_is_carried_to_half_the_supply():
    # A node at 0.028 V that rose 28 mV in a window reaches 0.6 V 20.4 windows later
    assert spice.moving(0.028, 0.0, VDD) == pytest.approx(20.43 * WINDOW, rel=1e-3)

    # One falling away from half the supply goes on to its rail band
    assert spice.moving(0.3, 0.4, VDD) == pytest.approx(1.8 * WINDOW)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_verdict_goes_on_to_the_nearer_event(order):
    nodes = [("n1", 0.028, 0.0), ("n2", 0.3, 0.4)]
    nodes = [nodes[i] for i in order]
    levels = {name: level for name, level, _ in nodes}
    befores = {name: before for name, _, before in nodes}
    state, ahead = spice.verdict(levels, befores, {"n1": 0, "n2": 0}, VDD)
    assert state == "moving"
    assert ahead == pytest.approx(1.8 * WINDOW)


def test_verdict_recovered_and_static():
    assert spice.verdict({"n": 0.1}, {"n": 0.2}, {"n": 0}, VDD) == ("recovered", None)
    assert spice.verdict({"n": 0.1}, {"n": 0.05}, {"n": 0}, VDD)[0] == "moving"
    assert spice.verdict({"n": 0.1}, {"n": 0.2}, {"n": 1}, VDD) == ("static", None)
    assert spice.verdict({"n": 0.7}, {"n": 0.7}, {"n": 1}, VDD) == ("static", None)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_first_wrong_output_is_the_earliest(order):
    wave = {"time": [0.0, 1e-6, 2e-6, 3e-6], "a": [1.2, 1.2, 0.1, 0.1], "b": [0.0, 1.0, 1.0, 1.0]}
    outputs = [("a", True), ("b", False)]
    outputs = dict(outputs[i] for i in order)
    assert spice.first_wrong(wave, outputs, VDD, 0.0) == 1e-6
    assert spice.first_wrong(wave, {"a": True}, VDD, 0.0) == 2e-6
    assert spice.first_wrong(wave, {"a": False}, VDD, 2e-6) is None


INVERTER = "BOUT out 0 V={0.6*(1-tanh(50*(v(n)-0.6)))}"
LEAK = ["* a node that floats at 0 and gathers 56 pA of net leakage, read by an inverter",
        "ILEAK 0 n DC 56p", "CN n 0 2f", "RN n 0 1T", INVERTER, ".ic v(n)=0"]


def continued(folder, body, windows=8, stop=100e-6):
    """Run a deck of node n and its inverter to 10 ns, continue it with n watched for 0 and
    the output for high, and return the continuation and the wave of n."""
    setup = plain_setup(folder)
    steps = spice.Steps(fine=1e-9, coarse=1e-9)
    text = spice.deck("latent", setup, [], body, steps, stop)
    with spice.Session(folder, setup, text, "latent", "test_spice", steps, stop) as session:
        session.run("latent", pause=10e-9)
        found = spice.continue_latent(session, "latent", {"v(n)": 0}, {"v(out)": True}, VDD,
                                      10e-9, windows=windows)
        wave = session.wave("latent", ["v(n)"])
    print(found)
    return found, wave


def test_slow_leakage_flip_is_seen(tmp_path):
    found, wave = continued(tmp_path, LEAK)
    assert found.verdict == "upset"
    assert 15e-6 < found.flip < 25e-6
    assert found.windows <= 3

    # Under the old rule, 10 mV over 100 ns, the first window would have called it static
    times, levels = wave["time"], wave["v(n)"]
    first = 10e-9 + WINDOW
    moved = (spice.level_at(times, levels, first, "n")
             - spice.level_at(times, levels, first - 100e-9, "n"))
    print(f"{moved * 1e3:.2f} mV in the last 100 ns of the first window")
    assert 0 < moved < 10e-3


def test_node_that_settles_recovers(tmp_path):
    body = ["* a node that returns to 0 through 2 us of RC", "CN n 0 2p", "RN n 0 1meg",
            INVERTER, ".ic v(n)=0.5"]
    found, _ = continued(tmp_path, body)
    assert found.verdict == "recovered"
    assert found.levels["v(n)"] < BAND


def test_node_held_off_its_rail_is_static(tmp_path):
    body = ["* a node held at 0.5 V by a divider", "VDD vdd 0 1.2", "RU vdd n 700k",
            "RD n 0 500k", "CN n 0 2f", INVERTER]
    found, _ = continued(tmp_path, body)
    assert found.verdict == "static"
    assert found.windows == 1


def test_case_still_moving_after_its_windows_is_undecided(tmp_path):
    found, _ = continued(tmp_path, LEAK, windows=1)
    assert found.verdict == "undecided"


def test_case_still_moving_at_the_end_of_its_transient_is_undecided(tmp_path):
    found, _ = continued(tmp_path, LEAK, stop=5e-6)
    assert found.verdict == "undecided"
    assert found.end == pytest.approx(5e-6)
    assert found.windows == 2
