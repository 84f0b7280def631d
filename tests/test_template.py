# Template generator tests

import copy
import math
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from whichfirst import template
from whichfirst.layout import assembly
from whichfirst.layout.rules import LayoutError, Rules
from whichfirst.template import TemplateError

REPO = Path(__file__).resolve().parent.parent
TREE = REPO / "tech" / "template.toml"


@pytest.fixture(scope="module")
def generated():
    return template.generate()


def measured(data):
    return {key: value for key, value in data.items() if key != "sources"}


def edited_kit(tmp_path, generated, edit):
    layout = db.Layout()
    layout.read(generated["sources"]["gds"])
    cell = layout.cell(template.CELL)
    edit(layout, cell, generated["layers"])
    path = tmp_path / "edited.gds"
    layout.write(str(path))
    return path


def shapes_on(layout, cell, number):
    return list(cell.shapes(layout.layer(*number)).each())


def test_measured_values(generated):
    # Expected numbers were read by hand from the kit's GDS of sg13g2_inv_1
    # and from the kit's LEF, make_tracks.tcl and rule file.
    cell = generated["cell"]
    assert cell["height"] == 3.78
    assert cell["site"] == "CoreSite"
    assert cell["site_width"] == 0.48
    assert cell["width"] == 1.44 and cell["sites"] == 3

    rails = generated["rails"]
    assert rails["VSS"]["width"] == 0.44 and rails["VSS"]["centre"] == 0.0
    assert rails["VDD"]["width"] == 0.44 and rails["VDD"]["centre"] == 3.78
    assert (rails["VSS"]["y0"], rails["VSS"]["y1"]) == (-0.22, 0.22)

    assert generated["nwell"]["y0"] == 1.75
    assert generated["nwell"]["extension_left"] == 0.24
    assert generated["psd"]["pmos"]["y0"] == 1.76 and generated["psd"]["tap"]["y1"] == 0.18
    assert generated["taps"]["VSS"]["kind"] == "p" and generated["taps"]["VDD"]["kind"] == "n"
    assert generated["taps"]["VSS"]["contact_pitch"] == 0.48
    assert generated["taps"]["VSS"]["contact_offset"] == 0.16
    assert generated["devices"]["pmos"]["y0"] == 2.075

    lef = generated["tracks"]["lef"]
    assert (lef["metal1"]["pitch"], lef["metal1"]["direction"]) == (0.42, "HORIZONTAL")
    assert (lef["metal2"]["pitch"], lef["metal2"]["direction"]) == (0.48, "VERTICAL")
    make_tracks = generated["tracks"]["make_tracks"]
    assert make_tracks["metal1"]["x_pitch"] == 0.48 and make_tracks["metal1"]["y_pitch"] == 0.48
    assert make_tracks["metal2"]["x_pitch"] == 0.42 and make_tracks["metal2"]["y_pitch"] == 0.42

    assert generated["rules"]["Cnt_f"] == 0.11
    assert generated["pins"]["layer"] == [8, 2]
    assert generated["pins"]["text_layer"] == [8, 25]
    assert generated["pins"]["boundary_layer"] == [189, 4]


def test_toml_round_trip(generated):
    text = template.to_toml(generated)
    assert text.startswith(template.HEADER + "\n")
    assert tomllib.loads(text) == generated
    assert re.search(r"\d\.\d{4,}", text) is None


def test_tree_template_is_current(generated):
    stored = template.load(REPO / "tech" / "template.toml")
    assert measured(stored) == measured(generated)


def test_cli_writes_template(tmp_path):
    out = tmp_path / "template.toml"
    run = subprocess.run([sys.executable, "-m", "whichfirst.template", "--out", str(out)],
                         cwd=REPO, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "sg13g2_inv_1" in run.stdout
    assert template.load(out)["cell"]["height"] == 3.78


def test_cli_missing_gds(tmp_path):
    missing = tmp_path / "missing.gds"
    run = subprocess.run([sys.executable, "-m", "whichfirst.template", "--gds", str(missing),
                          "--out", str(tmp_path / "template.toml")],
                         cwd=REPO, capture_output=True, text=True)
    assert run.returncode == 1
    assert "kit file not found" in run.stderr and str(missing) in run.stderr
    assert not (tmp_path / "template.toml").exists()


def test_missing_gds(tmp_path):
    with pytest.raises(TemplateError, match="kit file not found"):
        template.generate(gds=tmp_path / "missing.gds")


def test_missing_pdk_root(tmp_path):
    with pytest.raises(TemplateError, match="PDK_ROOT=.*nokit is not a directory"):
        template.generate(pdk_root=tmp_path / "nokit")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TemplateError, match="PDK_ROOT is not set"):
        template.generate()


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(TemplateError, match="cannot read GDS"):
        template.generate(gds=path)


def test_gds_without_cell(tmp_path):
    layout = db.Layout()
    other = layout.create_cell("other")
    other.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "other.gds"
    layout.write(str(path))
    with pytest.raises(TemplateError, match="sg13g2_inv_1 not found"):
        template.generate(gds=path)


@pytest.mark.parametrize("key, content, message", [
    ("layer_map", "Metal1 NET eight 0\n", "expected name, purposes"),
    ("layer_properties", "<layer-properties><properties>", "cannot parse layer properties"),
    ("tech_lef", "garbage\n", "no UNITS DATABASE MICRONS"),
    ("cell_lef", "garbage\n", "no SITE"),
    ("make_tracks", "make_tracks Metal1 -x_pitch 0.48\n", "make_tracks Metal1 has no -x_offset"),
    ("rules", "{\"drc_rules\": ", "cannot parse rule file"),
    ("drc_deck", "garbage\n", "states no rule as an area"),
    ("pcell_tech", "{}", "has no techParams table"),
    ("pcell_tech", '{"techParams": {"nmos_minW": "0.15u"}}', "lacks the size limits of nmos"),
    ("magic_fet", "garbage\n", "has no Magic defaults for sg13_lv_nmos"),
    ("models_lv", "garbage\n", "the kit's model libraries have no sg13_lv_nmos"),
])
def test_garbled_text_inputs(tmp_path, key, content, message):
    path = tmp_path / f"garbled_{key}"
    path.write_text(content)
    with pytest.raises(TemplateError, match=message):
        template.generate(**{key: path})


def test_rules_without_family(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"grid": 0.005, "Act_a": 0.15}}')
    with pytest.raises(TemplateError, match="no rule starting with Gat_"):
        template.generate(rules=path)


def test_unedited_copy_matches(tmp_path, generated):
    path = edited_kit(tmp_path, generated, lambda layout, cell, layers: None)
    copy_template = template.generate(gds=path)
    assert measured(copy_template) == measured(generated)


def test_rail_one_dbu_off_centre(tmp_path, generated):
    def lower_vss_top(layout, cell, layers):
        pin = min(shapes_on(layout, cell, layers["Metal1_pin"]), key=lambda shape: shape.box.bottom)
        box = pin.box
        pin.box = db.Box(box.left, box.bottom, box.right, box.top - 2)

    path = edited_kit(tmp_path, generated, lower_vss_top)
    with pytest.raises(TemplateError, match="VSS rail .* not centred"):
        template.generate(gds=path)


def test_width_one_grid_step_off_site(tmp_path, generated):
    grid_steps = round(generated["tracks"]["lef"]["manufacturing_grid"] / generated["cell"]["dbu"])

    def narrow_boundary(layout, cell, layers):
        boundary = shapes_on(layout, cell, layers["prBoundary"])[0]
        box = boundary.box
        boundary.box = db.Box(box.left, box.bottom, box.right - grid_steps, box.top)

    path = edited_kit(tmp_path, generated, narrow_boundary)
    with pytest.raises(TemplateError, match="not a whole number of sites"):
        template.generate(gds=path)


def test_missing_rail_label(tmp_path, generated):
    def drop_vss_label(layout, cell, layers):
        for shape in shapes_on(layout, cell, layers["Metal1_text"]):
            if shape.is_text() and shape.text_string == "VSS":
                shape.delete()

    path = edited_kit(tmp_path, generated, drop_vss_label)
    with pytest.raises(TemplateError, match="no VSS label"):
        template.generate(gds=path)


def test_unnamed_layer_in_cell(tmp_path, generated):
    properties = template.read_layer_properties(generated["sources"]["layer_properties"])
    nsd = properties["nSD.drawing"]

    def add_nsd(layout, cell, layers):
        cell.shapes(layout.layer(*nsd)).insert(db.Box(0, 0, 100, 100))

    path = edited_kit(tmp_path, generated, add_nsd)
    with pytest.raises(TemplateError, match=f"contains layer {nsd[0]}/{nsd[1]}"):
        template.generate(gds=path)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_kit_nwell_range_both_orders(generated, order):
    layers = {key: tuple(number) for key, number in generated["layers"].items()}
    bottoms = {"low": 1595, "high": 1750}
    layout = db.Layout()
    layout.dbu = generated["cell"]["dbu"]

    for name in order:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*layers["prBoundary"])).insert(db.Box(0, 0, 480, 3780))
        cell.shapes(layout.layer(*layers["NWell"])).insert(db.Box(-240, bottoms[name], 720, 4170))

    kit = template.measure_kit_nwell(layout, layers, 3780)
    assert kit["cells"] == 2
    assert kit["lowest"] == (1595, "low")
    assert kit["highest"][0] == 1750


def test_kit_nwell_none_found(generated):
    layers = {key: tuple(number) for key, number in generated["layers"].items()}
    with pytest.raises(TemplateError, match="no cell of height"):
        template.measure_kit_nwell(db.Layout(), layers, 3780)


def test_load_accepts_generated(tmp_path, generated):
    path = tmp_path / "template.toml"
    template.write(generated, path)
    assert template.load(path) == generated


def test_load_refuses_missing_header(tmp_path, generated):
    path = tmp_path / "template.toml"
    path.write_text(template.to_toml(generated).split("\n", 1)[1])
    with pytest.raises(TemplateError, match="does not start with the header"):
        template.load(path)


@pytest.mark.parametrize("section", ["nwell", "rails.VDD", "tracks.make_tracks.metal2"])
def test_load_refuses_missing_section(tmp_path, generated, section):
    data = copy.deepcopy(generated)
    *parents, last = section.split(".")
    table = data
    for part in parents:
        table = table[part]
    del table[last]
    path = tmp_path / "template.toml"
    path.write_text(template.to_toml(data))
    with pytest.raises(TemplateError, match=re.escape(f"no [{section}] section")):
        template.load(path)


def test_load_refuses_garbled(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(template.HEADER + "\n[cell\nheight = \n")
    with pytest.raises(TemplateError, match="cannot parse template"):
        template.load(path)


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(TemplateError, match="template not found"):
        template.load(tmp_path / "template.toml")


# Area rules and device limits

def test_area_rules_and_device_limits(generated):
    # read from the kit's deck texts, PCell table, Magic's defaults and model cards
    areas = generated["rule_units"]["area_um2"]
    assert {"Act_d", "M1_d", "Mn_d", "Gat_e"} <= set(areas)
    assert "M1_b" not in areas and "Cnt_a" not in areas
    models = generated["models"]
    assert models["mos"] == ["sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"]
    assert models["sg13_lv_nmos"] == {"finger_w_min": 0.15, "finger_w_max": 10.0, "l_min": 0.13, "l_max": 10.0,
                                      "nf_max": 100}


def edited_source(tmp_path, generated, key, old, new):
    text = Path(generated["sources"][key]).read_text(encoding="utf-8")
    assert old in text, f"{key} no longer holds {old!r}"
    path = tmp_path / Path(generated["sources"][key]).name
    path.write_text(text.replace(old, new, 1), encoding="utf-8")
    return path


@pytest.mark.parametrize("key, old, new, field, value", [
    # Magic's floor above the PCell table's, then the PCell table's above Magic's
    ("magic_fet", "lmin 0.13 wmin 0.15 \\\n\t\tclass mosfet compatible {sg13_lv_nmos",
     "lmin 0.14 wmin 0.15 \\\n\t\tclass mosfet compatible {sg13_lv_nmos", "l_min", 0.14),
    ("pcell_tech", '"nmos_minL": "0.13u"', '"nmos_minL": "0.135u"', "l_min", 0.135),
    ("pcell_tech", '"nmos_minW": "0.15u"', '"nmos_minW": "0.16u"', "finger_w_min", 0.16),
    ("models_lv", "wmin=0.15e-6", "wmin=0.17e-6", "finger_w_min", 0.17),
])
def test_device_limits_take_the_tightest_source(tmp_path, generated, key, old, new, field, value):
    path = edited_source(tmp_path, generated, key, old, new)
    limits = template.generate(progress=lambda *_: None, **{key: path})["models"]["sg13_lv_nmos"]
    assert limits[field] == value


def test_model_libraries_without_mos_fail(tmp_path):
    paths = [tmp_path / "lv.lib", tmp_path / "hv.lib"]
    for path in paths:
        path.write_text("* no sub-circuit here\n")
    with pytest.raises(TemplateError, match="no MOS sub-circuit"):
        template.read_model_names(paths)


def test_load_refuses_template_without_models(tmp_path, generated):
    data = copy.deepcopy(generated)
    del data["models"]
    path = tmp_path / "template.toml"
    path.write_text(template.to_toml(data))
    with pytest.raises(TemplateError, match=r"no \[models\] section"):
        template.load(path)


# Hand-edited templates

def edited_template(tmp_path, section, key, value):
    """Copy of the tree's template with one key of a section set to a TOML value, or removed for None."""
    lines = TREE.read_text(encoding="utf-8").splitlines()
    header = lines.index(f"[{section}]")
    end = next((number for number in range(header + 1, len(lines)) if lines[number].startswith("[")), len(lines))
    found = [number for number in range(header + 1, end) if lines[number].startswith(f"{key} = ")]

    if value is None:
        assert found, f"[{section}] of the tree's template has no {key}"
        del lines[found[0]]
    elif found:
        lines[found[0]] = f"{key} = {value}"
    else:
        lines.insert(header + 1, f"{key} = {value}")
    path = tmp_path / "template.toml"
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


def refused(path, message):
    with pytest.raises(TemplateError) as caught:
        template.load(path)
    text = str(caught.value)
    print(f"refused: {text}")
    assert text.startswith(f"{path}: ") or text.startswith(f"{path} has no ")
    assert re.search(message, text), text
    assert f"regenerate it with python -m {template.GENERATOR}" in text
    return text


def test_tree_template_loads_clean(tmp_path):
    print(f"load {TREE}")
    assert template.load(TREE)["rules"]["grid"] == 0.005
    print("load a copy with [cell] height written again as 3.78")
    assert template.load(edited_template(tmp_path, "cell", "height", "3.78")) == template.load(TREE)


@pytest.mark.parametrize("section, key, value, message", [
    ("rules", "M1_b", '"0.18"', r'^\S+: \[rules\] M1_b is the string "0.18", expected a finite number;'),
    ("rules", "grid", "true", r"\[rules\] grid is true, expected a finite number"),
    ("cell", "height", "false", r"\[cell\] height is false, expected a finite number"),
    ("rules", "M1_b", "nan", r"\[rules\] M1_b is nan, expected a finite number"),
    ("cell", "height", "inf", r"\[cell\] height is inf, expected a finite number"),
    ("rails.VDD", "centre", "-inf", r"\[rails.VDD\] centre is -inf, expected a finite number"),
    ("cell", "sites", "3.0", r"\[cell\] sites is 3.0, expected a whole number"),
    ("models.sg13_lv_nmos", "nf_max", "true", r"\[models.sg13_lv_nmos\] nf_max is true, expected a whole number"),
    ("tracks.lef", "database_microns", "1000.5", r"\[tracks.lef\] database_microns is 1000.5, expected a whole"),
    ("sources", "gds", "false", r"\[sources\] gds is false, expected a string"),
    ("cell", "site", "3", r"\[cell\] site is 3, expected a string"),
    ("rails.VSS", "edge", "0.0", r"\[rails.VSS\] edge is 0.0, expected a string"),
    ("taps.VSS", "kind", "[]", r"\[taps.VSS\] kind is \[\], expected a string"),
    ("nwell", "kit_y0_min_cell", "1", r"\[nwell\] kit_y0_min_cell is 1, expected a string"),
    ("tracks.lef.metal1", "direction", "0", r"\[tracks.lef.metal1\] direction is 0, expected a string"),
    ("tracks.lef.via1", "cut_source", "0.19", r"\[tracks.lef.via1\] cut_source is 0.19, expected a string"),
    ("devices.nmos", "in_nwell", "0", r"\[devices.nmos\] in_nwell is 0, expected true or false"),
    ("layers", "Metal1", "[8]", r"\[layers\] Metal1 is \[8\], expected a list of two whole numbers"),
    ("layers", "Metal1", "[8, 0, 0]", r"\[layers\] Metal1 is \[8, 0, 0\], expected a list of two"),
    ("layers", "Metal1", '[8, "0"]', r'\[layers\] Metal1 is \[8, "0"\], expected a list of two'),
    ("layers", "NWell", "[31.0, 0]", r"\[layers\] NWell is \[31.0, 0\], expected a list of two"),
    ("pins", "layer", "[8, true]", r"\[pins\] layer is \[8, true\], expected a list of two whole numbers"),
    ("pins", "names", '["A", 1]', r'\[pins\] names is \["A", 1\], expected a list of strings'),
    ("models", "mos", '"sg13_lv_nmos"', r'\[models\] mos is the string "sg13_lv_nmos", expected a list of'),
    ("rule_units", "area_um2", '["M1_d", 0.09]', r"\[rule_units\] area_um2 is .*, expected a list of strings"),
    ("cell", "boundary", "[0.0, 0.0, 1.44]", r"\[cell\] boundary is .*, expected a list of four finite"),
    ("taps.VDD", "contact_x", "[0.16, nan]", r"\[taps.VDD\] contact_x is \[0.16, nan\], expected a list of"),
])
def test_load_refuses_wrong_kind(tmp_path, section, key, value, message):
    print(f"[{section}] {key} = {value}")
    refused(edited_template(tmp_path, section, key, value), message)


@pytest.mark.parametrize("section, key", [
    ("cell", "height"), ("rules", "grid"), ("tracks.lef", "manufacturing_grid"), ("models.sg13_lv_pmos", "l_min"),
    ("sources", "rules"), ("rails.VSS", "centre"),
])
def test_load_refuses_missing_key(tmp_path, section, key):
    print(f"[{section}] without {key}")
    refused(edited_template(tmp_path, section, key, None), rf"\[{re.escape(section)}\] has no key {key};")


def test_load_refuses_unknown_key(tmp_path):
    refused(edited_template(tmp_path, "cell", "colour", '"red"'),
            r"\[cell\] has key colour, which whichfirst.template does not write")


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.update(rules=3), r"\[rules\] is 3, expected a section"),
    (lambda data: data["cell"].update(height={"um": 3.78}), r"\[cell\] height is a table, expected a finite"),
    (lambda data: data.update(extra={"grid": 0.005}), r"the top level has extra, which whichfirst.template does"),
])
def test_load_refuses_wrong_nesting(tmp_path, edit, message):
    data = template.load(TREE)
    edit(data)
    path = tmp_path / "template.toml"
    path.write_text(template.to_toml(data), encoding="utf-8")
    refused(path, message)


@pytest.mark.parametrize("section, key, value, message", [
    ("rules", "grid", "0.05",
     r"\[rules\] grid is 0.05 um but \[tracks.lef\] manufacturing_grid is 0.005 um; both are the kit's"),
    ("rules", "grid", "0.006", r"\[rules\] grid is 0.006 um but \[tracks.lef\] manufacturing_grid is 0.005 um"),
    ("tracks.lef", "manufacturing_grid", "0.01",
     r"\[rules\] grid is 0.005 um but \[tracks.lef\] manufacturing_grid is 0.01 um"),
    ("cell", "height", "3.87",
     r"\[cell\] height is 3.87 um but \[cell\] site_height is 3.78 um; a cell is one site tall"),
    ("cell", "height", "3.785", r"\[cell\] height is 3.785 um but \[cell\] site_height is 3.78 um"),
    ("cell", "site_height", "3.775", r"\[cell\] height is 3.78 um but \[cell\] site_height is 3.775 um"),
    ("cell", "width", "1.445",
     r"\[cell\] width is 1.445 um but \[cell\] sites times site_width is 1.44 um; a cell spans exactly"),
    ("cell", "sites", "4", r"\[cell\] width is 1.44 um but \[cell\] sites times site_width is 1.92 um"),
    ("cell", "boundary", "[0.0, 0.0, 1.44, 3.785]",
     r"\[cell\] boundary is \[0.0, 0.0, 1.44, 3.785\] but \[cell\] width and height give \[0, 0, 1.44, 3.78\]"),
    ("cell", "boundary", "[0.005, 0.0, 1.44, 3.78]", r"\[cell\] boundary is \[0.005, 0.0, 1.44, 3.78\] but"),
    ("rails.VSS", "centre", "0.005",
     r"\[rails.VSS\] centre is 0.005 um but the cell's bottom edge is 0 um; the VSS rail is centred"),
    ("rails.VDD", "centre", "3.775",
     r"\[rails.VDD\] centre is 3.775 um but \[cell\] height is 3.78 um; the VDD rail is centred"),
])
def test_load_refuses_disagreement(tmp_path, section, key, value, message):
    print(f"[{section}] {key} = {value}")
    refused(edited_template(tmp_path, section, key, value), message)


@pytest.mark.parametrize("section, key, value, message", [
    ("rules", "M1_b", '"0.18"', r"\[rules\] M1_b is the string"),
    ("rules", "grid", "0.05", r"\[rules\] grid is 0.05 um but \[tracks.lef\] manufacturing_grid"),
])
def test_layout_build_stops_at_the_template(tmp_path, section, key, value, message):
    path = edited_template(tmp_path, section, key, value)
    print(f"build whf_celem2_1 on a template with [{section}] {key} = {value}")
    with pytest.raises(TemplateError, match=message):
        assembly.build("whf_celem2_1", out=tmp_path / "cell.gds", build_dir=tmp_path / "build",
                       template_path=path, reports_dir=tmp_path / "reports")
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("value", ["0.18", True, math.nan, math.inf, None])
def test_rules_refuse_a_rule_that_is_not_a_number(value):
    tech = {"cell": {"dbu": 0.001}, "rules": {"M1_b": value, "M1_d": value, "grid": 0.005},
            "rule_units": {"area_um2": ["M1_d"]}}
    rule = Rules(tech)
    print(f"rule M1_b and area rule M1_d given as {value!r}")
    with pytest.raises(LayoutError, match=rf"^the template gives rule M1_b as {re.escape(repr(value))}, not a finite"):
        rule.M1_b
    with pytest.raises(LayoutError, match=r"^the template gives rule M1_d as .*, not a finite number$"):
        rule.M1_d
    with pytest.raises(LayoutError, match=r"^the template gives a length as .*, not a finite number$"):
        rule.to_dbu(value)
    assert rule.grid == 5
