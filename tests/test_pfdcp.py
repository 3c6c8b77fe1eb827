import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tintrim import measure, pfdcp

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


# charge into the filter: waves of an ideal 45 uA pump written by pfdcp_make_charge.py
C1, C2 = 5.2e-12, 133e-15
CHARGE_CYCLES = 5


def charge_case(name, cycles=CHARGE_CYCLES):
    time, (ref, div, cpen, vctrl, c1_top) = pfdcp.read_wave(CASES / ("pfdcp_charge_%s.txt" % name), 5)
    released = measure.edge_times(time, cpen, 0.35)
    edges = measure.edge_times(time, ref, 0.35)
    edges = edges[edges > released[0]]
    errors = pfdcp.cycle_errors(edges, measure.edge_times(time, div, 0.35), cycles, 1e-9)
    charges = pfdcp.cycle_charges(time, pfdcp.filter_charge(c1_top, vctrl, C1, C2), edges, 0.5e-9, cycles)
    return errors, charges


def test_charge_per_cycle_known_answer():
    errors, charges = charge_case("p100")
    assert errors == pytest.approx(np.full(CHARGE_CYCLES, 100e-12), abs=0.01e-12)
    # 45 uA for 100 ps, 0.2 fC of injection, 50 pA of leakage over 4 ns
    assert charges == pytest.approx(np.full(CHARGE_CYCLES, 4.5e-15 + 0.2e-15 - 0.2e-18), rel=1e-4)
    errors, charges = charge_case("m030")
    assert errors == pytest.approx(np.full(CHARGE_CYCLES, -30e-12), abs=0.01e-12)
    assert charges == pytest.approx(np.full(CHARGE_CYCLES, -1.35e-15 + 0.2e-15 - 0.2e-18), rel=1e-4)


def test_charge_gains_known_answer():
    up = pfdcp.charge_gains(charge_case("p100"), charge_case("p030"), 45e-6)
    down = pfdcp.charge_gains(charge_case("m100"), charge_case("m030"), 45e-6)
    assert up == pytest.approx(np.ones(CHARGE_CYCLES), abs=1e-4)
    assert down == pytest.approx(np.ones(CHARGE_CYCLES), abs=1e-4)
    assert pfdcp.gain_deviation_pct(up, down) < 0.01
    # a pump twice as strong as the current it is held to reads 200 %
    assert pfdcp.charge_gains(charge_case("p100"), charge_case("p030"), 22.5e-6) == pytest.approx(
        np.full(CHARGE_CYCLES, 2.0), abs=1e-4)


def test_charge_gains_swapped_sign():
    far, near = charge_case("m100"), charge_case("m030")
    # down charge read as up charge: the gain turns negative and the deviation is 200 %
    flipped = pfdcp.charge_gains((-far[0], far[1]), (-near[0], near[1]), 45e-6)
    assert flipped == pytest.approx(np.full(CHARGE_CYCLES, -1.0), abs=1e-4)
    assert pfdcp.gain_deviation_pct(flipped) == pytest.approx(200.0, abs=0.01)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.charge_gains(near, far, 45e-6)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.charge_gains(charge_case("p100"), near, 45e-6)


def test_missing_down_current_after_release():
    late = pfdcp.charge_gains(charge_case("late_m100"), charge_case("late_m030"), 45e-6)
    assert late[:3] == pytest.approx(np.zeros(3), abs=1e-4)
    assert late[3:] == pytest.approx(np.ones(2), abs=1e-4)
    up = pfdcp.charge_gains(charge_case("p100"), charge_case("p030"), 45e-6)
    assert pfdcp.gain_deviation_pct(up, late) == pytest.approx(100.0, abs=0.01)
    assert pfdcp.gain_deviation_pct(late, up) == pytest.approx(100.0, abs=0.01)


def test_gain_deviation_in_both_orders():
    assert pfdcp.gain_deviation_pct([1.02, 0.97], [1.01]) == pytest.approx(3.0)
    assert pfdcp.gain_deviation_pct([1.01], [0.97, 1.02]) == pytest.approx(3.0)
    assert pfdcp.gain_deviation_pct([1.05, 0.99]) == pytest.approx(5.0)
    assert pfdcp.gain_deviation_pct([0.99, 1.05]) == pytest.approx(5.0)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.gain_deviation_pct([])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.gain_deviation_pct([1.0, np.nan])


def test_charge_bad_input_fails():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.read_wave(CASES / "pfdcp_charge_garbled.txt", 5)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.read_wave(CASES / "pfdcp_charge_missing.txt", 5)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.read_wave(CASES / "pfdcp_charge_p100.txt", 4)
    time, (ref, div, cpen, vctrl, c1_top) = pfdcp.read_wave(CASES / "pfdcp_charge_p100.txt", 5)
    edges = measure.edge_times(time, ref, 0.35)
    charge = pfdcp.filter_charge(c1_top, vctrl, C1, C2)
    # more cycles than the record holds
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.cycle_charges(time, charge, edges, 0.5e-9, edges.size)
    # a divider edge missing near a reference edge
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.cycle_errors(edges, measure.edge_times(time, div, 0.35)[::2], 6, 1e-9)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.charge_gains(([100e-12], [np.nan]), ([30e-12], [1e-15]), 45e-6)


# run lengths and step bounds of the bench
spec = importlib.util.spec_from_file_location("pfdcp_bench", Path(__file__).parent.parent / "benches" / "pfdcp.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_window_guard_lines():
    source, device, model = bench.window_guard(0.7, 3.1e-9, 10e-12, 50e-12)
    assert source == "vwin win 0 pwl(0 0 3.1e-09 0 3.12e-09 0.35)"
    assert device.split()[1:4] == ["win", "win", "0"]
    assert "fine=1e-11 coarse=5e-11" in model


def test_window_guard_covers_the_measured_cycle():
    # fine from before the measured cycle starts, and after the first cycle's pulses have ended
    start = bench.FIRST_EDGE + bench.PERIOD - bench.PERIOD / 4
    window = start - bench.WINDOW_LEAD
    assert bench.FIRST_EDGE + bench.FAR + 0.5e-9 < window < start
    assert bench.CASE_STEP < bench.WARM_STEP


def test_charge_edges_start_before_the_release():
    first = bench.FIRST_EDGE + bench.CHARGE_EDGES_FROM * bench.PERIOD
    assert first + bench.PERIOD < bench.CHARGE_RELEASE
    assert bench.CHARGE_CYCLES >= 5


def test_window_guard_bad_input_fails():
    with pytest.raises(ValueError):
        bench.window_guard(0.7, 3.1e-9, 50e-12, 10e-12)
    with pytest.raises(ValueError):
        bench.window_guard(0.7, 0.0, 10e-12, 50e-12)


def test_read_nodes_known_answer():
    nodes = pfdcp.read_nodes((CASES / "pfdcp_nodes.txt").read_text())
    # branch currents and device-internal nodes are left out
    assert sorted(nodes) == ["cpen", "div", "vctrl", "xcp.da", "xcp.dm"]
    assert nodes["xcp.da"] == pytest.approx(0.3915881)
    assert nodes["vctrl"] == pytest.approx(0.287)
    lines = pfdcp.nodeset_lines(nodes, per_line=2)
    assert lines == [".nodeset v(cpen)=0.6999993 v(div)=1.807575e-08",
                     ".nodeset v(vctrl)=0.287 v(xcp.da)=0.3915881",
                     ".nodeset v(xcp.dm)=0.2866449"]


def test_read_nodes_bad_input_fails():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.read_nodes((CASES / "pfdcp_nodes_garbled.txt").read_text())
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.read_nodes("")
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.read_nodes("vctrl = 0.287\nvctrl = 0.35\n")
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.read_nodes("vctrl = nan\n")
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.nodeset_lines({})


def seed_spe(**kwargs):
    """A seed's zero from its charge at zero offset and at 20 ps on its zero's side."""
    zero = net_charge(0.0, **kwargs)
    side = pfdcp.side_offset(zero, 20e-12)
    return pfdcp.seed_offset(zero, side, net_charge(side, **kwargs), 2e-9)


def test_seed_offset_takes_its_own_slope():
    # a 10 % weak down side: div early by 40 ps x 4.5/40.5, where the three-point search puts it
    assert seed_spe(down=40.5e-6) == pytest.approx(-40e-12 * 4.5 / 40.5, rel=1e-9, abs=0)
    assert seed_spe(down=40.5e-6) == pytest.approx(spe(down=40.5e-6), rel=1e-9, abs=0)
    # a 10 % weak up side: div late by 40 ps x 4.5/40.5
    assert seed_spe(up=40.5e-6) == pytest.approx(40e-12 * 4.5 / 40.5, rel=1e-9, abs=0)
    # a planted 10 ps skew in each path, at full and at a fifth of the current
    for current in (45e-6, 9e-6):
        assert seed_spe(up_delay=10e-12, up=current, down=current) == pytest.approx(10e-12, rel=1e-9, abs=0)
        assert seed_spe(down_delay=10e-12, up=current, down=current) == pytest.approx(-10e-12, rel=1e-9, abs=0)
    # past the side offset the line through the two is still that side's
    assert seed_spe(down=22.5e-6) == pytest.approx(-40e-12, rel=1e-9, abs=0)


def test_side_offset():
    assert pfdcp.side_offset(1e-16, 20e-12) == -20e-12
    assert pfdcp.side_offset(-1e-16, 20e-12) == 20e-12
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.side_offset(np.nan, 20e-12)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.side_offset(1e-16, 0.0)


def test_seed_offset_without_slope_counts_at_the_limit():
    # no current, or charge that falls with the offset: the pump cannot lock
    assert pfdcp.seed_offset(0.0, 20e-12, 0.0, 2e-9) == 2e-9
    assert pfdcp.seed_offset(-1e-16, 20e-12, -2e-16, 2e-9) == 2e-9
    # a tiny slope far from zero is clipped
    assert pfdcp.seed_offset(1e-15, -20e-12, 0.999999e-15, 2e-9) == -2e-9


def test_seed_offset_bad_input_fails():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.seed_offset(np.nan, 20e-12, 1e-15, 2e-9)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.seed_offset(-1e-15, 0.0, 1e-15, 2e-9)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.seed_offset(-1e-15, 20e-12, 1e-15, 10e-12)


def test_mean_current_and_range():
    assert pfdcp.mean_current(46e-6, -44e-6) == pytest.approx(45e-6, rel=1e-12, abs=0)
    assert pfdcp.mean_current(1e-13, -2e-13) == pytest.approx(1.5e-13, rel=1e-12, abs=0)
    # unequal values in both orders: the least and greatest are found wherever they sit
    seeds = [[45e-6, 46e-6, 44e-6], [30e-6, 45e-6, 60e-6], [45e-6, 45e-6, 45e-6]]
    for order in (seeds, seeds[::-1], [row[::-1] for row in seeds]):
        low, high = pfdcp.current_range(order, 45e-6)
        assert low == pytest.approx(30 / 45)
        assert high == pytest.approx(60 / 45)
    # a seed with no current reads as none, not as a missing value
    assert pfdcp.current_range([[45e-6], [0.0]], 45e-6)[0] == 0.0


def test_current_range_bad_input_fails():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.mean_current(np.nan, -45e-6)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.current_range([[45e-6, np.nan]], 45e-6)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.current_range([], 45e-6)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.current_range([[45e-6]], 0.0)
