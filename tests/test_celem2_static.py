# C-element static current study

import hashlib
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from whichfirst import cdl, hung, spice

REPO = Path(__file__).resolve().parents[1]
RUNNER = REPO / "benches" / "celem2_static" / "run.py"
CDL_PATH = Path("cells") / "whf_celem2_1" / "whf_celem2_1.cdl"
FAULT = REPO / "tests" / "faults" / "celem_feedback_uncut.patch"
NANO = 2.0 ** -30


@pytest.fixture(scope="module")
def runner():
    spec = importlib.util.spec_from_file_location("celem2_static_run", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def typical(runner):
    return spice.corner("tt", REPO / spice.LIMITS)


def state(runner, key):
    return next(state for state in runner.cell_states() if state.key == key)


def currents_with(runner, worst, others=NANO, held_state=None):
    """Six state currents, all at others except one held state at worst."""
    held_state = held_state or state(runner, "a1b0cn1")
    return {each: worst if each == held_state else others for each in runner.cell_states()}


def write(path, text):
    path.write_text(text)
    return path


# Limit

def test_exactly_ten_times_the_median_fails(runner):
    verdict = runner.judge(currents_with(runner, runner.RATIO_LIMIT * NANO))
    assert verdict.median == NANO
    assert not verdict.passed


def test_just_under_ten_times_the_median_passes(runner):
    verdict = runner.judge(currents_with(runner, runner.RATIO_LIMIT * NANO * 0.999))
    assert verdict.passed


def test_absolute_limit_at_and_under(runner):
    at_limit = currents_with(runner, runner.ABSOLUTE_LIMIT, others=0.5e-6)
    under = currents_with(runner, runner.ABSOLUTE_LIMIT * 0.999, others=0.5e-6)
    assert not runner.judge(at_limit).passed
    assert runner.judge(under).passed


@pytest.mark.parametrize("order", [(3 * NANO, 5 * NANO), (5 * NANO, 3 * NANO)])
def test_worst_held_state_in_both_orders(runner, order):
    first, second = state(runner, "a1b0cn0"), state(runner, "a0b1cn1")
    currents = {each: NANO for each in runner.cell_states()}
    currents[first], currents[second] = order
    verdict = runner.judge(currents)
    assert verdict.worst == 5 * NANO
    assert verdict.worst_state == (first if order[0] > order[1] else second)


def test_agreeing_state_is_never_the_worst_held(runner):
    currents = {each: NANO for each in runner.cell_states()}
    currents[state(runner, "a0b0cn1")] = 50 * NANO
    verdict = runner.judge(currents)
    assert runner.held(verdict.worst_state)
    assert verdict.worst == NANO


@pytest.mark.parametrize("bad", [0.0, -NANO, float("nan")])
def test_non_positive_current_raises(runner, bad):
    with pytest.raises(ValueError, match="not positive"):
        runner.judge(currents_with(runner, bad))


def test_no_currents_raises(runner):
    with pytest.raises(ValueError):
        runner.judge({})


# Stored state

def test_state_that_did_not_hold_raises(runner):
    held = state(runner, "a0b1cn0")
    runner.check_stored(held, 0.01, 1.2, "test")
    with pytest.raises(RuntimeError, match="did not hold"):
        runner.check_stored(held, 0.61, 1.2, "test")
    with pytest.raises(RuntimeError, match="did not hold"):
        runner.check_stored(state(runner, "a1b1cn0"), 1.19, 1.2, "test")


# Netlists

def test_schematic_devices_become_calls(runner, tmp_path):
    path, _ = runner.prepare_netlist(REPO / CDL_PATH, tmp_path)
    text = path.read_text()
    assert "XMPFS PF B VSS VDD sg13_lv_pmos" in text
    assert "\nM" not in text


@pytest.mark.parametrize("name", ["swapped.cdl", "swapped.spice"])
def test_wrong_port_order_raises(runner, tmp_path, name):
    text = (REPO / CDL_PATH).read_text().replace(".SUBCKT whf_celem2_1 A B Y VDD VSS",
                                                 ".SUBCKT whf_celem2_1 B A Y VDD VSS")
    with pytest.raises(spice.SpiceError, match="ports B A Y VDD VSS"):
        runner.prepare_netlist(write(tmp_path / name, text), tmp_path / "run")


def test_hand_levels_name_every_schematic_net(runner):
    devices = cdl.read(REPO / CDL_PATH, "whf_celem2_1", REPO / cdl.TEMPLATE)["devices"]
    nets = {device[terminal] for device in devices.values() for terminal in "dgsb"}
    print(f"{len(nets)} nets: {' '.join(sorted(nets))}")
    assert set(runner.HAND_LEVELS) == nets
    assert {"KPA", "KPB", "KNA", "KNB"} <= nets


def test_missing_netlist_raises(runner, tmp_path):
    with pytest.raises(FileNotFoundError, match="netlist missing"):
        runner.prepare_netlist(tmp_path / "absent.spice", tmp_path)


# Command line

def test_help_runs_nothing(tmp_path):
    # Copy the runner under an empty root, with an ngspice that only leaves a mark
    root = tmp_path / "root"
    script = root / "benches" / "celem2_static" / "run.py"
    script.parent.mkdir(parents=True)
    shutil.copy(RUNNER, script)
    tools = tmp_path / "tools"
    tools.mkdir()
    mark = tmp_path / "ngspice_ran"
    (tools / "ngspice").write_text(f"#!/bin/sh\ntouch {mark}\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    environ = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", PYTHONPATH=str(REPO))

    # Ask for help with and without the fault entry's options, and on the schematic
    for options in ([], ["--schematic"], ["--netlist", str(REPO / CDL_PATH), "--corner", "tt",
                                          "--out", str(tmp_path / "fault_run")]):
        completed = subprocess.run([sys.executable, str(script), *options, "--help"],
                                   env=environ, capture_output=True, text=True, timeout=hung.GUARD)
        print(completed.stdout)
        assert completed.returncode == 0, completed.stderr
        assert completed.stdout.startswith("usage:")
        assert "whf_celem2_1" in completed.stdout
    assert not mark.exists()
    assert not (root / "build").exists()
    assert not (tmp_path / "fault_run").exists()


# Simulations

def test_uncut_feedback_fails_and_clean_schematic_passes(runner, typical, tmp_path):
    tree_hash = hashlib.sha256((REPO / CDL_PATH).read_bytes()).hexdigest()

    # Patch a copy of the schematic
    copy = tmp_path / "faulty" / CDL_PATH
    copy.parent.mkdir(parents=True)
    shutil.copy(REPO / CDL_PATH, copy)
    with FAULT.open() as patch_file:
        subprocess.run(["patch", "-p1", "-d", str(tmp_path / "faulty")], stdin=patch_file,
                       check=True, capture_output=True)
    assert "MPFS PF VSS VSS VDD" in copy.read_text()
    assert hashlib.sha256((REPO / CDL_PATH).read_bytes()).hexdigest() == tree_hash

    # Run the same study on both schematics
    (faulty,), _ = runner.study(copy, [typical], tmp_path / "run_faulty")
    (clean,), _ = runner.study(REPO / CDL_PATH, [typical], tmp_path / "run_clean")

    assert not faulty.verdict.passed
    assert faulty.verdict.worst > 10e-6
    assert faulty.verdict.worst_state.key in ("a1b0cn1", "a0b1cn0")
    assert clean.verdict.passed
    assert clean.verdict.worst < runner.RATIO_LIMIT * clean.verdict.median


def test_hand_sum_matches_schematic_run(runner, typical, tmp_path):
    (clean,), _ = runner.study(REPO / CDL_PATH, [typical], tmp_path)
    simulated = clean.currents[runner.hand_state()]
    hand, parts = runner.hand_current(REPO / CDL_PATH, typical, tmp_path)
    assert "MPB" in parts and "MPFS" in parts
    assert hand == pytest.approx(sum(parts.values()))
    ratio = runner.hand_ratio(hand, simulated)
    print(f"hand {hand * 1e12:.2f} pA, simulated {simulated * 1e12:.2f} pA, ratio {ratio:.3f}")

    # Catch a factor of 2 either way
    with pytest.raises(RuntimeError, match="outside"):
        runner.hand_ratio(2 * hand, simulated)
    with pytest.raises(RuntimeError, match="outside"):
        runner.hand_ratio(hand, 2 * simulated)
