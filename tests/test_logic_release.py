"""The logic bench's release count of a fast start, on hand-made traces."""

import importlib.util
from pathlib import Path

import pytest

from model.sim import REF_START
from tintrim.logic import Events, LogicError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

FREF = 250e6
RATIO = logic_bench.RATIO


def edge(k):
    return REF_START + k / FREF


def search(take, trials, release, opened=None):
    """ftrim, divrstb and the (open, release) of one search whose write is taken on edge take:
    the loop at code 40 until it opens two edges later, one count window of 20 cycles per trial
    from edge take + 14, 40 edges apart, and the release on edge release."""
    opened = take + 1 if opened is None else opened
    ftrim, divrstb = [(0.0, 40)], [(0.0, 1), (edge(opened), 0)]
    for k, code in enumerate(trials):
        at = take + 14 + 40 * k
        ftrim.append((edge(at - 1), code))
        divrstb += [(edge(at), 1), (edge(at + 20), 0)]
    divrstb.append((edge(release), 1))
    return Events.from_pairs(ftrim, "ftrim"), Events.from_pairs(divrstb, "divrstb"), [(edge(opened), edge(release))]


def count(trials, release=246 + 100, take=100, writes=None):
    ftrim, divrstb, searches = search(take, trials, release)
    writes = [(edge(take - 1) - 1e-9, take)] if writes is None else writes
    return logic_bench.fast_release_cycles(ftrim, divrstb, searches, writes, FREF)


def test_flip_at_first_step():
    # faster start code, the step above it slow; and slower start code, the step below it fast
    assert count([30, 31, 30, 31]) == [(edge(99) - 1e-9, 246)]
    assert count([30, 29, 29, 29]) == [(edge(99) - 1e-9, 246)]
    assert count([30, 31, 30, 30], release=100 + 247) == [(edge(99) - 1e-9, 247)]


def test_other_searches_not_counted():
    assert count([30, 31, 32, 31, 32]) == []           # a second step
    assert count([64, 32, 48, 40, 44, 42, 41, 41, 41], release=600) == []  # binary search
    assert count([30, 32, 30, 31]) == []                # not a neighbour
    assert count([30, 31, 31, 31]) == []                # fine decisions at the slow band
    assert count([30, 31, 30, 32]) == []


def test_served_write_is_the_last():
    # two writes one cycle apart: the count runs from the second; a write long before the loop
    # opened serves no search
    writes = [(edge(98), 99), (edge(99), 100)]
    assert count([30, 31, 30, 31], writes=writes) == [(edge(99), 246)]
    writes = [(edge(99), 100), (edge(100), 101)]
    assert count([30, 31, 30, 31], writes=writes) == [(edge(100), 245)]
    assert count([30, 31, 30, 31], writes=[(edge(10), 11)]) == []


def test_ratio_writes_take_edge():
    at = edge(10)
    ops = [(at, "r", 5), (at, "w", RATIO, 4), (edge(20) - 1e-9, "w", 0x08, 0x83), (edge(20) - 1e-9, "w", RATIO, 0)]
    # the read holds cycle 10, so the write of 4 goes out on 11 and is taken on 12; the CALK
    # write holds cycle 20
    assert logic_bench.ratio_writes(ops, FREF) == [(at, 12), (edge(20) - 1e-9, 22)]


def test_garbled_fails():
    ftrim, divrstb, searches = search(100, [30, 31, 30, 31], 346)
    writes = [(edge(99), 100)]
    with pytest.raises(LogicError):
        logic_bench.fast_release_cycles(ftrim, divrstb, [(edge(101), edge(346) + 0.3 / FREF)], writes, FREF)
    with pytest.raises(LogicError):
        logic_bench.fast_release_cycles(ftrim, divrstb, [(edge(346), edge(101))], writes, FREF)
    with pytest.raises(LogicError):
        logic_bench.fast_release_cycles(ftrim, divrstb, [(float("nan"), edge(346))], writes, FREF)
    with pytest.raises(LogicError):
        logic_bench.fast_release_cycles(ftrim, divrstb, searches, [(edge(99), 100), (edge(98), 100)], FREF)
    with pytest.raises(LogicError):
        logic_bench.fast_release_cycles(ftrim, divrstb, searches, [(float("inf"), 100)], FREF)


def test_release_counts_longest_and_shortest():
    for notes in ([(247, "b", 2.0), (246, "a", 1.0)], [(246, "a", 1.0), (247, "b", 2.0)]):
        counts = logic_bench.release_counts(notes + [(246, "c", 3.0)])
        assert counts == [(246, ["a", "c"]), (247, ["b"])]
    with pytest.raises(LogicError):
        logic_bench.release_counts([])
