from pathlib import Path

import numpy as np
import pytest

from tintrim import pfdcp

CASES = Path(__file__).parent / "cases"


def net_charge(offset, up_delay=0.0, down_delay=0.0, reset=40e-12, up=45e-6, down=45e-6):
    """Charge of an ideal tristate detector and pump in one cycle.

    Each path delay sits before its flip-flop; the later of the two set edges
    starts the reset, which ends both pulses at once.
    """
    ref, div = 0.0, offset
    end = max(ref + up_delay, div + down_delay) + reset
    return up * (end - ref - up_delay) - down * (end - div - down_delay)


def spe(**kwargs):
    offsets = np.array([-20e-12, 0.0, 20e-12])
    return pfdcp.zero_offset(offsets, [net_charge(x, **kwargs) for x in offsets])


def test_parse_known_log():
    results = pfdcp.parse_results((CASES / "pfdcp_log.txt").read_text())
    assert results["v1p"]["q"] == pytest.approx(3.0e-16)
    assert results["leak0"]["i"] == pytest.approx(4.3e-10)
    pfdcp.require(results, ["v1m", "v1p"], ["q", "tu"])


def test_parse_garbled_and_missing_fail():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.parse_results((CASES / "pfdcp_garbled.txt").read_text())
    results = pfdcp.parse_results((CASES / "pfdcp_log.txt").read_text())
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.require(results, ["v1m", "v2m"], ["q"])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.require(results, ["v1m"], ["tuf"])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.parse_results("pfdcp v0 q=1e-15\npfdcp v0 q=2e-15\n")


def test_zero_offset_known_answer():
    offsets = [-20e-12, 20e-12]
    charges = [45e-6 * (x - 7e-12) for x in offsets]
    assert pfdcp.zero_offset(offsets, charges) == pytest.approx(7e-12, abs=1e-15)
    assert pfdcp.zero_offset(offsets[::-1], charges[::-1]) == pytest.approx(7e-12, abs=1e-15)
    # outside the pair: extended from the nearest two
    assert pfdcp.zero_offset([0.0, 10e-12], [-45e-6 * 25e-12, -45e-6 * 15e-12]) == pytest.approx(25e-12)


def test_zero_offset_bad_input_fails():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.zero_offset([0.0], [1e-15])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.zero_offset([0.0, 1e-12], [2e-15, 1e-15])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.zero_offset([0.0, 1e-12], [np.nan, 1e-15])


def test_planted_skew_in_each_path():
    assert spe() == pytest.approx(0.0, abs=1e-14)
    # the loop settles with div late by the extra up delay, or early by the extra down delay
    assert spe(up_delay=10e-12) == pytest.approx(10e-12, abs=0.1e-12)
    assert spe(down_delay=10e-12) == pytest.approx(-10e-12, abs=0.1e-12)


def test_pump_mismatch_term():
    # a 10 % weaker down current during a 40 ps reset leaves 4 ps / 1.05 or so of error
    error = spe(down=40.5e-6)
    assert error == pytest.approx(-40e-12 * 4.5e-6 / 45e-6, rel=0.05)


def test_pump_currents():
    step = 200e-12
    q0 = net_charge(0.0, up=48e-6, down=42e-6)
    up, down = pfdcp.pump_currents(net_charge(-step, up=48e-6, down=42e-6), q0,
                                   net_charge(step, up=48e-6, down=42e-6), step)
    assert up == pytest.approx(48e-6)
    assert down == pytest.approx(42e-6)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.pump_currents(1e-15, 0.0, -1e-15, step)


def test_worst_and_spread_in_both_orders():
    assert pfdcp.worst([3.0, 7.0]) == 7.0
    assert pfdcp.worst([7.0, 3.0]) == 7.0
    assert pfdcp.mean_3sigma([1.0, 3.0]) == pytest.approx(2.0 + 3.0 * np.sqrt(2.0))
    assert pfdcp.mean_3sigma([-3.0, -1.0]) == pytest.approx(2.0 + 3.0 * np.sqrt(2.0))
    assert pfdcp.mismatch_pct(44e-6, 46e-6) == pytest.approx(100 * 2 / 45)
    assert pfdcp.mismatch_pct(46e-6, 44e-6) == pytest.approx(100 * 2 / 45)
    assert pfdcp.deviation_pct([40e-6, 50e-6], 45e-6) == pytest.approx(100 * 5 / 45)
    assert pfdcp.deviation_pct([50e-6, 40e-6], 45e-6) == pytest.approx(100 * 5 / 45)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.worst([])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.mean_3sigma([1.0])


def test_settle_time_known_answer():
    t = np.linspace(0.0, 100e-9, 10001)
    tau = 5e-9
    v = np.where(t < 10e-9, 0.5, 0.3 + 0.2 * np.exp(-(t - 10e-9) / tau))
    # 0.2 V into 1 mV takes ln(200) time constants
    assert pfdcp.settle_time(t, v, 10e-9, 1e-3) == pytest.approx(tau * np.log(200), abs=0.02e-9)
    rising = 0.6 - v
    assert pfdcp.settle_time(t, rising, 10e-9, 1e-3) == pytest.approx(tau * np.log(200), abs=0.02e-9)
    assert pfdcp.settle_time(t, np.full_like(t, 0.35), 10e-9, 1e-3) == 0.0


def test_settle_time_bad_input_fails():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.settle_time(t, np.where(t < 9.95e-9, 0.0, 0.3), 1e-9, 1e-3)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.settle_time(t[::-1], np.zeros_like(t), 1e-9, 1e-3)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.settle_time(t, np.full_like(t, np.nan), 1e-9, 1e-3)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.settle_time(t, np.zeros_like(t), 20e-9, 1e-3)
