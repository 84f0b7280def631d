"""Shared fixtures."""

import os
import re
import shutil
import subprocess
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


@pytest.fixture
def independent_deck():
    """Run a plain ngspice deck in batch at one corner and return its printed figures by name."""
    from whichfirst import spice

    def run(template, folder, corner, names, **fields):
        setup = spice.own_setup(spice.corner(corner, ROOT / spice.LIMITS), folder)
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
        deck = folder / "independent.sp"
        deck.write_text(template.format(models=models, **fields))
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   env=setup.environment, capture_output=True, text=True)
        log = completed.stdout + completed.stderr
        assert completed.returncode == 0, log[-2000:]
        return {name: float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", log).group(1)) for name in names}

    return run
