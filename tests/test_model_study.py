# ============================================================================
# test_model_study.py             Hand model against the transistor-level study
# ============================================================================

import numpy as np
import pytest

from zapsampler.model import budget, design, physics

TOLERANCE = 0.25

# Candidate A (core_a_best) in run r17, the input at VCM: MI's current averaged over the 0.2 ns before OFF
# rises, VX when OFF rises, and the error at the output at -40 C and 85 C, VREFT at VCM
STUDY_END_CURRENT = 14.17e-6
STUDY_OFF_VX = 13.73e-3
STUDY_ERROR_COLD = 34.93e-3
STUDY_ERROR_HOT = 41.30e-3


def within(model, study, tolerance=TOLERANCE):
    """The model within a share of the study's figure, either side."""
    if not (np.isfinite(model) and np.isfinite(study)) or study == 0:
        raise ValueError(f"cannot compare the model's {model!r} with the study's {study!r}")
    return abs(model - study) <= tolerance * abs(study)


@pytest.fixture(scope="module")
def at_vcm():
    """The model's transfer of the VCM input at each tt corner."""
    point = design.load_design()
    factors = design.kit_capacitor_corners()
    found = {}
    for corner in design.load_corners():
        if corner.process == "tt":
            runs = physics.step_transfer(budget.make_loop(point, corner, factors), np.array([0.0]))
            assert runs.tripped[0]
            found[corner.name] = runs
    return found


def test_current_where_the_transfer_ends(at_vcm):
    assert within(at_vcm["tt"].off_current[0], STUDY_END_CURRENT)


@pytest.mark.xfail(strict=True, reason=(
    "model 9.38 mV against 13.73 mV at VX (-32 %). The model crosses VCM at 10.2 mV/ns against the study's "
    "14.6 mV/ns, as the control current rises 0.99 uA/mV in the study's loop against the open-loop 0.774 uA/mV "
    "the model takes, and the detector takes 1.64 ns from the crossing to OFF in the loop against the 1.30 ns "
    "of its ramp table (keeper, slowing ramp). Missing: the control block's transconductance rising with "
    "M32's current, and the detector's delay on a slowing ramp with its keeper"))
def test_overshoot_at_vx(at_vcm):
    assert within(at_vcm["tt"].off_vx[0], STUDY_OFF_VX)


@pytest.mark.xfail(strict=True, reason=(
    "model 14.17 mV against 6.37 mV from -40 C to 85 C (+122 %). The model's error follows the control "
    "block's null, which moves from 4.81 mV to 12.19 mV at VX, at 1.4 mV per mV, while the study reaches the "
    "crossing with M32 at 24 uA to 27 uA at all three temperatures. The term that holds that current over "
    "temperature is not identified and not in the model"))
def test_drift_of_the_offset_at_fixed_vreft(at_vcm):
    # the switch-charge terms of the offset are the same at both temperatures
    drift = at_vcm["tt_hot"].error[0] - at_vcm["tt_cold"].error[0]
    assert within(drift, STUDY_ERROR_HOT - STUDY_ERROR_COLD)


@pytest.mark.parametrize("model, study, inside", [
    (1.2499, 1.0, True), (1.2501, 1.0, False), (0.7501, 1.0, True), (0.7499, 1.0, False),
    (-1.2499, -1.0, True), (-1.2501, -1.0, False), (-0.7499, -1.0, False),
])
def test_comparison_bound(model, study, inside):
    assert within(model, study) is inside


@pytest.mark.parametrize("model, study", [(float("nan"), 1.0), (1.0, float("inf")), (1.0, 0.0)])
def test_comparison_refuses_what_it_cannot_compare(model, study):
    with pytest.raises(ValueError, match="cannot compare"):
        within(model, study)
