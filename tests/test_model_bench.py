"""The model bench's loop figures at the lock voltage and the window's outer trip points."""

import importlib.util
import itertools
from pathlib import Path

import pytest

from test_fit import typical_with_tuning
from tintrim import window

BENCH = Path(__file__).resolve().parent.parent / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

C_VAR = {1: 40e-15, 7: 100e-15}


def test_points_of_a_straight_curve_are_alike():
    # period linear in vctrl: at N fref every point has the same Kvco/N
    params = typical_with_tuning((-7e-12, 0.0, 0.0))
    found = model_bench.operating_figures(params, 4, 25, 1, 25.0, C_VAR)
    assert found["lock"]["kvco_n"] == pytest.approx(found["low"]["kvco_n"], rel=1e-9)
    assert found["high"]["bw_hz"] == pytest.approx(found["low"]["bw_hz"], rel=1e-6)
    low, high = window.outer_trips(0.7)
    assert (found["low"]["vlock"], found["high"]["vlock"]) == (low, high)


def test_bowed_curve_loses_gain_at_the_top():
    # dP/dv = 4 (-7 + 30 x) ps/V, less gain towards the top; the trip points lie 64 mV either side
    params = typical_with_tuning((-7e-12, 15e-12, 0.0))
    found = model_bench.operating_figures(params, 4, 25, 1, 25.0, C_VAR)
    lock = found["lock"]
    x = lock["vlock"] - 0.35
    edge = window.outer_trips(0.7)[1] - 0.35
    assert edge == pytest.approx(0.064)
    assert found["high"]["kvco_n"] / lock["kvco_n"] == pytest.approx((-7 + 30 * edge) / (-7 + 30 * x), rel=1e-6)
    assert found["low"]["kvco_n"] / lock["kvco_n"] == pytest.approx((-7 - 30 * edge) / (-7 + 30 * x), rel=1e-6)
    assert found["high"]["bw_hz"] < lock["bw_hz"] < found["low"]["bw_hz"]


def test_point_past_the_tuning_top_counts_as_zero(capsys):
    # the period stops falling at 0.05 V above vdd/2, inside the high trip point
    params = typical_with_tuning((-7e-12, 70e-12, 0.0))
    found = model_bench.operating_figures(params, 4, 25, 1, 25.0, C_VAR)
    assert found["high"] is None
    assert model_bench.print_point("r4_t25_high", found["high"]) == (0.0, 0.0)
    assert "r4_t25_high_reach = 0" in capsys.readouterr().out


def test_fine_code_moves_the_lock_voltage():
    # 28 ps/V at KVCO 1 and a fine unit of 1.667 ps at 25 C: 59.5 mV up a fine code
    params = typical_with_tuning((-7e-12, 0.0, 0.0))
    locks = [model_bench.operating_figures(params, 4, 25, 1, 25.0, C_VAR, fine=n)["lock"] for n in range(3)]
    assert locks[1]["vlock"] - locks[0]["vlock"] == pytest.approx(1.6667e-12 / 28e-12, rel=1e-3)
    assert locks[2]["vlock"] - locks[0]["vlock"] == pytest.approx(2 * 1.6667e-12 / 28e-12, rel=1e-3)
    # the trip points do not move with it
    high = [model_bench.operating_figures(params, 4, 25, 1, 25.0, C_VAR, fine=n)["high"] for n in (0, 2)]
    assert high[0]["bw_hz"] == high[1]["bw_hz"]


def test_fine_code_out_of_range_fails():
    params = typical_with_tuning((-7e-12, 0.0, 0.0))
    for fine in (4, -1, 0.5):
        with pytest.raises(ValueError):
            model_bench.loop_figures(params, 4, 25, 1, 25.0, C_VAR, fine=fine)


class Trace:
    def __init__(self, values):
        self.values = values

    def value_at(self, name, time):
        return self.values[name]


def test_running_codes_take_the_fine_code():
    trace = Trace({"ftrim": 24, "kvco": 1, "lock": 1, "fine": 2})
    assert model_bench.running_codes(trace, {4: 1e-6}) == {4: (24, 1, 1, 2)}
    with pytest.raises(KeyError):
        model_bench.running_codes(Trace({"ftrim": 24, "kvco": 1, "lock": 1}), {4: 1e-6})


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_worst_found_in_any_order(capsys, order):
    figures = [("r0_m40_high", (3.3e6, 54.1)), ("r4_t25_lock", (10.4e6, 65.6)), ("r2_t105_low", (21.6e6, 60.0))]
    table = dict(figures[i] for i in order)
    least, most, margin = model_bench.print_worst(table, "fallback_")
    assert (least, most, margin) == ("r0_m40_high", "r2_t105_low", "r0_m40_high")
    out = capsys.readouterr().out
    assert "fallback_bw_min_mhz = 3.3\n" in out
    assert "fallback_bw_max_mhz = 21.6\n" in out
    assert "fallback_pm_min_deg = 54.1\n" in out
    assert "fallback_bw_min_mhz lies at ratio 0 (N = 16), -40 C, high threshold's outer trip point" in out
    assert "fallback_bw_max_mhz lies at ratio 2 (N = 20), 105 C, low threshold's outer trip point" in out


def test_unreachable_point_is_the_least(capsys):
    table = {"r1_t25_lock": (9e6, 60.0), "r3_t25_high": (0.0, 0.0)}
    assert model_bench.print_worst(table)[0] == "r3_t25_high"
    assert "bw_min_mhz = 0\n" in capsys.readouterr().out


def test_garbled_point_name_fails():
    with pytest.raises((ValueError, KeyError)):
        model_bench.worst_place("r4_t25_middle")
    with pytest.raises(ValueError):
        model_bench.worst_place("r4_lock")


# temperature ramps both ways

def ramp(period_ps, relock_us, gated_us=1.0):
    return {"start_codes": (31, 1), "ftrim": 20, "kvco": 0, "fine": 2, "steps": 9, "lost": 0, "figures": None,
            "min_period_s": None if period_ps is None else period_ps * 1e-12, "gated_s": gated_us * 1e-6,
            "relock": None if relock_us is None else relock_us * 1e-6}


def figures_of(text):
    return dict((name, float(value)) for name, value in
                (line.split(" = ") for line in text.splitlines() if " = " in line))


@pytest.mark.parametrize("heat, cool, shortest, slowest", [
    ((166.6312, 1.73), (166.4049, 1.52), 166.405, 1.73),
    ((166.4049, 1.52), (166.6312, 1.73), 166.405, 1.73)])
def test_ramps_take_the_worse_direction(capsys, heat, cool, shortest, slowest):
    model_bench.print_ramps({"heat": ramp(*heat, gated_us=3.5), "cool": ramp(*cool, gated_us=2.25)})
    out = capsys.readouterr().out
    found = figures_of(out)
    assert found["ramp_min_period_ps"] == shortest
    assert found["ramp_relock_us"] == pytest.approx(slowest)
    assert found["ramp_heat_gated_us"] == 3.5 and found["ramp_cool_gated_us"] == 2.25
    assert found["ramp_heat_c_per_us"] == 1.45 and found["ramp_cool_c_per_us"] == -1.45
    # three decimals of a picosecond
    assert found["ramp_heat_min_period_ps"] == round(heat[0], 3)


def test_unsettled_relock_is_the_window(capsys):
    model_bench.print_ramps({"heat": ramp(166.7, 1.7), "cool": ramp(166.7, None)})
    found = figures_of(capsys.readouterr().out)
    assert found["ramp_relock_us"] == 5.0 and found["ramp_relock_settled"] == 0


def test_failed_ramp_leaves_the_rows_without_a_value(capsys):
    model_bench.print_ramps({"heat": ramp(166.7, 1.7), "cool": None})
    found = figures_of(capsys.readouterr().out)
    assert found["ramp_cool_ran"] == 0 and found["ramp_heat_ran"] == 1
    assert "ramp_min_period_ps" not in found and "ramp_relock_us" not in found


def test_clock_that_never_ran_prints_no_period(capsys):
    model_bench.print_ramps({"heat": ramp(None, 1.7), "cool": ramp(166.7, 1.7)})
    found = figures_of(capsys.readouterr().out)
    assert found["ramp_heat_clock_ran"] == 0
    assert "ramp_min_period_ps" not in found


# slope at the trip points against the ring's

def slope_ring(params, scales):
    """Measured ring at 25 C: each ratio r's pair (25 + r, 1) with its slope times scales[r]."""
    from test_fit import KnownRing
    from tintrim import fit
    freqs = {}
    for ratio, scale in scales.items():
        middle = params.frequency(25 + ratio, 1, 0.35)
        for point in fit.tuning_points([(25 + ratio, 1)], 0.7):
            freqs[point] = middle + scale * (params.frequency(25 + ratio, 1, 0.35 + point[2]) - middle)
    return KnownRing(freqs)


@pytest.mark.parametrize("worst", [0, 3])
def test_slope_errors_take_the_worst_ratio(capsys, worst):
    params = typical_with_tuning((-7e-12, 15e-12, 0.0))
    scales = {r: 1.0 for r in range(5)}
    scales[worst] = 2.0
    scales[3 - worst] = 1.25
    operating = {25.0: {r: (25 + r, 1, 0) for r in range(5)}}
    model_bench.print_slope_errors(params, slope_ring(params, scales), operating)
    out = capsys.readouterr().out
    assert "tuning_slope_err_pct = 50" in out
    assert "lies at ratio %d (N = %d), 25 C" % (worst, 16 + 2 * worst) in out
    # N = 16 and 24 are printed one by one, the others only count in the largest
    expected = {0: -50.0 if worst == 0 else -20.0, 4: 0.0}
    for ratio, value in expected.items():
        for point in ("low", "high"):
            line = [text for text in out.splitlines() if text.startswith("r%d_t25_%s_slope_err_pct =" % (ratio, point))]
            assert len(line) == 1 and float(line[0].split("=")[1]) == pytest.approx(value, abs=1e-6)
    assert "r3_t25_low_slope_err_pct" not in out


def test_slope_errors_without_tuning_points(capsys):
    params = typical_with_tuning((-7e-12, 15e-12, 0.0))
    operating = {25.0: {r: (25 + r, 1, 0) for r in range(5)}}
    model_bench.print_slope_errors(params, slope_ring(params, {4: 1.0}), operating)
    out = capsys.readouterr().out
    # ratio 4's pair stands for ratios 2 and 3, two and one codes away
    assert "r0_t25: the ring has no tuning points near FTRIM 25, KVCO 1" in out
    assert "r1_t25: the ring has no tuning points near FTRIM 26, KVCO 1" in out
    assert "r2_t25: slopes checked at FTRIM 29, the nearest tuned code to FTRIM 27" in out
    assert "tuning_slope_err_pct = 0" in out
    model_bench.print_slope_errors(params, slope_ring(params, {}), operating)
    out = capsys.readouterr().out
    assert "tuning_slope_err_pct =" not in out
    assert "no ratio has tuning points" in out
