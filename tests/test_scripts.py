"""Every command answers --help without running."""

import os
import subprocess
import sys

import pytest

from whichfirst import hung

MODULES = ["template", "devices", "layout", "lef", "cdl", "kitlvs", "recipe", "budget", "block"]


@pytest.mark.parametrize("module", MODULES)
def test_module_answers_help(module, root, tmp_path):
    env = dict(os.environ, PYTHONPATH=str(root))
    result = subprocess.run([sys.executable, "-m", f"whichfirst.{module}", "--help"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=hung.GUARD)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.startswith("usage:")
    assert list(tmp_path.iterdir()) == []
