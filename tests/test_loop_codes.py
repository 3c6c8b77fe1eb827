"""The loop bench's last search decisions against a ring of known frequencies."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)

CORNER = SimpleNamespace(vdd=0.7)
MIDDLE = 0.35


class Ring:
    """f = 6.2 GHz - 20 MHz a position third (FTRIM + fine/3) at vdd/2, tuning by 0.4 GHz/V at
    KVCO 1; the hold tap is 12.5 mV below vdd/2 and the fine tap at it. Every point asked for is
    kept in asked."""

    def __init__(self):
        self.asked = []

    def __call__(self, points):
        values = []
        for code, kvco, vctrl, *fine in points:
            fine = fine[0] if fine else 0
            self.asked.append((code, fine, round(vctrl, 4)))
            values.append(6.2e9 - 20e6 * (code + fine / 3) + 0.1e9 * (3 + kvco) * (vctrl - MIDDLE))
        return values


@pytest.mark.parametrize("target, code, expected", [
    # band 10 is 5.995 GHz at the hold and 11 5.975, so the flip is at 10 from either side
    (5.995e9, 10, (10, 0)),
    (5.995e9, 11, (10, 0)),
    # (10, 2) is 5.9867 GHz at the fine tap: fast for 5.985, then (11, 0) at 5.980 is slow
    (5.985e9, 10, (10, 2)),
    (5.985e9, 11, (10, 2)),
    # both fast for 5.979
    (5.979e9, 10, (11, 0)),
    # (10, 2) slow for 5.990, (10, 1) at 5.9933 fast
    (5.990e9, 10, (10, 1)),
])
def test_nearest_position_at_the_hold(target, code, expected):
    ring = Ring()
    assert loop_bench.last_decision(CORNER, ring, target, code, 1) == expected
    # the two fine decisions are made at the fine tap, vdd/2 here
    assert [vctrl for _, _, vctrl in ring.asked[1:]] == [0.35, 0.35]
    assert ring.asked[0] == (code, 0, 0.3375)


def test_ends():
    # every band slow, and every band fast
    assert loop_bench.last_decision(CORNER, Ring(), 7.0e9, 0, 1) == (0, 0)
    assert loop_bench.last_decision(CORNER, Ring(), 3.0e9, 127, 1) == (127, 2)
