"""CDL reader."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from whichfirst import cdl

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"
CASES = ROOT / "tests" / "cases" / "cdl"

GOOD = """* test cell
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos m=1 w=740.00n
+ l=130.00n ng=1
MP Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
"""

REFUSED = [
    ("inv_nokit_model", "MN", r"model nokit_nmos is not one of the kit's MOS models \(sg13_hv_nmos, sg13_hv_pmos, "
                              r"sg13_lv_nmos, sg13_lv_pmos\)"),
    ("inv_missing_node", "MN", r"has 3 nodes before the model sg13_lv_nmos, not 4"),
    ("inv_extra_node", "MN", r"has 5 nodes before the model sg13_lv_nmos, not 4"),
    ("inv_parameter_as_node", "MN", r"has the parameter w=740.00n where a node or the model belongs"),
    ("inv_word_after_model", "MN", r"has VSS after the model, where only key=value parameters belong"),
    ("inv_negative_width", "MN", r"w=-0.5u is not a positive length"),
    ("inv_zero_length", "MN", r"l=0.00n is not a positive length"),
    ("inv_negative_multiplier", "MN", r"m=-1 is not a positive whole number"),
    ("inv_zero_fingers", "MN", r"ng=0 is not a positive whole number"),
    ("inv_fractional_fingers", "MN", r"nf=1.5 is not a positive whole number"),
    ("inv_width_twice", "MN", r"gives w twice"),
    ("inv_ng_and_nf", "MN", r"gives both ng and nf"),
    ("inv_device_twice", "MN", r"the name is used twice"),
    ("inv_narrow_width", "MN", r"w=0.1u in 1 finger is 0.1 um a finger; the kit takes 0.15 to 10.0 um"),
    ("inv_width_past_minimum", "MN", r"w=0.145u in 1 finger is 0.145 um a finger"),
    ("inv_narrow_fingers", "MN", r"w=0.29u in 2 fingers is 0.145 um a finger"),
    ("inv_short_length", "MN", r"l=0.1u is outside the kit's 0.13 to 10.0 um"),
    ("inv_length_past_minimum", "MN", r"l=0.125u is outside the kit's 0.13 to 10.0 um"),
    ("inv_too_many_fingers", "MN", r"has 101 fingers; the kit takes at most 100"),
]

# the same lines on the kit's limits, which the reader takes
ON_LIMIT = [("w=0.1u l=130.00n ng=1", "w=0.15u l=130.00n ng=1"), ("w=0.29u l=130.00n ng=2", "w=0.3u l=130.00n ng=2"),
            ("w=740.00n l=0.125u ng=1", "w=740.00n l=0.13u ng=1"),
            ("w=20.2u l=130.00n ng=101", "w=20.2u l=130.00n ng=100")]


def write(tmp_path, text):
    path = tmp_path / "inv.cdl"
    path.write_text(text)
    return path


def cell_folder(tmp_path, case):
    """A cells folder holding one test case as the cell inv."""
    folder = tmp_path / "cells" / "inv"
    folder.mkdir(parents=True)
    shutil.copy(CASES / f"{case}.cdl", folder / "inv.cdl")
    return tmp_path / "cells"


def test_reads_ports_directions_and_devices(tmp_path):
    schematic = cdl.read(write(tmp_path, GOOD), "inv", TEMPLATE)
    assert schematic["ports"] == ["A", "Y", "VDD", "VSS"]
    assert schematic["directions"]["Y"] == "O"
    assert schematic["devices"]["MN"]["w"] == pytest.approx(0.74)
    assert schematic["devices"]["MN"]["l"] == pytest.approx(0.13)
    assert schematic["devices"]["MP"]["w"] == pytest.approx(1.12)
    assert schematic["devices"]["MP"]["g"] == "A"
    assert schematic["devices"]["MN"]["type"] == "sg13_lv_nmos"


def test_reads_the_library_cell(root):
    schematic = cdl.read(root / "cells" / "whf_celem2_1" / "whf_celem2_1.cdl", "whf_celem2_1", TEMPLATE)
    assert len(schematic["devices"]) == 20
    assert {device["type"] for device in schematic["devices"].values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_missing_file_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="no schematic"):
        cdl.read(tmp_path / "none.cdl", "inv", TEMPLATE)


def test_missing_subckt_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="no .SUBCKT"):
        cdl.read(write(tmp_path, GOOD), "nand2", TEMPLATE)


def test_garbled_line_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="does not take"):
        cdl.read(write(tmp_path, GOOD.replace("MP Y", "XP Y")), "inv", TEMPLATE)


def test_garbled_length_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="unreadable length"):
        cdl.read(write(tmp_path, GOOD.replace("w=1.12u", "w=1.12x")), "inv", TEMPLATE)


def test_device_without_width_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="has no w"):
        cdl.read(write(tmp_path, GOOD.replace("w=1.12u ", "")), "inv", TEMPLATE)


@pytest.mark.parametrize("case, name, problem", REFUSED, ids=[case for case, _, _ in REFUSED])
def test_bad_device_line_fails(case, name, problem):
    path = CASES / f"{case}.cdl"
    with pytest.raises(cdl.CdlError) as refused:
        cdl.read(path, "inv", TEMPLATE)
    message = str(refused.value)
    assert str(path) in message
    assert f"device {name} " in message
    assert re.search(problem, message), message


@pytest.mark.parametrize("case", [case for case, _, _ in REFUSED])
def test_bad_device_line_is_not_written(case, tmp_path):
    out = tmp_path / "out.cdl"
    with pytest.raises(cdl.CdlError):
        cdl.normalise(CASES / f"{case}.cdl", "inv", out, TEMPLATE)
    assert not out.exists()


def test_missing_template_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="cannot check device models: template not found"):
        cdl.read(write(tmp_path, GOOD), "inv", tmp_path / "none.toml")


def test_template_without_models_fails(tmp_path):
    text = TEMPLATE.read_text()
    assert re.search(r"^mos = \[.*\]\n", text, re.MULTILINE)
    template_path = tmp_path / "template.toml"
    template_path.write_text(re.sub(r"^mos = \[.*\]\n", "", text, flags=re.MULTILINE))
    with pytest.raises(cdl.CdlError, match=r"lists no MOS models under \[models\] mos"):
        cdl.read(write(tmp_path, GOOD), "inv", template_path)


def test_normalised_copy_keeps_the_circuit(tmp_path):
    out = tmp_path / "out.cdl"
    cdl.normalise(write(tmp_path, GOOD), "inv", out, TEMPLATE)
    text = out.read_text()
    assert text.splitlines()[0].startswith("* Generated by whichfirst.cdl")
    again = cdl.read(out, "inv", TEMPLATE)
    assert again["devices"] == cdl.read(write(tmp_path, GOOD), "inv", TEMPLATE)["devices"]


def test_main_writes_the_view(tmp_path, root, capsys):
    out = tmp_path / "whf_celem2_1.cdl"
    assert cdl.main(["whf_celem2_1", "--cells", str(root / "cells"), "--out", str(out),
                     "--template", str(TEMPLATE)]) == 0
    assert f"wrote {out}" in capsys.readouterr().out
    assert len(cdl.read(out, "whf_celem2_1", TEMPLATE)["devices"]) == 20


@pytest.mark.parametrize("case, name, problem", REFUSED[:3], ids=[case for case, _, _ in REFUSED[:3]])
def test_main_refuses_a_bad_line(case, name, problem, tmp_path, capsys):
    cells = cell_folder(tmp_path, case)
    out = tmp_path / "out.cdl"
    assert cdl.main(["inv", "--cells", str(cells), "--out", str(out), "--template", str(TEMPLATE)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("error: inv: device MN in ")
    assert str(cells / "inv" / "inv.cdl") in lines[0]
    assert re.search(problem, lines[0])
    assert not out.exists()


def test_command_exits_with_an_error(tmp_path, root):
    cells = cell_folder(tmp_path, "inv_missing_node")
    out = tmp_path / "out.cdl"
    result = subprocess.run([sys.executable, "-m", "whichfirst.cdl", "inv", "--cells", str(cells), "--out", str(out),
                             "--template", str(TEMPLATE)],
                            capture_output=True, text=True, cwd=tmp_path, env=os.environ | {"PYTHONPATH": str(root)},
                            timeout=120)
    assert result.returncode == 1
    assert result.stderr.startswith("error: inv: device MN in ")
    assert "has 3 nodes before the model sg13_lv_nmos, not 4" in result.stderr
    assert not out.exists()


def test_help_answers_without_running(tmp_path, root):
    result = subprocess.run([sys.executable, "-m", "whichfirst.cdl", "--help"], capture_output=True, text=True,
                            cwd=tmp_path, env=os.environ | {"PYTHONPATH": str(root)}, timeout=120)
    assert result.returncode == 0
    assert result.stdout.startswith("usage: python -m whichfirst.cdl")
    assert "--template" in result.stdout
    assert result.stderr == ""
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("past, on", ON_LIMIT)
def test_size_on_the_kit_limit_is_taken(past, on, tmp_path):
    text = GOOD.replace("w=740.00n\n+ l=130.00n ng=1", on)
    assert on in text
    schematic = cdl.read(write(tmp_path, text), "inv", TEMPLATE)
    assert schematic["devices"]["MN"]["w"] > 0
    with pytest.raises(cdl.CdlError):
        cdl.read(write(tmp_path, text.replace(on, past)), "inv", TEMPLATE)
