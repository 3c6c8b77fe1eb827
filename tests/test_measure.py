from pathlib import Path

import numpy as np
import pytest

from tintrim import measure
from tintrim.measure import MeasureError
from tintrim.spice import SimulationError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


def clock():
    data = read_wrdata(CASES / "measure_clock.txt")
    return data[:, 0], data[:, 1]


def phase_modulated(beta, f_carrier=400e6, f_ref=50e6, periods=12, square=False,
                    upper=0.0, lower=0.0):
    """Sine or 20 ps-edged square, phase-modulated at f_ref, with optional extra sidebands."""
    t = np.linspace(0, periods / f_ref, periods * 2048, endpoint=False)
    phase = 2 * np.pi * f_carrier * t + beta * np.sin(2 * np.pi * f_ref * t)
    v = np.tanh(8 * np.sin(phase)) if square else np.cos(phase)
    v = v + upper * np.cos(2 * np.pi * (f_carrier + f_ref) * t)
    v = v + lower * np.cos(2 * np.pi * (f_carrier - f_ref) * t)
    return t, v


# edge_times and frequency

def test_edges_of_the_clock_case():
    t, v = clock()
    rising = measure.edge_times(t, v, 0.35)
    falling = measure.edge_times(t, v, 0.35, rising=False)
    assert rising.size == 12 and falling.size == 12
    assert np.allclose(rising, 1.3e-9 + 4e-9 * np.arange(12), atol=0.05 * PS)
    assert np.allclose(falling, 3.3e-9 + 4e-9 * np.arange(12), atol=0.05 * PS)


def test_edge_interpolation_off_the_midpoint():
    # 0.7 V in 20 ps crosses 0.14 V 4 ps in, and on the way down 4 ps before the end
    t = np.array([0, 10, 30, 50, 70]) * PS
    v = np.array([0, 0, 0.7, 0.7, 0.0])
    assert measure.edge_times(t, v, 0.14)[0] == pytest.approx(14 * PS)
    assert measure.edge_times(t, v, 0.14, rising=False)[0] == pytest.approx(66 * PS)


def test_frequency_with_skip():
    t, v = clock()
    assert measure.frequency(t, v, 0.35) == pytest.approx(250e6, rel=1e-7)
    assert measure.frequency(t, v, 0.35, skip=5) == pytest.approx(250e6, rel=1e-7)

    # a slow first cycle is left out by skip
    stretched = np.where(t > 3e-9, t + 2e-9, t)
    assert measure.frequency(stretched, v, 0.35) < 245e6
    assert measure.frequency(stretched, v, 0.35, skip=1) == pytest.approx(250e6, rel=1e-7)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.35, skip=11)


def test_cycle_frequency():
    middle, f = measure.cycle_frequency([0, 1e-9, 3e-9])
    assert np.allclose(middle, [0.5e-9, 2e-9])
    assert np.allclose(f, [1e9, 0.5e9])
    with pytest.raises(MeasureError):
        measure.cycle_frequency([1e-9])
    with pytest.raises(MeasureError):
        measure.cycle_frequency([0, 2e-9, 1e-9])


@pytest.mark.parametrize("name", ["measure_backwards.txt", "measure_nan.txt",
                                  "measure_not_numbers.txt", "measure_empty.txt"])
def test_garbled_files_raise(name):
    with pytest.raises((MeasureError, SimulationError, ValueError)):
        data = read_wrdata(CASES / name)
        measure.edge_times(data[:, 0], data[:, 1], 0.35)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [0.0]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, 1]),
])
def test_bad_waveforms_raise(t, v):
    with pytest.raises(MeasureError):
        measure.edge_times(t, v, 0.5)


# phase errors and lock

def test_phase_errors_of_the_edges_case():
    data = np.loadtxt(CASES / "measure_edges.txt")
    errors = measure.phase_errors(data[:, 0], data[:, 1])
    expected = np.resize([35, -20, 12, -8, 5], 40) * PS
    assert np.allclose(errors, expected, atol=1e-3 * PS)


def test_phase_error_sign_and_pairing():
    ref = 4e-9 * np.arange(30)
    assert np.allclose(measure.phase_errors(ref, ref + 100 * PS), 100 * PS)
    assert np.allclose(measure.phase_errors(ref, ref - 100 * PS), -100 * PS)

    # a div edge 1.5 ns late still pairs with its own ref edge
    times, errors = measure.pair_edges(ref, ref + 1.5e-9)
    assert np.allclose(times, ref) and np.allclose(errors, 1.5e-9)


def test_phase_errors_refuse_a_wrong_count():
    ref = 4e-9 * np.arange(40)
    twice = 2e-9 * np.arange(80)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, twice)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, ref[::2])
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, [])
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, np.where(ref == ref[5], np.nan, ref))
    with pytest.raises(MeasureError):
        measure.phase_errors(ref[::-1], ref)


@pytest.mark.parametrize("late, early", [(40, -20), (-20, 40), (-40, 20), (20, -40)])
def test_lock_error_takes_the_largest_in_either_order(late, early):
    ref = 4e-9 * np.arange(60)
    lag = np.full(ref.size, 1.0) * PS
    lag[-3] = late * PS
    lag[-20] = early * PS
    lag[5] = 300 * PS  # before the last 25 cycles
    assert measure.lock_error(ref, ref + lag) == pytest.approx(40 * PS)


def test_lock_error_needs_enough_cycles():
    ref = 4e-9 * np.arange(20)
    with pytest.raises(MeasureError):
        measure.lock_error(ref, ref + 5 * PS)
    assert measure.lock_error(ref, ref + 5 * PS, cycles=10) == pytest.approx(5 * PS)


# reference spur

@pytest.mark.parametrize("beta", [0.02, 0.04, 0.004])
def test_spur_of_a_phase_modulated_sine(beta):
    t, v = phase_modulated(beta)
    assert measure.spur_dbc(t, v, 400e6, 50e6) == pytest.approx(20 * np.log10(beta / 2), abs=0.1)


def test_spur_of_a_phase_modulated_square_on_an_uneven_grid():
    t, v = phase_modulated(0.02, square=True)
    keep = np.sort(np.random.default_rng(3).choice(t.size, t.size // 2, replace=False))
    spur = measure.spur_dbc(t[keep], v[keep], 400e6, 50e6)
    assert spur == pytest.approx(-40.0, abs=0.3)


@pytest.mark.parametrize("upper, lower", [(0.03, 0.0), (0.0, 0.03)])
def test_spur_takes_the_larger_sideband(upper, lower):
    t, v = phase_modulated(0.0, upper=upper, lower=lower)
    assert measure.spur_dbc(t, v, 400e6, 50e6) == pytest.approx(20 * np.log10(0.03), abs=0.1)

    # a weaker sideband on the other side must not win
    t, v = phase_modulated(0.0, upper=upper or 0.003, lower=lower or 0.003)
    assert measure.spur_dbc(t, v, 400e6, 50e6) == pytest.approx(20 * np.log10(0.03), abs=0.1)


def test_spur_uses_whole_reference_periods():
    # a record of 12.4 periods is cut to 12, so no leakage lifts the sidebands
    t, v = phase_modulated(0.0, periods=12)
    more = t[-1] + (t[1] - t[0]) * np.arange(1, 410)
    t = np.concatenate((t, more))
    v = np.concatenate((v, np.cos(2 * np.pi * 400e6 * more)))
    assert measure.spur_dbc(t, v, 400e6, 50e6) < -100


def test_spur_refuses_short_or_bad_records():
    t, v = phase_modulated(0.02, periods=6)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, 400e6, 50e6)
    t, v = phase_modulated(0.02)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, 400e6, 50e6)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, np.zeros_like(t), 400e6, 50e6)


# power and settling

def test_average_power():
    t = np.array([0, 1, 1, 4]) * 1e-9
    i = np.array([4e-3, 4e-3, 0, 0])
    assert measure.average_power(t, i, 0.7) == pytest.approx(0.7e-3)
    assert measure.average_power([0, 1e-9], [2e-3, 2e-3], 0.7) == pytest.approx(1.4e-3)
    with pytest.raises(MeasureError):
        measure.average_power(t, -i, 0.7)
    with pytest.raises(MeasureError):
        measure.average_power([], [], 0.7)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    t = np.linspace(0, 1e-6, 20001)
    x = 6e9 * (1 + sign * 1e-2 * np.exp(-t / 50e-9))
    # 1 % decays to 100 ppm after tau ln(100)
    settled = measure.settle_time(t, x, 6e9, 6e9 * 100e-6)
    assert settled == pytest.approx(50e-9 * np.log(100), rel=1e-3)


def test_settle_time_takes_the_last_exit():
    t = np.arange(10.0)
    x = np.array([5, 0.5, 0.2, 3, -2, 0.5, 0.1, 0, 0, 0])
    assert measure.settle_time(t, x, 0, 1) == pytest.approx(4 + 1 / 2.5)
    assert measure.settle_time(t, -x, 0, 1) == pytest.approx(4 + 1 / 2.5)
    assert measure.settle_time(t, np.zeros(10), 0, 1) == 0.0


def test_settle_time_refuses_an_unsettled_record():
    t = np.arange(10.0)
    with pytest.raises(MeasureError):
        measure.settle_time(t, t, 0, 1)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.zeros(10), 0, 0)
    with pytest.raises(MeasureError):
        measure.settle_time(t[::-1], np.zeros(10), 0, 1)


# ripple_spur_dbc

def ripple(amplitude, f_ref=250e6, periods=10, harmonic=0.0, phase=0.7):
    t = np.linspace(0, periods / f_ref, periods * 400 + 1)
    v = (0.35 + amplitude * np.cos(2 * np.pi * f_ref * t + phase)
         + harmonic * np.cos(4 * np.pi * f_ref * t))
    return t, v


def test_ripple_spur_known_answer():
    # 1 mV at 250 MHz through 1 GHz/V: beta = 4e-3, sideband 2e-3, -53.98 dBc
    t, v = ripple(1e-3, harmonic=5e-3)
    assert measure.ripple_spur_dbc(t, v, 1e9, 250e6) == pytest.approx(-53.98, abs=0.05)


def test_ripple_spur_scales_with_amplitude_and_gain():
    t, v = ripple(2e-3)
    assert measure.ripple_spur_dbc(t, v, 1e9, 250e6) == pytest.approx(-47.96, abs=0.05)
    assert measure.ripple_spur_dbc(t, v, -2e9, 250e6) == pytest.approx(-41.94, abs=0.05)


@pytest.mark.parametrize("bad", ["short", "nan", "zero_gain"])
def test_ripple_spur_rejects_bad_input(bad):
    t, v = ripple(1e-3, periods=10 if bad != "short" else 3)
    kvco = 0.0 if bad == "zero_gain" else 1e9
    if bad == "nan":
        v[5] = np.nan
    with pytest.raises(MeasureError):
        measure.ripple_spur_dbc(t, v, kvco, 250e6)
