"""CDL reader."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from whichfirst import cdl, hung, template

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"
CASES = ROOT / "tests" / "cases" / "cdl"
CONFIG = CASES / "inv.toml"
SIGNOFF = ROOT / "signoff" / "whichfirst.toml"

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
    ("inv_hv_model", "MN", r"tech/template.toml has no \[models.sg13_hv_nmos\] size table, so the model cannot be "
                           r"checked or drawn"),
]

# each case: a schematic whose ports, pins, nets or end are wrong, and the problem it must give
DAMAGED = [
    ("inv_ports_swapped", r"line 2: .SUBCKT inv has the ports Y A VDD VSS, but \S*inv.toml gives A Y VDD VSS"),
    ("inv_port_case", r"line 2: .SUBCKT inv has the ports a Y VDD VSS, but \S*inv.toml gives A Y VDD VSS"),
    ("inv_port_twice", r"line 2: .SUBCKT inv names the port VSS twice"),
    ("inv_pininfo_missing_port", r"line 3: \*.PININFO gives no direction for the port Y"),
    ("inv_pininfo_not_port", r"line 3: \*.PININFO names Z, which is not a port of .SUBCKT inv"),
    ("inv_pininfo_twice", r"line 3: \*.PININFO gives the pin A twice"),
    ("inv_pininfo_bad_letter", r"line 3: \*.PININFO gives the pin Y the direction 'X'; a pin is I, O or B"),
    ("inv_pininfo_two_letters", r"line 3: \*.PININFO gives the pin Y the direction 'OB'; a pin is I, O or B"),
    ("inv_pininfo_no_letter", r"line 3: \*.PININFO gives the pin Y the direction ''; a pin is I, O or B"),
    ("inv_no_pininfo", r"has no \*.PININFO line in .SUBCKT inv"),
    ("inv_no_ends", r".SUBCKT inv in \S+ has no .ENDS before the next .SUBCKT on line 6"),
    ("inv_port_net_case", r"nets Y \(.SUBCKT line 2\) and y \(device MP on line 5\) differ only in case; "
                          r"SPICE and LVS take them as one net"),
    ("inv_net_case", r"nets NX \(device MN on line 4\) and nx \(device MN2 on line 5\) differ only in case"),
]

# the same lines on the kit's limits, which the reader takes
ON_LIMIT = [("w=0.1u l=130.00n ng=1", "w=0.15u l=130.00n ng=1"), ("w=0.29u l=130.00n ng=2", "w=0.3u l=130.00n ng=2"),
            ("w=740.00n l=0.125u ng=1", "w=740.00n l=0.13u ng=1"),
            ("w=20.2u l=130.00n ng=101", "w=20.2u l=130.00n ng=100")]


def write(tmp_path, text):
    path = tmp_path / "inv.cdl"
    path.write_text(text)
    return path


def upper_limits():
    """NMOS parameters just inside and just past each upper limit of the template, with the problem past it."""
    limits = template.load(TEMPLATE)["models"]["sg13_lv_nmos"]
    width, length, count = limits["finger_w_max"], limits["l_max"], limits["nf_max"]
    return [
        ("finger width", f"w={width:g}u l=130.00n ng=1", f"w={width + 0.005:g}u l=130.00n ng=1",
         rf"is {width + 0.005:g} um a finger; the kit takes {limits['finger_w_min']} to {width} um"),
        ("finger width of two", f"w={2 * width:g}u l=130.00n ng=2", f"w={2 * width + 0.01:g}u l=130.00n ng=2",
         rf"in 2 fingers is {width + 0.005:g} um a finger"),
        ("length", f"w=740.00n l={length:g}u ng=1", f"w=740.00n l={length + 0.005:g}u ng=1",
         rf"l={length + 0.005:g}u is outside the kit's {limits['l_min']} to {length} um"),
        ("fingers", f"w={0.5 * count:g}u l=130.00n ng={count}", f"w={0.5 * (count + 1):g}u l=130.00n ng={count + 1}",
         rf"has {count + 1} fingers; the kit takes at most {count}"),
    ]


UPPER_LIMITS = upper_limits()


def edited_template(tmp_path, pattern):
    """A copy of the template without the first match of pattern."""
    text = TEMPLATE.read_text()
    assert re.search(pattern, text, re.MULTILINE), pattern
    path = tmp_path / "template.toml"
    path.write_text(re.sub(pattern, "", text, count=1, flags=re.MULTILINE))
    return path


def cell_folder(tmp_path, case):
    """A cells folder holding one test case as the cell inv."""
    folder = tmp_path / "cells" / "inv"
    folder.mkdir(parents=True)
    shutil.copy(CASES / f"{case}.cdl", folder / "inv.cdl")
    return tmp_path / "cells"


def test_reads_ports_directions_and_devices(tmp_path):
    schematic = cdl.read(write(tmp_path, GOOD), "inv", TEMPLATE, CONFIG)
    assert schematic["ports"] == ["A", "Y", "VDD", "VSS"]
    assert schematic["directions"]["Y"] == "O"
    assert schematic["devices"]["MN"]["w"] == pytest.approx(0.74)
    assert schematic["devices"]["MN"]["l"] == pytest.approx(0.13)
    assert schematic["devices"]["MP"]["w"] == pytest.approx(1.12)
    assert schematic["devices"]["MP"]["g"] == "A"
    assert schematic["devices"]["MN"]["type"] == "sg13_lv_nmos"


def test_reads_the_library_cell(root):
    schematic = cdl.read(root / "cells" / "whf_celem2_1" / "whf_celem2_1.cdl", "whf_celem2_1", TEMPLATE, SIGNOFF)
    assert len(schematic["devices"]) == 20
    assert {device["type"] for device in schematic["devices"].values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_missing_file_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="no schematic"):
        cdl.read(tmp_path / "none.cdl", "inv", TEMPLATE, CONFIG)


def test_missing_subckt_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="no .SUBCKT"):
        cdl.read(write(tmp_path, GOOD), "nand2", TEMPLATE)


def test_garbled_line_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="line 6 is a line this reader does not take: XP Y"):
        cdl.read(write(tmp_path, GOOD.replace("MP Y", "XP Y")), "inv", TEMPLATE, CONFIG)


def test_garbled_length_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="unreadable length"):
        cdl.read(write(tmp_path, GOOD.replace("w=1.12u", "w=1.12x")), "inv", TEMPLATE, CONFIG)


def test_device_without_width_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="has no w"):
        cdl.read(write(tmp_path, GOOD.replace("w=1.12u ", "")), "inv", TEMPLATE, CONFIG)


@pytest.mark.parametrize("case, name, problem", REFUSED, ids=[case for case, _, _ in REFUSED])
def test_bad_device_line_fails(case, name, problem):
    path = CASES / f"{case}.cdl"
    with pytest.raises(cdl.CdlError) as refused:
        cdl.read(path, "inv", TEMPLATE, CONFIG)
    message = str(refused.value)
    assert str(path) in message
    assert f"device {name} " in message
    assert re.search(problem, message), message


@pytest.mark.parametrize("case", [case for case, _, _ in REFUSED])
def test_bad_device_line_is_not_written(case, tmp_path):
    out = tmp_path / "out.cdl"
    with pytest.raises(cdl.CdlError):
        cdl.normalise(CASES / f"{case}.cdl", "inv", out, TEMPLATE, CONFIG)
    assert not out.exists()


def test_missing_template_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="cannot check device models: template not found"):
        cdl.read(write(tmp_path, GOOD), "inv", tmp_path / "none.toml", CONFIG)


def test_template_without_models_fails(tmp_path):
    text = TEMPLATE.read_text()
    assert re.search(r"^mos = \[.*\]\n", text, re.MULTILINE)
    template_path = tmp_path / "template.toml"
    template_path.write_text(re.sub(r"^mos = \[.*\]\n", "", text, flags=re.MULTILINE))
    with pytest.raises(cdl.CdlError, match=r"lists no MOS models under \[models\] mos|\[models\] has no key mos"):
        cdl.read(write(tmp_path, GOOD), "inv", template_path, CONFIG)


def test_normalised_copy_keeps_the_circuit(tmp_path):
    out = tmp_path / "out.cdl"
    cdl.normalise(write(tmp_path, GOOD), "inv", out, TEMPLATE, CONFIG)
    text = out.read_text()
    assert text.splitlines()[0].startswith("* Generated by whichfirst.cdl")
    again = cdl.read(out, "inv", TEMPLATE, CONFIG)
    assert again["devices"] == cdl.read(write(tmp_path, GOOD), "inv", TEMPLATE, CONFIG)["devices"]


def test_main_writes_the_view(tmp_path, root, capsys):
    out = tmp_path / "whf_celem2_1.cdl"
    assert cdl.main(["whf_celem2_1", "--cells", str(root / "cells"), "--out", str(out),
                     "--template", str(TEMPLATE), "--config", str(SIGNOFF)]) == 0
    assert f"wrote {out}" in capsys.readouterr().out
    assert len(cdl.read(out, "whf_celem2_1", TEMPLATE, SIGNOFF)["devices"]) == 20


@pytest.mark.parametrize("case, name, problem", REFUSED[:3] + REFUSED[-1:],
                         ids=[case for case, _, _ in REFUSED[:3] + REFUSED[-1:]])
def test_main_refuses_a_bad_line(case, name, problem, tmp_path, capsys):
    cells = cell_folder(tmp_path, case)
    out = tmp_path / "out.cdl"
    assert cdl.main(["inv", "--cells", str(cells), "--out", str(out), "--template", str(TEMPLATE),
                     "--config", str(CONFIG)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("error: inv: device MN in ")
    assert str(cells / "inv" / "inv.cdl") in lines[0]
    assert re.search(problem, lines[0])
    assert not out.exists()


def run_command(root, cwd, *arguments):
    """python -m whichfirst.cdl with the tree's package, as a user runs it."""
    return subprocess.run([sys.executable, "-m", "whichfirst.cdl", *arguments], capture_output=True, text=True,
                          cwd=cwd, env=os.environ | {"PYTHONPATH": str(root)}, timeout=hung.GUARD)


def test_command_exits_with_an_error(tmp_path, root):
    cells = cell_folder(tmp_path, "inv_missing_node")
    out = tmp_path / "out.cdl"
    result = run_command(root, tmp_path, "inv", "--cells", str(cells), "--out", str(out),
                         "--template", str(TEMPLATE), "--config", str(CONFIG))
    assert result.returncode == 1
    assert result.stderr.startswith("error: inv: device MN in ")
    assert "has 3 nodes before the model sg13_lv_nmos, not 4" in result.stderr
    assert not out.exists()


def test_help_answers_without_running(tmp_path, root):
    result = run_command(root, tmp_path, "--help")
    assert result.returncode == 0
    assert result.stdout.startswith("usage: python -m whichfirst.cdl")
    assert "--template" in result.stdout
    assert "--config" in result.stdout
    assert result.stderr == ""
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("past, on", ON_LIMIT)
def test_size_on_the_kit_limit_is_taken(past, on, tmp_path):
    text = GOOD.replace("w=740.00n\n+ l=130.00n ng=1", on)
    assert on in text
    schematic = cdl.read(write(tmp_path, text), "inv", TEMPLATE, CONFIG)
    assert schematic["devices"]["MN"]["w"] > 0
    with pytest.raises(cdl.CdlError):
        cdl.read(write(tmp_path, text.replace(on, past)), "inv", TEMPLATE, CONFIG)


# Size tables

def test_template_without_the_size_table_refuses_the_device(tmp_path):
    template_path = edited_template(tmp_path, r"^\[models\.sg13_lv_nmos\]\n(?:[a-z_]+ = .*\n)*")
    out = tmp_path / "out.cdl"
    with pytest.raises(cdl.CdlError) as refused:
        cdl.normalise(CASES / "inv_narrow_width.cdl", "inv", out, template_path, CONFIG)
    message = str(refused.value)
    print(f"no table: {message}")
    assert str(template_path) in message
    assert "[models.sg13_lv_nmos]" in message
    assert not out.exists()


@pytest.mark.parametrize("limits, problem", [
    (None, "no [models.sg13_lv_nmos] size table, so the model cannot be checked or drawn"),
    ({"finger_w_min": 0.15, "finger_w_max": 10.0, "l_min": 0.13, "l_max": 10.0},
     "[models.sg13_lv_nmos] in {template} has no number nf_max, so the model cannot be checked"),
    ({"finger_w_min": 0.15, "finger_w_max": "10", "l_min": 0.13, "l_max": 10.0, "nf_max": 100},
     "[models.sg13_lv_nmos] in {template} has no number finger_w_max"),
    ({"finger_w_min": 0.15, "finger_w_max": 10.0, "l_min": 0.13, "l_max": float("inf"), "nf_max": 100},
     "[models.sg13_lv_nmos] in {template} has no number l_max"),
], ids=["no table", "no nf_max", "text finger_w_max", "infinite l_max"])
def test_device_without_usable_limits_fails(limits, problem):
    words = "MN Y A VSS VSS sg13_lv_nmos m=1 w=0.1u l=130.00n ng=1".split()
    with pytest.raises(cdl.CdlError) as refused:
        cdl.device("inv", CASES / "inv_narrow_width.cdl", words, {"sg13_lv_nmos": limits}, TEMPLATE)
    message = str(refused.value)
    print(f"limits {limits}: {message}")
    assert message.startswith(f"inv: device MN in {CASES / 'inv_narrow_width.cdl'}: ")
    assert problem.format(template=TEMPLATE) in message


# Upper limits

@pytest.mark.parametrize("name, on, past, problem", UPPER_LIMITS, ids=[case[0] for case in UPPER_LIMITS])
def test_size_on_the_upper_limit_is_taken(name, on, past, problem, tmp_path):
    text = GOOD.replace("w=740.00n\n+ l=130.00n ng=1", on)
    assert on in text
    print(f"{name}: {on} taken, {past} refused")
    assert cdl.read(write(tmp_path, text), "inv", TEMPLATE, CONFIG)["devices"]["MN"]["w"] > 0
    with pytest.raises(cdl.CdlError, match=problem):
        cdl.read(write(tmp_path, text.replace(on, past)), "inv", TEMPLATE, CONFIG)


# Ports, pins, nets and the end of the subcircuit

@pytest.mark.parametrize("case, problem", DAMAGED, ids=[case for case, _ in DAMAGED])
def test_damaged_schematic_fails(case, problem, tmp_path):
    path = CASES / f"{case}.cdl"
    out = tmp_path / "out.cdl"
    with pytest.raises(cdl.CdlError) as refused:
        cdl.normalise(path, "inv", out, TEMPLATE, CONFIG)
    message = str(refused.value)
    print(f"{case}: {message}")
    assert message.startswith("inv: ")
    assert str(path) in message
    assert re.search(problem, message), message
    assert not out.exists()


def test_swapped_library_ports_fail(root, tmp_path):
    text = (root / "cells" / "whf_srdnu_1" / "whf_srdnu_1.cdl").read_text()
    old, new = ".SUBCKT whf_srdnu_1 S_N R_N Q Q_N VDD VSS", ".SUBCKT whf_srdnu_1 S_N R_N Q_N Q VDD VSS"
    assert old in text
    path = tmp_path / "whf_srdnu_1.cdl"
    path.write_text(text.replace(old, new))
    with pytest.raises(cdl.CdlError) as refused:
        cdl.read(path, "whf_srdnu_1", TEMPLATE, SIGNOFF)
    print(f"swapped: {refused.value}")
    assert str(refused.value) == (f"whf_srdnu_1: {path} line 2: .SUBCKT whf_srdnu_1 has the ports "
                                  f"S_N R_N Q_N Q VDD VSS, but {SIGNOFF} gives S_N R_N Q Q_N VDD VSS")


# each case: the text of the configuration (None for no file) and the problem it must give
UNUSABLE = [
    (None, r"cannot read the sign-off configuration \S+inv.toml: \[Errno 2\]"),
    (b"[[cell]\nname = \"inv\"\n", r"cannot read the sign-off configuration \S+inv.toml: "),
    (b"\xff\xfe", r"cannot read the sign-off configuration \S+inv.toml: "),
    (b"[[cell]]\nname = \"nand2\"\nports = \"A B Y VDD VSS\"\n", r"\S+inv.toml has no \[\[cell\]\] inv with its ports"),
    (b"[[cell]]\nname = \"inv\"\nports = [\"A\", \"Y\", \"VDD\", \"VSS\"]\n",
     r"has no \[\[cell\]\] inv with its ports"),
    (b"cell = \"inv\"\n", r"has no \[\[cell\]\] inv with its ports"),
]


@pytest.mark.parametrize("config, problem", UNUSABLE,
                         ids=["missing", "garbled", "not UTF-8", "other cell", "ports as a list", "cell as a string"])
def test_unusable_configuration_fails(config, problem, tmp_path):
    schematic = write(tmp_path, GOOD)
    path = tmp_path / "inv.toml"
    if config is not None:
        path.write_bytes(config)
    with pytest.raises(cdl.CdlError) as refused:
        cdl.read(schematic, "inv", TEMPLATE, path)
    message = str(refused.value)
    print(f"config: {message}")
    assert message.startswith(f"inv: cannot check the ports of {schematic}: ")
    assert str(path) in message
    assert re.search(problem, message), message


def test_library_cells_keep_their_views(root, tmp_path):
    for cell in ("whf_celem2_1", "whf_srdnu_1"):
        out = tmp_path / f"{cell}.cdl"
        cdl.normalise(root / "cells" / cell / f"{cell}.cdl", cell, out, TEMPLATE, SIGNOFF)
        print(f"{cell}: wrote {out}")
        view = root / "views" / "cdl" / f"{cell}.cdl"
        assert out.read_text().splitlines()[1:] == view.read_text().splitlines()[1:]


@pytest.mark.parametrize("case, problem", DAMAGED, ids=[case for case, _ in DAMAGED])
def test_main_refuses_a_damaged_schematic(case, problem, tmp_path, capsys):
    cells = cell_folder(tmp_path, case)
    out = tmp_path / "out.cdl"
    assert cdl.main(["inv", "--cells", str(cells), "--out", str(out), "--template", str(TEMPLATE),
                     "--config", str(CONFIG)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: inv: ")
    assert re.search(problem, lines[0])
    assert not out.exists()


def test_command_refuses_a_missing_end(tmp_path, root):
    cells = cell_folder(tmp_path, "inv_no_ends")
    out = tmp_path / "out.cdl"
    result = run_command(root, tmp_path, "inv", "--cells", str(cells), "--out", str(out),
                         "--template", str(TEMPLATE), "--config", str(CONFIG))
    print(result.stderr)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == (f"error: inv: .SUBCKT inv in {cells / 'inv' / 'inv.cdl'} has no .ENDS before the next "
                             f".SUBCKT on line 6\n")
    assert not out.exists()


def test_command_uses_the_signoff_configuration_by_default(tmp_path, root):
    cells = cell_folder(tmp_path, "inv_pininfo_twice")
    result = run_command(root, root, "inv", "--cells", str(cells), "--out", str(tmp_path / "out.cdl"),
                         "--template", str(TEMPLATE))
    print(result.stderr)
    assert result.returncode == 1
    assert "signoff/whichfirst.toml has no [[cell]] inv with its ports" in result.stderr
