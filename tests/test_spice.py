"""ngspice runs: a message repeated without end stops the run."""

import pytest

from tintrim import spice

DECK = """* repeated message
V1 a 0 1
R1 a 0 1k
.control
op
repeat 50
echo spam line
end
echo tintrim-done
.endc
.end
"""


def test_repeated_message_stops_the_run(tmp_path):
    with pytest.raises(spice.SimulationError, match="stopped after 11 lines"):
        spice.run(DECK, tmp_path, "spam", give_up=("spam line", 10))


def test_run_under_the_limit_finishes(tmp_path):
    text = spice.run(DECK, tmp_path, "spam", give_up=("spam line", 50))
    assert text.count("spam line") == 50


# worker count

def test_worker_count_default_and_override():
    assert spice.worker_count(4, {}) == 4
    assert spice.worker_count(4, {"TINTRIM_JOBS": "1"}) == 1
    assert spice.worker_count(8, {"TINTRIM_JOBS": "7"}) == 7


@pytest.mark.parametrize("text", ["0", "00", "-2", "2.5", "two", "", " 3", "3 "])
def test_worker_count_not_a_positive_integer_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.worker_count(4, {"TINTRIM_JOBS": text})


def test_phases_count_from_the_last_phase_or_a_restart(monkeypatch):
    clock = iter([10.0, 12.5, 20.0, 21.0, 30.0])
    monkeypatch.setattr(spice, "cpu_seconds", lambda: next(clock))
    phase = spice.Phases()
    phase("codes")
    phase.restart()
    phase("fit")
    phase("settle")
    assert phase.cpu == {"codes": 2.5, "fit": 1.0, "settle": 9.0}
