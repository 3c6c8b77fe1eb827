"""The logic bench's runs in worker processes, on stand-in runs that need no ngspice."""

import importlib.util
from pathlib import Path

import pytest

from model.sim import Scenario
from tintrim.logic import LogicError
from tintrim.spice import SimulationError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def stand_in(params, scenario, folder, log):
    """Logs the run's name, fails on a negative seed, else returns params times the seed."""
    with open(log, "a") as handle:
        handle.write(folder.name + "\n")
    if scenario.seed < 0:
        raise SimulationError("%s: ngspice exit 1" % folder.name)
    return params * scenario.seed, 0.25


def started(log):
    return log.read_text().split()


# worker count

def test_worker_count():
    assert logic_bench.worker_count({}) == 8
    assert logic_bench.worker_count({"TINTRIM_JOBS": "4"}) == 4
    assert logic_bench.worker_count({"TINTRIM_JOBS": "1"}) == 1



# runs

def test_results_by_name_longest_first(tmp_path):
    log = tmp_path / "started.log"
    for order in ((1e-6, 9e-6), (9e-6, 1e-6)):
        log.write_text("")
        bench = logic_bench.Bench(tmp_path, workers=1)
        bench.plan("first", 3, Scenario(stop_s=order[0], seed=2))
        bench.plan("second", 5, Scenario(stop_s=order[1], seed=7))
        bench.execute(log, work=stand_in)
        assert bench.run("first") == 6 and bench.run("second") == 35
        assert started(log) == (["second", "first"] if order[1] > order[0] else ["first", "second"])
        assert bench.cpu == {"first": 0.25, "second": 0.25}


def test_run_made_from_another(tmp_path):
    log = tmp_path / "started.log"
    bench = logic_bench.Bench(tmp_path, workers=3)
    bench.plan("source", 3, Scenario(stop_s=1e-6, seed=2))
    bench.plan("made", after="source", make=lambda run: (run, Scenario(stop_s=1e-6, seed=10)))
    bench.plan("skipped", after="source", make=lambda run: None)
    bench.plan("other", 1, Scenario(stop_s=5e-6, seed=4))
    bench.execute(log, work=stand_in)
    assert bench.run("made") == 60
    assert started(log).index("made") > started(log).index("source")
    with pytest.raises(LogicError):
        bench.run("skipped")


def test_failed_run_raises_when_judged(tmp_path):
    log = tmp_path / "started.log"
    bench = logic_bench.Bench(tmp_path, workers=2)
    bench.plan("good", 3, Scenario(stop_s=1e-6, seed=2))
    bench.plan("bad", 3, Scenario(stop_s=2e-6, seed=-1))
    bench.plan("made", after="bad", make=lambda run: (run, Scenario(stop_s=1e-6, seed=1)))
    bench.execute(log, work=stand_in)
    assert bench.run("good") == 6
    with pytest.raises(SimulationError, match="bad: ngspice exit 1"):
        bench.run("bad")
    with pytest.raises(SimulationError, match="made not run"):
        bench.run("made")
    assert "made" not in started(log) and "bad" not in bench.cpu


def test_plan_garbled_fails(tmp_path):
    bench = logic_bench.Bench(tmp_path, workers=1)
    bench.plan("one", 1, Scenario(stop_s=1e-6))
    with pytest.raises(LogicError):
        bench.plan("one", 1, Scenario(stop_s=1e-6))
    with pytest.raises(LogicError):
        bench.plan("two", 1)
    with pytest.raises(LogicError):
        bench.plan("three", 1, Scenario(stop_s=1e-6), after="one", make=lambda run: None)
