# ============================================================================
# test_ideal_bench.py             Hand model against the ideal-VCCS bench
# ============================================================================

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from zapsampler.model import physics

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("residue_error_mv", "offset_mv", "gain_error_pct", "overshoot_mv", "settling_ns")
INPUTS = np.array([-0.3, 0.3, -0.25, 0.25, -0.2, 0.2, -0.16, 0.16, -0.14, 0.14, -0.1, 0.1, 0.0])

# the bench's own parameters
C1, C2, CP, LOAD = 1e-12, 1e-12, 0.15e-12, 1.05e-12
G, DELTA, DELAY, RO = 3e-3, 2e-3, 0.2e-9, 200e3


def read_figures(text):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        if name in FIGURES:
            found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the bench printed no {', '.join(missing)}")
    return found


@pytest.fixture(scope="module")
def bench():
    done = subprocess.run(["ngspice", "-b", "benches/ideal_vccs.sp"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "error:" not in done.stdout
    return read_figures(done.stdout)


@pytest.fixture(scope="module")
def model():
    beta = physics.feedback_factor(C1, C2, CP)
    c_out = physics.output_capacitance(C1, C2, CP, LOAD, 0.0)
    decisions = physics.decision(INPUTS, 0.6)
    ideal = physics.ideal_residue(INPUTS, decisions, 0.6)
    runs = [physics.linear_transfer(value, DELTA, 0.0, G, beta, c_out, DELAY, -0.6, 1 / RO, 0.0) for value in ideal]
    errors = np.array([run.error for run in runs])
    slope = np.polyfit(ideal, errors, 1)[0]
    middle = int(np.argmin(np.abs(INPUTS)))
    return {
        "residue_error_mv": float(np.max(np.abs(errors))) * 1e3,
        "offset_mv": errors[middle] * 1e3,
        "gain_error_pct": slope * 100,
        "overshoot_mv": runs[middle].overshoot * 1e3,
        "settling_ns": max(run.trip_time for run in runs) * 1e9 + DELAY * 1e9,
    }


@pytest.mark.parametrize("figure", FIGURES)
def test_model_meets_the_bench(bench, model, figure):
    assert np.sign(model[figure]) == np.sign(bench[figure])
    assert model[figure] == pytest.approx(bench[figure], rel=0.02)


def test_figures_are_all_read():
    text = "crossing_time = 1\nresidue_error_mv = 0.8\noffset_mv = 0.7\ngain_error_pct = -0.05\novershoot_mv = 0.7\nsettling_ns = 6.5\n"
    assert read_figures(text)["gain_error_pct"] == -0.05
    with pytest.raises(ValueError, match="settling_ns"):
        read_figures(text.replace("settling_ns = 6.5\n", ""))
