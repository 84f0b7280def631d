"""The kit's LVS run and its verdict."""

import pytest

from whichfirst import kitlvs

CELL = "whf_celem2_1"


@pytest.fixture(scope="module")
def matched_database(celem_build, root, tmp_path_factory):
    """The kit's LVS of the built cell against its own schematic."""
    _, gds, _ = celem_build
    return kitlvs.run(CELL, gds, root / "cells" / CELL / f"{CELL}.cdl", tmp_path_factory.mktemp("lvs_matched"))


@pytest.fixture(scope="module")
def swapped_database(celem_build, root, tmp_path_factory):
    """The kit's LVS of the built cell against a schematic with A and B swapped in the pull-up stack."""
    _, gds, _ = celem_build
    return kitlvs.run(CELL, gds, root / "tests" / "cases" / f"{CELL}_inputs_swapped.cdl",
                      tmp_path_factory.mktemp("lvs_swapped"))


def test_built_cell_matches_its_schematic(matched_database):
    assert kitlvs.verdict(matched_database, CELL) == {}
    assert kitlvs.mismatches(matched_database, CELL) == []


def test_swapped_inputs_do_not_match(swapped_database):
    assert "WHF_CELEM2_1" in {name.upper() for name in kitlvs.verdict(swapped_database, CELL)}


def test_swapped_inputs_are_named(swapped_database):
    found = kitlvs.mismatches(swapped_database, CELL)
    for item in found:
        print(item)
    assert [item.status for item in found if item.kind == "circuit"] == ["NoMatch"]
    nets = [item for item in found if item.kind == "net"]
    assert {"A", "B"} <= {item.layout for item in nets}
    assert {"A", "B"} <= {item.schematic for item in nets}
    assert all(item.status not in ("Match", "MatchWithWarning") for item in found)
    assert not {"Y", "VSS"} & {item.schematic for item in nets}
    devices = {item.schematic for item in found if item.kind == "device"}
    assert {"PA", "PB"} <= devices
    assert not {"NA", "NB", "PY", "NY"} & devices


def test_command_prints_the_mismatches(swapped_database, monkeypatch, capsys):
    monkeypatch.setattr(kitlvs, "run", lambda *args, **kwargs: swapped_database)
    assert kitlvs.main([CELL]) == 1
    out = capsys.readouterr().out
    print(out)
    assert f"{CELL}: kit LVS MISMATCH in " in out
    assert f"  {CELL} net A in the layout, A in the schematic: Mismatch" in out.splitlines()
    assert f"  {CELL} net B in the layout, B in the schematic: Mismatch" in out.splitlines()


def test_command_reports_a_match(matched_database, monkeypatch, capsys):
    monkeypatch.setattr(kitlvs, "run", lambda *args, **kwargs: matched_database)
    assert kitlvs.main([CELL]) == 0
    assert f"{CELL}: kit LVS match" in capsys.readouterr().out


def test_command_fails_without_a_layout(tmp_path, root, capsys):
    assert kitlvs.main([CELL, "--build", str(tmp_path / "build"), "--schematics", str(root / "cells")]) == 1
    assert f"{CELL}: kit LVS ERROR: {CELL}: no file" in capsys.readouterr().out


@pytest.mark.parametrize("read", [kitlvs.verdict, kitlvs.mismatches])
def test_missing_database_fails(tmp_path, read):
    with pytest.raises(kitlvs.KitLvsError, match="no LVS database"):
        read(tmp_path / "none.lvsdb", CELL)


@pytest.mark.parametrize("read", [kitlvs.verdict, kitlvs.mismatches])
def test_garbled_database_fails(tmp_path, read):
    path = tmp_path / "bad.lvsdb"
    path.write_bytes(b"#%lvsdb-klayout\nthis is not a database (\n")
    with pytest.raises(kitlvs.KitLvsError, match="unreadable LVS database"):
        read(path, CELL)


def test_empty_database_fails(tmp_path):
    path = tmp_path / "empty.lvsdb"
    path.write_bytes(b"")
    with pytest.raises(kitlvs.KitLvsError, match="holds no cross-reference"):
        kitlvs.mismatches(path, CELL)


def test_truncated_database_fails(swapped_database, tmp_path):
    text = swapped_database.read_text()
    path = tmp_path / "truncated.lvsdb"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(kitlvs.KitLvsError, match="unreadable LVS database"):
        kitlvs.mismatches(path, CELL)


def test_database_without_cross_reference_fails(swapped_database, tmp_path):
    lines = swapped_database.read_text().splitlines(keepends=True)
    start = lines.index("Z(\n")
    path = tmp_path / "no_xref.lvsdb"
    path.write_text("".join(lines[:start]))
    with pytest.raises(kitlvs.KitLvsError, match="holds no cross-reference"):
        kitlvs.mismatches(path, CELL)


def test_database_of_another_cell_fails(swapped_database):
    with pytest.raises(kitlvs.KitLvsError, match="does not compare whf_nocell"):
        kitlvs.mismatches(swapped_database, "whf_nocell")


def test_missing_layout_fails(tmp_path, root):
    with pytest.raises(kitlvs.KitLvsError, match="no file"):
        kitlvs.run(CELL, tmp_path / "none.gds", root / "cells" / CELL / f"{CELL}.cdl", tmp_path / "lvs")
