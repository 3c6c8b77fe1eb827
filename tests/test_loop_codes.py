"""The loop bench's last search decision against a ring of known frequencies."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

BENCH = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)

CORNER = SimpleNamespace(vdd=0.7)
MIDDLE, STEP = 0.35, 0.05
TARGET = 6.0e9


class Ring:
    """f = 6.2 GHz - 20 MHz a code at vdd/2 and KVCO 0, tuning by gain_hz_v a volt per segment
    count (3 + k); every point asked for is kept in known."""

    def __init__(self, gain_hz_v=0.3e9, top=None):
        self.gain = gain_hz_v
        self.top = top
        self.known = {}

    def __call__(self, points):
        values = []
        for code, kvco, vctrl in points:
            x = vctrl - MIDDLE
            if self.top is not None:
                x = min(x, self.top)
            value = 6.2e9 - 20e6 * code + self.gain * (3 + kvco) / 3 * x
            self.known[(code, kvco, round(vctrl, 6))] = value
            values.append(value)
        return values


def test_slower_band_kept_when_it_reaches_at_the_high_tap():
    # code 10 is 6.000 GHz at the middle, code 11 5.980 and 6.000 at the high tap (0.05 V x 0.4 GHz/V)
    ring = Ring(gain_hz_v=0.3e9)
    assert loop_bench.last_decision(CORNER, ring, TARGET - 1e6, 10, 1) == (11, 1)
    assert loop_bench.last_decision(CORNER, ring, TARGET - 1e6, 11, 1) == (11, 1)


def test_faster_band_when_the_slower_cannot_reach():
    # the ring stops tuning 0.02 V above the middle, so 11 tops out at 5.988 GHz
    ring = Ring(gain_hz_v=0.3e9, top=0.02)
    assert loop_bench.last_decision(CORNER, ring, TARGET - 1e6, 11, 1) == (10, 1)


def test_one_segment_fewer_when_the_faster_is_still_fast_at_the_low_tap():
    # a weak ring: 10 at the low tap is 5.9975 GHz, above a target 5 MHz below 6 GHz
    ring = Ring(gain_hz_v=0.03e9, top=0.0)
    assert loop_bench.last_decision(CORNER, ring, TARGET - 5e6, 10, 2) == (10, 1)
    assert loop_bench.last_decision(CORNER, ring, TARGET - 5e6, 10, 0) == (10, 0)
    # a strong one takes the faster band down past the target at the low tap: no change
    strong = Ring(gain_hz_v=0.6e9, top=0.0)
    assert loop_bench.last_decision(CORNER, strong, TARGET - 5e6, 10, 2) == (10, 2)
