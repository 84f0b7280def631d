"""Jobs of the characteriser that fail, and what is left of them."""

import pytest

from whichfirst import characterise, kitlib, spice

CELL = "whf_celem2_1"
CORNER = "typ_1p20V_25C"


def finish(job):
    """A stand-in worker: every job passes but the passive ones."""
    if job.kind == "passive":
        return {"job": job.group, "error": f"ngspice ended on the deck of {job.group}"}
    return {"job": job.group, "figures": {}, "runs": 1, "seconds": 0.0}


def test_one_failed_job_fails_them_all(root):
    found = characterise.jobs([CELL], [CORNER], "unused", root / spice.LIMITS,
                              root / "cells", root / spice.CONFIG)
    print(f"{len(found)} jobs, {sum(job.kind == 'passive' for job in found)} of them failing")
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.run_jobs(found, 2, runner=finish)
    print(error.value)
    assert "no table written" in str(error.value)
    assert str(error.value).count("ngspice ended") == 4


def test_a_lost_session_names_its_deck_and_log(root, tmp_path, monkeypatch):
    monkeypatch.setenv("WHICHFIRST_LEDGER", str(tmp_path / "ledger"))
    netlist = root / "build" / "extracted" / f"{CELL}.spice"
    assert netlist.is_file(), f"{netlist}: run make extracted first"
    job = next(job for job in characterise.jobs([CELL], [CORNER], tmp_path, root / spice.LIMITS,
                                                root / "cells", root / spice.CONFIG,
                                                str(netlist))
               if job.kind == "leakage")
    model = characterise.model(CELL, root / "cells", root / spice.CONFIG)
    corner = spice.corner(CORNER, root / spice.LIMITS)
    kit = kitlib.path(CORNER)
    ses = characterise.session(job, model, corner)
    try:
        # Kill ngspice as a crash would, between two runs of the job
        ses.process.kill()
        ses.process.wait()
        with pytest.raises(spice.SpiceError) as error:
            characterise.leakage_job(ses, model, corner, kitlib.thresholds(kit),
                                     characterise.grid(kit), None)
    finally:
        for key in list(characterise._SESSIONS):
            characterise._SESSIONS.pop(key).close()
    print(error.value)
    assert str(ses.deck) in str(error.value) and str(ses.log_path) in str(error.value)


def test_no_figures_are_written_from_a_failed_run(root, tmp_path, monkeypatch):
    monkeypatch.setenv("WHICHFIRST_LEDGER", str(tmp_path / "ledger"))
    monkeypatch.chdir(root)
    out = tmp_path / "out"
    status = characterise.main([CELL, "--corners", CORNER, "--workers", "2", "--out", str(out),
                                "--netlist", str(tmp_path / "{cell}.spice")])
    print(sorted(path.name for path in out.glob("*")) if out.exists() else "no folder")
    assert status == 1
    assert not list(out.glob("*.json"))
