"""The model bench's reading of the search on the slow path, and its prints."""

import importlib.util
from pathlib import Path

import pytest

from model import sim
from tintrim import logic

BENCH = Path(__file__).resolve().parent.parent / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

FREF = 250e6
WRITE = 1000            # reference edge of the write
WINDOW = 40             # edges from one trial's FTRIM to the next


def edge(n):
    return sim.REF_START + n / FREF


def search_events(hold, fine_windows=2, release=None, taps=None):
    """ftrim, vtap, divrstb and busy of a search after the write: one count window each WINDOW
    edges, at the hold tap for each code of hold, then fine_windows at the fine tap."""
    ftrim, vtap, divrstb, busy = [(0.0, 40)], [(0.0, 0)], [(0.0, 1), (edge(WRITE + 1), 0)], [(0.0, 0)]
    busy.append((edge(WRITE + 1), 1))
    trials = [(code, 0) for code in hold] + [(hold[-1], 3)] * fine_windows
    if taps is not None:
        trials = [(code, tap) for (code, _), tap in zip(trials, taps)]
    n = WRITE + 2
    for code, tap in trials:
        ftrim.append((edge(n), code))
        vtap.append((edge(n), tap))
        divrstb.append((edge(n + 3), 1))
        divrstb.append((edge(n + 3 + 32), 0))
        n += WINDOW
    vtap.append((edge(n), 0))
    end = n + 10 if release is None else release
    divrstb.append((edge(end), 1))
    if release is not False:
        busy.append((edge(end), 0))
    names = ("ftrim", "vtap", "divrstb", "busy")
    return [logic.Events.from_pairs(pairs, name) for pairs, name in zip((ftrim, vtap, divrstb, busy), names)]


def path_of(hold, **options):
    return model_bench.search_path(*search_events(hold, **options), edge(WRITE), FREF)


# flip at band 23 (fast up to 23): the fast start from 18 steps up to 22 and falls back
SLOW_UP = [18, 19, 20, 21, 22, 64, 32, 16, 24, 20, 22, 23, 24]


def test_slow_path_from_below():
    found = path_of(SLOW_UP, release=WRITE + 700)
    assert found["quick"] == [18, 19, 20, 21, 22]
    assert found["binary"] == [64, 32, 16, 24, 20, 22, 23]
    # 64 slow, 32 slow, 16 fast, 24 slow, 20 fast, 22 fast
    assert found["decisions"] == [False, False, True, False, True, True]
    assert found["after"] == [24]
    assert found["fine_windows"] == 2
    assert found["release_cycles"] == 700


def test_slow_path_from_above():
    # flip at band 100: the fast start from 110 steps down to 106
    found = path_of([110, 109, 108, 107, 106, 64, 96, 112, 104, 100, 102, 101, 100])
    assert found["quick"] == [110, 109, 108, 107, 106]
    assert found["decisions"] == [True, True, False, False, True, False]
    assert found["after"] == [100]


def test_fast_start_that_finds_the_flip_has_no_binary():
    found = path_of([21, 22, 23, 24], release=WRITE + 246)
    assert found["quick"] == [21, 22, 23, 24]
    assert found["binary"] == [] and found["decisions"] == [] and found["after"] == []
    assert found["release_cycles"] == 246


@pytest.mark.parametrize("hold", [
    [18, 20, 22, 24, 26],                                   # two-band steps
    [18, 19, 20, 19, 20],                                   # steps turn back
    [18, 19, 20, 21, 22, 60, 32, 16, 24, 20, 22, 23],       # no binary start at 64
    [18, 19, 20, 21, 22, 64, 32, 16],                       # binary search cut short
    [18, 19, 20, 21, 22, 64, 32, 48, 24, 20, 22, 23],       # 48 is no child of 32
    [18, 19, 20, 21, 22, 64, 32, 16, 24, 20, 22, 23, 25],   # a jump after the binary search
])
def test_garbled_search_fails(hold):
    with pytest.raises(logic.LogicError):
        path_of(hold)


def test_no_release_fails():
    with pytest.raises(logic.LogicError):
        path_of(SLOW_UP, release=False)


def test_window_on_a_middle_tap_fails():
    with pytest.raises(logic.LogicError):
        path_of([21, 22], taps=[0, 1, 3, 3])


class Ring:
    """A ring whose frequency falls 1 % a band and moves with temperature by the given bands
    at each end, so that N = 24's calibration band is 40 at 25 C."""

    def __init__(self, cold, hot):
        self.fref, self.vdd, self.temp = FREF, 0.7, 25.0
        self.shift = {-40.0: cold, 25.0: 0, 105.0: hot}

    def frequency(self, code, kvco, vctrl, temp=None, vdd=None, fine=0):
        band = code - self.shift[25.0 if temp is None else temp]
        return 24 * FREF * 1.01 ** (40 - band)


@pytest.mark.parametrize("cold, hot, far, band", [
    (7, -5, -40.0, 47), (5, -7, 105.0, 33), (-3, 8, 105.0, 48), (-8, 3, -40.0, 32)])
def test_far_band_takes_the_farther_end(cold, hot, far, band):
    assert model_bench.far_band(Ring(cold, hot), 4) == (far, band)


def figures_of(text):
    return dict((name, float(value)) for name, value in
                (line.split(" = ") for line in text.splitlines() if " = " in line))


def slow(start=18, searches=1, hold=SLOW_UP, relock=3.03e-6):
    return {"far": 105.0, "stored": 18, "calibrated": 24, "start": start, "searches": searches,
            "settled_before_write": True, "relock": relock, "path": path_of(hold, release=WRITE + 600)}


def test_slow_path_prints_its_relock(capsys):
    model_bench.print_slow_relock(slow())
    found = figures_of(capsys.readouterr().out)
    assert found["slow_path"] == 1
    assert found["slow_relock_us"] == pytest.approx(3.03)
    assert found["slow_stale_bands"] == -6
    assert found["slow_release_cycles"] == 600
    assert found["slow_windows"] == 15


@pytest.mark.parametrize("case", [
    {"hold": [21, 22, 23, 24]},         # the fast start found the flip
    {"start": 19},                      # first trial not at the fast start's code
    {"searches": 2},                    # a second search
])
def test_other_path_prints_no_relock(capsys, case):
    model_bench.print_slow_relock(slow(**case))
    found = figures_of(capsys.readouterr().out)
    assert found["slow_path"] == 0
    assert "slow_relock_us" not in found


def test_unsettled_slow_relock_is_the_window(capsys):
    model_bench.print_slow_relock(slow(relock=None))
    found = figures_of(capsys.readouterr().out)
    assert found["slow_relock_us"] == 5.0 and found["slow_relock_settled"] == 0
