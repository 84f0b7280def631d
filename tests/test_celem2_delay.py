"""whf_celem2_1 delay bench"""

import dataclasses
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "celem2_delay" / "signoff_bench.py"
GDS = ROOT / "build" / "gds" / "whf_celem2_1.gds"
CORNER = "typ_1p20V_25C"
VDD = 1.2


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("celem2_delay_signoff_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Slower order

def test_figures_take_the_slower_order(bench):
    delays = {"y_rise_a_last": 80e-12, "y_rise_b_last": 70e-12,
              "y_fall_a_last": 60e-12, "y_fall_b_last": 90e-12,
              "nand2_rise_a_last": 20e-12, "nand2_rise_b_last": 25e-12,
              "nand2_fall_a_last": 36e-12, "nand2_fall_b_last": 30e-12}
    values = bench.figures(delays)
    print(values)
    assert values["y_rise_ps"] == pytest.approx(80)
    assert values["y_fall_ps"] == pytest.approx(90)
    assert values["nand2_rise_ps"] == pytest.approx(25)
    assert values["nand2_fall_ps"] == pytest.approx(36)
    assert values["y_rise_vs_nand2"] == pytest.approx(80 / 25)
    assert values["y_fall_vs_nand2"] == pytest.approx(90 / 36)


# Liberty trip points

def kit_root():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def test_ramp_from_the_kit_liberty(bench):
    thresholds = bench.read_thresholds(bench.liberty_path(CORNER, os.environ))
    print(thresholds)

    # Compare with 18.6 ps between 20 % and 80 % at derate 1, so 18.6 / 0.6 = 31 ps rail to rail
    assert thresholds.ramp(True) == pytest.approx(31.0e-12, rel=1e-9)
    assert thresholds.ramp(False) == pytest.approx(31.0e-12, rel=1e-9)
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


def test_ramp_uses_derate_and_each_direction(bench, tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY_HEAD)
    thresholds = bench.read_thresholds(path)

    # Compare with rise 18.6 * 0.5 / 0.4 = 23.25 ps and fall 18.6 * 0.5 / 0.8 = 11.625 ps
    assert thresholds.ramp(True) == pytest.approx(23.25e-12, rel=1e-9)
    assert thresholds.ramp(False) == pytest.approx(11.625e-12, rel=1e-9)


@pytest.mark.parametrize("change", [
    ("  slew_derate_from_library : 0.5;\n", ""),
    ("slew_upper_threshold_pct_rise : 70", "slew_upper_threshold_pct_rise : 20"),
    ("slew_upper_threshold_pct_fall : 90", "slew_upper_threshold_pct_fall : 10"),
])
def test_garbled_liberty_fails(bench, tmp_path, change):
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY_HEAD.replace(*change))
    with pytest.raises(bench.BenchError, match="test.lib"):
        bench.read_thresholds(path)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_thresholds(tmp_path / "absent.lib")


# Netlist reading

CELLS = """* two cells
.subckt whf_celem2_1 A B Y
+ VDD VSS
X3 nm B cn VSS sg13_lv_nmos w=0.5u l=0.13u
.ends whf_celem2_1
.subckt sg13g2_nand2_1 Y A B VDD VSS
X0 net1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_nand2_1
"""


def test_ports_follow_the_netlist(bench):
    assert bench.subckt_ports(CELLS, "whf_celem2_1", "cells") == ["a", "b", "y", "vdd", "vss"]
    assert bench.subckt_ports(CELLS, "sg13g2_nand2_1", "cells") == ["y", "a", "b", "vdd", "vss"]


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    (CELLS.replace(".ends whf_celem2_1\n", ""), "no .ends"),
    (CELLS.replace(".ends sg13g2_nand2_1\n", ""), "no .ends"),
    (CELLS.replace(" cn ", " cx "), "no net CN"),
    (CELLS.replace("+ VDD VSS", "+ VDD"), "ports"),
])
def test_garbled_netlist_text_fails(bench, text, message):
    with pytest.raises(bench.BenchError, match=message):
        for cell in ("whf_celem2_1", "sg13g2_nand2_1"):
            bench.subckt_ports(text, cell, "cells")


# Runs on the kit

@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """Header, start-up file and environment for ngspice at the typical corner."""
    for tool in ("ngspice", "signoff"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    ngspice = kit_root() / "libs.tech" / "ngspice"
    folder = tmp_path_factory.mktemp("kit")
    (folder / ".spiceinit").write_text((ngspice / ".spiceinit").read_text() + "set num_threads=1\n")
    header = folder / "header.spice"
    header.write_text(f".lib {ngspice / 'models' / 'cornerMOSlv.lib'} mos_tt\n"
                      f".temp 25\n.param vdd={VDD}\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
                       SPICE_USERINIT_DIR=str(folder))
    return header, environment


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
        cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    joined = folder / "cells.spice"
    joined.write_text((folder / "whf_celem2_1.spice").read_text()
                      + (folder / "sg13g2_nand2_1.spice").read_text())
    return folder


def bench_environment(kit, netlist, folder):
    header, environment = kit
    folder.mkdir(exist_ok=True)
    return dict(environment, SIGNOFF_CORNER=CORNER, SIGNOFF_VDD=str(VDD),
                SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))


def run_script(environment):
    completed = subprocess.run([sys.executable, str(BENCH)], env=environment, cwd=ROOT,
                               capture_output=True, text=True, timeout=300)
    print(completed.stdout, completed.stderr)
    return completed


def test_missing_netlist_fails(kit, tmp_path):
    completed = run_script(bench_environment(kit, tmp_path / "absent.spice", tmp_path / "run"))
    assert completed.returncode == 1
    assert "absent.spice: file missing" in completed.stderr


def test_garbled_netlist_fails_with_the_deck(kit, extracted, tmp_path):
    netlist = tmp_path / "cells.spice"
    text = (extracted / "cells.spice").read_text()
    netlist.write_text(re.sub(r"(?m)^(X\d+ \S+ \S+ \S+ \S+ sg13_lv_nmos) .*$", r"\1 w=", text, count=1))
    completed = run_script(bench_environment(kit, netlist, tmp_path / "run"))
    assert completed.returncode == 1
    assert f"ngspice failed on {tmp_path / 'run' / 'y_rise_a_last.sp'}" in completed.stderr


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
    ("X0 Y VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u", "measurement delay missing"),
    ("X0 Y VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u", "y before the edge is 1.200 V"),
])
def test_stuck_output_fails_with_the_deck(kit, extracted, tmp_path, device, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(fake_cell(device) + (extracted / "sg13g2_nand2_1.spice").read_text())
    completed = run_script(bench_environment(kit, netlist, tmp_path / "run"))
    assert completed.returncode == 1
    assert message in completed.stderr
    assert str(tmp_path / "run" / "y_rise_a_last.sp") in completed.stderr


def edge_delay(bench, kit, extracted, folder, figure, last, step=None, **changes):
    environment = bench_environment(kit, extracted / "cells.spice", folder)
    settings = bench.read_settings(environment)
    thresholds = bench.read_thresholds(bench.liberty_path(CORNER, environment))
    edge = next(edge for edge in bench.EDGES if edge.figure == figure and edge.last == last)
    edge = dataclasses.replace(edge, **changes)
    ports = bench.subckt_ports(settings.netlist.read_text(), edge.cell, settings.netlist)
    delay = bench.run_edge(settings, thresholds, edge, ports, environment,
                           step or bench.MAX_STEP)
    print(f"bench {edge.stem}, step {(step or bench.MAX_STEP) * 1e12:g} ps: "
          f"{delay * 1e12:.3f} ps", flush=True)
    return delay


def test_wrong_start_state_fails(bench, kit, extracted, tmp_path):
    with pytest.raises(bench.BenchError, match="y before the edge is 1.2") as error:
        edge_delay(bench, kit, extracted, tmp_path, "y_rise", "A", cn=0)
    print(error.value)
    assert str(tmp_path / "y_rise_a_last.sp") in str(error.value)


def test_halved_step_moves_the_delay_under_one_percent(bench, kit, extracted, tmp_path):
    coarse = edge_delay(bench, kit, extracted, tmp_path / "coarse", "y_fall", "B")
    fine = edge_delay(bench, kit, extracted, tmp_path / "fine", "y_fall", "B",
                      bench.MAX_STEP / 2)
    assert abs(coarse - fine) < 0.01 * fine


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


def test_bench_agrees_with_an_independent_deck(bench, kit, extracted, tmp_path):
    netlist = extracted / "whf_celem2_1.spice"
    assert re.search(r"(?m)^\.subckt whf_celem2_1 A B Y VDD VSS$", netlist.read_text())
    delay = edge_delay(bench, kit, extracted, tmp_path / "bench", "y_rise", "A")

    # Reach the held state through the inputs, with no initial condition
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    deck = tmp_path / "independent.sp"
    deck.write_text(INDEPENDENT.format(models=models, netlist=netlist))
    completed = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=kit[1],
                               capture_output=True, text=True, timeout=120)
    log = completed.stdout + completed.stderr
    assert completed.returncode == 0, log
    held = float(re.search(r"(?m)^out_held\s*=\s*(\S+)", log).group(1))
    reference = float(re.search(r"(?m)^tpd\s*=\s*(\S+)", log).group(1))
    print(f"independent deck: Y {held:.3f} V before A rises, delay {reference * 1e12:.3f} ps")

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
                       SIGNOFF_DIR=str(run_folder))
    completed = subprocess.run([sys.executable, str(BENCH), "--help"], env=environment,
                               cwd=tmp_path, capture_output=True, text=True, timeout=60)
    print(completed.stdout)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.startswith("usage:")
    assert "whf_celem2_1" in completed.stdout
    assert not mark.exists()
    assert not any(run_folder.iterdir())
