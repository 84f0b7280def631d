"""The kit's LVS run and its verdict."""

import pytest

from whichfirst import kitlvs


def test_built_cell_matches_its_schematic(celem_build, root, tmp_path):
    _, gds, _ = celem_build
    database = kitlvs.run("whf_celem2_1", gds, root / "cells" / "whf_celem2_1" / "whf_celem2_1.cdl", tmp_path / "lvs")
    assert kitlvs.verdict(database, "whf_celem2_1") == {}


def test_swapped_inputs_do_not_match(celem_build, root, tmp_path):
    _, gds, _ = celem_build
    database = kitlvs.run("whf_celem2_1", gds, root / "tests" / "cases" / "whf_celem2_1_inputs_swapped.cdl",
                          tmp_path / "lvs")
    assert "WHF_CELEM2_1" in {name.upper() for name in kitlvs.verdict(database, "whf_celem2_1")}


def test_missing_database_fails(tmp_path):
    with pytest.raises(kitlvs.KitLvsError, match="no LVS database"):
        kitlvs.verdict(tmp_path / "none.lvsdb", "whf_celem2_1")


def test_garbled_database_fails(tmp_path):
    path = tmp_path / "bad.lvsdb"
    path.write_bytes(b"#%lvsdb-klayout\nthis is not a database (\n")
    with pytest.raises(kitlvs.KitLvsError):
        kitlvs.verdict(path, "whf_celem2_1")


def test_missing_layout_fails(tmp_path, root):
    with pytest.raises(kitlvs.KitLvsError, match="no file"):
        kitlvs.run("whf_celem2_1", tmp_path / "none.gds", root / "cells" / "whf_celem2_1" / "whf_celem2_1.cdl",
                   tmp_path / "lvs")
