"""Time-step bounds: the step guard on edge sources and the fitted oscillator's own bound."""

import shutil
import subprocess

import numpy as np
import pytest

from model import sim
from model.params import Params
from tintrim import spice

TOOLS = all(shutil.which(tool) for tool in ("ngspice", "openvaf"))
FINE, COARSE, HOLD = 2e-12, 50e-12, 150e-12


def steps(tmp_path, deck):
    spice.run(deck, tmp_path, "steps")
    data = spice.read_wrdata(tmp_path / "steps.dat")
    return data[:, 0], data[:, 1]


def test_guard_fine_after_each_edge_and_coarse_between(tmp_path):
    if not TOOLS:
        pytest.fail("ngspice and openvaf are needed")
    guard, control = spice.step_guard(tmp_path, "a", "b", 0.7, FINE, COARSE, HOLD)
    deck = "\n".join(["* step guard", "Va a 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)", "Vb b 0 0",
                      "Ra a 0 1k"] + guard + [".control", control, "tran 1p 12n 0 1n",
                                               "wrdata steps.dat v(a)", "echo tintrim-done", ".endc", ".end"])
    time, _ = steps(tmp_path, deck)
    step = np.diff(time)
    start = time[:-1]
    # both edges of each pulse start a fine window that lasts about HOLD past the ramp
    edges = np.concatenate([1e-9 + 4e-9 * np.arange(3), 3e-9 + 4e-9 * np.arange(3)])
    for edge in edges:
        inside = (start >= edge) & (start < edge + 20e-12 + 0.9 * HOLD)
        assert inside.sum() > 50
        assert step[inside].max() <= FINE * 1.001
    assert step.max() <= COARSE * 1.001
    quiet = (start > 1.5e-9) & (start < 2.9e-9)
    assert np.median(step[quiet]) == pytest.approx(COARSE, rel=0.01)


def test_guard_without_openvaf_output_fails(tmp_path, monkeypatch):
    real = subprocess.run

    def failing(command, **kwargs):
        if command[0] == "openvaf":
            return subprocess.CompletedProcess(command, 1, "", "error: no such file")
        return real(command, **kwargs)

    monkeypatch.setattr(spice.subprocess, "run", failing)
    with pytest.raises(spice.SimulationError, match="step guard"):
        spice.step_guard(tmp_path, "a", "b", 0.7)


def test_oscillator_fine_around_each_divider_edge(tmp_path):
    if not TOOLS:
        pytest.fail("ngspice and openvaf are needed")
    osdi = tmp_path / "vco.osdi"
    subprocess.run(["openvaf", str(sim.MODEL / "vco.va"), "-o", str(osdi)], check=True, capture_output=True)
    params = Params.typical()
    lead = 30e-12
    lines, control = sim.osc_lines(params, "fit", "vctrl", "dfit", 25, 1, 24, seed=5, osdi=osdi,
                                   step=(FINE, COARSE, lead))
    deck = "\n".join(["* oscillator step bound", "Vc vctrl 0 0.36"] + lines
                     + [".control", control, "tran 1p 20n 0 1n", "wrdata steps.dat v(dfit)",
                        "echo tintrim-done", ".endc", ".end"])
    time, div = steps(tmp_path, deck)
    step = np.diff(time)
    start = time[:-1]
    assert step.max() <= COARSE * 1.001
    # rising edges at mid-level; the falling edge's middle lies half a reference period later
    rises = sim.rising_edges(time, div, 0.35)
    assert rises.size >= 3
    falls = rises[:-1] + np.diff(rises) / 2
    for edge in list(rises) + list(falls):
        inside = (start > edge - 0.8 * lead) & (start < edge + 0.8 * lead)
        assert inside.sum() > 20
        assert step[inside].max() <= FINE * 1.001
    quiet = (start > rises[0] + 0.5e-9) & (start < rises[0] + 1.5e-9)
    assert np.median(step[quiet]) == pytest.approx(COARSE, rel=0.01)
