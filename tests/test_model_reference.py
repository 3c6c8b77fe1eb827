"""The model's reference source: exact edges, corners apart, and d_cosim past 2^-13 s."""

import re
import shutil

import numpy as np
import pytest

from model import sim
from model.params import Params
from tintrim.spice import SimulationError, run

TOOLS = all(shutil.which(tool) for tool in ("ngspice", "openvaf", "verilator"))
PULSE = re.compile(r"^Vref(\d)(\d) \S+ \S+ PULSE\(0 (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)(?: (\d+))?\)$")

# the first binade of doubles with 2.7e-20 s steps
BINADE_S = 2.0 ** -13


def corners(text, stop):
    """Corner times of every PULSE part in the reference lines: {(train, part): array}."""
    found = {}
    for line in text.splitlines():
        match = PULSE.match(line)
        if not match:
            raise SimulationError("unparsed reference line %r" % line)
        train, part = int(match.group(1)), int(match.group(2))
        start, rise, fall, width, period = (float(match.group(i)) for i in range(4, 9))
        count = int(match.group(9)) if match.group(9) else int(np.ceil((stop - start) / period))
        base = start + np.arange(count)[:, None] * period
        found[train, part] = (base + np.array([0.0, rise, rise + width, rise + width + fall])).ravel()
    if not found:
        raise SimulationError("no reference lines")
    return found


def test_corners_known_answer():
    text = "Vref00 ref ref00 PULSE(0 0.351 9.9e-10 1e-11 1e-11 1.99e-09 4e-09 2)"
    got = corners(text, 1e-6)[0, 0]
    assert got == pytest.approx([0.99e-9, 1e-9, 2.99e-9, 3e-9, 4.99e-9, 5e-9, 6.99e-9, 7e-9], abs=1e-18)
    with pytest.raises(SimulationError, match="unparsed"):
        corners(text.replace("PULSE", "PWL"), 1e-6)


@pytest.mark.parametrize("ref_step", [None, (3e-6, 100e-12), (3e-6, -100e-12)])
def test_edges_exact_and_corners_apart(ref_step):
    params = Params.typical()
    stop = 10e-6
    text, rising = sim._ref_source(params, stop, ref_step)
    found = corners(text, stop)
    first = np.sort(np.concatenate([times for (_, part), times in found.items() if part == 0]))
    second = np.sort(np.concatenate([times for (_, part), times in found.items() if part == 1]))

    # every rising edge is the end of a first-part ramp, the bridge's exact crossing
    rising = rising[rising < stop - 1e-9]
    assert rising.size > 2000
    ends = first[np.searchsorted(first, rising - 1e-15)]
    assert ends == pytest.approx(rising, abs=1e-18)

    # no corner of one part lies within the plateau of a corner of the other
    nearest = np.abs(second[:, None] - first[None, :]).min(axis=1)
    assert nearest.min() >= 0.99 * sim.REF_PLATEAU_S


def cosim_deck(build, stop):
    """The reference and the controller alone, stepped as the model is stepped."""
    params = Params.typical()
    text, _ = sim._ref_source(params, stop, None)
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


def behind_count(build, folder, stop):
    folder.mkdir(parents=True, exist_ok=True)
    # one bus op, far beyond the run
    (folder / "ops.mem").write_text("ffffff0002000000\n")
    text = run(cosim_deck(build, stop), folder, "cosim")
    return text.count(sim.COSIM_BEHIND)


def test_cosim_passes_2_13_s(build, tmp_path):
    assert behind_count(build, tmp_path / "plateau", BINADE_S + 0.2e-6) == 0


def test_corners_together_stall(build, tmp_path, monkeypatch):
    # the reference as it was: both ramps meeting at the edge time
    monkeypatch.setattr(sim, "REF_PLATEAU_S", 0.0)
    assert behind_count(build, tmp_path / "together", BINADE_S + 0.2e-6) > 0
