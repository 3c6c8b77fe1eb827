"""Divider counting, restart latency, edge rate and duty cycle."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tintrim.edges import (counts_between, divides_by, duty_cycle, restart_latency,
                           slowest_edge, transition_times)
from tintrim.measure import MeasureError, edge_times
from tintrim.spice import SimulationError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
T = 100e-12


def record():
    data = read_wrdata(CASES / "div_ratio24.txt")
    t = data[:, 0]
    return (edge_times(t, data[:, 1], 0.35), edge_times(t, data[:, 3], 0.35),
            edge_times(t, data[:, 5], 0.35)[0])


def test_record_divides_by_24_only():
    clk, out, release = record()
    start = clk[clk > release][0]
    assert start == pytest.approx(405e-12, abs=1e-13)
    assert divides_by(clk, out, 24, 2, start)
    assert not divides_by(clk, out, 12, 2, start)
    assert not divides_by(clk, out, 48, 1, start)
    assert not divides_by(clk, out, 23, 2, start)


def test_output_one_edge_off_fails():
    clk, out, release = record()
    start = clk[clk > release][0]
    assert not divides_by(clk, out + T, 24, 2, start)
    assert not divides_by(clk, out - T, 24, 2, start)
    assert not divides_by(clk, out - T, 24, 2, start, late=1)


def test_restart_one_edge_late_allowed_only_first():
    clk, out, release = record()
    start = clk[clk > release][0]
    assert divides_by(clk, out + T, 24, 2, start, late=1)
    assert not divides_by(clk, out + 2 * T, 24, 2, start, late=1)
    first_only = out.copy()
    first_only[0] += T
    assert not divides_by(clk, first_only, 24, 2, start, late=1)


def test_too_few_outputs_reads_as_wrong_count():
    clk, out, release = record()
    start = clk[clk > release][0]
    assert not divides_by(clk, out[:1], 24, 2, start)


def test_restart_latency_known_answer():
    clk, out, release = record()
    latency, whole = restart_latency(clk, out, release)
    assert whole == 24
    assert latency == pytest.approx(24 * T + 35e-12, abs=0.5e-12)


def test_counts_between_uneven_periods():
    clk = np.arange(1, 41) * T
    out = np.array([8.5, 17.5, 26.5, 39.5]) * T
    assert list(counts_between(clk, out)) == [9, 9, 13]


def test_garbled_and_missing_inputs_fail():
    with pytest.raises((SimulationError, ValueError)):
        read_wrdata(CASES / "div_garbled.txt")
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "div_missing.txt")
    with pytest.raises(MeasureError):
        divides_by(np.array([]), np.array([1e-9]), 8, 2, 0.0)
    with pytest.raises(MeasureError):
        divides_by(np.array([3e-9, 1e-9, 2e-9]), np.array([1e-9, 2e-9]), 1, 1, 0.0)
    clk, out, release = record()
    with pytest.raises(MeasureError):
        restart_latency(clk, out[out < release], release)


def trapezoid(rise, fall, period=200e-12, cycles=4, vdd=0.7):
    """Clock with linear edges of the given 0-100 % times, high half the period."""
    t = np.arange(0, cycles * period, 0.1e-12)
    phase = np.mod(t, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return t, vdd * np.where(phase < period / 2, up, 1 - down)


@pytest.mark.parametrize("rise, fall", [(10e-12, 20e-12), (20e-12, 10e-12)])
def test_slowest_edge_either_order(rise, fall):
    t, v = trapezoid(rise, fall)
    assert transition_times(t, v, 0.14, 0.56, True).mean() == pytest.approx(0.6 * rise, rel=0.02)
    assert transition_times(t, v, 0.14, 0.56, False).mean() == pytest.approx(0.6 * fall, rel=0.02)
    assert slowest_edge(t, v, 0.14, 0.56) == pytest.approx(0.6 * max(rise, fall), rel=0.02)


def test_duty_cycle_not_inverted():
    t = np.arange(0, 1e-9, 0.1e-12)
    v = 0.7 * (np.mod(t, 200e-12) < 60e-12)
    assert duty_cycle(t, v, 0.35) == pytest.approx(0.30, abs=0.005)
    assert duty_cycle(t, 0.7 - v, 0.35) == pytest.approx(0.70, abs=0.005)


def test_flat_signal_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        slowest_edge(t, np.full_like(t, 0.7), 0.14, 0.56)
    with pytest.raises(MeasureError):
        duty_cycle(t, np.zeros_like(t), 0.35)


# the bench's chain runs

BENCH = Path(__file__).resolve().parent.parent / "benches" / "divider.py"
_spec = importlib.util.spec_from_file_location("divider_bench", BENCH)
divider_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(divider_bench)


def test_chain_stop_known_answer():
    # 10 GHz, M = 12: 3.25 periods to release, 2 x 24, one of slip and three of delay
    assert divider_bench.chain_stop(10e9, 12) == pytest.approx(55.25e-10)
    assert divider_bench.chain_stop(10e9, 8) == pytest.approx(39.25e-10)
    assert divider_bench.chain_stop(10e9, 12, periods=1) == pytest.approx(31.25e-10)


def test_a_deck_of_one_ratio_holds_one_chain(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    deck = divider_bench.divider_deck(corner, 10e9, [9])
    assert "Xdm_0 q0 vdd 0 0 rstb0 out0 vdd 0 divm" in deck
    assert "Xdm_1" not in deck
    tran = [line for line in deck.splitlines() if line.startswith("tran ")][0]
    assert float(tran.split()[2]) == pytest.approx(43.25e-10, rel=1e-4)
    assert "wrdata chains.txt v(clk0) v(out0) v(rstb0)\n" in deck


class Chains:
    """Stand-in for the chain runs: every ratio counts right except those in `wrong`."""

    def __init__(self, wrong=()):
        self.wrong = set(wrong)
        self.runs = []

    def __call__(self, fin, name, ratios):
        self.runs.append((name, tuple(ratios)))
        chains = []
        for ratio in ratios:
            clk = np.arange(1, 60) * 100e-12
            step = 2 * ratio + (1 if ratio in self.wrong else 0)
            out = clk[step::step] + 10e-12
            chains.append({"clk": clk, "out": out, "release": 50e-12})
        return chains


def test_all_ratios_are_run_alone_when_each_counts_right():
    run = Chains()
    assert divider_bench.all_count(run, 10e9, "up0")
    assert run.runs == [("up0_m%d" % m, (m,)) for m in (8, 9, 10, 11, 12)]


@pytest.mark.parametrize("wrong", [(9,), (12,), (9, 12)])
def test_the_first_wrong_ratio_ends_the_step(wrong):
    run = Chains(wrong)
    assert not divider_bench.all_count(run, 10e9, "up1")
    assert run.runs[-1] == ("up1_m%d" % min(wrong), (min(wrong),))
