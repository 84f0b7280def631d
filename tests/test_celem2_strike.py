"""C-element strike classification"""

import importlib.util
import math
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "benches" / "celem2_strike" / "run.py"


@pytest.fixture(scope="module")
def runner():
    spec = importlib.util.spec_from_file_location("celem2_strike_run", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pwl(points, step=1e-12, stop=7e-9):
    """Sample a piecewise-linear wave on a fixed grid."""
    times = [i * step for i in range(int(round(stop / step)) + 1)]
    values = []
    for t in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return times, values


def dip(start, end, low, high=1.2):
    return [(0, high), (start, high), (start + 20e-12, low),
            (end, low), (end + 20e-12, high), (7e-9, high)]


def classify(runner, wave, expect_high=True):
    times, values = wave
    return (runner.glitch_width(times, values, expect_high, 1e-9, 6e-9),
            runner.is_upset(times, values, expect_high, 6e-9))


# Classification

def test_clean_wave(runner):
    assert classify(runner, pwl([(0, 1.2), (7e-9, 1.2)])) == (0.0, False)


def test_glitch_of_known_width(runner):
    width, upset = classify(runner, pwl(dip(1.0e-9, 1.2e-9, 0.0)))
    assert width == pytest.approx(200e-12, abs=0.5e-12)
    assert not upset


def test_glitch_toward_high_rail(runner):
    wave = pwl([(0, 0), (1.0e-9, 0), (1.02e-9, 1.2), (1.3e-9, 1.2), (1.32e-9, 0), (7e-9, 0)])
    width, upset = classify(runner, wave, expect_high=False)
    assert width == pytest.approx(300e-12, abs=0.5e-12)
    assert not upset


def test_dip_just_short_of_half_is_clean(runner):
    assert classify(runner, pwl(dip(1.0e-9, 1.2e-9, 0.61))) == (0.0, False)


def test_dip_just_past_half_is_a_glitch(runner):
    width, upset = classify(runner, pwl(dip(1.0e-9, 1.2e-9, 0.59)))
    crossing = 20e-12 * 0.6 / 0.61
    assert width == pytest.approx(200e-12 - crossing + (20e-12 - crossing), abs=0.5e-12)
    assert not upset


@pytest.mark.parametrize("order", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_two_glitches_give_the_full_span(runner, order):
    first, second = order
    points = (dip(1.0e-9, 1.0e-9 + first, 0.0)[:-1]
              + dip(2.0e-9, 2.0e-9 + second, 0.0)[1:])
    width, upset = classify(runner, pwl(points))
    assert width == pytest.approx(1.0e-9 + second, abs=0.5e-12)
    assert not upset


def test_permanent_flip(runner):
    width, upset = classify(runner, pwl([(0, 1.2), (1.0e-9, 1.2), (1.02e-9, 0), (7e-9, 0)]))
    assert math.isinf(width)
    assert upset


def test_return_just_after_check_is_upset(runner):
    width, upset = classify(runner, pwl(dip(1.0e-9, 6.0e-9, 0.0)))
    assert math.isinf(width)
    assert upset


# Garbled input

@pytest.mark.parametrize("times, values", [
    ([], []),
    ([0.0], [1.2]),
    ([0.0, 1e-9, 7e-9], [1.2, 1.2]),
    ([0.0, 1e-9, 7e-9], [1.2, float("nan"), 1.2]),
    ([0.0, 2e-9, 1e-9, 7e-9], [1.2, 1.2, 1.2, 1.2]),
])
def test_garbled_wave_raises(runner, times, values):
    with pytest.raises(ValueError):
        runner.glitch_width(times, values, True, 1e-9, 6e-9)
    with pytest.raises(ValueError):
        runner.is_upset(times, values, True, 6e-9)


def test_window_outside_wave_raises(runner):
    times, values = pwl([(0, 1.2), (7e-9, 1.2)], stop=3e-9)
    with pytest.raises(ValueError):
        runner.glitch_width(times, values, True, 1e-9, 6e-9)
    with pytest.raises(ValueError):
        runner.is_upset(times, values, True, 6e-9)


def test_wrong_before_strike_raises(runner):
    times, values = pwl([(0, 0), (7e-9, 0)])
    with pytest.raises(ValueError, match="wrong side"):
        runner.glitch_width(times, values, True, 1e-9, 6e-9)


# Files

def write_wave(path, rows):
    header = " ".join(("time", "v(y)", "v(x1.cn)", "v(x1.cnb)"))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_read_wave(runner, tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, ["0 1.2 0 1.2", "1e-9 1.2 0 1.2", "1e-9 1.2 0 1.2", "7e-9 1.2 0 1.2"])
    wave = runner.read_wave(path)
    assert wave["time"] == [0.0, 1e-9, 7e-9]
    assert wave["v(x1.cn)"] == [0.0, 0.0, 0.0]


@pytest.mark.parametrize("rows", [
    [],
    ["0 1.2 0 1.2", "7e-9 1.2 0"],
    ["0 1.2 0 1.2", "7e-9 1.2 x 1.2"],
    ["0 1.2 0 1.2", "5e-9 1.2 0 1.2"],
])
def test_garbled_wave_file_raises(runner, tmp_path, rows):
    path = tmp_path / "wave.txt"
    write_wave(path, rows)
    with pytest.raises(ValueError, match="wave.txt"):
        runner.read_wave(path)


def test_empty_or_missing_wave_file_raises(runner, tmp_path):
    path = tmp_path / "wave.txt"
    with pytest.raises(FileNotFoundError):
        runner.read_wave(path)
    path.write_text("")
    with pytest.raises(ValueError, match="header"):
        runner.read_wave(path)


def test_missing_measurement_raises(runner):
    log = "qcn_integ           =   5.00136e-13 from=  0.00000e+00 to=  7.00000e-09\n"
    assert runner.parse_measures(log, ["qcn_integ"], "log")["qcn_integ"] == 5.00136e-13
    with pytest.raises(ValueError, match="icn_peak"):
        runner.parse_measures(log, ["icn_peak"], "log")


def test_convert_cdl(runner):
    text = ".SUBCKT whf_celem2_1 A B Y VDD VSS\nMNA NM A VSS VSS sg13_lv_nmos w=1u\n.ENDS\n"
    assert "XMNA NM A VSS VSS sg13_lv_nmos" in runner.convert_cdl(text)
    with pytest.raises(ValueError, match="SUBCKT"):
        runner.convert_cdl("MNA NM A VSS VSS sg13_lv_nmos\n")
    with pytest.raises(ValueError, match="MOS"):
        runner.convert_cdl(".SUBCKT whf_celem2_1 A B Y VDD VSS\n.ENDS\n")


def test_missing_param_raises(runner):
    assert runner.set_params(".param qcn=0\n", {"qcn": 1e-13}) == ".param qcn=1e-13\n"
    with pytest.raises(ValueError, match="qy"):
        runner.set_params(".param qcn=0\n", {"qy": 0})
