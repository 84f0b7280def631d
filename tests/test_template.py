# Template generator tests

import copy
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from whichfirst import template
from whichfirst.template import TemplateError

REPO = Path(__file__).resolve().parent.parent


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
