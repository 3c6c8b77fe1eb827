"""Frequency, coverage and tuning arithmetic of the ring bench."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tintrim import measure, ring, spice

CASES = Path(__file__).parent / "cases"


def bands_case():
    return np.loadtxt(CASES / "ring_bands.csv", delimiter=",", skiprows=1)


# frequency from a waveform

def test_five_gigahertz_square_wave():
    data = spice.read_wrdata(CASES / "ring_wave_5ghz.txt")
    assert ring.frequency(data[:, 0], data[:, 1], 0.35) == pytest.approx(5e9, rel=1e-6)


def test_slower_wave_reads_slower():
    data = spice.read_wrdata(CASES / "ring_wave_5ghz.txt")
    stretched = data[:, 0] * 2
    assert ring.frequency(stretched, data[:, 1], 0.35) == pytest.approx(2.5e9, rel=1e-6)


def test_rising_edges_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    # rising through 0.5 at 0.5 and 3.5; the fall at 2.5 must not count
    assert measure.edge_times(time, volts, 0.5) == pytest.approx([0.5, 3.5])


def test_settle_edges_skipped():
    time = np.linspace(0, 10, 1001)
    period = np.where(time < 3, 1.0, 0.5)  # faster after the first three cycles
    phase = np.cumsum(np.gradient(time) / period)
    volts = np.sin(2 * np.pi * phase - 0.1)
    assert ring.frequency(time, volts, 0.0, skip=4, cycles=6) == pytest.approx(2.0, rel=2e-2)


def test_garbled_wave_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "ring_wave_garbled.txt")


def test_missing_wave_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "ring_wave_missing.txt")


def test_too_few_edges_fail():
    data = spice.read_wrdata(CASES / "ring_wave_5ghz.txt")
    short = data[:, 0] < 0.5e-9
    with pytest.raises(ValueError):
        ring.frequency(data[short, 0], data[short, 1], 0.35)


def test_time_must_increase():
    with pytest.raises(ValueError):
        measure.edge_times([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


# coverage and overlap

def test_coverage_of_case():
    low, high = ring.coverage(bands_case(), 5.75e9, 6.2e9)
    assert (low, high) == (pytest.approx(5.70e9), pytest.approx(6.30e9))


def test_gap_ends_coverage():
    bands = bands_case()
    bands[2] = (22, 5.80e9, 5.90e9)  # band 21 starts at 5.97 GHz
    low, high = ring.coverage(bands, 5.75e9, 6.2e9)
    assert high == pytest.approx(5.90e9)
    assert ring.least_overlap(bands, 5.75e9, 6.2e9)[1] < 0


def test_uncovered_low_end_shows():
    low, _ = ring.coverage(bands_case(), 5.0e9, 6.2e9)
    assert low == pytest.approx(5.70e9)


def test_least_overlap_known_answer():
    code, share = ring.least_overlap(bands_case(), 5.0e9, 6.5e9)
    # band 22 tops out at 6.00 GHz, band 21 starts at 5.97 GHz; centres 6.06 and 5.90 GHz
    assert code == 21
    assert share == pytest.approx(100 * 0.03 / 0.16)


@pytest.mark.parametrize("order", [1, -1])
def test_least_overlap_either_order(order):
    bands = bands_case()
    rows = ring.overlaps(bands[::order], 5.0e9, 6.5e9)
    assert [r[0] for r in rows] == [20, 21, 22]
    worst = bands.copy()
    worst[3] = (23, 5.75e9, 5.81e9)  # now the last pair is the worst
    assert ring.least_overlap(worst[::order], 5.0e9, 6.5e9)[0] == 22


def test_overlap_outside_range_ignored():
    rows = ring.overlaps(bands_case(), 5.0e9, 6.05e9)
    assert [r[0] for r in rows] == [21, 22]


@pytest.mark.parametrize("bad", [
    [[20, 6.1e9]],
    [[20, 6.1e9, np.nan]],
    [[20, 6.1e9, 6.3e9], [22, 5.8e9, 6.0e9]],
    [[20, 6.1e9, 6.3e9], [21, 6.2e9, 6.4e9]],
    [[20, 6.3e9, 6.1e9]],
])
def test_garbled_bands_fail(bad):
    with pytest.raises(ValueError):
        ring.overlaps(bad)


# tuning fits

def line(vctrl):
    return 6.0e9 + 0.7e9 * (np.asarray(vctrl) - 0.35)


def test_gain_and_root_of_a_line():
    vctrl = np.linspace(0.2, 0.5, 5)
    fit = ring.fit_tuning(vctrl, line(vctrl))
    assert ring.gain(fit, 0.35) == pytest.approx(0.7e9, rel=1e-6)
    assert ring.vctrl_for(fit, 6.07e9) == pytest.approx(0.45, abs=1e-6)


def test_far_target_extends_the_chord():
    vctrl = np.linspace(0.2, 0.5, 5)
    fit = ring.fit_tuning(vctrl, line(vctrl))
    assert ring.vctrl_for(fit, 6.35e9) == pytest.approx(0.85, abs=1e-6)
    assert ring.vctrl_for(fit, 5.72e9) == pytest.approx(-0.05, abs=1e-6)


def test_falling_curve_keeps_its_sign():
    vctrl = np.linspace(0.2, 0.5, 5)
    fit = ring.fit_tuning(vctrl, 12e9 - line(vctrl))
    assert ring.gain(fit, 0.35) == pytest.approx(-0.7e9, rel=1e-6)
    assert ring.vctrl_for(fit, 5.93e9) == pytest.approx(0.45, abs=1e-6)


def test_short_fit_fails():
    with pytest.raises(ValueError):
        ring.fit_tuning([0.2, 0.35, 0.5], [5.9e9, 6.0e9, 6.1e9])


# settling after a code step

def test_settle_grows_with_bit_turned_off():
    assert ring.settle_cycles(None, (5, 0, 0.35)) == ring.START_CYCLES
    assert ring.settle_cycles((5, 0, 0.2), (5, 0, 0.5)) == 1
    assert ring.settle_cycles((4, 0, 0.5), (5, 0, 0.2)) == ring.SETTLE_CYCLES + 1
    assert ring.settle_cycles((31, 0, 0.5), (32, 0, 0.2)) == ring.SETTLE_CYCLES + 5
    assert ring.settle_cycles((63, 0, 0.5), (64, 0, 0.2)) > ring.settle_cycles((3, 0, 0.5), (4, 0, 0.2))


def test_a_shorter_settle_shortens_code_steps_alone():
    assert ring.settle_cycles((31, 0, 0.5), (32, 0, 0.2), 1) == 6
    assert ring.settle_cycles((4, 0, 0.5), (5, 0, 0.2), 1) == 2
    assert ring.settle_cycles((24, 0, 0.35), (24, 3, 0.35), 1) == 2
    assert ring.settle_cycles((5, 0, 0.2), (5, 0, 0.5), 1) == 1
    assert ring.settle_cycles(None, (5, 0, 0.35), 1) == ring.START_CYCLES


# guesses of a point's frequency

def guess_sweep(close):
    sweep = ring.Sweep(SimpleNamespace(vdd=0.7), "unused", close_guess=close)
    sweep.known.update({(10, 0, 0.2): 5.0e9, (10, 0, 0.5): 6.0e9, (20, 0, 0.2): 4.0e9, (20, 0, 0.5): 4.8e9})
    return sweep


def test_close_guess_follows_vctrl():
    sweep = guess_sweep(True)
    assert sweep.guess(10, 0, 0.35) == pytest.approx(5.5e9)
    assert sweep.guess(10, 0, 0.65) == pytest.approx(6.0e9)
    # below the known points the slope of 1e9 / 0.3 V is doubled
    assert sweep.guess(10, 0, 0.0) == pytest.approx(5.0e9 - 2 * 1e9 / 0.3 * 0.2)
    assert sweep.guess(20, 0, 0.35) < sweep.guess(10, 0, 0.35)


def test_close_guess_takes_kvco0_for_a_new_kvco_code():
    close, plain = guess_sweep(True), guess_sweep(False)
    # 1/f halfway between codes 10 and 20 at the mean of each code's two points
    inverse = (np.mean([1 / 5.0e9, 1 / 6.0e9]) + np.mean([1 / 4.0e9, 1 / 4.8e9])) / 2
    assert close.guess(15, 3, 0.35) == pytest.approx(1 / inverse)
    assert plain.guess(15, 3, 0.35) == pytest.approx(9e9 / (1 + 0.03 * 15))
    assert plain.guess(10, 0, 0.0) == pytest.approx(1 / np.mean([1 / 5.0e9, 1 / 6.0e9]))


# fine steps and carries

def fine_case():
    return ring.read_fine_freqs(CASES / "ring_fine.csv")


def shares(rows):
    return {(a, b, c, d): share for a, b, c, d, share in rows}


def test_equal_thirds_give_one_fine_step_each():
    rows = shares(ring.fine_steps(fine_case(), [24]))
    assert rows == pytest.approx({(24, 0, 24, 1): 1.0, (24, 1, 24, 2): 1.0, (24, 2, 25, 0): 1.0})


def test_a_large_carry_and_small_fine_steps():
    rows = shares(ring.fine_steps(fine_case(), [31]))
    assert rows[(31, 0, 31, 1)] == pytest.approx(1 / 3)
    assert rows[(31, 1, 31, 2)] == pytest.approx(1 / 3)
    assert rows[(31, 2, 32, 0)] == pytest.approx(7 / 3)


def test_a_step_the_wrong_way_is_negative():
    rows = shares(ring.fine_steps(fine_case(), [63]))
    assert rows[(63, 0, 63, 1)] == pytest.approx(-1.0)
    assert rows[(63, 1, 63, 2)] == pytest.approx(3.0)
    assert rows[(63, 2, 64, 0)] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(order):
    codes = [24, 31, 63][::order]
    freqs = dict(list(fine_case().items())[::order])
    values = [row[4] for row in ring.fine_steps(freqs, codes)]
    assert min(values) == pytest.approx(-1.0)
    assert max(values) == pytest.approx(3.0)
    assert len(values) == 9


def test_a_missing_point_fails():
    freqs = fine_case()
    del freqs[(25, 0)]
    with pytest.raises(ValueError):
        ring.fine_steps(freqs, [24])


def test_a_band_step_the_wrong_way_fails():
    freqs = fine_case()
    freqs[(25, 0)] = 6.1e9
    with pytest.raises(ValueError):
        ring.fine_steps(freqs, [24])


@pytest.mark.parametrize("name", ["ring_fine_garbled.csv", "ring_fine_badcode.csv", "no_such_file.csv"])
def test_garbled_fine_input_fails(name):
    with pytest.raises((ValueError, OSError)):
        ring.read_fine_freqs(CASES / name)


def test_fine_points_cover_each_carry():
    assert ring.fine_points([24, 25]) == [(24, 0), (24, 1), (24, 2), (25, 0), (25, 1), (25, 2), (26, 0)]
    with pytest.raises(ValueError):
        ring.fine_points([ring.CODES - 1])


@pytest.mark.parametrize("order", [1, -1])
def test_codes_in_use_hold_each_target_with_one_either_side(order):
    bands = bands_case()[::order]
    # 6.0 GHz sits in bands 21 and 22 (22 ends at it), 5.75 GHz in 23 alone
    assert ring.codes_in_use(bands, [6.0e9]) == [20, 21, 22, 23]
    assert ring.codes_in_use(bands, [5.75e9]) == [22, 23, 24]
    assert ring.codes_in_use(bands, [6.0e9, 5.75e9]) == [20, 21, 22, 23, 24]


def test_codes_in_use_off_the_bands_take_the_nearest_end():
    assert ring.codes_in_use(bands_case(), [9e9]) == [19, 20, 21]


# tuning curve shape

@pytest.mark.parametrize("order", [1, -1])
def test_tuning_span_finds_both_turning_points(order):
    vctrl = np.arange(0.0, 0.7001, 0.02)[::order]
    bottom, top = ring.tuning_span(vctrl, 6e9 - 3e9 * (vctrl - 0.53) ** 2, 0.35)
    assert (bottom, top) == pytest.approx((0.0, 0.53), abs=1e-6)
    bottom, top = ring.tuning_span(vctrl, 6e9 + 3e9 * (vctrl - 0.11) ** 2, 0.35)
    assert (bottom, top) == pytest.approx((0.11, 0.7), abs=1e-6)
    bottom, top = ring.tuning_span(vctrl, 6e9 + 1e9 * vctrl, 0.35)
    assert (bottom, top) == pytest.approx((0.0, 0.7))


def test_tuning_span_needs_a_rising_middle():
    vctrl = np.arange(0.1, 0.6001, 0.02)
    with pytest.raises(ValueError):
        ring.tuning_span(vctrl, 7e9 - 1e9 * vctrl, 0.35)
    with pytest.raises(ValueError):
        ring.tuning_span(vctrl, 6e9 + 1e9 * vctrl, 0.65)
    with pytest.raises(ValueError):
        ring.tuning_span(vctrl[:-1], 6e9 + 1e9 * vctrl, 0.35)
    broken = 6e9 + 1e9 * vctrl
    broken[4] = np.nan
    with pytest.raises(ValueError):
        ring.tuning_span(vctrl, broken, 0.35)


def test_segment_slopes_are_hz_per_volt():
    vctrl = np.array([0.30, 0.32, 0.36])
    slopes = ring.segment_slopes(vctrl, np.array([6.0e9, 6.02e9, 6.03e9]))
    assert slopes[0] == pytest.approx((0.31, 1.0e9))
    assert slopes[1] == pytest.approx((0.34, 0.25e9))


# settling, deck and bias

def test_a_fine_step_waits_like_a_code_step():
    assert ring.settle_cycles((24, 0, 0.35), (24, 0, 0.35, 1)) == ring.SETTLE_CYCLES + 1
    assert ring.settle_cycles((24, 0, 0.35, 2), (24, 0, 0.35, 2)) == 1


def test_points_take_an_optional_fine_code():
    assert ring.point((24, 1, 0.35)) == (24, 1, 0.35, 0)
    assert ring.point((24, 1, 0.35, 2)) == (24, 1, 0.35, 2)
    assert ring.Sweep.key((24, 1, 0.35, 0)) == (24, 1, 0.35)
    assert ring.Sweep.key((24, 1, 0.35, 2)) == (24, 1, 0.35, 2)
    with pytest.raises(ValueError):
        ring.point((24, 1))


def deck_corner(tmp_path):
    return SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")


def test_the_deck_runs_the_bias_block_and_the_fine_lines(tmp_path):
    deck = ring.vco_deck(deck_corner(tmp_path), [(24, 0, 0.35), (24, 0, 0.35, 2)], [0.0, 1e-9], 2e-9, 1e-12,
                         "out.txt")
    assert "Xbias ibias vbp vdd 0 bias" in deck
    assert "Ibias" not in deck
    assert "Xvco vctrl vfix ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ftrim6 fine0 fine1 kvco0" in deck
    fine1 = [line for line in deck.splitlines() if line.startswith("Vfine1 ")][0]
    assert fine1.endswith("0.7)") and "0 0 " in fine1
    assert [line for line in deck.splitlines() if line.startswith("Vfine0 ")][0].endswith("PWL(0 0)")


def test_the_stand_in_current_is_refused(tmp_path):
    with pytest.raises(ValueError):
        ring.vco_deck(deck_corner(tmp_path), [(24, 0, 0.35)], [0.0], 1e-9, 1e-12, "out.txt", bias_block=False)
    with pytest.raises(ValueError):
        ring.Sweep(deck_corner(tmp_path), tmp_path, bias_block=False)


# the bench's calibrated codes and tuning curve, against a ring of known frequencies

BENCH = Path(__file__).resolve().parent.parent / "benches" / "ring.py"
_spec = importlib.util.spec_from_file_location("ring_bench", BENCH)
ring_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ring_bench)


class Tent:
    """6.2 GHz - 20 MHz a code (a fine code is a third of one) at vdd/2, gain 0.9 GHz/V times
    (3 + k)/3; the frequency rises up to vctrl = top and falls as fast above it."""

    def __init__(self, top, fastest=6.2e9, per_code=20e6):
        self.corner = SimpleNamespace(vdd=0.7)
        self.top = top
        self.fastest = fastest
        self.per_code = per_code
        self.gain = 0.9e9
        self.known = {}

    def __call__(self, points, first=False):
        values = []
        for values_in in points:
            code, kvco, vctrl, fine = ring.point(values_in)
            x = vctrl - 0.35
            x = x if vctrl <= self.top else 2 * (self.top - 0.35) - x
            value = self.fastest - self.per_code * (code + fine / 3) + self.gain * (3 + kvco) / 3 * x
            self.known[ring.Sweep.key(values_in)] = value
            values.append(value)
        return values


def test_calibrated_codes_and_tuning_span():
    # KVCO 7 gives 3.0 GHz/V, so Kvco/24 is 37.5 MHz/V at KVCO 0 and 50 at KVCO 1
    tent = Tent(top=0.51)
    middle_freqs = {c: tent([(c, 0, 0.35)])[0] for c in range(5, 16)}
    result = ring_bench.tuning_rows(tent, (24, 16), middle_freqs)[24]
    assert (result["ftrim"], result["kvco"]) == (10, 1)
    assert result["chord"] == pytest.approx(1.2e9)
    assert result["top"] == pytest.approx(0.51, abs=1e-6)
    assert result["bottom"] == pytest.approx(0.0)
    assert result["fine_mv"] == pytest.approx(20e6 / 3 / 1.2e9 * 1e3)
    slopes = [row[-1] for row in result["segments"]]
    assert max(slopes) == pytest.approx(1.0) and min(slopes) == pytest.approx(-1.0)
    # one run from 0 V to vdd in 20 mV steps either side of vdd/2
    starts = [row[3] for row in result["segments"]]
    assert starts[0] == 0.0 and starts[1] == pytest.approx(0.01) and result["segments"][-1][4] == 0.7
    assert np.diff(starts[1:]) == pytest.approx([0.02] * (len(starts) - 2))


def test_calibration_guess_takes_the_band_nearest_each_ratio():
    bands = [(c, 6.2e9 - 20e6 * c - 45e6, 6.2e9 - 20e6 * c + 45e6) for c in range(0, 120)]
    points = ring_bench.calibration_guess(SimpleNamespace(vdd=0.7), bands, (24, 16))
    # 6.0 GHz is the centre of code 10, 4.0 GHz of code 110
    assert [ring.Sweep.key(p) for p in points[:8]] == [(9, 3, 0.35), (10, 3, 0.35), (11, 3, 0.35),
                                                       (12, 3, 0.35), (10, 7, 0.4), (10, 7, 0.3),
                                                       (11, 7, 0.4), (11, 7, 0.3)]
    assert [p[0] for p in points[8:]] == [109, 110, 111, 112, 110, 110, 111, 111]
    assert ring_bench.calibration_guess(SimpleNamespace(vdd=0.7), bands, ()) == []


def test_fine_rows_take_the_calibration_points_along():
    bands = [(c, 6.2e9 - 20e6 * c - 45e6, 6.2e9 - 20e6 * c + 45e6) for c in range(0, 120)]
    tent, plain = Tent(top=0.7), Tent(top=0.7)
    ring_bench.fine_rows(tent, bands, (24,))
    ring_bench.fine_rows(plain, bands)
    assert (10, 3, 0.35) in tent.known and (10, 7, 0.4) in tent.known
    assert not any(key[1] != 0 for key in plain.known)


def test_fine_rows_over_the_codes_in_use():
    bands = [(c, 6.2e9 - 20e6 * c - 45e6, 6.2e9 - 20e6 * c + 45e6) for c in range(0, 120)]
    rows, freqs = ring_bench.fine_rows(Tent(top=0.7), bands)
    assert [row[4] for row in rows] == pytest.approx([1.0] * len(rows))
    codes = sorted(set(row[0] for row in rows))
    # 6.0 GHz is held by codes 8 to 12, 4.0 GHz by 108 to 112
    assert codes[0] == 7 and codes[-1] == 113
    assert (8, 2) in freqs and (14, 0) in freqs and (15, 0) not in freqs


# anchors of the band search

def test_ends_run_only_past_the_inner_anchors():
    # 40 MHz a code from 7.6 GHz and 135 MHz either side: 6.0 GHz is held from code 37 and
    # 4.0 GHz up to code 93
    tent = Tent(top=0.7, fastest=7.6e9, per_code=40e6)
    bands = ring_bench.band_range(tent, 4.0e9, 6.0e9)
    assert not any(key[0] in (0, 127) for key in tent.known)
    assert [row[0] for row in bands] == list(range(36, 95))


def test_ends_run_when_the_range_passes_an_inner_anchor():
    # 20 MHz a code: 6.0 GHz is held from code 4, before the first inner anchor, and 4.0 GHz
    # up to code 116, past the last
    tent = Tent(top=0.7)
    bands = ring_bench.band_range(tent, 4.0e9, 6.0e9)
    assert (0, 0, 0.2) in tent.known and (127, 0, 0.5) in tent.known
    assert bands[0][0] == 3 and bands[-1][0] == 117


@pytest.mark.parametrize("order", [1, -1])
def test_end_anchors_known_answers_in_either_order(order):
    inner = [32, 64, 96][::order]
    slow = [6.1e9, 5.0e9, 3.6e9][::order]
    fast = [6.5e9, 5.3e9, 3.9e9][::order]
    assert ring_bench.end_anchors(inner, slow, fast, 4.0e9, 6.0e9) == []
    # the slowest inner band reaches 4 GHz: code 127 is needed
    late = [6.5e9, 5.3e9, 4.1e9][::order]
    assert ring_bench.end_anchors(inner, slow, late, 4.0e9, 6.0e9) == [127]
    # the fastest inner band holds 6 GHz: code 0 is needed
    early = [5.9e9, 5.0e9, 3.6e9][::order]
    assert ring_bench.end_anchors(inner, early, fast, 4.0e9, 6.0e9) == [0]


def test_end_anchors_refuse_a_short_or_ragged_table():
    with pytest.raises(ValueError):
        ring_bench.end_anchors([32], [6.1e9], [6.5e9], 4.0e9, 6.0e9)
    with pytest.raises(ValueError):
        ring_bench.end_anchors([32, 64], [6.1e9], [6.5e9, 5.3e9], 4.0e9, 6.0e9)


# the window's room for one tracking step

def test_step_room_known_answer():
    # 60 mV between trip points, 5 of hysteresis, the largest step 30 mV grown by 13.8 %
    room = ring.step_room(320.0, 380.0, 5.0, [10.0, -30.0, 20.0], 0.138)
    assert room == pytest.approx(60 - 5 - 30 * 1.138)


def test_step_room_takes_the_largest_step_in_either_order():
    assert ring.step_room(300.0, 400.0, 5.0, [12.0, 40.0], 0.1) == pytest.approx(51.0)
    assert ring.step_room(300.0, 400.0, 5.0, [40.0, 12.0], 0.1) == pytest.approx(51.0)


@pytest.mark.parametrize("low, high, steps", [(320.0, 380.0, []), (320.0, 380.0, [10.0, float("nan")]),
                                              (380.0, 320.0, [10.0])])
def test_step_room_refuses_bad_input(low, high, steps):
    with pytest.raises(ValueError):
        ring.step_room(low, high, 5.0, steps, 0.138)


def test_drift_point_is_the_corner_alone(tmp_path):
    assert ring.drift_point(SimpleNamespace(name="tt", dir=tmp_path / "tt"))
    assert not ring.drift_point(SimpleNamespace(name="tt", dir=tmp_path / "tt_temp_-40"))
    assert not ring.drift_point(SimpleNamespace(name="ss_hot", dir=tmp_path / "ss_hot_temp_105"))
    assert not ring.drift_point(SimpleNamespace(name="", dir=tmp_path / ""))


def test_tracking_steps_in_millivolts():
    # nominal fine step 20/3 MHz; at KVCO 1 the local gain is 1.2 GHz/V
    tent = Tent(top=0.6)
    steps = [(9, 0, 9, 1, 0.5), (9, 2, 10, 0, 1.5), (10, 0, 10, 1, 1.0), (10, 2, 11, 0, -0.9),
             (11, 0, 11, 1, 3.0)]
    result = ring_bench.tracking_steps_mv(tent, steps, {24: (10, 1)})
    unit = 20e6 / 3 / 1.2e9 * 1e3
    assert sorted(result) == pytest.approx(sorted([0.5 * unit, 1.5 * unit, unit, -0.9 * unit]))
    assert max(abs(v) for v in result) == pytest.approx(1.5 * unit)


def test_a_default_sweep_calls_simulate_as_before(monkeypatch, tmp_path):
    calls = []

    def simulate(corner, points, folder, name="vco", temp=None, guesses=None, attempts=3,
                 bias_block=True, start_time=0.0, **measure):
        calls.append(measure)
        return [5e9 for _ in points]

    monkeypatch.setattr(ring, "simulate", simulate)
    corner = SimpleNamespace(vdd=0.7)
    ring.Sweep(corner, tmp_path)([(10, 0, 0.35)])
    ring.Sweep(corner, tmp_path, cycles=2, settle=3)([(10, 0, 0.35)])
    ring.Sweep(corner, tmp_path, settle=1)([(10, 0, 0.35)])
    assert calls == [{}, {"cycles": 2, "settle": 3}, {"settle": 1}]


def test_a_first_call_guesses_as_if_nothing_were_known(monkeypatch):
    seen = []

    def simulate(corner, points, folder, name="vco", temp=None, guesses=None, attempts=3,
                 bias_block=True, start_time=0.0, **measure):
        seen.extend(guesses)
        return [5e9 for _ in points]

    monkeypatch.setattr(ring, "simulate", simulate)
    sweep = guess_sweep(False)
    sweep([(0, 0, 0.2)], first=True)
    assert seen == [pytest.approx(9e9)]
    # the line through codes 10 and 20 puts code 0 at 7.3 GHz instead
    seen.clear()
    guess_sweep(False)([(0, 0, 0.2)])
    inverse = np.polyfit([10, 20], [np.mean([1 / 5.0e9, 1 / 6.0e9]), np.mean([1 / 4.0e9, 1 / 4.8e9])], 1)[1]
    assert seen == [pytest.approx(1 / inverse)]
    # a fine code counts a third of a code
    seen.clear()
    guess_sweep(False)([(3, 0, 0.2, 1)], first=True)
    assert seen == [pytest.approx(9e9 / (1 + 0.03 * (3 + 1 / 3)))]
