"""The model's reference source: exact edges, no corner jumped, and d_cosim past 2^-13 s."""

import re
import shutil

import numpy as np
import pytest

from model import sim
from model.params import Params
from tintrim.spice import SimulationError, run

TOOLS = all(shutil.which(tool) for tool in ("ngspice", "openvaf", "verilator"))
NUMBER = r"([0-9.]+(?:e[-+]?\d+)?)"
PULSE = re.compile(r"^Vref(\d) \S+ \S+ PULSE\(0" + (" " + NUMBER) * 6 + r"(?: (\d+))?\)$")

# the first binade of doubles with 2.7e-20 s steps
BINADE_S = 2.0 ** -13
STEPS = [None, (3e-6, 100e-12), (3e-6, -100e-12)]


def corners(text, stop):
    """Corner times of every PULSE train in the reference lines: {train: (high level, array)}."""
    found = {}
    for line in text.splitlines():
        match = PULSE.match(line)
        if not match:
            raise SimulationError("unparsed reference line %r" % line)
        train = int(match.group(1))
        level, start, rise, fall, width, period = (float(match.group(i)) for i in range(2, 8))
        count = int(match.group(8)) if match.group(8) else int(np.ceil((stop - start) / period))
        base = start + np.arange(count)[:, None] * period
        found[train] = (level, (base + np.array([0.0, rise, rise + width, rise + width + fall])).ravel())
    if not found:
        raise SimulationError("no reference lines")
    return found


def test_corners_known_answer():
    text = "Vref0 ref 0 PULSE(0 0.351 9e-10 1e-10 1e-11 2e-09 4e-09 2)"
    level, got = corners(text, 1e-6)[0]
    assert level == 0.351
    assert got == pytest.approx([0.9e-9, 1e-9, 3e-9, 3.01e-9, 4.9e-9, 5e-9, 7e-9, 7.01e-9], abs=1e-18)
    with pytest.raises(SimulationError, match="unparsed"):
        corners(text.replace("PULSE", "PWL"), 1e-6)
    with pytest.raises(SimulationError, match="unparsed"):
        corners(text.replace(" 4e-09 2)", ")"), 1e-6)
    with pytest.raises(SimulationError, match="unparsed"):
        corners(text.replace("1e-10", "1e-10s"), 1e-6)
    with pytest.raises(SimulationError, match="no reference"):
        corners("", 1e-6)


def test_source_known_answer():
    text, rising = sim._ref_source(Params.typical(), 20e-9, None)
    assert text == "Vref0 ref 0 PULSE(0 0.351 9e-10 1e-10 1e-11 2e-09 4e-09)"
    assert rising[:5] == pytest.approx([1e-9, 5e-9, 9e-9, 13e-9, 17e-9], abs=1e-21)


@pytest.mark.parametrize("ref_step", STEPS)
def test_edges_end_the_rises(ref_step):
    params = Params.typical()
    stop = 10e-6
    text, rising = sim._ref_source(params, stop, ref_step)
    found = corners(text, stop)
    assert len(found) == (1 if ref_step is None else 2)
    assert all(level == pytest.approx(params.vdd / 2 + 1e-3, abs=1e-9) for level, _ in found.values())

    # every rising edge is the end of a rise, the bridges' exact crossing
    ends = np.sort(np.concatenate([times[1::4] for _, times in found.values()]))
    rising = rising[rising < stop - 1e-9]
    assert rising.size > 2000
    index = np.searchsorted(ends, rising - 1e-15)
    assert ends[index] == pytest.approx(rising, abs=1e-18)

    # the rise is longer than the step after a breakpoint, and the trains never overlap
    starts = np.sort(np.concatenate([times[0::4] for _, times in found.values()]))
    assert (rising - starts[index]) == pytest.approx(sim.REF_RISE_S, abs=1e-18)
    assert sim.REF_RISE_S > sim.MAX_STEP / 10
    if ref_step is not None:
        (_, first), (_, second) = found[0], found[1]
        assert first[-1] < second[0] - 1e-9
        moved = np.diff(rising) - 4e-9
        assert moved[np.abs(moved) > 1e-15] == pytest.approx([ref_step[1]], abs=1e-18)


def cosim_deck(build, stop, ref_step=None):
    """The reference and the controller alone, stepped as the model is stepped."""
    params = Params.typical()
    text, _ = sim._ref_source(params, stop, ref_step)
    outputs = " ".join("d_%s" % name for name in build.outputs)
    return "\n".join([
        "* d_cosim past 2^-13 s", text, "Vlow low 0 0",
        "aadc [ref low low low] [dref ddiv dvhi dvlo] adc",
        "actrl [dref ddiv dvhi dvlo] [%s] ctrl" % outputs,
        '.model ctrl d_cosim simulation="%s" delay=%g' % (build.library, sim.DIGITAL_S),
        ".model adc adc_bridge(in_low=%g in_high=%g rise_delay=%g fall_delay=%g)"
        % (params.vdd / 2, params.vdd / 2, sim.DIGITAL_S, sim.DIGITAL_S),
        ".option reltol=%g method=trap" % sim.RELTOL,
        ".tran %g %.12g 0 %g uic" % (sim.MAX_STEP / 4, stop, sim.MAX_STEP),
        ".control", "set num_threads=1", "run", "echo tintrim-done", ".endc", ".end", ""])


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    if not TOOLS:
        pytest.fail("ngspice, openvaf and verilator are needed")
    return sim.Build(tmp_path_factory.mktemp("reference") / "build")


def edge_points(build, folder, stop, ref_step=None):
    """Run the reference and the controller; the rising edges with no time point on them."""
    folder.mkdir(parents=True, exist_ok=True)
    # one bus op, far beyond the run
    (folder / "ops.mem").write_text("ffffff0002000000\n")
    deck = cosim_deck(build, stop, ref_step).replace("\nrun\n", "\nrun\nwrite ref.raw v(ref)\n")
    text = run(deck, folder, "cosim")
    time = sim.read_raw(folder / "ref.raw")["time"]
    if abs(time[-1] - stop) > 1e-12:
        raise SimulationError("run stopped at %g s of %g" % (time[-1], stop))
    _, rising = sim._ref_source(Params.typical(), stop, ref_step)
    rising = rising[rising < stop - 1e-9]
    index = np.clip(np.searchsorted(time, rising), 1, time.size - 1)
    nearest = np.minimum(np.abs(time[index] - rising), np.abs(time[index - 1] - rising))
    return rising[nearest > 1e-18], rising.size, text.count(sim.COSIM_BEHIND)


@pytest.mark.parametrize("ref_step", STEPS)
def test_no_edge_jumped(build, tmp_path, ref_step):
    jumped, count, behind = edge_points(build, tmp_path / "edges", 20e-6, ref_step)
    assert count > 4900
    assert jumped.size == 0 and behind == 0


def test_short_rise_jumped(build, tmp_path, monkeypatch):
    # the 10 ps rise of the reference as it was: whole edges fall between two time points
    monkeypatch.setattr(sim, "REF_RISE_S", 10e-12)
    jumped, count, _ = edge_points(build, tmp_path / "short", 20e-6)
    assert jumped.size > count // 100


def test_cosim_passes_2_13_s(build, tmp_path):
    jumped, _, behind = edge_points(build, tmp_path / "binade", BINADE_S + 0.2e-6)
    assert jumped.size == 0 and behind == 0
