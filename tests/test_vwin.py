import numpy as np
import pytest

from tintrim import pfdcp, vwin
from tintrim.measure import MeasureError

VDD = 0.7


def comparator(vin, rising_trip, falling_trip, high_above=True):
    """Output of an ideal comparator with hysteresis, sample by sample."""
    out, state = [], None
    for v in vin:
        if state is None:
            state = v > rising_trip if high_above else v < falling_trip
        elif high_above:
            state = v > falling_trip if state else v > rising_trip
        else:
            state = v < rising_trip if state else v < falling_trip
        out.append(VDD if state else 0.0)
    return np.array(out)


def triangle_run(low=0.3, high=0.5, points=20001):
    t = np.linspace(0.0, 2e-6, points)
    vin = np.where(t < 1e-6, low + (high - low) * t / 1e-6, high - (high - low) * (t - 1e-6) / 1e-6)
    return t, vin


def test_trip_points_known_answers():
    t, vin = triangle_run()
    hi = comparator(vin, 0.406, 0.394)
    up, down = vwin.trip_points(t, vin, hi, VDD / 2, 1e-6, high_above=True)
    assert up == pytest.approx(0.406, abs=2e-5)
    assert down == pytest.approx(0.394, abs=2e-5)
    lo = comparator(vin, 0.33, 0.32, high_above=False)
    up, down = vwin.trip_points(t, vin, lo, VDD / 2, 1e-6, high_above=False)
    assert up == pytest.approx(0.33, abs=2e-5)
    assert down == pytest.approx(0.32, abs=2e-5)


def test_trip_points_wrong_sense_chatter_and_garbage_fail():
    t, vin = triangle_run()
    hi = comparator(vin, 0.406, 0.394)
    with pytest.raises(MeasureError):
        vwin.trip_points(t, vin, hi, VDD / 2, 1e-6, high_above=False)
    chatter = hi.copy()
    chatter[(t > 0.3e-6) & (t < 0.31e-6)] = VDD
    with pytest.raises(MeasureError):
        vwin.trip_points(t, vin, chatter, VDD / 2, 1e-6, high_above=True)
    with pytest.raises(MeasureError):
        vwin.trip_points(t, vin, np.zeros_like(t), VDD / 2, 1e-6, high_above=True)
    broken = hi.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        vwin.trip_points(t, vin, broken, VDD / 2, 1e-6, high_above=True)
    with pytest.raises(MeasureError):
        vwin.trip_points(t, vin[:-1], hi, VDD / 2, 1e-6, high_above=True)
    with pytest.raises(MeasureError):
        vwin.trip_points(t, vin, hi, VDD / 2, 3e-6, high_above=True)


def test_offset_and_hysteresis():
    offset, width = vwin.offset_and_hysteresis(0.410, 0.400, 0.4)
    assert offset == pytest.approx(0.005)
    assert width == pytest.approx(0.010)
    offset, width = vwin.offset_and_hysteresis(0.296, 0.284, 0.3)
    assert offset == pytest.approx(-0.010)
    assert width == pytest.approx(0.012)
    with pytest.raises(MeasureError):
        vwin.offset_and_hysteresis(0.400, 0.410, 0.4)
    with pytest.raises(MeasureError):
        vwin.offset_and_hysteresis(float("nan"), 0.4, 0.4)


def test_offsets_over_seeds_as_the_pump_bench():
    # the bench takes the pump bench's |mean| + 3 sigma of the seeds' offsets, in volts
    assert pfdcp.mean_3sigma([0.001, 0.003]) == pytest.approx(0.002 + 3 * np.sqrt(2e-6))
    assert pfdcp.mean_3sigma([-0.001, -0.003]) == pytest.approx(0.002 + 3 * np.sqrt(2e-6))
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.mean_3sigma([0.001])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.mean_3sigma([0.001, float("nan")])


def test_response_time():
    t = np.linspace(0.0, 100e-9, 1001)
    out = np.clip((t - 30e-9) / 4e-9, 0.0, 1.0) * VDD
    assert vwin.response_time(t, out, VDD / 2, 10e-9, 90e-9, rising=True) == pytest.approx(22e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        vwin.response_time(t, out, VDD / 2, 10e-9, 90e-9, rising=False)
    with pytest.raises(MeasureError):
        vwin.response_time(t, out, VDD / 2, 10e-9, 25e-9, rising=True)
    with pytest.raises(MeasureError):
        vwin.response_time(t, out, VDD / 2, 10e-9, 200e-9, rising=True)


def test_kickback_takes_the_largest_either_way():
    t = np.arange(4.0)
    reference = np.full(4, 0.35)
    assert vwin.kickback(t, reference + [0.0, 1e-4, -3e-4, 0.0], reference) == pytest.approx(3e-4)
    assert vwin.kickback(t, reference + [0.0, -1e-4, 3e-4, 0.0], reference) == pytest.approx(3e-4)
    assert vwin.kickback(t, reference + [5e-3, 0.0, 1e-4, 0.0], reference, start=1.0) == pytest.approx(1e-4)
    with pytest.raises(MeasureError):
        vwin.kickback(t, reference + [0.0, np.inf, 0.0, 0.0], reference)


def test_triangle_corners():
    corners, turn, spans = vwin.triangle(0.3, 0.4, 0.025, 1e4, 1e5)
    levels = [v for _, v in corners]
    assert levels == pytest.approx([0.275, 0.325, 0.375, 0.425, 0.375, 0.325, 0.275])
    assert turn == pytest.approx(10.5e-6)
    assert corners[-1][0] == pytest.approx(21e-6)
    assert spans[0] == pytest.approx((0.0, 5e-6))
    assert spans[3] == pytest.approx((16e-6, 21e-6))
    with pytest.raises(MeasureError):
        vwin.triangle(0.3, 0.34, 0.025, 1e4, 1e5)
    with pytest.raises(MeasureError):
        vwin.triangle(0.3, 0.4, 0.025, 1e5, 1e4)
