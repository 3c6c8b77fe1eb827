"""Ring period fit and the block measurements behind the model's parameters."""

from pathlib import Path

import numpy as np
import pytest

from model.params import Params
from tintrim import fit, logic, measure, pfdcp
from tintrim.ring import Sweep

ring_key = Sweep.key

CASES = Path(__file__).parent / "cases"

A0 = 40e-12
# the low bits are whole unit cells, as the bank is built; the high ones carry the bow
A = tuple(5e-12 * 2 ** b * (1 if b < fit.TIED_BITS else 1 + 0.03 * b) for b in range(7))
D = (-7e-12, 2e-12, 9e-12)


def segments(d):
    """The cubic d for each KVCO code scaled by its segment count, 3 + k."""
    return tuple(tuple((3 + k) * c for c in d) for k in range(8))


KNOWN = (A0, A, segments(D))


def point_set():
    """The bench's global pattern: bits alone and combinations at mid, two bands over the window."""
    points = [(c, 0, 0.0) for c in fit.GLOBAL_CODES]
    points += [(c, k, x) for c in (25, 54) for k in (0, 7) for x in fit.GLOBAL_OFFSETS]
    points += [(25, 7, 0.0), (54, 7, 0.0)]
    return points


def frequencies(coeffs, points):
    return [1 / fit.period(coeffs, c, k, x) for c, k, x in points]


# period fit

def test_known_coefficients_come_back():
    points = point_set()
    a0, a, d = fit.fit_period(points, frequencies(KNOWN, points))
    assert a0 == pytest.approx(A0, rel=1e-6)
    assert a == pytest.approx(A, rel=1e-6)
    # KVCO 0 and 7 measured, the codes between them filled on the line in k
    for k in range(8):
        assert d[k] == pytest.approx(tuple((3 + k) * c for c in D), rel=1e-6)


@pytest.mark.parametrize("which", ["a0", "a3", "a6", "d1", "d3"])
def test_doubled_coefficient_is_seen(which):
    a0, a, d = A0, list(A), list(D)
    if which == "a0":
        a0 *= 2
    elif which == "a3":
        # the tied bits move together: a unit cell twice as large
        a[:fit.TIED_BITS] = [2 * value for value in a[:fit.TIED_BITS]]
    elif which[0] == "a":
        a[int(which[1])] *= 2
    else:
        d[int(which[1]) - 1] *= 2
    points = point_set()
    wrong = frequencies((a0, tuple(a), segments(d)), points)
    fitted = fit.fit_period(points, wrong)
    assert fitted[0] == pytest.approx(a0, rel=1e-6)
    assert fitted[1] == pytest.approx(tuple(a), rel=1e-6)
    assert fitted[2][7] == pytest.approx(segments(d)[7], rel=1e-6)
    # the known coefficients miss these points by far more than a fit error
    assert np.max(np.abs(fit.errors_pct(KNOWN, points, wrong))) > 0.1


def test_error_is_relative_to_the_measured_frequency():
    points = [(25, 0, 0.0)]
    measured = [1 / fit.period(KNOWN, 25, 0, 0.0) / 1.02]
    assert fit.errors_pct(KNOWN, points, measured)[0] == pytest.approx(2.0, rel=1e-9)


def test_weighted_points_are_fitted_closer():
    points = point_set()
    freqs = np.array(frequencies(KNOWN, points))
    # a bow the period form cannot follow, at the operating band only
    bowed = freqs * np.array([1 + 0.004 * (c == 25) * (1 - (x / 0.15) ** 2) for c, _, x in points])
    operating = [i for i, (c, _, _) in enumerate(points) if c == 25]
    plain = fit.fit_period(points, bowed)
    weights = [fit.OPERATING_WEIGHT if i in operating else 1.0 for i in range(len(points))]
    weighted = fit.fit_period(points, bowed, weights)
    chosen = [points[i] for i in operating]

    def worst(coeffs):
        return np.sqrt(np.mean(fit.errors_pct(coeffs, chosen, bowed[operating]) ** 2))

    assert worst(weighted) < worst(plain)


def test_missing_bit_fails():
    points = [p for p in point_set() if not (p[0] >> 6) & 1]
    with pytest.raises(fit.FitError):
        fit.fit_period(points, frequencies(KNOWN, points))


def test_three_voltages_cannot_set_a_cubic():
    points = [p for p in point_set() if abs(p[2]) != 0.075]
    with pytest.raises(fit.FitError):
        fit.fit_period(points, frequencies(KNOWN, points))


@pytest.mark.parametrize("bad", [np.nan, -6e9, 0.0])
def test_garbled_frequency_fails(bad):
    points = point_set()
    freqs = frequencies(KNOWN, points)
    freqs[4] = bad
    with pytest.raises(fit.FitError):
        fit.fit_period(points, freqs)


def test_frequency_count_must_match():
    points = point_set()
    with pytest.raises(fit.FitError):
        fit.fit_period(points, frequencies(KNOWN, points)[:-1])


def test_code_out_of_range_fails():
    with pytest.raises(fit.FitError):
        fit.design_row(128, 0, 0.0)
    with pytest.raises(fit.FitError):
        fit.design_row(3, 8, 0.0)


# gain, lock voltage and codes from a fit

def typical_with_tuning(d):
    """Params.typical() with the cubic d for one segment, (3 + k) d at KVCO k."""
    base = Params.typical()
    base.osc_d = tuple(segments(d) for _ in base.osc_temps)
    base.check()
    return base


def test_gain_of_a_linear_curve():
    p = typical_with_tuning((-7e-12, 0.0, 0.0))
    mid = p.vdd / 2
    period = p.period(25, 1, mid, 25.0)
    # dP/dv = 4 d1, so df/dv = -4 d1 / P^2
    assert fit.gain(p, 25, 1, mid, 25.0) == pytest.approx(4 * 7e-12 / period ** 2, rel=1e-9)
    # three more units give 7/4 of the gain
    assert fit.gain(p, 25, 4, mid, 25.0) == pytest.approx(7 / 4 * fit.gain(p, 25, 1, mid, 25.0), rel=1e-9)


def test_lock_voltage_reaches_target():
    p = typical_with_tuning(D)
    mid = p.vdd / 2
    target = p.frequency(25, 2, mid, 25.0) * 1.004
    v = fit.lock_voltage(p, 25, 2, target, 25.0)
    assert v > mid
    assert p.frequency(25, 2, v, 25.0) == pytest.approx(target, rel=1e-9)
    lower = fit.lock_voltage(p, 25, 2, target / 1.008, 25.0)
    assert lower < mid
    assert p.frequency(25, 2, lower, 25.0) == pytest.approx(target / 1.008, rel=1e-9)


def test_lock_voltage_out_of_reach_is_none():
    p = typical_with_tuning((-7e-12, 0.0, 0.0))
    mid = p.vdd / 2
    # a band away is some 3 % here, far beyond what 0.35 V of a 1 GHz/V curve reaches
    assert fit.lock_voltage(p, 25, 0, p.frequency(25, 0, mid, 25.0) * 1.3, 25.0) is None


def test_predicted_codes_take_the_nearest_band_and_gain():
    p = typical_with_tuning((-7e-12, 0.0, 0.0))
    codes = fit.predicted_codes(p, 25.0)
    mid = p.vdd / 2
    for ratio, (ftrim, kvco) in codes.items():
        target = fit.ndiv(ratio) * p.fref
        here = abs(p.frequency(ftrim, 3, mid, 25.0) - target)
        for other in (ftrim - 1, ftrim + 1):
            if 0 <= other < 128:
                assert here <= abs(p.frequency(other, 3, mid, 25.0) - target)
        per_unit = fit.gain(p, ftrim, 7, mid, 25.0) / 10 / fit.ndiv(ratio)
        best = min(range(8), key=lambda k: abs((3 + k) * per_unit - fit.KVCO_TARGET_PER_N))
        assert kvco == best
    # slower ratios sit at slower bands
    assert codes[0][0] > codes[4][0]


# filter values from the netlist

def test_filter_values_follow_the_spreads():
    text = (CASES / "fit_filter.spice").read_text()
    spread = {"rspread": 1.2, "cspread": 0.8, "wscale": 1.0}
    assert fit.netlist_value(text, "lf", "Rz", spread) == pytest.approx(26.4e3)
    assert fit.netlist_value(text, "lf", "C1", spread) == pytest.approx(4.16e-12)
    # C2 of lf, not the capbank's C2 further down
    assert fit.netlist_value(text, "lf", "C2", spread) == pytest.approx(104e-15)


def test_filter_value_missing_or_garbled_fails():
    text = (CASES / "fit_filter.spice").read_text()
    spread = {"rspread": 1.0, "cspread": 1.0}
    with pytest.raises(fit.FitError):
        fit.netlist_value(text, "lf", "C3", spread)
    with pytest.raises(fit.FitError):
        fit.netlist_value(text, "cp", "C1", spread)
    with pytest.raises(fit.FitError):
        fit.netlist_value((CASES / "fit_filter_garbled.spice").read_text(), "lf", "Rz", spread)


# detector and pump

def test_pump_figures_of_known_log():
    found = fit.pump_figures(pfdcp.parse_results((CASES / "fit_pump_log.txt").read_text()))
    assert found["i_up"] == pytest.approx(45e-6, rel=1e-6)
    assert found["i_dn"] == pytest.approx(40e-6, rel=1e-6)
    assert found["delay_ref_s"] == pytest.approx(20e-12, rel=1e-6)
    assert found["delay_div_s"] == pytest.approx(25e-12, rel=1e-6)
    assert found["reset_s"] == pytest.approx(37e-12, rel=1e-6)


def test_pump_with_swapped_offsets_fails():
    text = (CASES / "fit_pump_log.txt").read_text()
    swapped = text.replace("pfdcp m ", "pfdcp x ").replace("pfdcp p ", "pfdcp m ").replace("pfdcp x ", "pfdcp p ")
    with pytest.raises(pfdcp.MeasureError):
        fit.pump_figures(pfdcp.parse_results(swapped))


def test_pump_garbled_or_missing_fails():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.parse_results((CASES / "fit_pump_garbled.txt").read_text())
    text = (CASES / "fit_pump_log.txt").read_text()
    short = "\n".join(line for line in text.splitlines() if not line.startswith("pfdcp z"))
    with pytest.raises(pfdcp.MeasureError):
        fit.pump_figures(pfdcp.parse_results(short))


# divider restart

def divider_edges(n, period, delay, release):
    clock = np.arange(80) * period + 0.3 * period
    after = clock[clock > release]
    out = np.array([after[n] + delay, after[2 * n] + delay])
    return clock, out


@pytest.mark.parametrize("n, period", [(16, 250e-12), (24, 166.7e-12)])
def test_divider_latency_from_the_nth_edge(n, period):
    clock, out = divider_edges(n, period, 98e-12, 2.0e-9)
    # the output follows edge n + 1 after release by 98 ps: one period after the n-th
    assert fit.divider_latency(clock, out, 2.0e-9, n) == pytest.approx(period + 98e-12, rel=1e-9)


@pytest.mark.parametrize("slip", [-1, 1])
def test_divider_latency_refuses_a_first_period_off_by_one(slip):
    clock, out = divider_edges(20, 200e-12, 98e-12, 2.0e-9)
    after = clock[clock > 2.0e-9]
    with pytest.raises(fit.FitError):
        fit.divider_latency(clock, np.array([after[20 + slip] + 98e-12]), 2.0e-9, 20)


def test_release_phase_moves_only_a_release_near_an_edge():
    release = 3.25 / (16 * fit.FREF)
    # N = 16, 20 and 24 keep their sine; 18 and 22 fall 0.16 and 0.97 of a period after an edge
    assert [fit.release_phase(fit.ndiv(r) * fit.FREF, release) for r in (0, 2, 4)] == [0.0, 0.0, 0.0]
    assert fit.release_phase(18 * fit.FREF, release) == pytest.approx(360 * (0.55 - 0.15625), abs=1e-9)
    assert fit.release_phase(22 * fit.FREF, release) == pytest.approx(360 * (1.55 - 0.96875), abs=1e-9)


def test_divider_latency_needs_edges():
    clock, out = divider_edges(16, 250e-12, 98e-12, 2.0e-9)
    with pytest.raises(measure.MeasureError):
        fit.divider_latency(clock, out[:0], 2.0e-9, 16)
    with pytest.raises(fit.FitError):
        fit.divider_latency(clock[:12], out[:1], 2.0e-9, 16)


class Corner:
    vdd = 0.7
    header = Path("/nokit/header.spice")
    netlist = Path("/nokit/cells.spice")


def deck_lines(deck, start):
    return [line for line in deck.splitlines() if line.startswith(start)]


def test_divider_deck_of_one_ratio_keeps_the_time_axis():
    both = fit.divider_deck(Corner, "d.txt")
    alone = fit.divider_deck(Corner, "d.txt", [2])
    assert deck_lines(both, "* N = ") == ["* N = 16", "* N = 24"]
    assert deck_lines(alone, "* N = ") == ["* N = 20"]
    # ratio code 2 sets m1 alone
    assert "Xdm_0 q0 0 vdd 0 rstb0 out0 vdd 0 divm" in alone
    assert "Xdm_1" not in alone and "sin({vdd/2} {vdd/2} 5e+09)" in alone
    assert "sin({vdd/2} {vdd/2} 4.5e+09 0 0 141.8)" in fit.divider_deck(Corner, "d.txt", [1])
    for start in ("tran ", "Vrel "):
        assert deck_lines(alone, start) == deck_lines(both, start)
    assert "wrdata d.txt v(clk0) v(out0) v(rstb0)\n" in alone


def test_divider_deck_refuses_a_ratio_outside_the_loop():
    with pytest.raises(fit.FitError):
        fit.divider_deck(Corner, "d.txt", [5])


def pulses(time, rises, width, vdd=0.7, ramp=10e-12):
    """Rising edges through vdd/2 exactly at rises, each high for width."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - rise - width) / ramp + 0.5, 0, 1)
    return vdd * wave


def divider_record(ratios, delays, release=0.8125e-9):
    """wrdata columns of the divider deck: the output follows edge N + 1 after release by delay."""
    time = np.arange(0, 6e-9, 1e-12)
    columns = []
    for ratio, delay in zip(ratios, delays):
        n = fit.ndiv(ratio)
        period = 1 / (n * fit.FREF)
        clock = np.arange(0.3 * period, time[-1] - period, period)
        after = clock[clock > release]
        out = [after[n] + delay]
        for wave in (pulses(time, clock, period / 2), pulses(time, out, 4 * period),
                     pulses(time, [release], 10e-9)):
            columns += [time, wave]
    return np.column_stack(columns)


def fake_run(record):
    def run(deck, folder, name):
        Path(folder).mkdir(parents=True)
        np.savetxt(Path(folder) / "divider.txt", record)
        return "tintrim-done"
    return run


@pytest.mark.parametrize("ratios, delays", [((0, 4), (98e-12, 61e-12)), ((4, 0), (61e-12, 98e-12)),
                                            ((2,), (75e-12,))])
def test_measure_divider_keys_each_latency_by_its_n(monkeypatch, tmp_path, ratios, delays):
    monkeypatch.setattr(fit.spice, "run", fake_run(divider_record(ratios, delays)))
    found = fit.measure_divider(Corner, tmp_path, ratios)
    assert sorted(found) == sorted(fit.ndiv(r) for r in ratios)
    for ratio, delay in zip(ratios, delays):
        period = 1 / (fit.ndiv(ratio) * fit.FREF)
        assert found[fit.ndiv(ratio)] == pytest.approx(period + delay, abs=1e-14)


def test_measure_divider_fails_on_a_short_or_missing_record(monkeypatch, tmp_path):
    monkeypatch.setattr(fit.spice, "run", fake_run(divider_record([2], [75e-12])))
    with pytest.raises(fit.FitError):
        fit.measure_divider(Corner, tmp_path, [0, 4])
    monkeypatch.setattr(fit.spice, "run", lambda deck, folder, name: "tintrim-done")
    with pytest.raises(fit.spice.SimulationError):
        fit.measure_divider(Corner, tmp_path / "empty", [2])



def test_measure_divider_at_takes_the_ratios_of_the_n_asked(monkeypatch, tmp_path):
    asked = []

    def measure(corner, folder, ratios):
        asked.append(list(ratios))
        return {fit.ndiv(r): 1e-10 * (r + 1) for r in ratios}

    monkeypatch.setattr(fit, "measure_divider", measure)
    assert fit.measure_divider_at(Corner, tmp_path, [24, 16]) == {24: 5e-10, 16: 1e-10}
    assert asked == [[4, 0]]
    with pytest.raises(fit.FitError, match="N = 17"):
        fit.measure_divider_at(Corner, tmp_path, [16, 17])
    assert len(asked) == 1


def test_measure_divider_at_fails_on_an_n_not_measured(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "measure_divider", lambda corner, folder, ratios: {16: 1e-10})
    with pytest.raises(fit.FitError, match="N = 24"):
        fit.measure_divider_at(Corner, tmp_path, [16, 24])


# hold path and varactor load

def test_decay_constant_of_known_exponential():
    time = np.linspace(0, 100e-9, 4001)
    start = 1e-9
    wave = 0.35 + 0.15 * np.exp(-np.clip(time - start, 0, None) / 6e-9)
    assert fit.decay_constant(time, wave, 0.35, start) == pytest.approx(6e-9, rel=1e-3)
    falling = 0.35 - 0.15 * np.exp(-np.clip(time - start, 0, None) / 3e-9)
    assert fit.decay_constant(time, falling, 0.35, start) == pytest.approx(3e-9, rel=1e-3)


def test_decay_that_never_settles_fails():
    time = np.linspace(0, 100e-9, 401)
    with pytest.raises(fit.FitError):
        fit.decay_constant(time, 0.5 + 0 * time, 0.35, 1e-9)
    with pytest.raises(fit.FitError):
        fit.decay_constant(time, 0.5 + np.nan * time, 0.35, 1e-9)


def test_cycle_mean_ignores_whole_ripple_cycles():
    period = 1 / 6e9
    time = np.linspace(0, 2e-9, 20001)
    current = 1.5e-6 + 40e-6 * np.sin(2 * np.pi * time / period)
    clock = np.arange(0, 2e-9, period) + 0.1 * period
    assert fit.cycle_mean(time, current, clock, 0.1e-9, 1.9e-9) == pytest.approx(1.5e-6, rel=1e-3)


def test_cycle_mean_needs_cycles():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(fit.FitError):
        fit.cycle_mean(time, time * 0, np.array([0.1e-9, 0.2e-9]), 0.0, 1e-9)


# relock time

def settling_edges(lag, tau, cycles=400, write=0.2e-6, period=4e-9):
    """Reference edges and divider edges whose phase error decays from lag with tau after write."""
    ref = np.arange(cycles) * period
    error = np.where(ref > write, lag * np.exp(-np.clip(ref - write, 0, None) / tau), lag)
    return ref, ref + error


@pytest.mark.parametrize("lag", [400e-12, -400e-12])
def test_relock_of_known_decay(lag):
    tau = 0.3e-6
    ref, div = settling_edges(lag, tau)
    # the phase reaches 50 ps at tau ln 8, and the frequency error, |error| / tau, reaches
    # 100 ppm where |error| = 100e-6 tau = 30 ps, later
    found = fit.relock_time(ref, div, 0.2e-6)
    expected = max(tau * np.log(abs(lag) / 50e-12), tau * np.log(abs(lag) / (100e-6 * tau)))
    assert found == pytest.approx(expected, abs=8e-9)


def test_slower_of_two_relocks_is_longer():
    fast = fit.relock_time(*settling_edges(400e-12, 0.2e-6), 0.2e-6)
    slow = fit.relock_time(*settling_edges(400e-12, 0.4e-6), 0.2e-6)
    assert slow > fast
    assert fit.relock_time(*settling_edges(400e-12, 0.2e-6), 0.2e-6) == fast


def test_no_relock_is_none():
    ref, div = settling_edges(400e-12, 10e-6)
    assert fit.relock_time(ref, div, 0.2e-6) is None
    # settled, but not for 25 cycles before the record ends
    ref, div = settling_edges(400e-12, 0.3e-6, cycles=200)
    assert fit.relock_time(ref, div, 0.2e-6) is None


def test_relock_garbled_edges_fail():
    ref, div = settling_edges(400e-12, 0.3e-6)
    div[50] = np.nan
    with pytest.raises(measure.MeasureError):
        fit.relock_time(ref, div, 0.2e-6)
    with pytest.raises(measure.MeasureError):
        fit.relock_time(ref[:1], div, 0.2e-6)


def test_varactor_load_between_measured_codes():
    measured = {1: 40e-15, 7: 100e-15}
    assert fit.c_var_at(measured, 7) == 100e-15
    assert fit.c_var_at(measured, 3) == pytest.approx(60e-15)
    with pytest.raises(fit.FitError):
        fit.c_var_at({1: 40e-15}, 3)


class FakeRing:
    """Ring runs answered from the known period form."""

    def __init__(self):
        self.asked = []

    def __call__(self, temp, points):
        self.asked += list(points)
        return frequencies(KNOWN, points)

    def points(self):
        return len(set(self.asked))


class FakeCorner:
    vdd, temp, rspread, cspread, wscale = 0.7, 25.0, 1.0, 1.0, 1.0


def test_refit_measures_only_new_codes():
    ring_runs = FakeRing()
    points = point_set()
    global_set = (points, frequencies(KNOWN, points))
    codes = {r: (54 - 7 * r, 2) for r in range(5)}
    blocks = {"i_up": 45e-6, "i_dn": 45e-6, "reset_s": 40e-12, "delay_ref_s": 20e-12, "delay_div_s": 20e-12,
              "r": 22e3, "c1": 5.2e-12, "c2": 133e-15, "hold_r": 1e3, "div_latency_s": 300e-12}
    result = fit.Fit(codes=codes, c_var={2: 50e-15, 7: 100e-15})
    result.state = {"corner": FakeCorner(), "ring": ring_runs, "sets": {25.0: global_set},
                    "operating": {25.0: fit.tuning_points(codes.values(), 0.7)}, "errors": {25.0: 0.0},
                    "coeffs": {25.0: KNOWN}, "temps": [25.0], "blocks": blocks, "sensitivity": 1.0}
    assert not fit.refit_codes(result, codes)
    assert ring_runs.asked == []
    moved = dict(codes)
    moved[1] = (48, 3)
    assert fit.refit_codes(result, moved)
    # 10 mV either side of each outer trip point (64 mV), vdd/2 and vdd/2 -+ 0.164 V
    asked = sorted(p for p in ring_runs.asked if p[:2] == (48, 3))
    assert [p[2] for p in asked] == pytest.approx([-0.164, -0.074, -0.054, 0.0, 0.054, 0.074, 0.164], abs=1e-6)
    assert result.codes[1] == (48, 3)
    assert result.params.osc_a0[0] == pytest.approx(A0, rel=1e-6)
    assert result.params.osc_kvco_fitted == ((0, 2, 3, 7),)
    assert result.params.osc_d[0][3] == pytest.approx(segments(D)[3], rel=1e-6)
    assert result.params.c_var == 50e-15

    # the calibration's codes bring their band's level alone, or a KVCO code not yet tuned
    before = set(result.state["operating"][25.0])
    calibrated = dict(moved)
    calibrated[2] = (41, 2)
    calibrated[3] = (33, 5)
    assert fit.refit_codes(result, calibrated, tune=False)
    assert sorted(set(result.state["operating"][25.0]) - before) == sorted(
        [(41, 2, 0.0)] + fit.tuning_points([(33, 5)], 0.7))
    assert set(ring_runs.asked) == set(result.state["operating"][25.0])


# the fit in two steps: the band law at vdd/2, each code's cubic at its pairs' own levels

def operating_set(pairs):
    points = point_set() + fit.tuning_points(pairs, 0.7)
    return points, [1.0] * len(point_set()) + fit.tuning_weights(fit.tuning_points(pairs, 0.7), 0.7)


def test_ring_fit_known_coefficients_come_back():
    points, weights = operating_set([(25, 1), (30, 3)])
    a0, a, d = fit.fit_ring(points, frequencies(own_law(), points), weights)
    assert a0 == pytest.approx(A0, rel=1e-6)
    assert a == pytest.approx(A, rel=1e-6)
    for k, cubic in OWN.items():
        assert d[k] == pytest.approx(cubic, rel=1e-6)


@pytest.mark.parametrize("change", ["double", "swap"])
def test_ring_fit_sees_a_doubled_or_swapped_cubic(change):
    wrong = dict(OWN)
    d1, d2, d3 = OWN[1]
    wrong[1] = (2 * d1, 2 * d2, 2 * d3) if change == "double" else (-d1, d2, d3)
    points, weights = operating_set([(25, 1)])
    fitted = fit.fit_ring(points, frequencies((A0, A, fit.fill_codes(wrong)), points), weights)
    assert fitted[2][1] == pytest.approx(wrong[1], rel=1e-6)
    assert fitted[2][1][0] == pytest.approx((2 if change == "double" else -1) * d1, rel=1e-6)


def test_band_error_at_a_code_leaves_its_cubic_straight():
    # the ring 1 % slower at FTRIM 25 than any band law gives: the one-step fit bends KVCO 1's
    # cubic to take it up, the two-step fit keeps it and the level alone is off
    points, weights = operating_set([(25, 1), (30, 3)])
    freqs = np.array(frequencies(own_law(), points)) / np.array([1.01 if c == 25 else 1.0 for c, _, _ in points])
    two = fit.fit_ring(points, freqs, weights)
    one = fit.fit_period(points, freqs, weights)
    assert two[2][1] == pytest.approx(OWN[1], rel=1e-6)
    x = 0.063

    def slope(cubic):
        return cubic[0] + 2 * cubic[1] * x + 3 * cubic[2] * x * x

    assert abs(slope(one[2][1]) / slope(OWN[1]) - 1) > 0.05
    assert slope(two[2][1]) == pytest.approx(slope(OWN[1]), rel=1e-6)


def test_ring_fit_needs_a_band_law_and_four_voltages():
    points, weights = operating_set([(25, 1)])
    freqs = frequencies(own_law(), points)
    # no point at vdd/2 with bit 6
    keep = [i for i, (c, _, x) in enumerate(points) if not (x == 0.0 and (c >> 6) & 1)]
    with pytest.raises(fit.FitError):
        fit.fit_ring([points[i] for i in keep], [freqs[i] for i in keep], [weights[i] for i in keep])
    # KVCO 3 at three voltages cannot set its cubic beside its own level
    extra = [(30, 3, x) for x in (-0.17, 0.0, 0.17)]
    with pytest.raises(fit.FitError):
        fit.fit_ring(points + extra, freqs + frequencies(own_law(), extra), weights + [1.0] * 3)


@pytest.mark.parametrize("bad", [np.nan, -6e9, 0.0])
def test_ring_fit_garbled_input_fails(bad):
    points, weights = operating_set([(25, 1)])
    freqs = frequencies(own_law(), points)
    with pytest.raises(fit.FitError):
        fit.fit_ring(points, freqs[:-1], weights)
    with pytest.raises(fit.FitError):
        fit.fit_ring(points, freqs, weights[:-1])
    freqs[-3] = bad
    with pytest.raises(fit.FitError):
        fit.fit_ring(points, freqs, weights)


def test_tuning_weights_favour_vdd_2_and_the_trip_points():
    offsets = fit.tuning_offsets(0.7)
    weights = fit.tuning_weights([(25, 1, x) for x in offsets], 0.7)
    far = fit.OPERATING_WEIGHT * fit.FAR_WEIGHT
    assert weights == pytest.approx([far] + [fit.OPERATING_WEIGHT] * 2 + [fit.MID_WEIGHT]
                                    + [fit.OPERATING_WEIGHT] * 2 + [far])


def test_measured_points_tune_only_the_tuned_pairs():
    points = fit.measured_points([(25, 1), (26, 1), (30, 3)], [(25, 1)], 0.7)
    assert points == sorted(fit.tuning_points([(25, 1)], 0.7) + [(26, 1, 0.0), (30, 3, 0.0)])


def test_tuned_pairs_take_the_searches_and_each_kvco_code():
    params = Params.typical()
    pairs = fit.codes_in_use(params, (-40.0, 25.0, 105.0))[25.0]
    tuned = fit.tuned_pairs(params, 25.0, pairs)
    searched = set((f, k) for f, k, _ in fit.searched_codes(params, 25.0).values())
    assert set(tuned) <= set(pairs)
    assert all(fit.within_reach(pair, tuned) for pair in searched)
    assert (fit.predicted_codes(params, 25.0)[4][0], 7) in tuned
    assert set(k for _, k in tuned) == set(k for _, k in pairs)
    # a pair tuned before stays tuned
    assert (90, 5) in fit.tuned_pairs(params, 25.0, pairs, [(90, 5)])


# slopes at the outer trip points

def test_trip_slopes_of_a_straight_ring():
    # 1 GHz/V about 4 GHz: the same slope at both trip points, from 74 and 54 mV either side
    slopes = fit.trip_slopes(lambda x: 4e9 + 1e9 * x, 0.7)
    assert slopes == pytest.approx({"low": 1e9, "high": 1e9}, rel=1e-9)
    bowed = fit.trip_slopes(lambda x: 4e9 + 1e9 * x - 4e9 * x * x, 0.7)
    assert bowed["low"] == pytest.approx(1e9 * (1 + 8 * 0.064), rel=1e-9)
    assert bowed["high"] == pytest.approx(1e9 * (1 - 8 * 0.064), rel=1e-9)
    assert fit.trip_slopes(lambda x: None if x > 0 else 4e9, 0.7) == {"low": 0.0}


class KnownRing:
    """Ring runs with a measured sweep at 25 C holding the given points."""

    class Sweep:
        key = staticmethod(ring_key)

    def __init__(self, freqs):
        self.corner = FakeCorner()
        sweep = self.Sweep()
        sweep.known = {ring_key((f, k, 0.35 + x)): value for (f, k, x), value in freqs.items()}
        self.sweeps = {25.0: sweep}


def test_slope_errors_of_a_doubled_and_a_swapped_slope():
    params = typical_with_tuning((-7e-12, 15e-12, 0.0))
    points = fit.tuning_points([(25, 1)], 0.7)
    exact = {p: params.frequency(25, 1, 0.35 + p[2]) for p in points}
    assert fit.slope_errors_pct(params, KnownRing(exact), 25.0, 25, 1) == (
        pytest.approx({"low": 0.0, "high": 0.0}, abs=1e-6), 25)
    middle = params.frequency(25, 1, 0.35)
    doubled = {p: middle + 2 * (value - middle) for p, value in exact.items()}
    assert fit.slope_errors_pct(params, KnownRing(doubled), 25.0, 25, 1)[0] == pytest.approx(
        {"low": -50.0, "high": -50.0}, rel=1e-6)
    swapped = {p: 2 * middle - value for p, value in exact.items()}
    assert fit.slope_errors_pct(params, KnownRing(swapped), 25.0, 25, 1)[0] == pytest.approx(
        {"low": -200.0, "high": -200.0}, rel=1e-6)
    # a pair two codes off is checked at the tuned one, three off or at another KVCO code or
    # temperature not at all
    errors, code = fit.slope_errors_pct(params, KnownRing(doubled), 25.0, 27, 1)
    assert code == 25 and errors["high"] < -49.0
    assert fit.slope_errors_pct(params, KnownRing(exact), 25.0, 28, 1) == ({}, None)
    assert fit.slope_errors_pct(params, KnownRing(exact), 25.0, 25, 2) == ({}, None)
    assert fit.slope_errors_pct(params, KnownRing(exact), 105.0, 25, 1) == ({}, None)


def test_nearest_tuned_code_checks_the_slope():
    params = typical_with_tuning((-7e-12, 15e-12, 0.0))
    freqs = {}
    for code, scale in ((24, 2.0), (27, 1.25)):
        middle = params.frequency(code, 1, 0.35)
        for point in fit.tuning_points([(code, 1)], 0.7):
            freqs[point] = middle + scale * (params.frequency(code, 1, 0.35 + point[2]) - middle)
    # 25 lies one code from 24 and two from 27, 26 the other way round
    assert fit.slope_errors_pct(params, KnownRing(freqs), 25.0, 25, 1)[1] == 24
    assert fit.slope_errors_pct(params, KnownRing(freqs), 25.0, 26, 1)[1] == 27
    assert fit.slope_errors_pct(params, KnownRing(freqs), 25.0, 26, 1)[0]["low"] == pytest.approx(-20.0, rel=1e-6)


def test_tuned_pairs_within_reach_stand_for_their_code():
    assert fit.within_reach((27, 1), [(25, 1)])
    assert not fit.within_reach((28, 1), [(25, 1)])
    assert not fit.within_reach((25, 2), [(25, 1)])
    params = Params.typical()
    pairs = fit.codes_in_use(params, (-40.0, 25.0, 105.0))[25.0]
    tuned = fit.tuned_pairs(params, 25.0, pairs)
    assert all(fit.within_reach(pair, tuned) for pair in pairs)
    assert not any(fit.within_reach(pair, [p for p in tuned if p != pair]) for pair in tuned)


# tuning law of each KVCO code

# unequal cubics, not in proportion to 3 + k: KVCO 1 bends twice as much as KVCO 7 per segment
OWN = {0: (-21e-12, 6e-12, 27e-12), 1: (-30e-12, 40e-12, 60e-12), 3: (-40e-12, 30e-12, 20e-12),
       7: (-70e-12, 20e-12, 90e-12)}


def own_law():
    return (A0, A, fit.fill_codes(OWN))


def test_law_that_differs_per_code_is_recovered():
    points = point_set() + fit.tuning_points([(25, 1), (30, 3)], 0.7)
    a0, a, d = fit.fit_period(points, frequencies(own_law(), points))
    assert a0 == pytest.approx(A0, rel=1e-6)
    for k, cubic in OWN.items():
        assert d[k] == pytest.approx(cubic, rel=1e-6)
    # KVCO 2 halfway between 1 and 3, KVCO 5 halfway between 3 and 7
    assert d[2] == pytest.approx((-35e-12, 35e-12, 40e-12), rel=1e-6)
    assert d[5] == pytest.approx((-55e-12, 25e-12, 55e-12), rel=1e-6)
    # the (3 + k) law from KVCO 7 would put KVCO 1's top-of-window slope far off
    scaled = tuple(0.4 * c for c in OWN[7])
    x = 0.17
    assert abs((OWN[1][0] + 2 * OWN[1][1] * x + 3 * OWN[1][2] * x * x)
               / (scaled[0] + 2 * scaled[1] * x + 3 * scaled[2] * x * x) - 1) > 0.3


def test_fill_codes_between_and_outside_the_measured():
    low, high = (-10e-12, 2e-12, 4e-12), (-24e-12, 8e-12, 0.0)
    rows = fit.fill_codes({2: low, 5: high})
    assert rows[2] == low and rows[5] == high
    assert rows[3] == pytest.approx((-14.6667e-12, 4e-12, 2.6667e-12), rel=1e-4)
    # outside: the nearest measured code times the segment counts' ratio
    assert rows[0] == pytest.approx(tuple(3 / 5 * c for c in low), rel=1e-12)
    assert rows[7] == pytest.approx(tuple(10 / 8 * c for c in high), rel=1e-12)
    assert fit.fill_codes({4: low})[1] == pytest.approx(tuple(4 / 7 * c for c in low), rel=1e-12)


def test_fill_codes_garbled_fails():
    with pytest.raises(fit.FitError):
        fit.fill_codes({})
    with pytest.raises(fit.FitError):
        fit.fill_codes({8: (1e-12, 0.0, 0.0)})


def test_code_off_mid_without_a_cubic_fails():
    with pytest.raises(fit.FitError):
        fit.design_row(25, 3, 0.1, (0, 7))
    # at vdd/2 no cubic is needed
    assert fit.design_row(25, 3, 0.0, (0, 7))[1:8].tolist() == [1, 0, 0, 1, 1, 0, 0]


def test_code_at_two_voltages_cannot_set_its_cubic():
    points = point_set() + [(30, 3, x) for x in (-0.17, 0.0, 0.17)]
    with pytest.raises(fit.FitError):
        fit.fit_period(points, frequencies(own_law(), points))


# vdd/2 -+ (3 vdd/14 + 14 mV): wider than the window's outer trip points (64 mV at 0.7 V)
@pytest.mark.parametrize("vdd, edge", [(0.7, 0.164), (0.735, 0.1715), (0.665, 0.1565)])
def test_tuning_offsets_span_the_wide_window(vdd, edge):
    offsets = fit.tuning_offsets(vdd)
    assert len(offsets) == 7
    assert offsets[0] == pytest.approx(-edge, abs=1e-6)
    assert offsets[-1] == pytest.approx(edge, abs=1e-6)
    assert offsets[3] == 0.0


@pytest.mark.parametrize("ftrim, calibrated, code, expected", [
    (30, 30, 3, 3), (35, 30, 3, 3), (36, 30, 3, 4), (47, 30, 3, 4), (48, 30, 3, 5),
    (24, 30, 3, 2), (13, 30, 3, 2), (12, 30, 3, 1), (90, 30, 3, 7), (0, 60, 3, 0)])
def test_corrected_kvco_as_the_controller(ftrim, calibrated, code, expected):
    assert fit.corrected_kvco(code, ftrim, calibrated) == expected


def test_codes_in_use_of_typical_ring():
    params = Params.typical()
    found = fit.codes_in_use(params, (-40.0, 25.0, 105.0))
    # every ratio's calibrated codes and the band of its search, KVCO 7 at ratio 4's band
    assert found[25.0] == [(24, 1), (25, 1), (25, 7), (28, 2), (31, 2), (32, 2), (36, 3), (41, 3), (42, 3)]
    # calibrated at 105 C (FTRIM 37, KVCO 3), ratio 0 runs at -40 C at FTRIM 46, nine codes
    # up, one KVCO step more; ratio 4 at 105 C after -40 C six codes down, one step less
    assert (46, 4) in found[-40.0]
    assert (22, 0) in found[105.0]
    assert (22, 7) in found[105.0]


# the loop at a window trip point

def test_trip_point_loop_takes_the_local_slope():
    params = typical_with_tuning((-7e-12, 10e-12, 0.0))
    mid = params.vdd / 2
    target = 24 * params.fref
    loop, v, kvco_n = fit.linear_loop(params, 4, 25, 1, 25.0, 20e-15, vctrl=mid + 0.17)
    assert v == mid + 0.17
    # dP/dv = 4 (d1 + 2 d2 x) at N fref
    assert kvco_n == pytest.approx(-4 * (-7e-12 + 2 * 10e-12 * 0.17) * target ** 2 / 24, rel=1e-9)
    low = fit.linear_loop(params, 4, 25, 1, 25.0, 20e-15, vctrl=mid - 0.17)[2]
    assert low == pytest.approx(-4 * (-7e-12 - 2 * 10e-12 * 0.17) * target ** 2 / 24, rel=1e-9)
    assert low > kvco_n
    # at half the isel the pump current halves
    assert fit.linear_loop(params, 4, 25, 1, 25.0, 20e-15, isel=2, vctrl=mid)[0].icp == pytest.approx(
        0.25 * (params.i_up + params.i_dn), rel=1e-12)


def test_trip_point_above_the_tuning_top_has_no_loop():
    # the period stops falling 0.14 V above vdd/2
    params = typical_with_tuning((-7e-12, 2.5e-11, 0.0))
    mid = params.vdd / 2
    assert fit.linear_loop(params, 4, 25, 1, 25.0, 20e-15, vctrl=mid + 0.17) is None
    assert fit.linear_loop(params, 4, 25, 1, 25.0, 20e-15, vctrl=mid + 0.13) is not None


# fine bank

def test_fine_unit_known_answer():
    # two codes, each 1.6 ps slower a fine unit; fine 2 adds 3.2 ps
    points = [(25, 1, 0.0, 0), (25, 1, 0.0, 1), (25, 1, 0.0, 2), (54, 3, 0.0, 0), (54, 3, 0.0, 2)]
    periods = [166.7e-12, 168.3e-12, 169.9e-12, 250e-12, 253.2e-12]
    assert fit.fine_unit(points, [1 / p for p in periods]) == pytest.approx(1.6e-12, rel=1e-6)
    assert fit.fine_points({(25, 1)}) == [(25, 1, 0.0, 0), (25, 1, 0.0, 1), (25, 1, 0.0, 2)]


def test_fine_unit_needs_a_base_and_a_slower_ring():
    with pytest.raises(fit.FitError, match="no code measured"):
        fit.fine_unit([(25, 1, 0.0, 1)], [6e9])
    with pytest.raises(fit.FitError, match="does not slow"):
        fit.fine_unit([(25, 1, 0.0, 0), (25, 1, 0.0, 1)], [6e9, 6.01e9])
    with pytest.raises(fit.FitError, match="garbled"):
        fit.fine_unit([(25, 1, 0.0, 0), (25, 1, 0.0, 1)], [6e9, float("nan")])


# the search's last decision on a fitted ring

def shifted(d, period_at_25):
    """typical_with_tuning(d) with FTRIM 25 at period_at_25 at vdd/2 and 25 C (codes 5 ps apart)."""
    params = typical_with_tuning(d)
    params.osc_a0 = tuple(a + period_at_25 - params.period(25, 0, params.vdd / 2, 25.0) for a in params.osc_a0)
    return params


def test_position_one_fine_step_into_the_faster_band():
    # FTRIM 25 at 6.1 GHz at the fine tap (vdd/2): 25 is fast at the hold tap and 26 slow, so
    # positions 75 to 78 are read at the fine tap, 6.100, 6.039, 5.978 and 5.919 GHz
    params = shifted((-7e-12, 0.0, 0.0), 1 / 6.1e9)
    assert fit.last_decision(params, 4, 1, 25.0) == (25, 1, 1)


def test_position_three_fine_steps_up_is_the_slower_band():
    # FTRIM 25 at 6.0024 GHz: slow at the hold tap (5.990 GHz), so the flip is 24 to 25, and
    # position 75 (FTRIM 25, fine 0) still reads fast at the fine tap
    params = shifted((-7e-12, 0.0, 0.0), 166.6e-12)
    assert fit.last_decision(params, 4, 1, 25.0) == (25, 1, 0)


def test_position_stays_at_the_flip_band():
    # FTRIM 25 at 6.03 GHz: fast at the hold tap (6.017 GHz), and one fine step slower reads
    # 5.970 GHz at the fine tap
    params = shifted((-7e-12, 0.0, 0.0), 1 / 6.03e9)
    assert fit.last_decision(params, 4, 1, 25.0) == (25, 1, 0)


def test_search_keeps_every_segment():
    # the retired rule took FTRIM 25 at KVCO 0 here, one segment fewer
    params = shifted((-7e-12, 0.0, 0.0), 1 / 6.1e9)
    assert fit.last_decision(params, 4, 1, 25.0)[1] == 1
    assert fit.last_decision(params, 4, 7, 25.0)[1] == 7


def test_position_of_a_ring_too_slow_is_zero():
    # FTRIM 0 at 4.8 GHz
    params = shifted((-7e-12, 0.0, 0.0), 1 / 3e9)
    assert fit.last_decision(params, 4, 1, 25.0) == (0, 1, 0)


def test_position_of_the_typical_ring_as_the_controller_rule():
    params = Params.typical()
    found = {temp: fit.last_decision(params, 4, 1, temp) for temp in (-40.0, 25.0, 105.0)}
    assert found == {-40.0: (27, 1, 2), 25.0: (24, 1, 2), 105.0: (22, 1, 0)}
    for temp, (ftrim, kvco, fine) in found.items():
        assert 3 * ftrim + fine == logic.rule_position(params, 4, kvco, temp)


@pytest.mark.parametrize("ratio, kvco", [(5, 1), (-1, 1), (4, 8), (4, -1), (4, 1.5)])
def test_search_of_garbled_codes_fails(ratio, kvco):
    with pytest.raises(fit.FitError):
        fit.last_decision(Params.typical(), ratio, kvco, 25.0)


def test_searched_codes_follow_the_decision():
    params = shifted((-7e-12, 0.0, 0.0), 1 / 6.1e9)
    picked = fit.predicted_codes(params, 25.0)
    searched = fit.searched_codes(params, 25.0)
    assert searched[4] == fit.last_decision(params, 4, picked[4][1], 25.0)
    assert sorted(searched) == list(fit.RATIOS)


def test_tied_bits_take_one_unit_cell():
    """A bit 0 off its share of the unit shows as a fit error, not as a free coefficient."""
    points = point_set()
    a = list(A)
    a[0] *= 3
    fitted = fit.fit_period(points, frequencies((A0, tuple(a), segments(D)), points))
    units = [fitted[1][b] / 2 ** b for b in range(fit.TIED_BITS)]
    assert units == pytest.approx([units[0]] * fit.TIED_BITS, rel=1e-9)


def test_tuning_points_span_at_least_the_wide_window():
    offsets = fit.tuning_offsets(0.7)
    half = 0.7 * fit.TUNING_HALF_SPAN + fit.window.TRIP_BEYOND
    assert offsets[0] == pytest.approx(-half, abs=1e-6)
    assert offsets[-1] == pytest.approx(half, abs=1e-6)
    assert len(offsets) == fit.TUNING_POINTS
