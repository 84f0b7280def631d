"""Liberty writer and the leakage check of its files."""

import json
import math

import pytest

from whichfirst import characterise, kitlib, liberty, spice

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


@pytest.fixture(scope="module")
def writer(root):
    corner = spice.corner(CORNERS[0], root / spice.LIMITS)
    kit = kitlib.path(corner.name)
    return liberty.Writer(corner, kit, kitlib.units(kit))


@pytest.fixture(scope="module")
def latch(root):
    return characterise.model("whf_srdnu_1", root / "cells", root / spice.CONFIG)


def point(delay, transition, supply, rises=("Q",)):
    return {"Q": (delay, transition), "Q_N": (delay + 1e-12, transition), "supply": supply,
            "input": 1e-15, "window": 1e-9, "rises": list(rises)}


def figures_of(latch, writer, slower):
    """Figures of the two starts of S_N falling, hold0 slower where slower(i, j) says."""
    sizes = range(len(writer.grid.slews)), range(len(writer.grid.loads))
    edges = {}
    for start in ("hold0", "reset"):
        edge = characterise.Edge("S_N", False, start)
        edges[edge.name] = {}
        for i in sizes[0]:
            for j in sizes[1]:
                late = (start == "hold0") == slower(i, j)
                edges[edge.name][f"{i},{j}"] = point(300e-12 if late else 200e-12,
                                                     40e-12 if late else 30e-12,
                                                     5e-14 if late else 3e-14)
    return {"edges": edges, "leakage": {"hold0": 6e-10, "reset": 5e-10}}


@pytest.mark.parametrize("hold0_slower", [True, False])
def test_each_point_takes_the_slower_start(latch, writer, hold0_slower):
    print(f"hold0 slower: {hold0_slower}")
    figures = figures_of(latch, writer, lambda i, j: hold0_slower == ((i + j) % 2 == 0))
    arc = next(arc for arc in latch.arcs if arc["pin"] == "Q" and arc["related"] == "S_N"
               and "rise" in arc)
    delays, transitions, energies = writer.arc_tables(latch, figures, arc, "rise")
    vdd, load = writer.corner.vdd, writer.grid.loads[0]
    for i in range(len(writer.grid.slews)):
        for j in range(len(writer.grid.loads)):
            assert delays[i][j] == pytest.approx(0.3), (i, j)
            assert transitions[i][j] == pytest.approx(0.04), (i, j)
    late = "hold0" if hold0_slower else "reset"
    leak = figures["leakage"][late] * 1e-9
    expected = (5e-14 - leak - load * vdd ** 2) / 1e-12
    assert energies[0][0] == pytest.approx(expected)


def test_energy_takes_off_leakage_and_the_charged_load(writer):
    vdd = writer.corner.vdd
    rising = point(1e-10, 1e-11, 20e-15)
    falling = point(1e-10, 1e-11, 20e-15, rises=())
    print(f"rising {writer.energy(rising, 1e-9, vdd, 2e-15):.6g} pJ, "
          f"falling {writer.energy(falling, 1e-9, vdd, 2e-15):.6g} pJ")

    # 20 fJ drawn, 1 nW for 1 ns is 1e-18 J, and the rising output's 2 fF at VDD
    assert writer.energy(rising, 1e-9, vdd, 2e-15) == pytest.approx(
        (20e-15 - 1e-18 - 2e-15 * vdd ** 2) / 1e-12)
    assert writer.energy(falling, 1e-9, vdd, 2e-15) == pytest.approx((20e-15 - 1e-18) / 1e-12)


def test_conditions_name_inputs_and_outputs(latch):
    assert liberty.condition(latch, "hold0") == "S_N&R_N&!Q&Q_N"
    assert liberty.condition(latch, "both") == "!S_N&!R_N&Q&!Q_N"


@pytest.mark.parametrize("order", ["last", "first"])
def test_leakage_outlier_just_past_ten_times(order):
    cases = {"inside": 9.99, "past": 10.01}
    for name, share in cases.items():
        states = {"a": 1.0, "b": 1.0, "c": share}
        if order == "first":
            states = dict(reversed(list(states.items())))
        found = liberty.leakage_outliers(states)
        print(order, name, found)
        assert list(found) == ([] if name == "inside" else ["c"])


@pytest.mark.parametrize("states", [{}, {"a": 1.0}, {"a": 1.0, "b": -2.0},
                                    {"a": 1.0, "b": math.nan}, {"a": 1.0, "b": "1"}])
def test_leakage_check_refuses_what_it_cannot_compare(states):
    with pytest.raises(liberty.LibertyError):
        liberty.leakage_outliers(states)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ["whf_celem2_1", "whf_srdnu_1"])
def test_committed_leakage_has_every_state_and_no_outlier(root, latch, cell, corner):
    path = root / "views" / "lib" / f"whichfirst_{corner}.lib"
    states = liberty.leakage_states(path, cell)
    model = characterise.model(cell, root / "cells", root / spice.CONFIG)
    print(f"{cell} {corner}: " + ", ".join(f"{when} {value:.4g} pW" for when, value in states.items()))

    assert set(states) == {liberty.condition(model, state) for state in model.states}
    assert liberty.leakage_outliers(states) == {}


def test_leakage_of_a_cell_missing_or_garbled(root, tmp_path):
    path = root / "views" / "lib" / f"whichfirst_{CORNERS[0]}.lib"
    with pytest.raises(liberty.LibertyError, match="no cell nokit_cell"):
        liberty.leakage_states(path, "nokit_cell")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(path.read_text().replace("leakage_power () {", "leakage_power () {{", 1))
    with pytest.raises(liberty.LibertyError):
        liberty.leakage_states(garbled, "whf_celem2_1")


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.load_figures(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"cell": "whf_celem2_1"})[:-3])
    with pytest.raises(liberty.LibertyError):
        liberty.load_figures(garbled)


def test_area_needs_a_size(tmp_path):
    lef = tmp_path / "whf_celem2_1.lef"
    lef.write_text("MACRO whf_celem2_1\n  CLASS CORE ;\nEND whf_celem2_1\n")
    with pytest.raises(liberty.LibertyError, match="no SIZE"):
        liberty.area("whf_celem2_1", str(tmp_path / "{cell}.lef"))
    lef.write_text("MACRO whf_celem2_1\n  SIZE 9.6 BY 3.78 ;\nEND whf_celem2_1\n")
    assert liberty.area("whf_celem2_1", str(tmp_path / "{cell}.lef")) == pytest.approx(36.288)


def test_figures_of_another_corner_are_refused(root, writer, latch):
    with pytest.raises(liberty.LibertyError, match="given for"):
        writer.library([(latch, {"cell": "whf_srdnu_1", "corner": CORNERS[1]}, 107.05)])
