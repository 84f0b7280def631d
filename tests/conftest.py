"""Shared fixtures."""

import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def celem_build(tmp_path_factory):
    """whf_celem2_1 drawn into a temporary build folder."""
    from whichfirst import layout
    folder = tmp_path_factory.mktemp("celem")
    old = os.getcwd()
    os.chdir(ROOT)
    try:
        out, assembly = layout.build("whf_celem2_1", out=folder / "gds" / "whf_celem2_1.gds",
                                     build_dir=folder, reports_dir=folder / "reports")
    finally:
        os.chdir(old)
    return folder, out, assembly


@pytest.fixture
def cell_copy(tmp_path):
    """A copy of the cells folder that a test may change."""
    target = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", target)
    return target
