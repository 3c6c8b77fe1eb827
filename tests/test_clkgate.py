"""Clock gate measurements: pulses, the cycles the retimed en allows, and the records they read."""

from pathlib import Path

import numpy as np
import pytest

from tintrim.clkgate import (count_errors, expected_pulses, min_pulse_share, peak, pulses,
                             read_record)
from tintrim.measure import MeasureError, edge_times
from tintrim.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
MID = VDD / 2
LOW = 0.2 * VDD
PERIOD = 100e-12
START = 4 * PERIOD


def load(name):
    t, (tap, en, gated, clk) = read_record(CASES / name)
    return t, tap, en, gated, clk


def judge(name, node=3):
    record = load(name)
    t, tap, en = record[:3]
    clock = edge_times(t, tap, MID)
    expected = expected_pulses(clock, t, en, MID, START)
    found = pulses(t, record[node], LOW, MID)
    return min_pulse_share(found, clock, START), count_errors(found, clock, expected)


# known answers

def test_good_record_has_no_errors_and_its_own_widths():
    assert judge("clkgate_good.txt") == (pytest.approx(0.48, abs=0.002), 0)
    assert judge("clkgate_good.txt", node=4) == (pytest.approx(0.47, abs=0.002), 0)


def test_expected_cycles_of_the_good_record():
    t, tap, en, _, _ = load("clkgate_good.txt")
    clock = edge_times(t, tap, MID)
    first, want = expected_pulses(clock, t, en, MID, START)
    assert first == 4
    assert np.flatnonzero(want == 1).tolist() == [j - first for j in range(11, 23)]
    assert not np.any(want < 0)


def test_one_runt_pulse():
    share, errors = judge("clkgate_runt.txt")
    assert share == pytest.approx(0.2, abs=0.002)
    assert errors == 0


def test_missing_cycle():
    assert judge("clkgate_missing.txt")[1] == 1


def test_extra_cycle():
    assert judge("clkgate_extra.txt")[1] == 1


def test_latency_other_than_two_edges_reads_as_errors():
    t, tap, en, gated, _ = load("clkgate_good.txt")
    clock = edge_times(t, tap, MID)
    found = pulses(t, gated, LOW, MID)
    for latency in (1, 3):
        assert count_errors(found, clock, expected_pulses(clock, t, en, MID, START, latency)) == 2


def test_en_edge_near_a_sample_goes_either_way_once():
    t, tap, en, gated, _ = load("clkgate_good.txt")
    clock = edge_times(t, tap, MID)
    found = pulses(t, gated, LOW, MID)
    # the rise 0.05 of a period after tap edge 8, so cycle 10 may open too
    early = np.interp(t + 0.35 * PERIOD, t, en)
    first, want = expected_pulses(clock, t, early, MID, START)
    assert want[10 - first] == -1 and want[11 - first] == 1
    assert count_errors(found, clock, (first, want)) == 0
    doubled = np.vstack([found, [clock[10] + 15e-12, 0.48 * PERIOD], [clock[10] + 60e-12, 0.1 * PERIOD]])
    doubled = doubled[np.argsort(doubled[:, 0])]
    assert count_errors(doubled, clock, (first, want)) == 1


def test_shortest_of_two_unequal_runts_in_both_orders():
    t, tap, _, gated, _ = load("clkgate_good.txt")
    clock = edge_times(t, tap, MID)
    found = pulses(t, gated, LOW, MID)
    for first, second in ((0.3, 0.4), (0.4, 0.3)):
        changed = found.copy()
        changed[2, 1], changed[8, 1] = first * PERIOD, second * PERIOD
        assert min_pulse_share(changed, clock, START) == pytest.approx(0.3, abs=1e-6)


def test_pulse_below_mid_has_no_width_and_a_dip_ends_the_width():
    t = np.linspace(0, 400e-12, 4001)
    v = np.interp(t, [0, 50e-12, 60e-12, 80e-12, 90e-12, 200e-12, 210e-12, 240e-12, 250e-12,
                      270e-12, 280e-12, 300e-12, 310e-12, 400e-12],
                  [0, 0, 0.3, 0.3, 0, 0, VDD, VDD, 0.2, 0.2, VDD, VDD, 0, 0])
    found = pulses(t, v, LOW, MID)
    assert found.shape == (2, 2)
    assert found[0, 1] == 0
    assert found[1, 1] == pytest.approx(42e-12, abs=0.1e-12)


def test_peak_of_a_stretch():
    assert peak([0.01, 0.03, -0.02]) == pytest.approx(0.03)


# inputs that must fail

def test_garbled_record_fails():
    with pytest.raises((ValueError, SimulationError)):
        read_record(CASES / "clkgate_garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_record(tmp_path / "clkgate.txt")


def test_record_with_too_few_columns_fails(tmp_path):
    data = np.loadtxt(CASES / "clkgate_good.txt")[:, :6]
    np.savetxt(tmp_path / "clkgate.txt", data)
    with pytest.raises(MeasureError):
        read_record(tmp_path / "clkgate.txt")


def test_no_pulse_after_start_fails():
    t, tap, _, gated, _ = load("clkgate_good.txt")
    clock = edge_times(t, tap, MID)
    with pytest.raises(MeasureError):
        min_pulse_share(pulses(t, gated, LOW, MID), clock, 30 * PERIOD)


def test_empty_or_nan_stretch_fails():
    with pytest.raises(MeasureError):
        peak([])
    with pytest.raises(MeasureError):
        peak([0.0, np.nan])


def test_expected_cycles_beyond_the_clock_fail():
    t, tap, en, gated, _ = load("clkgate_good.txt")
    clock = edge_times(t, tap, MID)
    first, want = expected_pulses(clock, t, en, MID, START)
    with pytest.raises(MeasureError):
        count_errors(pulses(t, gated, LOW, MID), clock[:20], (first, want))
    with pytest.raises(MeasureError):
        expected_pulses(clock, t, en, MID, clock[-1])
