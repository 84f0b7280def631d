"""Guard against a hung tool."""

import os
import sys

import pytest

from whichfirst import devices, hung, kitlvs

CELL = "whf_celem2_1"


def sleeper(folder, name):
    """A stand-in tool that never finishes on its own."""
    path = folder / name
    path.write_text("#!/bin/sh\nexec sleep 60\n")
    path.chmod(0o755)
    return path


def test_guard_sits_far_above_healthy_runs():
    # a healthy Magic device run or kit LVS of one cell takes under 20 s here
    print(f"guard {hung.GUARD} s")
    assert hung.GUARD >= 3600


def test_guard_trip_names_the_tool_and_its_log(tmp_path, monkeypatch):
    monkeypatch.setattr(hung, "GUARD", 1)
    tool = sleeper(tmp_path, "slowtool")
    with pytest.raises(hung.HungTool) as caught:
        hung.run([str(tool)], "slowtool", tmp_path / "slowtool.log")
    message = str(caught.value)
    print(message)
    assert message.startswith("slowtool hung: killed after 1 s")
    assert "not a result" in message
    assert str(tmp_path / "slowtool.log") in message


def test_finished_run_passes_its_exit_code(tmp_path):
    completed = hung.run([sys.executable, "-c", "raise SystemExit(3)"], "python", tmp_path / "log")
    assert completed.returncode == 3


def test_hung_magic_is_a_device_error(tmp_path, root, monkeypatch):
    os.chdir(root)
    monkeypatch.setattr(hung, "GUARD", 1)
    monkeypatch.setattr(devices, "MAGIC", str(sleeper(tmp_path, "magic")))
    with pytest.raises(devices.DeviceError) as caught:
        devices.generate(CELL, tmp_path / "devices")
    print(caught.value)
    assert str(caught.value).startswith("Magic hung: killed after 1 s")
    assert not list((tmp_path / "devices").glob("*.gds"))


def test_hung_kit_lvs_is_an_error_and_not_a_mismatch(tmp_path, root, monkeypatch, capsys):
    monkeypatch.setattr(hung, "GUARD", 1)
    deck = tmp_path / "run_lvs.py"
    deck.write_text("import time\ntime.sleep(60)\n")
    monkeypatch.setattr(kitlvs, "deck", lambda: deck)
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    (build / "gds" / f"{CELL}.gds").write_bytes(b"")
    assert kitlvs.main([CELL, "--build", str(build), "--schematics", str(root / "cells")]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert f"{CELL}: kit LVS ERROR: {CELL}: the kit's LVS hung: killed after 1 s" in printed
    assert "MISMATCH" not in printed and "match;" not in printed
