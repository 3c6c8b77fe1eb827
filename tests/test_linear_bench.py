"""The linear bench's loop from measured inputs, and its least and greatest figures."""

import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from model import linear

BENCH = Path(__file__).resolve().parent.parent / "benches" / "linear.py"
spec = importlib.util.spec_from_file_location("linear_bench", BENCH)
linear_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linear_bench)

CASES = json.loads((Path(__file__).parent / "cases" / "linear_inputs.json").read_text())


def optimum_kvco(good):
    """Kvco in Hz/V that puts crossover at 1/sqrt(a b), the phase peak, with the case's filter.

    a = R C1 = 114.4 ns and b = a C2/(C1 + C2) = a/41 with C2 = 100 + 30 fF, so w_c = sqrt(41)/a
    (8.908 MHz) and Icp Kvco/N = w_c^2 (C1 + C2) sqrt(b/a). The margin there is
    atan(sqrt 41) - atan(1/sqrt 41) = 72.248 degrees, less w_c/(2 fref) for the sampling delay.
    """
    a = 22e3 * 5.2e-12
    w = np.sqrt(41) / a
    k = w**2 * 5.33e-12 / np.sqrt(41)
    return k / 45e-6 * good["ndiv"], w


def figures(case, kvco=None, ndiv=None):
    good = CASES["good"]
    kvco = optimum_kvco(good)[0] if kvco is None else kvco
    return linear_bench.loop_figures(case["pump"], case["filter"], case["c_var"], kvco,
                                     good["ndiv"] if ndiv is None else ndiv, good["fref"])


def test_loop_at_the_phase_peak_by_hand():
    good = CASES["good"]
    _, w = optimum_kvco(good)
    found = figures(good)
    assert found["crossover_hz"] == pytest.approx(8.908e6, rel=1e-3)
    delay = np.degrees(w / (2 * good["fref"]))
    assert delay == pytest.approx(6.414, abs=0.01)
    assert found["pm_deg"] == pytest.approx(72.248 - delay, abs=0.01)
    # the closed loop's -3 dB point lies above crossover, within twice it
    assert found["crossover_hz"] < found["bw_hz"] < 2 * found["crossover_hz"]


def test_pump_mean_varactor_load_and_ratio_each_count():
    good = CASES["good"]
    base = figures(good)

    # up and down swapped: the same mean
    swapped = dict(good, pump={"i_up": good["pump"]["i_dn"], "i_dn": good["pump"]["i_up"]})
    assert figures(swapped)["bw_hz"] == pytest.approx(base["bw_hz"], rel=1e-9)

    # the larger current alone would move crossover by a third
    larger = dict(good, pump={"i_up": 60e-6, "i_dn": 60e-6})
    assert figures(larger)["crossover_hz"] > 1.2 * base["crossover_hz"]

    # without the varactors' load C2 is smaller and the margin larger by more than a degree
    light = dict(good, c_var=1e-18)
    assert figures(light)["pm_deg"] > base["pm_deg"] + 1.0

    # Kvco is divided by N: at N = 12 the loop gain doubles
    kvco, _ = optimum_kvco(good)
    assert figures(good, kvco, 12)["crossover_hz"] > 1.5 * base["crossover_hz"]


def test_loop_against_the_model_loop_at_the_bench_values():
    good = CASES["good"]
    kvco, _ = optimum_kvco(good)
    loop = linear.Loop(icp=45e-6, r=22e3, c1=5.2e-12, c2=130e-15, kvco_n=kvco / 24, f_ref=250e6, delay=True)
    found = figures(good)
    assert found["bw_hz"] == pytest.approx(linear.bandwidth(loop), rel=1e-6)
    assert found["pm_deg"] == pytest.approx(linear.phase_margin(loop), abs=1e-6)


@pytest.mark.parametrize("index", range(len(CASES["garbled"])))
def test_garbled_inputs_fail(index):
    with pytest.raises(ValueError):
        figures(CASES["garbled"][index])


@pytest.mark.parametrize("kvco", [-1e9, 0.0, float("nan")])
def test_a_ring_without_gain_fails(kvco):
    with pytest.raises(ValueError):
        figures(CASES["good"], kvco)


@pytest.mark.parametrize("swap", [False, True])
def test_extremes_in_both_orders(swap):
    table = {int(n): dict(v) for n, v in CASES["ratios"].items()}
    if swap:
        table = {16: table[24], 24: table[16]}
    worst = linear_bench.extremes(table)
    low, high = (24, 16) if swap else (16, 24)
    assert worst["bw_min"] == (low, pytest.approx(9.6e6))
    assert worst["bw_max"] == (high, pytest.approx(17.2e6))
    assert worst["pm_min"] == (high, pytest.approx(60.0))


@pytest.mark.parametrize("index", range(len(CASES["ratios_garbled"])))
def test_extremes_of_garbled_tables_fail(index):
    table = {int(n): v for n, v in CASES["ratios_garbled"][index].items()}
    with pytest.raises(ValueError):
        linear_bench.extremes(table)


class _Stop(Exception):
    pass


def _stub_corner(monkeypatch, tmp_path):
    corner = type("Corner", (), {"dir": tmp_path, "temp": 25.0, "vdd": 0.7})()
    monkeypatch.setattr(linear_bench.spice, "Corner", lambda: corner)
    monkeypatch.setattr(linear_bench.fit, "Ring", lambda corner, folder: type("R", (), {"sweep": lambda self, t: None})())
    return corner


def test_each_ratio_decides_with_its_own_divider_latency(monkeypatch, tmp_path):
    _stub_corner(monkeypatch, tmp_path)
    monkeypatch.setattr(linear_bench.fit, "measure_divider", lambda corner, folder, ratios: {16: 271e-12, 24: 301e-12})
    seen = {}

    def choose(corner, ndiv, sweep, latency):
        seen[ndiv] = latency()
        if len(seen) == 2:
            raise _Stop
        return {}

    monkeypatch.setattr(linear_bench.loop_bench, "choose_codes", choose)
    with pytest.raises(_Stop):
        linear_bench.main()
    assert seen == {16: 271e-12, 24: 301e-12}


def test_a_ratio_without_a_divider_latency_fails(monkeypatch, tmp_path):
    _stub_corner(monkeypatch, tmp_path)
    monkeypatch.setattr(linear_bench.fit, "measure_divider", lambda corner, folder, ratios: {16: 271e-12})
    with pytest.raises(linear_bench.fit.FitError, match="24"):
        linear_bench.main()


def test_scale_range_known_answer():
    assert linear_bench.scale_range(lambda s: 0.5 <= s <= 1.4) == (0.5, 1.4)
    assert linear_bench.scale_range(lambda s: s <= 1.27) == (0.3, 1.27)
    assert linear_bench.scale_range(lambda s: s >= 0.81) == (0.81, 2.0)
    # the range is the run around 1: a band that holds again further out does not count
    assert linear_bench.scale_range(lambda s: 0.9 <= s <= 1.1 or s >= 1.5 or s <= 0.4) == (0.9, 1.1)
    # rows that fail at the measured current give no range
    assert linear_bench.scale_range(lambda s: s >= 1.2) == (1.0, 1.0)


def test_scale_range_bad_scales_fail():
    with pytest.raises(ValueError):
        linear_bench.scale_range(lambda s: True, [0.5, 0.9, 1.1])
    with pytest.raises(ValueError):
        linear_bench.scale_range(lambda s: True, [1.2, 1.0, 0.8])


def test_rows_hold_each_limit():
    good = {"bw_hz": 10e6, "pm_deg": 60.0}
    assert linear_bench.rows_hold({16: good, 24: good})
    for bad in ({"bw_hz": 4.9e6, "pm_deg": 60.0}, {"bw_hz": 20.1e6, "pm_deg": 60.0},
                {"bw_hz": 10e6, "pm_deg": 54.9}):
        assert not linear_bench.rows_hold({16: good, 24: bad})
        assert not linear_bench.rows_hold({16: bad, 24: good})


def test_scale_range_of_a_loop():
    # the phase-peak case: the bandwidth grows with the pump current, so the range ends where the
    # bandwidth rows end, each within a 1 % step of the linear model's own crossing
    case = CASES["good"]
    kvco = optimum_kvco(case)[0]

    def bandwidth(scale):
        pump = {"i_up": case["pump"]["i_up"] * scale, "i_dn": case["pump"]["i_dn"] * scale}
        return linear_bench.loop_figures(pump, case["filter"], case["c_var"], kvco, case["ndiv"],
                                         case["fref"])["bw_hz"]

    def held(scale):
        pump = {"i_up": case["pump"]["i_up"] * scale, "i_dn": case["pump"]["i_dn"] * scale}
        return linear_bench.rows_hold({24: linear_bench.loop_figures(
            pump, case["filter"], case["c_var"], kvco, case["ndiv"], case["fref"])})

    low, high = linear_bench.scale_range(held)
    assert bandwidth(low) >= 5e6 > bandwidth(low - 0.01)
    assert bandwidth(high) <= 20e6 < bandwidth(high + 0.01)
