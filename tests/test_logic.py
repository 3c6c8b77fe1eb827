"""Checks of the logic bench on hand-made traces."""

import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model.params import Params
from tintrim import logic
from tintrim.logic import Events, LogicError

CASES = Path(__file__).resolve().parent / "cases"
US = 1e-6
NS = 1e-9
PS = 1e-12


def events(pairs, name="signal"):
    return Events.from_pairs(pairs, name)


def case(name):
    return json.loads((CASES / name).read_text())


def case_events(record, name):
    return Events.from_pairs(record[name], name)


# events

def test_events_values_and_edges():
    signal = events([(0, 0), (1 * US, 1), (2 * US, 1), (3 * US, 0)])
    assert signal.at(0.5 * US) == 0 and signal.at(1 * US) == 1 and signal.before(1 * US) == 0
    assert signal.rises() == [1 * US] and signal.falls() == [3 * US]
    assert signal.changes() == [(1 * US, 0, 1), (3 * US, 1, 0)]
    assert signal.high(0, 5 * US) == [(1 * US, 3 * US)]
    assert signal.high(2 * US, 2.5 * US) == [(2 * US, 2.5 * US)]


def test_events_garbled_fail():
    with pytest.raises(LogicError):
        events([(0, 0), (2 * US, 1), (1 * US, 0)])
    with pytest.raises(LogicError):
        events([(0, 0), (1 * US, float("nan"))])
    with pytest.raises(LogicError):
        events([])
    with pytest.raises(LogicError):
        events([(0, 1)]).at(-1 * US)


def test_status_bits():
    bits = logic.status_bits(0x98)
    assert bits["cal_fail"] == 1 and bits["cal_high"] == 1 and bits["clk_en"] == 1
    assert bits["lock"] == 0 and bits["error"] == 0
    with pytest.raises(LogicError):
        logic.status_bits(256)


# band search

def test_ideal_code_known_answer():
    params = Params.typical()
    # 166.67 ps at code 25 is 6.0 GHz; 4 GHz lies between 41 (4.054) and 42 (3.974 GHz)
    assert logic.ideal_code(params, 4) == 25
    assert logic.ideal_code(params, 0) == 42


def test_search_code_neighbour_only():
    assert logic.search_code(26, 25) == [] and logic.search_code(24, 25) == []
    assert logic.search_code(27, 25) and logic.search_code(23, 25)


def test_residual_inside_window():
    t = np.array([0, 1 * US, 2 * US])
    c1 = np.array([0.35, 0.45, 0.21])
    assert logic.lock_voltage(t, c1, 0.5 * US) == pytest.approx(0.40)
    # the hold tap is vdd/2 - vdd/56, 337.5 mV at 0.7 V
    assert logic.search_residual(0.40, 0.7) == pytest.approx(0.0625)
    assert logic.search_residual(0.30, 0.7) == pytest.approx(0.0375)
    # window 300 to 400 mV at 0.7 V, less the hysteresis
    assert logic.residual_inside(0.36, 0.7) == []
    assert logic.residual_inside(0.31, 0.7, hysteresis=5e-3) == []
    assert logic.residual_inside(0.41, 0.7)
    assert logic.residual_inside(0.29, 0.7)
    assert logic.residual_inside(0.397, 0.7, hysteresis=5e-3)
    assert logic.residual_inside(0.303, 0.7, hysteresis=5e-3)
    with pytest.raises(LogicError):
        logic.lock_voltage(t, c1, 3 * US)
    with pytest.raises(LogicError):
        logic.lock_voltage(t, c1[:2], 1 * US)


def test_rule_and_nearest_position():
    params = Params.typical()
    # At 45 C and the hold tap (337.5 mV) band 24 is fast for 6 GHz (166.67 ps) and 25 slow. At
    # the fine tap (350 mV) (24, 0) is 165.45 ps, (24, 1) 167.16 and (24, 2) 168.86, so the rule
    # keeps (24, 0). At the hold (24, 0) is 165.80 ps and (24, 1) 167.50, so (24, 1) is nearest:
    # the typical ring's fine step (60 mV) is far more than twice the fine tap's 12.5 mV.
    assert logic.calibration_band(params, 4, temp=45) == 24
    assert logic.rule_position(params, 4, 1, temp=45) == 72
    assert logic.ideal_position(params, 4, 1, temp=45) == 73
    # every band slow, and every band fast
    assert logic.rule_position(replace(params, fref=1e9), 4, 1) == 0
    assert logic.rule_position(replace(params, fref=50e6), 4, 1) == 3 * 127 + 2
    assert logic.search_position(76, 75) == [] and logic.search_position(74, 75) == []
    assert logic.search_position(77, 75) and logic.search_position(73, 75)


def test_fast_start_code():
    # fine 2 rounds up
    assert [logic.rounded_code(p) for p in (72, 73, 74, 75)] == [24, 24, 25, 25]
    # ratio 0 stored at 52 runs at (51, 1): ratio 4 stored at 24 starts one code faster
    assert logic.fast_start_code(24, 52, 154) == 23
    assert logic.fast_start_code(24, 52, 158) == 25
    assert logic.fast_start_code(120, 10, 3 * 30) == 127
    assert logic.fast_start_code(3, 40, 3 * 30) == 0


# lock detector

def test_stays_low():
    lol = events([(0, 0), (5 * US, 1)], "lol")
    assert logic.stays_low(lol, 0, 4 * US) == []
    assert logic.stays_low(lol, 0, 6 * US)
    assert logic.stays_low(lol, 5.5 * US, 6 * US)


def test_rises_within():
    lock = events([(0, 0), (1.5 * US, 1)], "lock")
    assert logic.rises_within(lock, 0, 2 * US, 10 * US) == []
    assert logic.rises_within(lock, 0, 1 * US, 10 * US)
    assert logic.rises_within(events([(0, 0)], "lock"), 0, 2 * US, 10 * US)
    with pytest.raises(LogicError):
        logic.rises_within(lock, 0, 2 * US, 1 * US)


def test_loss_of_lock_limit():
    assert logic.loss_of_lock_limit(0.01) == pytest.approx(0.8 * US)
    assert logic.loss_of_lock_limit(-0.003) == pytest.approx(2.6667 * US, rel=1e-4)
    with pytest.raises(LogicError):
        logic.loss_of_lock_limit(0)


def test_search_count_wraps():
    assert logic.search_count(255, 1, 2) == []
    assert logic.search_count(3, 5, 1)
    assert logic.search_count(5, 5, 1)


# gain calibration

def test_kvco_code_known_answers():
    # 44 MHz/V is 360.4 count-codes: 36 counts at KVCO 7, 120 at KVCO 0
    assert logic.kvco_code_for_count(36) == 7
    assert logic.kvco_code_for_count(72) == 2
    assert logic.kvco_code_for_count(120) == 0
    assert logic.kvco_code_for_count(144) == 0
    with pytest.raises(LogicError):
        logic.kvco_code_for_count(0)
    with pytest.raises(LogicError):
        logic.kvco_code_for_count(float("nan"))


def test_kvco_code_either_side_of_each_boundary():
    bounds = logic.count_boundaries()
    assert bounds[0] == pytest.approx(102.99, abs=0.01)
    assert bounds[-1] == pytest.approx(37.95, abs=0.01)
    for k, bound in enumerate(bounds):
        assert logic.kvco_code_for_count(np.floor(bound)) == k + 1
        assert logic.kvco_code_for_count(np.ceil(bound)) == k


def test_window_count():
    assert logic.window_count(6e9, 4) == pytest.approx(2048)
    assert logic.window_count(4e9, 0) == pytest.approx(2048)


def test_code_choice():
    assert logic.code_choice(3, 3) == []
    assert logic.code_choice(2, 3) and logic.code_choice(4, 3)


def test_fallback():
    assert logic.fallback(7, 2, 0x18, True, 2) == []
    assert logic.fallback(7, 2, 0x08, False, 2) == []
    assert logic.fallback(6, 2, 0x18, True, 2)
    assert logic.fallback(7, 0, 0x18, True, 2)
    assert logic.fallback(7, 2, 0x10, True, 2)
    assert logic.fallback(7, 2, 0x08, True, 2)
    assert logic.fallback(7, 2, 0x18, False, 2)


def test_stored_codes():
    run = {0x08: 0x84, 0x10: 42, 0x0C: 0x82, 0x14: 25}
    assert logic.stored_codes(dict(run), run) == []
    changed = {**run, 0x0C: 0x03}
    assert logic.stored_codes(changed, run) and logic.stored_codes(run, changed)
    with pytest.raises(LogicError):
        logic.stored_codes({0x08: 0x84}, run)


def test_kvco_correction_direction_and_size():
    # calibrated at 94, searched to 64: 30 codes less capacitance, 2 or 3 steps down
    assert logic.kvco_correction(4, 94, 64, 2) == []
    assert logic.kvco_correction(4, 94, 64, 1) == []
    assert logic.kvco_correction(4, 94, 64, 4)
    assert logic.kvco_correction(4, 94, 64, 6)
    assert logic.kvco_correction(4, 34, 64, 6) == []
    assert logic.kvco_correction(4, 34, 64, 2)
    assert logic.kvco_correction(6, 30, 64, 7) == []
    assert logic.kvco_correction(3, 64, 66, 3) == []


def test_kvco_correction_at_the_calibration_code():
    # searched to the calibration code itself: the stored code alone
    assert logic.kvco_correction(3, 64, 64, 3) == []
    assert logic.kvco_correction(3, 64, 64, 2)
    assert logic.kvco_correction(3, 64, 64, 4)


# release sequence

def release_case(name):
    record = case(name)
    return dict(ref_edges=record["ref_edges"], div_edges=record["div_edges"],
                release=case_events(record, "divrstb").rises()[-1], cpen=case_events(record, "cpen"),
                hold=case_events(record, "hold"), ring_hz=record["ring_hz"], ratio=record["ratio"],
                latency=record["latency"])


def test_release_leading_and_lagging():
    problems, lead = logic.release_problems(**release_case("logic_release_fast.json"))
    assert problems == []
    assert lead == pytest.approx(24 * (1 / 6e9 - 1 / 6.12e9) - 60 * PS, abs=1 * PS) and lead > 0
    problems, lead = logic.release_problems(**release_case("logic_release_slow.json"))
    assert problems == [] and lead < -60 * PS


def test_release_on_the_wrong_edge_fails():
    record = release_case("logic_release_fast.json")
    early = dict(record, cpen=events([(0, 0), (100 * NS, 1)], "cpen"))
    assert any("cpen" in p for p in logic.release_problems(**early)[0])
    late = dict(record, hold=events([(0, 1), (106 * NS, 0)], "hold"))
    assert any("hold" in p for p in logic.release_problems(**late)[0])
    shifted = dict(record, release=101 * NS)
    assert any("divrstb" in p for p in logic.release_problems(**shifted)[0])


def test_release_stray_divider_edge_fails():
    record = release_case("logic_release_fast.json")
    stray = dict(record, div_edges=sorted(record["div_edges"] + [101 * NS]))
    assert logic.release_problems(**stray)[0]
    wrong_ratio = dict(record, ratio=0)
    assert logic.release_problems(**wrong_ratio)[0]


def test_release_garbled_fails():
    with pytest.raises(LogicError):
        logic.release_problems(**release_case("logic_release_garbled.json"))


# clock gate and tracking

def gate_case(name="logic_gate.json"):
    record = case(name)
    return {key: case_events(record, key) for key in ("ftrim", "clk_en", "lock", "busy")}


def test_clock_gate_passes_the_hand_made_search():
    assert logic.clock_gate(lead=1 * NS, **gate_case()) == []


def test_clock_gate_catches_each_slip():
    record = gate_case()
    same_edge = dict(record, clk_en=events([(0, 1), (200 * NS, 0), (3 * US, 1)], "clk_en"))
    assert logic.clock_gate(lead=1 * NS, **same_edge)
    early = dict(record, clk_en=events([(0, 1), (100 * NS, 0), (2 * US, 1)], "clk_en"))
    assert logic.clock_gate(lead=1 * NS, **early)
    faster = dict(record, ftrim=events(list(zip(record["ftrim"].times, record["ftrim"].values))
                                       + [(5 * US, 40)], "ftrim"))
    assert logic.clock_gate(lead=1 * NS, **faster)
    slower = dict(record, ftrim=events(list(zip(record["ftrim"].times, record["ftrim"].values))
                                       + [(5 * US, 42)], "ftrim"))
    assert logic.clock_gate(lead=1 * NS, **slower) == []


def test_tracking_steps_and_step_back():
    ftrim = events([(0, 64), (1 * US, 32), (2 * US, 41), (10 * US, 40), (40 * US, 41)], "ftrim")
    busy = events([(0, 1), (3 * US, 0)], "busy")
    steps = logic.tracking_steps(ftrim, busy)
    assert steps == [(10 * US, -1), (40 * US, 1)]
    assert logic.no_step_back(steps) == []
    assert logic.no_step_back([(10 * US, -1), (25 * US, 1)])
    assert logic.no_step_back([(10 * US, 1), (25 * US, -1)])
    assert logic.no_step_back([(10 * US, -1), (12 * US, -1)]) == []
    with pytest.raises(LogicError):
        logic.no_step_back([])


def test_tile_periods_and_gated_time():
    t = np.linspace(0, 40 * NS, 4001)
    f = np.where((t > 20 * NS) & (t < 30 * NS), 6.1e9, 6.0e9)
    edges = logic.ring_edges(t, f)
    assert np.diff(edges)[:50] == pytest.approx(1 / 6e9, rel=1e-6)

    clk_en = events([(0, 1), (18 * NS, 0), (32 * NS, 1)], "clk_en")
    _, periods = logic.tile_periods(t, f, clk_en, 2, 0, 40 * NS)
    assert periods.min() == pytest.approx(1 / 6e9, rel=1e-3)
    assert logic.gated_time(clk_en, 0, 40 * NS) == pytest.approx(14 * NS)

    open_gate = events([(0, 1)], "clk_en")
    _, periods = logic.tile_periods(t, f, open_gate, 2, 0, 40 * NS)
    assert periods.min() == pytest.approx(1 / 6.1e9, rel=1e-3)


def test_ring_edges_garbled_fail():
    t = np.linspace(0, 1 * NS, 11)
    with pytest.raises(LogicError):
        logic.ring_edges(t, np.full(10, 6e9))
    with pytest.raises(LogicError):
        logic.ring_edges(t, np.where(t > 0.5 * NS, np.nan, 6e9))
    with pytest.raises(LogicError):
        logic.ring_edges(t, np.zeros(11))


def test_regate_after_a_faster_step():
    ref = np.arange(0, 2 * US, 4 * NS)
    clk_en = events([(0, 1), (996 * NS, 0), (1.4 * US, 1)], "clk_en")
    steps = [(1 * US, -1)]
    near = ref + 20 * PS
    assert logic.regate(clk_en, steps, ref, near) == []
    assert logic.regate(clk_en, steps, ref, ref + 80 * PS)
    assert logic.regate(clk_en, steps, ref, ref - 80 * PS)
    assert logic.regate(clk_en, [(1 * US, 1)], ref, ref + 80 * PS) == []


# ratio register

def test_refused_ratio():
    assert logic.refused_ratio(0x21, 4, 4, 4, 4, 7, 7) == []
    assert logic.refused_ratio(0x01, 4, 4, 4, 4, 7, 7)
    assert logic.refused_ratio(0x21, 5, 4, 4, 4, 7, 7)
    assert logic.refused_ratio(0x21, 4, 4, 4, 5, 7, 7)
    assert logic.refused_ratio(0x21, 4, 4, 4, 4, 7, 8)


def test_binary_trials():
    ftrim = events([(0, 25), (1 * US, 64), (2 * US, 32), (3 * US, 48), (4 * US, 40), (5 * US, 44),
                    (6 * US, 42), (7 * US, 41), (8 * US, 42)], "ftrim")
    assert logic.binary_trials(ftrim, 0.5 * US, 9 * US) == [64, 32, 48, 40, 44, 42, 41]
    already = events([(0, 64), (2 * US, 96), (3 * US, 80), (4 * US, 72), (5 * US, 68), (6 * US, 66),
                      (7 * US, 65)], "ftrim")
    assert logic.binary_trials(already, 0.5 * US, 9 * US) == [64, 96, 80, 72, 68, 66, 65]
    with pytest.raises(LogicError):
        logic.binary_trials(ftrim, 0.5 * US, 5.5 * US)
    walked = events([(0, 25), (1 * US, 64), (2 * US, 63), (3 * US, 62), (4 * US, 61), (5 * US, 60),
                     (6 * US, 59), (7 * US, 58)], "ftrim")
    with pytest.raises(LogicError):
        logic.binary_trials(walked, 0.5 * US, 9 * US)


def test_fallback_isel_table():
    assert [logic.fallback_isel(r) for r in range(5)] == [1, 1, 2, 2, 2]


def test_window_counts_two_values_at_most():
    # 6 GHz at N = 24 is 2048 periods exactly; 60 ps of latency takes 0.015 of a count
    assert logic.window_counts(6e9, 4, 60 * PS) == {2047, 2048}
    assert logic.window_counts(6e9 * (1 + 0.5 / 2048), 4, 60 * PS) == {2048}
    assert logic.window_counts(4e9 * (1 + 0.5 / 2048), 0, 0) == {2048}


def test_expected_kvco_codes():
    # 72.5 counts apart, clear of both ends: code 2 only
    low = 6e9 * (1 + 0.5 / 2048)
    high = 6e9 * (1 + 73 / 2048)
    assert logic.expected_kvco_codes(high, low, 4, 0) == {2}
    assert logic.code_choice(2, {2}) == []
    assert logic.code_choice(3, {2})
    assert logic.code_choice(3, {2, 3}) == []
    with pytest.raises(LogicError):
        logic.expected_kvco_codes(low, high, 4, 0)


def test_one_code_steps():
    busy = events([(0, 1), (1 * US, 0)], "busy")
    good = events([(0, 64), (0.5 * US, 25), (2 * US, 24), (5 * US, 25)], "ftrim")
    assert logic.one_code_steps(good, busy) == []
    carry = events([(0, 64), (0.5 * US, 32), (2 * US, 63), (2 * US + 1e-12, 64)], "ftrim")
    assert logic.one_code_steps(carry, busy)


def test_small_register_checks():
    assert logic.equals("SEARCHES", 3, 3) == []
    assert logic.equals("SEARCHES", 2, 3) and logic.equals("SEARCHES", 4, 3)
    assert logic.present([1.0], "release") == [] and logic.present([], "release")
    assert logic.status_flag(0x04, "busy", 1) == [] and logic.status_flag(0x04, "busy", 0)
    assert logic.status_flag(0x20, "error", 0) and logic.status_flag(0x00, "error", 0) == []


def test_both_signs():
    assert logic.both_signs([-20e-12, 15e-12], "lead") == []
    assert logic.both_signs([15e-12, -20e-12], "lead") == []
    assert logic.both_signs([15e-12, 5e-12], "lead") and logic.both_signs([-15e-12, 0.0], "lead")
    with pytest.raises(LogicError):
        logic.both_signs([], "lead")


def test_window_holds():
    divrstb = events([(0, 0), (100 * NS, 1), (164 * NS, 0)], "divrstb")
    assert logic.window_holds(divrstb, 100 * NS, 0, 4 * NS) == []
    assert logic.window_holds(divrstb, 100 * NS, 15, 4 * NS) == []
    assert logic.window_holds(divrstb, 100 * NS, 16, 4 * NS)
    assert logic.window_holds(divrstb, 104 * NS, 0, 4 * NS)
    assert logic.window_holds(divrstb, 96 * NS, 0, 4 * NS)


# races of writes against decisions (U4, U5)

REF = 4 * NS


def at_edge(k, start=0.0):
    """A controller output's change time on reference edge k, 1 ps after it."""
    return start + k * REF + PS


def test_edge_index():
    assert logic.edge_index(at_edge(17), start=0.0) == 17
    assert logic.edge_index(1 * NS + 17 * REF + 3 * PS, start=1 * NS) == 17
    with pytest.raises(LogicError):
        logic.edge_index(float("nan"))


def search_trace(decision, window_fall=None, mid=None, release=None):
    """divrstb and vtap of a search whose last window is at the high tap."""
    window_fall = decision - 3 if window_fall is None else window_fall
    mid = decision + 1 if mid is None else mid
    release = decision + 11 if release is None else release
    divrstb = events([(0, 0), (at_edge(window_fall - 32), 1), (at_edge(window_fall), 0), (at_edge(release), 1)],
                     "divrstb")
    vtap = events([(0, 0), (at_edge(window_fall - 45), 2), (at_edge(mid), 0)], "vtap")
    return divrstb, vtap, at_edge(release)


def test_final_decision_from_the_schedule():
    divrstb, vtap, release = search_trace(300)
    assert logic.final_decision(divrstb, vtap, release, fref=1 / REF) == 300


@pytest.mark.parametrize("slip", [dict(window_fall=296), dict(mid=302), dict(release=310)])
def test_final_decision_inconsistent_schedule_fails(slip):
    divrstb, vtap, release = search_trace(300, **slip)
    with pytest.raises(LogicError, match="final decision on edges"):
        logic.final_decision(divrstb, vtap, release, fref=1 / REF)


def test_final_decision_without_window_fails():
    divrstb = events([(0, 0), (at_edge(311), 1)], "divrstb")
    vtap = events([(0, 0), (at_edge(200), 2), (at_edge(301), 0)], "vtap")
    with pytest.raises(LogicError, match="no count window"):
        logic.final_decision(divrstb, vtap, at_edge(311), fref=1 / REF)


def test_tracking_decision():
    busy = events([(0, 1), (at_edge(300), 0)], "busy")
    clk_en = events([(0, 0), (at_edge(700), 1), (at_edge(1001), 0), (at_edge(1100), 1)], "clk_en")
    ftrim = events([(0, 64), (at_edge(250), 25), (at_edge(1002), 24)], "ftrim")
    assert logic.tracking_decision(ftrim, busy, clk_en, at_edge(650), fref=1 / REF) == 1000
    late_gate = events([(0, 0), (at_edge(700), 1), (at_edge(1002), 0)], "clk_en")
    with pytest.raises(LogicError, match="without clk_en falling"):
        logic.tracking_decision(ftrim, busy, late_gate, at_edge(650), fref=1 / REF)
    with pytest.raises(LogicError, match="no tracking step"):
        logic.tracking_decision(ftrim, busy, clk_en, at_edge(1003), fref=1 / REF)


def test_same_events_and_edges():
    one = [events([(0, 0), (at_edge(10), 1), (at_edge(20), 0)], "busy")]
    same = [events([(0, 0), (at_edge(10), 1), (at_edge(20), 0), (at_edge(30), 1)], "busy")]
    assert logic.same_events(one, same, at_edge(25)) == []
    assert logic.same_events(one, same, at_edge(35))
    late = [events([(0, 0), (at_edge(10) + 2 * PS, 1), (at_edge(20), 0)], "busy")]
    assert logic.same_events(one, late, at_edge(25))
    start = [events([(0, 1), (at_edge(10), 1), (at_edge(20), 0)], "busy")]
    assert logic.same_events(one, start, at_edge(25))

    edges = np.arange(1, 50) * REF + 2 * NS
    assert logic.same_edges(edges, edges + 0.5 * PS, 30 * REF) == []
    moved = edges.copy()
    moved[20] += 3 * PS
    assert logic.same_edges(edges, moved, 30 * REF)
    assert logic.same_edges(edges, moved, 20 * REF) == []
    assert logic.same_edges(edges, edges[1:], 30 * REF)


def test_change_on_edge():
    m = events([(0, 4), (at_edge(103), 3)], "m")
    assert logic.change_on_edge(m, at_edge(90), 3, 103, fref=1 / REF) == []
    assert logic.change_on_edge(m, at_edge(90), 3, 102, fref=1 / REF)
    assert logic.change_on_edge(m, at_edge(90), 2, 103, fref=1 / REF)
    assert logic.change_on_edge(m, at_edge(110), 3, 103, fref=1 / REF)


def test_fresh_search():
    codes = [64, 32, 16, 24, 28, 26, 25]
    ftrim = events([(0, 81)] + [(at_edge(200 + 20 * i), c) for i, c in enumerate(codes)], "ftrim")
    assert logic.fresh_search(ftrim, at_edge(190), at_edge(400)) == []
    # released without a search: the race of U4
    assert logic.fresh_search(ftrim, at_edge(380), at_edge(400))


def walk(codes, first=200, spacing=20):
    """FTRIM set one edge before each count window opens, as the controller does."""
    ftrim = events([(0, 81)] + [(at_edge(first + spacing * i), c) for i, c in enumerate(codes)], "ftrim")
    divrstb = events([(0, 0)] + [(at_edge(first + spacing * i + k), v) for i in range(len(codes))
                                 for k, v in ((2, 1), (12, 0))], "divrstb")
    return ftrim, divrstb


def test_fast_start_trials():
    ftrim, divrstb = walk([23, 24, 23, 24])
    assert logic.trials(ftrim, divrstb, at_edge(190), at_edge(400)) == [23, 24, 23, 24]
    assert logic.fast_start(ftrim, divrstb, at_edge(190), at_edge(400), 23, binary=False) == []
    assert logic.fast_start(ftrim, divrstb, at_edge(190), at_edge(400), 24, binary=False)
    assert logic.fast_start(ftrim, divrstb, at_edge(190), at_edge(400), 23, binary=True)
    assert logic.fresh_search(ftrim, at_edge(190), at_edge(400), divrstb, 23) == []
    assert logic.fresh_search(ftrim, at_edge(190), at_edge(400), divrstb, 22)
    with pytest.raises(LogicError):
        logic.fresh_search(ftrim, at_edge(190), at_edge(400), None, 23)


def test_fast_start_fallback():
    codes = [36, 35, 34, 33, 32, 64, 32, 16, 24, 28, 26, 25, 24, 24]
    ftrim, divrstb = walk(codes)
    assert logic.fast_start(ftrim, divrstb, at_edge(190), at_edge(500), 36, binary=True) == []
    assert logic.fast_start(ftrim, divrstb, at_edge(190), at_edge(500), 36, binary=False)
    assert logic.fast_start(ftrim, divrstb, at_edge(190), at_edge(100 + 500), 35, binary=True)
    # no window at all
    assert logic.fast_start(ftrim, divrstb, at_edge(600), at_edge(700), 36, binary=True)


def test_position_steps_and_carries():
    ftrim = events([(0, 64), (0.5 * US, 25), (4 * US, 24), (9 * US, 25)], "ftrim")
    fine = events([(0, 0), (2 * US, 1), (3 * US, 0), (4 * US, 2), (9 * US, 0)], "fine")
    busy = events([(0, 1), (0.6 * US, 0)], "busy")
    position = logic.position_events(ftrim, fine)
    assert [new for _, _, new in position.changes()] == [75, 76, 75, 74, 75]
    assert logic.one_code_steps(position, busy) == []
    assert logic.carries(position, busy) == (1, 1)
    assert logic.carried_both_ways(position, busy) == []
    assert logic.carried_both_ways(position, busy, 0, 5 * US) == ["no slower step carried into FTRIM"]
    # FTRIM and fine a picosecond apart pass through a third position
    late = events([(0, 0), (2 * US, 1), (3 * US, 0), (4 * US + 1e-12, 2), (9 * US, 0)], "fine")
    assert logic.one_code_steps(logic.position_events(ftrim, late), busy)


def test_steps_counted():
    assert logic.steps_counted(7, 9, [(1.0, -1), (2.0, -1)]) == []
    assert logic.steps_counted(255, 0, [(1.0, -1)]) == []
    # a step counted that never reached FTRIM: the race of U5
    assert logic.steps_counted(7, 8, [])


def test_relocks_within():
    lock = events([(0, 1), (at_edge(103), 0), (at_edge(700), 1)], "lock")
    assert logic.relocks_within(lock, at_edge(100), 4 * US, 10 * US) == []
    assert logic.relocks_within(lock, at_edge(100), 2 * US, 10 * US)
    never = events([(0, 1)], "lock")
    assert logic.relocks_within(never, at_edge(100), 2 * US, 10 * US)
    with pytest.raises(LogicError):
        logic.relocks_within(lock, at_edge(100), 4 * US, 3 * US)


def test_binary_decisions_read_each_kept_bit():
    assert logic.binary_decisions([64, 32, 48, 40, 36, 34, 35]) == [False, True, False, False, False, True]
    assert logic.binary_decisions([64, 96, 80, 72, 68, 66, 65]) == [True, False, False, False, False, False]
    assert logic.binary_decisions([]) == []
    with pytest.raises(logic.LogicError):
        logic.binary_decisions([64, 32, 40])
