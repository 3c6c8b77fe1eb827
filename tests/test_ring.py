"""Frequency, coverage and tuning arithmetic of the ring bench."""

from pathlib import Path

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
