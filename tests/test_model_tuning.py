"""The fitted ring above its tuning window: held flat past the cubic's turning point."""

import shutil
import subprocess

import numpy as np
import pytest

from model import sim
from model.params import Params
from test_fit import typical_with_tuning
from tintrim.spice import measures, run

TOOLS = all(shutil.which(tool) for tool in ("ngspice", "openvaf"))

# fitted at tt and -40 C: the frequency stops rising 0.240 V above vdd/2
TT_COLD = (-6.647e-12, 2.082e-11, -1.9387e-11)


def test_top_known_answers():
    # no cubic term: the parabola's vertex, -d1 / 2 d2
    assert typical_with_tuning((-7e-12, 2e-11, 0.0)).tuning_top() == pytest.approx(0.175, rel=1e-9)
    assert typical_with_tuning(TT_COLD).tuning_top() == pytest.approx(0.2402, abs=1e-4)
    # a slope that never reaches zero, and a turning point beyond the rail
    assert typical_with_tuning((-7e-12, 1e-12, -1e-10)).tuning_top() == 0.35
    assert Params.typical().tuning_top() == 0.35


def test_flat_above_top_and_unchanged_below():
    params = typical_with_tuning((-7e-12, 2e-11, 0.0))
    mid = params.vdd / 2
    volts = np.linspace(0.0, params.vdd, 281)
    f = np.array([params.frequency(25, 1, v) for v in volts])
    assert np.all(np.diff(f) >= 0)

    # below the top the cubic as fitted: x = 0.1 V gives 4 (-0.7 + 0.2) ps
    assert params.period(25, 1, mid + 0.1) == pytest.approx(166.667e-12 - 2.0e-12, rel=1e-5)
    top = params.frequency(25, 1, mid + 0.175)
    assert params.frequency(25, 1, mid + 0.3) == top
    # unclamped, the parabola would have fallen back to the x = 0.05 V frequency
    assert params.frequency(25, 1, mid + 0.3) > params.frequency(25, 1, mid + 0.05) * 1.005


@pytest.mark.parametrize("vctrl", [0.45, 0.6, 0.69])
def test_compiled_ring_matches(tmp_path, vctrl):
    if not TOOLS:
        pytest.fail("ngspice and openvaf are needed")
    osdi = tmp_path / "vco.osdi"
    subprocess.run(["openvaf", str(sim.MODEL / "vco.va"), "-o", str(osdi)], check=True, capture_output=True)
    params = typical_with_tuning((-7e-12, 2e-11, 0.0))
    lines, control = sim.osc_lines(params, "fit", "vctrl", "dfit", 25, 1, 24, seed=3, osdi=osdi, temp=25)
    deck = "\n".join(["* ring above the top", "Vc vctrl 0 %g" % vctrl] + lines
                     + [".tran 5p 2n 0 50p uic", ".control", control, "run",
                        "meas tran fmon find v(fit_fmon) at=1n", "echo tintrim-done", ".endc", ".end"])
    found = measures(run(deck, tmp_path, "top"))
    assert found["fmon"] * 1e9 == pytest.approx(params.frequency(25, 1, vctrl), rel=1e-6)
