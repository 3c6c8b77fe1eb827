"""Worker processes, the retry of stalled runs and ring runs shared between fits."""

import importlib
import importlib.util
import subprocess
import sys

import pytest

from tintrim import fit, ring, spice


# worker count

def test_model_bench_jobs_default_and_override():
    spec = importlib.util.spec_from_file_location("model_bench", spice.ROOT / "benches" / "model.py")
    model_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model_bench)
    assert model_bench.JOBS == 4
    assert spice.worker_count(model_bench.JOBS, {}) == 4
    assert spice.worker_count(model_bench.JOBS, {"TINTRIM_JOBS": "1"}) == 1
    assert spice.worker_count(model_bench.JOBS, {"TINTRIM_JOBS": "7"}) == 7


# pool

def noisy(name, value):
    print("out %s" % name)
    print("err %s" % name, file=sys.stderr)
    return value * 2


def stalled(name):
    print("err %s" % name, file=sys.stderr)
    raise spice.SimulationError("%s: timestep too small" % name)


def meet(mine, other, polls=4000):
    """Leaves a file and waits for the other task's, which only a second worker can write."""
    mine.write_text("here")
    for _ in range(polls):
        if other.exists():
            return True
        subprocess.run(["sleep", "0.005"], check=True)
    return False


def burn(count):
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(%d))" % count], check=True)
    return spice.cpu_seconds() - before


@pytest.mark.parametrize("jobs", [1, 3])
def test_output_written_in_the_order_results_are_taken(jobs, capsys):
    with spice.Pool(jobs) as pool:
        first = pool.submit(noisy, "a", 1)
        second = pool.submit(noisy, "b", 5)
        print("between")
        assert second.result() == 10
        assert first.result() == 2
        assert first.result() == 2
    out, err = capsys.readouterr()
    assert out == "between\nout b\nout a\n"
    assert err == "err b\nerr a\n"


@pytest.mark.parametrize("jobs", [1, 2])
def test_error_raised_when_taken_after_its_output(jobs, capsys):
    with spice.Pool(jobs) as pool:
        failed = pool.submit(stalled, "c")
        fine = pool.submit(noisy, "d", 3)
        with pytest.raises(spice.SimulationError, match="c: timestep too small"):
            failed.result()
        assert fine.result() == 6
    assert capsys.readouterr().err == "err c\nerr d\n"


def test_tasks_run_side_by_side(tmp_path):
    with spice.Pool(2) as pool:
        one = pool.submit(meet, tmp_path / "one", tmp_path / "two")
        two = pool.submit(meet, tmp_path / "two", tmp_path / "one")
        assert one.result() and two.result()


def test_worker_cpu_counts_once_the_pool_is_closed():
    before = spice.cpu_seconds()
    with spice.Pool(2) as pool:
        tasks = [pool.submit(burn, 20_000_000) for _ in range(2)]
        used = [task.result() for task in tasks]
    assert min(used) > 0.05
    assert spice.cpu_seconds() - before >= 0.98 * sum(used)


# model scenarios in workers

def charged(model, name, cost, fail):
    model.costs[name] = cost
    model.retries += 1
    if fail:
        raise spice.SimulationError("%s: the run aborted twice" % name)
    return name


@pytest.mark.parametrize("jobs", [1, 2])
def test_scenario_cost_and_retries_kept_when_it_fails(jobs, tmp_path):
    bench = importlib.import_module("benches.model")
    model = bench.Model(None, tmp_path, None)
    with spice.Pool(jobs) as pool:
        fine = model.submit(pool, charged, "fallback", 100.0, False)
        failed = model.submit(pool, charged, "ramp", 300.0, True)
        assert model.collect(fine) == "fallback"
        with pytest.raises(spice.SimulationError, match="ramp: the run aborted twice"):
            model.collect(failed)
    assert list(model.costs.items()) == [("fallback", 100.0), ("ramp", 300.0)]
    assert model.cpu == 400.0
    assert model.retries == 2


# retry

def test_retry_takes_the_first_attempt_that_finishes(capsys):
    tried = []

    def run(n):
        tried.append(n)
        if n < 2:
            raise spice.SimulationError("run %d: timestep too small\nlog tail" % n)
        return "log %d" % n

    assert spice.retry(run, 4, label="settle") == (2, "log 2")
    assert tried == [0, 1, 2]
    assert capsys.readouterr().err.splitlines() == [
        "settle attempt 0 failed: run 0: timestep too small",
        "settle attempt 1 failed: run 1: timestep too small"]


def test_retry_from_a_later_attempt():
    tried = []
    assert spice.retry(lambda n: tried.append(n) or "ran", 3, first=1) == (1, "ran")
    assert tried == [1]


def test_retry_raises_the_last_error():
    def run(n):
        raise spice.SimulationError("stall %d" % n)

    with pytest.raises(spice.SimulationError, match="stall 2"):
        spice.retry(run, 3)


def test_retry_leaves_other_errors_alone():
    tried = []

    def run(n):
        tried.append(n)
        raise ValueError("garbled data")

    with pytest.raises(ValueError, match="garbled"):
        spice.retry(run, 3)
    assert tried == [0]


def test_retry_without_an_attempt_fails():
    with pytest.raises(ValueError):
        spice.retry(lambda n: n, 2, first=2)


# ring runs shared by the loop bench's code choice and its fit

class Corner:
    def __init__(self, vdd):
        self.vdd = vdd


@pytest.mark.parametrize("vdd", [0.665, 0.7, 0.735])
def test_operating_points_come_from_the_tuning_fit(monkeypatch, tmp_path, vdd):
    asked = []

    def simulate(corner, points, folder, name="vco", temp=None, guesses=None, attempts=3,
                 bias_block=True, start_time=0.0):
        asked.extend(points)
        return [5e9 * (1 - 0.01 * f) + 1e9 * (v - vdd / 2) for f, _, v in points]

    monkeypatch.setattr(ring, "simulate", simulate)
    ring_runs = fit.Ring(Corner(vdd), tmp_path)
    ring.tuning_fit(ring_runs.sweep(25.0), 30, 2)
    assert len(asked) == 5
    freqs = ring_runs(25.0, fit.operating_points({0: (30, 2)}))
    assert len(asked) == 5
    assert freqs == pytest.approx([5e9 * 0.7 + 1e9 * x for x in fit.OPERATING_OFFSETS], rel=1e-12)
    ring_runs(25.0, [(31, 2, 0.0)])
    assert len(asked) == 6
