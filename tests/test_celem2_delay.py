"""whf_celem2_1 delay bench"""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches.celem2_delay import signoff_bench as bench
from whichfirst import hung, kitlib, spice

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "celem2_delay" / "signoff_bench.py"
GDS = ROOT / "build" / "gds" / "whf_celem2_1.gds"
CORNER = "typ_1p20V_25C"
VDD = 1.2


# Slower order

@pytest.mark.parametrize("swap", [False, True])
def test_figures_take_the_slower_order(swap):
    delays = {"y_rise_a_last": 80e-12, "y_rise_b_last": 70e-12,
              "y_fall_a_last": 60e-12, "y_fall_b_last": 90e-12,
              "nand2_rise_a_last": 20e-12, "nand2_rise_b_last": 25e-12,
              "nand2_fall_a_last": 36e-12, "nand2_fall_b_last": 30e-12}
    if swap:
        delays = {key.replace("_a_", "_x_").replace("_b_", "_a_").replace("_x_", "_b_"): value
                  for key, value in delays.items()}
    values = bench.figures(delays)
    print(values)
    assert values["y_rise_ps"] == pytest.approx(80)
    assert values["y_fall_ps"] == pytest.approx(90)
    assert values["nand2_rise_ps"] == pytest.approx(25)
    assert values["nand2_fall_ps"] == pytest.approx(36)
    assert values["y_rise_vs_nand2"] == pytest.approx(80 / 25)
    assert values["y_fall_vs_nand2"] == pytest.approx(90 / 36)


def edge_values(**changes):
    """Outputs on their rails before and after every edge, every delay 50 ps."""
    values = {}
    for edge in bench.EDGES:
        values[f"{edge.stem}_before"] = 0.0 if edge.output_rises else VDD
        values[f"{edge.stem}_after"] = VDD if edge.output_rises else 0.0
        values[edge.stem] = 50e-12
    values.update(changes)
    return values


def test_check_edges_passes_settled_outputs():
    bench.check_edges(edge_values(), VDD, "deck")


@pytest.mark.parametrize("changes, message", [
    ({"y_fall_b_last": None}, "measurement y_fall_b_last missing"),
    ({"nand2_rise_a_last": -1e-12}, "nand2_rise_a_last delay -1e-12 s is not positive"),
])
def test_check_edges_fails_without_a_delay(changes, message):
    with pytest.raises(spice.SpiceError, match=message):
        bench.check_edges(edge_values(**changes), VDD, "deck")


@pytest.mark.parametrize("key, level, message", [
    ("y_rise_a_last_before", 0.12, "y_rise_a_last output before the edge is 0.121 V"),
    ("y_fall_a_last_after", 0.12, "y_fall_a_last output after the edge is 0.121 V"),
    ("nand2_fall_b_last_before", 1.08, "nand2_fall_b_last output before the edge is 1.079 V"),
])
def test_check_edges_fails_just_past_a_rail(key, level, message):
    low = level < VDD / 2
    bench.check_edges(edge_values(**{key: level - 0.001 if low else level + 0.001}), VDD, "deck")
    with pytest.raises(spice.SpiceError, match=message):
        bench.check_edges(edge_values(**{key: level + 0.001 if low else level - 0.001}), VDD,
                          "deck")


# Liberty trip points

def test_ramp_from_the_kit_liberty():
    thresholds = kitlib.thresholds(kitlib.path(CORNER))
    print(thresholds)

    # Compare with 18.6 ps between 20 % and 80 % at derate 1, so 18.6 / 0.6 = 31 ps rail to rail
    assert thresholds.ramp(bench.TRANSITION, True) == pytest.approx(31.0e-12, rel=1e-9)
    assert thresholds.ramp(bench.TRANSITION, False) == pytest.approx(31.0e-12, rel=1e-9)
    assert thresholds.delay_points(True, False) == (50, 50)


LIBERTY_HEAD = """library (test) {
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 70;
  cell (x) {
    slew_derate_from_library : 2;
  }
"""


def test_ramp_uses_derate_and_each_direction(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY_HEAD)
    thresholds = kitlib.thresholds(path)

    # Compare with rise 18.6 * 0.5 / 0.4 = 23.25 ps and fall 18.6 * 0.5 / 0.8 = 11.625 ps
    assert thresholds.ramp(18.6e-12, True) == pytest.approx(23.25e-12, rel=1e-9)
    assert thresholds.ramp(18.6e-12, False) == pytest.approx(11.625e-12, rel=1e-9)


@pytest.mark.parametrize("change", [
    ("  slew_derate_from_library : 0.5;\n", ""),
    ("slew_upper_threshold_pct_rise : 70", "slew_upper_threshold_pct_rise : 20"),
    ("slew_upper_threshold_pct_fall : 90", "slew_upper_threshold_pct_fall : 10"),
])
def test_garbled_liberty_fails(tmp_path, change):
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY_HEAD.replace(*change))
    with pytest.raises(kitlib.KitLibError, match="test.lib"):
        kitlib.thresholds(path)
    with pytest.raises(kitlib.KitLibError, match="missing"):
        kitlib.thresholds(tmp_path / "absent.lib")


# Runs on the kit

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """whf_celem2_1 and sg13g2_nand2_1 extracted by signoff, apart and joined."""
    if not GDS.is_file():
        pytest.fail(f"{GDS} missing, run make gds")
    folder = tmp_path_factory.mktemp("extracted")
    print("extracting whf_celem2_1 and sg13g2_nand2_1", flush=True)
    completed = subprocess.run(
        ["signoff", "extract", "signoff/whichfirst.toml", "whf_celem2_1", "sg13g2_nand2_1",
         "--out", str(folder / "extract"), "--to", str(folder)],
        cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    joined = folder / "cells.spice"
    joined.write_text((folder / "whf_celem2_1.spice").read_text()
                      + (folder / "sg13g2_nand2_1.spice").read_text())
    return folder


def bench_environment(netlist, folder):
    """What signoff gives the bench at the typical corner, with the module's own header."""
    corner = spice.corner(CORNER, ROOT / spice.LIMITS)
    setup = spice.own_setup(corner, folder / "kit")
    return dict(setup.environment, SIGNOFF_CORNER=corner.name, SIGNOFF_PROCESS=corner.process,
                SIGNOFF_VDD=str(corner.vdd), SIGNOFF_TEMP=str(corner.temp),
                SIGNOFF_HEADER=str(setup.header), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))


def run_script(environment):
    completed = subprocess.run([sys.executable, str(SCRIPT)], env=environment, cwd=ROOT,
                               capture_output=True, text=True)
    print(completed.stdout, completed.stderr)
    return completed


def delays(netlist, folder, plan=None):
    run = spice.signoff_run(bench_environment(netlist, folder))
    return bench.measure(run, kitlib.thresholds(kitlib.path(CORNER)), plan)


def test_missing_netlist_fails(tmp_path):
    completed = run_script(bench_environment(tmp_path / "absent.spice", tmp_path))
    assert completed.returncode == 1
    assert "absent.spice: file missing" in completed.stderr


def test_garbled_netlist_fails_with_the_deck(extracted, tmp_path):
    netlist = tmp_path / "cells.spice"
    text = (extracted / "cells.spice").read_text()
    netlist.write_text(re.sub(r"(?m)^(X\d+ \S+ \S+ \S+ \S+ sg13_lv_nmos) .*$", r"\1 w=", text,
                              count=1))
    completed = run_script(bench_environment(netlist, tmp_path / "run"))
    assert completed.returncode == 1
    assert f"ngspice failed on {tmp_path / 'run' / 'delays.sp'}" in completed.stderr


def fake_cell(output_device):
    """A whf_celem2_1 whose Y is held by one device, beside the extracted NAND2."""
    return "\n".join([
        ".subckt whf_celem2_1 A B Y VDD VSS",
        output_device,
        "C0 cn VSS 1f",
        "R0 cn VSS 1meg",
        ".ends whf_celem2_1",
        "",
    ])


@pytest.mark.parametrize("device, message", [
    ("X0 Y VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u", "y_rise_a_last output after the edge is 0.000 V"),
    ("X0 Y VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u",
     "y_rise_a_last output before the edge is 1.200 V"),
])
def test_stuck_output_fails_with_the_deck(extracted, tmp_path, device, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(fake_cell(device) + (extracted / "sg13g2_nand2_1.spice").read_text())
    completed = run_script(bench_environment(netlist, tmp_path / "run"))
    assert completed.returncode == 1
    assert message in completed.stderr
    assert str(tmp_path / "run" / "delays") in completed.stderr


def test_wrong_start_state_fails(extracted, tmp_path, monkeypatch):
    edges = tuple(dataclasses.replace(edge, cn=0) if edge.stem == "y_rise_a_last" else edge
                  for edge in bench.EDGES)
    monkeypatch.setattr(bench, "EDGES", edges)
    with pytest.raises(spice.SpiceError, match="y_rise_a_last output before the edge is 1.2"):
        delays(extracted / "cells.spice", tmp_path)


def test_halved_step_moves_no_delay_by_one_percent(extracted, tmp_path):
    plan = bench.steps(kitlib.thresholds(kitlib.path(CORNER)))
    chosen = delays(extracted / "cells.spice", tmp_path / "chosen", plan)
    halved = delays(extracted / "cells.spice", tmp_path / "halved", plan.halved())
    for stem, delay in chosen.items():
        print(f"{stem}: {delay * 1e12:.3f} ps at {plan.fine * 1e12:g} ps, "
              f"{halved[stem] * 1e12:.3f} ps at half")
        assert abs(delay - halved[stem]) < 0.01 * halved[stem]


INDEPENDENT = """independent Y rise of whf_celem2_1, A last
.lib {models} mos_tt
.temp 25
.include {netlist}
vsupply supply 0 1.2
* both inputs start low, B rises at 200 ps and A at 600 ps, 31 ps from rail to rail
vin_b in_b 0 PULSE(0 1.2 200p 31p 31p 2n 4n)
vin_a in_a 0 PULSE(0 1.2 600p 31p 31p 2n 4n)
xdut in_a in_b out supply 0 whf_celem2_1
cout out 0 1f
.tran 0.1p 1.2n 0 0.25p
.meas tran out_held FIND v(out) AT=590p
.meas tran tpd TRIG v(in_a) VAL=0.6 RISE=1 TARG v(out) VAL=0.6 RISE=1
.end
"""


def test_bench_agrees_with_an_independent_deck(extracted, tmp_path, independent_deck):
    netlist = extracted / "whf_celem2_1.spice"
    assert re.search(r"(?m)^\.subckt whf_celem2_1 A B Y VDD VSS$", netlist.read_text())
    delay = delays(extracted / "cells.spice", tmp_path / "bench")["y_rise_a_last"]

    # Reach the held state through the inputs, with no initial condition
    figures = independent_deck(INDEPENDENT, tmp_path / "plain", CORNER, ["out_held", "tpd"], netlist=netlist)
    held, reference = figures["out_held"], figures["tpd"]
    print(f"independent deck: Y {held:.3f} V before A rises, delay {reference * 1e12:.3f} ps; "
          f"bench {delay * 1e12:.3f} ps")

    # Allow 5 %, since the two decks reach the held state differently; a swap of rise
    # and fall would move the delay by 15 % or more, and a factor of 2 by far more
    assert held < 0.1 * VDD
    assert delay == pytest.approx(reference, rel=0.05)


# Command line

def test_help_runs_nothing(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    mark = tmp_path / "ngspice_ran"
    (tools / "ngspice").write_text(f"#!/bin/sh\ntouch {mark}\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
                       SIGNOFF_DIR=str(run_folder), PYTHONPATH=str(ROOT))
    completed = subprocess.run([sys.executable, str(SCRIPT), "--help"], env=environment,
                               cwd=tmp_path, capture_output=True, text=True, timeout=hung.GUARD)
    print(completed.stdout)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.startswith("usage:")
    assert "whf_celem2_1" in completed.stdout
    assert not mark.exists()
    assert not any(run_folder.iterdir())
