# ============================================================================
# test_model.py                   Hand model of the stage
# ============================================================================

import contextlib
import dataclasses
import io
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from zapsampler import kit
from zapsampler.model import __main__ as table
from zapsampler.model import budget, design, physics

CASES = Path(__file__).parent / "cases" / "model"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# hand point at ss and 85 C with the wcs capacitors: C1 1.32 pF, C2 1.1 pF, Cp 0.2 pF, load 0.99 pF,
# wiring 0.1 pF, 0.5 uA/mV into M32 with k = 3, 30 uA standing in MI and in the sink at 5 V
FACTORS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
SS_HOT = design.Corner("ss_hot", "ss", 85.0, "wcs")
UT_HOT = BOLTZMANN * 358.15 / CHARGE
UT_ROOM = BOLTZMANN * 300.15 / CHARGE
BETA_HOT = 1.1 / (1.32 + 1.1 + 0.2)
C_OUT_HOT = (0.99 + 1.1 * (1.32 + 0.2) / 2.62 + 0.1) * 1e-12
G_HOT = 0.5e-3 * 3
TAU_HOT = C_OUT_HOT / (G_HOT * BETA_HOT + (30e-6 + 30e-6) / 5.0)


@pytest.fixture(scope="module")
def hand_point():
    return design.load_design(CASES / "hand_point.toml")


def near(expected, rel=1e-6):
    """pytest.approx without its 1e-12 absolute floor, which would pass any capacitance or time."""
    return pytest.approx(expected, rel=rel, abs=0.0)


def corner_figures(name, process="tt", **values):
    fields = {field.name: 0.0 for field in dataclasses.fields(budget.CornerFigures)}
    fields.update(corner=design.Corner(name, process, 27.0, "typ"), tripped=True)
    fields.update(values)
    return budget.CornerFigures(**fields)


# ----------------------------------------------------------------------------
# Relations against cases worked by hand
# ----------------------------------------------------------------------------

def test_sampling_network():
    assert physics.feedback_factor(1.2, 1.0, 0.2) == near(1.0 / 2.4)
    # 0.9 + 1.0 x 1.4 / 2.4 + 0.1
    assert physics.output_capacitance(1.2, 1.0, 0.2, 0.9, 0.1) == near(1.58333, rel=1e-5)
    # 1.6 pF / (3.5 mA/V x 0.465)
    assert physics.loop_time_constant(3.5e-3, 0.465, 1.6e-12) == near(0.9831e-9, rel=1e-3)
    # 1.6 pF / (1.6275 mS + 20 uS)
    assert physics.loop_time_constant(3.5e-3, 0.465, 1.6e-12, 20e-6) == near(0.97117e-9, rel=1e-4)


def test_residues_of_the_model_inputs():
    # 2 Vin - D 0.6 V, D = 1 above 0.15 V and -1 below -0.15 V
    hand = [0.0, 0.0, 0.1, -0.1, 0.2, -0.2, 0.28, -0.28, -0.28, 0.28, -0.2, 0.2, 0.0]
    assert budget.residues() == pytest.approx(hand, abs=1e-12)


def test_residue_and_decision():
    assert list(physics.decision(np.array([-0.1501, -0.15, 0.15, 0.1501]), 0.6)) == [-1, 0, 0, 1]
    assert physics.ideal_residue(0.2, 1, 0.6) == near(-0.2)
    # (1 + 1.5) x 0.2 V - 1.5 x 0.6 V
    assert physics.ideal_residue(0.2, 1, 0.6, c1=1.2, c2=0.8) == near(-0.4)
    # 0.2 V plus 2.15 x 0.465 mV
    assert physics.residue_from_vx(0.000465, 0.1, 0, 0.6, 1.0, 1.0, 0.15) == near(0.2 + 2.15 * 0.000465, rel=1e-9)
    # (2.0 x 0.2 V - 1.2 x 0.6 V + 2.2 x 1 mV) / 0.8
    assert physics.residue_from_vx(0.001, 0.2, 1, 0.6, 1.2, 0.8, 0.2) == near(-0.3178 / 0.8, rel=1e-9)


def test_gain_relation_of_a_constant_current_stage():
    assert physics.overshoot(2e-3 / 1e-9, 0.2e-9) == near(0.4e-3)
    # 10 mV + 0.5 V x (1 - 10 mV / 4 V)
    assert physics.constant_current_output(0.5, 0.010, 4.0) == near(0.50875)
    assert physics.constant_current_gain(0.010, 4.0) == near(1.995)


def test_linear_transfer_by_hand():
    # tau = 1.5 pF / (3 mA/V x 0.5) = 1 ns; the output settles at null / beta = 4 mV
    found = physics.linear_transfer(0.0, 0.002, 0.0, 3e-3, 0.5, 1.5e-12, 0.2e-9, -0.6)
    assert found.trip_time == near(1e-9 * math.log(0.604 / 0.004), rel=1e-6)
    assert found.error == near(0.004 * (1 - math.exp(-0.2)), rel=1e-6)
    assert found.overshoot == near(found.error)


def test_linear_transfer_with_output_conductance_by_hand():
    # tau = 2 pF / (1.5 mS + 0.5 mS) = 1 ns; the output settles at (6 uA + 100 uA) / 2 mS, the trip is at 2 mV
    found = physics.linear_transfer(0.0, 0.002, 0.001, 3e-3, 0.5, 2e-12, 0.5e-9, -0.6, 0.5e-3, 0.2)
    equilibrium = (3e-3 * 0.002 + 0.5e-3 * 0.2) / 2e-3
    assert found.trip_time == near(1e-9 * math.log((equilibrium + 0.6) / (equilibrium - 0.002)), rel=1e-9)
    assert found.overshoot == near((equilibrium - 0.002) * (1 - math.exp(-0.5)), rel=1e-9)
    assert found.error == near(found.overshoot + 0.002, rel=1e-9)


def test_linear_transfer_refuses_a_trip_it_never_reaches():
    with pytest.raises(ValueError, match="never reaches the trip"):
        physics.linear_transfer(0.0, -0.001, 0.0, 3e-3, 0.5, 1.5e-12, 0.2e-9, -0.6)
    with pytest.raises(ValueError, match="never reaches the trip"):
        physics.linear_transfer(-0.7, 0.002, 0.0, 3e-3, 0.5, 1.5e-12, 0.2e-9, -0.6)


# ----------------------------------------------------------------------------
# Stepped transfer
# ----------------------------------------------------------------------------

def test_stepped_transfer_meets_the_closed_form():
    loop = physics.Loop(3e-3, 0.5, 1.5e-12, 0.003, 0.001, 0.2e-9, output_conductance=5e-6)
    ideal = np.array([-0.3, 0.0, 0.3])
    runs = physics.step_transfer(loop, ideal)
    for index, value in enumerate(ideal):
        hand = physics.linear_transfer(value, 0.003, 0.001, 3e-3, 0.5, 1.5e-12, 0.2e-9, -0.6, 5e-6)
        assert runs.error[index] == near(hand.error, rel=2e-3)
        assert runs.overshoot[index] == near(hand.overshoot, rel=2e-3)
        assert runs.trip_time[index] == near(hand.trip_time, rel=2e-3)


def test_slewing_by_hand():
    # 320 uA into 1.5 pF until G (null - VX) falls to 320 uA, then the exponential
    loop = physics.Loop(3.5e-3, 0.5, 1.5e-12, 0.002, 0.0, 0.2e-9, slew_current=320e-6)
    start = 0.5 * (-0.6 - 0.0)
    switch = 0.002 - 320e-6 / 3.5e-3
    slewing = (switch - start) / (0.5 * 320e-6 / 1.5e-12)
    tau = 1.5e-12 / (3.5e-3 * 0.5)
    hand = slewing + tau * math.log((0.002 - switch) / 0.002)
    assert physics.step_transfer(loop, np.array([0.0])).trip_time[0] == near(hand, rel=2e-3)


@pytest.mark.parametrize("gate", [0.0, 1e-20])
def test_crossing_is_placed_between_steps(gate):
    # a 213.3 V/us ramp through the trip, 30 ps steps; the cut-off of the second comes after the 3 ns window.
    # A mirror gate of 0.01 aF follows its input within the first step, as no gate at all does.
    loop = physics.Loop(3.5e-3, 0.5, 1.5e-12, 0.2, 0.0, 0.2e-9, slew_current=320e-6, window=3e-9, mirror_gate=gate)
    runs = physics.step_transfer(loop, np.array([-0.3, 0.0]), steps=100)
    ramp = 320e-6 / 1.5e-12
    assert runs.trip_time == near([0.3 / ramp, 0.6 / ramp], rel=1e-9)
    assert runs.trip_current == near([320e-6, 320e-6], rel=1e-9)
    assert runs.overshoot[0] == near(ramp * 0.2e-9, rel=1e-9)
    assert runs.error[0] == near(ramp * 0.2e-9, rel=1e-9)
    assert list(runs.tripped) == [True, False]
    assert runs.error[1] == near(ramp * 3e-9 - 0.6, rel=1e-9)


def test_an_output_past_the_trip_trips_at_once():
    # VX starts at 50 mV above the trip
    loop = physics.Loop(3e-3, 0.5, 1.5e-12, 0.002, 0.0, 0.2e-9)
    runs = physics.step_transfer(loop, np.array([-0.7]), steps=100)
    assert runs.trip_time[0] == 0.0
    assert runs.tripped[0]


def test_vx_side_pole_delays_the_ramp_by_its_time_constant():
    # slewing from the start, so the ramp lags by 1 / p = 0.5 ns; exp(-p t) at the trip is below 0.2 %
    loop = physics.Loop(3.5e-3, 0.5, 1.5e-12, 0.2, 0.0, 0.2e-9, slew_current=320e-6, vx_pole=2e9)
    hand = 0.6 * 1.5e-12 / 320e-6 + 1 / 2e9
    assert physics.step_transfer(loop, np.array([0.0])).trip_time[0] == near(hand, rel=2e-3)


@pytest.mark.parametrize("bias", [0.0, 1e-6])
def test_slow_mirror_lags_by_its_start_current(bias):
    # M32 grows from its bias (1 nA without one) to T = bias + 160 uA at a rate of its current over n UT Cg,
    # which delays a ramp of k (T - bias) / C by n UT Cg ln(T / start) / (T - bias)
    loop = physics.Loop(3.5e-3, 0.5, 1.5e-12, 0.2, 0.0, 0.2e-9, slew_current=320e-6, mirror_gate=1.5e-12,
                        mirror_ratio=2.0, diode_bias=bias, sink=2 * bias)
    start = max(bias, 1e-9)
    top = bias + 160e-6
    hand = 0.6 * 1.5e-12 / 320e-6 + 1.3 * 0.0259 * 1.5e-12 * math.log(top / start) / (top - bias)
    runs = physics.step_transfer(loop, np.array([0.0]))
    assert runs.trip_time[0] == near(hand, rel=3e-3)
    assert runs.trip_current[0] == near(320e-6, rel=1e-3)


def test_a_slow_mirror_raises_the_current_at_the_trip():
    fast = physics.Loop(3.5e-3, 0.465, 1.6e-12, 0.002, 0.0, 0.2e-9, slew_current=320e-6)
    slow = physics.Loop(3.5e-3, 0.465, 1.6e-12, 0.002, 0.0, 0.2e-9, slew_current=320e-6, mirror_gate=150e-15)
    quick = physics.step_transfer(fast, np.array([0.0]))
    lagging = physics.step_transfer(slow, np.array([0.0]))
    assert quick.trip_current[0] == near(3.5e-3 * 0.002, rel=0.02)
    assert lagging.trip_current[0] > 2 * quick.trip_current[0]
    assert lagging.overshoot[0] > quick.overshoot[0]


def test_output_mirror_pole_by_hand():
    loop = physics.Loop(3e-3, 0.5, 1.5e-12, 0.002, 0.0, 0.2e-9, mirror_gate=150e-15, mirror_ratio=2.0,
                        diode_bias=1e-6, thermal_voltage=0.025, slope_factor=1.4)
    # M32 at 1 uA + 20 uA / 2, and at its bias alone for a negative current
    found = physics.output_mirror_pole(loop, np.array([20e-6, -5e-6]))
    assert found == near([11e-6 / (1.4 * 0.025) / 150e-15, 1e-6 / (1.4 * 0.025) / 150e-15], rel=1e-9)
    unbiased = dataclasses.replace(loop, diode_bias=0.0)
    assert physics.output_mirror_pole(unbiased, np.array([-5e-6]))[0] == near(1e-9 / (1.4 * 0.025) / 150e-15)
    assert math.isinf(physics.output_mirror_pole(dataclasses.replace(loop, mirror_gate=0.0), np.array([20e-6]))[0])


def test_detector_delay_by_hand():
    detector = physics.Detector((1e6, 5e6, 10e6), (0.5e-3, 4e-3, 12e-3))
    # 3 mV/ns: 2.25 mV over 3 mV/ns; at the points; below and above the table the end delays are held
    found = detector.delay(np.array([3e6, 5e6, 10e6, 0.5e6, 20e6, -1e6]))
    assert found == near([0.75e-9, 0.8e-9, 1.2e-9, 0.5e-9, 1.2e-9, 0.5e-9], rel=1e-9)


def test_detector_table_sets_the_trip_by_slope():
    # 320 uA into 1.5 pF: VX rises at 106.67 mV/ns, where the table gives 5 mV + 0.50877 x 145 mV of overshoot;
    # MI stops 0.1 ns after OFF, and the slew holds to VX = 108.6 mV
    detector = physics.Detector((1e7, 2e8), (5e-3, 150e-3))
    loop = physics.Loop(3.5e-3, 0.5, 1.5e-12, 0.2, 0.0, 0.0, slew_current=320e-6, detector=detector, switch_off=0.1e-9)
    runs = physics.step_transfer(loop, np.array([0.0]))
    ramp = 320e-6 / 1.5e-12
    slope = 0.5 * ramp
    overshoot = 5e-3 + (slope - 1e7) / 1.9e8 * 145e-3
    assert runs.trip_slope[0] == near(slope, rel=1e-6)
    assert runs.delay[0] == near(overshoot / slope, rel=1e-6)
    assert runs.off_vx[0] == near(overshoot, rel=1e-3)
    assert runs.off_current[0] == near(320e-6, rel=1e-9)
    assert runs.overshoot[0] == near(ramp * (overshoot / slope + 0.1e-9), rel=1e-3)


def test_early_voltage_slows_the_ramp_by_hand():
    # dv/dt = (I / C)(1 - (v - 0.1 V) / 2 V) from -0.6 V: the output reaches 0 V after (C VA / I) ln(2.7 / 2.1)
    loop = physics.Loop(3.5e-3, 0.5, 1.5e-12, 0.2, 0.0, 0.2e-9, slew_current=320e-6, early_v=2.0, early_reference=0.1)
    runs = physics.step_transfer(loop, np.array([0.0]))
    assert runs.trip_time[0] == near(1.5e-12 * 2.0 / 320e-6 * math.log(2.7 / 2.1), rel=2e-3)
    assert runs.trip_current[0] == near(320e-6 * 1.05, rel=2e-3)


def test_a_settled_start_has_no_mirror_lag():
    # M32 and the VX-side pole start at the slew current, so the ramp is 320 uA into 1.5 pF from the start
    loop = physics.Loop(3.5e-3, 0.5, 1.5e-12, 0.2, 0.0, 0.2e-9, slew_current=320e-6, vx_pole=2e9,
                        mirror_gate=1.5e-12, mirror_ratio=2.0, diode_start=160e-6)
    assert physics.step_transfer(loop, np.array([0.0])).trip_time[0] == near(0.6 * 1.5e-12 / 320e-6, rel=1e-3)


def test_reversed_current_turns_the_mirror_off_by_hand():
    # VX stays above the null, so 20 uA of reversed current (10 uA at M32) meets M32's 10 uA:
    # dI/dt = I (-c - I) / (n UT Cg) gives M32 a charge of n UT Cg ln(1 + I0 / c), which MI doubles.
    # The mirror's time constant is 0.5 ns, so the steps are cut to 0.17 ps.
    loop = physics.Loop(1e-3, 0.5, 1.5e-12, 0.0, 10.0, 0.0, slew_current=20e-6, mirror_gate=100e-15,
                        mirror_ratio=2.0, thermal_voltage=0.025, slope_factor=2.0, diode_start=10e-6, window=10e-9)
    runs = physics.step_transfer(loop, np.array([-0.7]), steps=60000)
    charge = 2 * 0.05 * 100e-15 * math.log(2.0)
    assert runs.error[0] - 0.1 == near(charge / 1.5e-12, rel=3e-3)

    # neither M32 nor MI reverses without a gate node
    unmirrored = physics.step_transfer(dataclasses.replace(loop, mirror_gate=0.0), np.array([-0.7]))
    assert unmirrored.error[0] == near(0.1, rel=1e-12)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_by_hand():
    # sqrt(k x 358.15 K x 2.15 pF) / 2 pF
    assert physics.sampled_noise(1e-12, 1e-12, 0.15e-12, 85.0) == near(51.55e-6, rel=1e-3)
    assert physics.thermal_voltage(85.0) == near(30.863e-3, rel=1e-4)
    assert physics.excess_factor(0.67, 0.35, 2) == near(3.618)
    # sqrt(3.6 kT / (0.465 x 1.6 pF)) / 2 at 27 C
    assert physics.transfer_noise(3.6, 0.465, 1.6e-12, 27.0) == near(70.78e-6, rel=1e-3)
    assert physics.detector_noise(46.5e-6, 0.465) == near(50.0e-6)
    assert physics.rss(3.0, 4.0) == near(5.0)


def test_capacitor_for_noise():
    found = physics.capacitor_for_noise(54e-6, 0.15e-12, 85.0)
    assert physics.sampled_noise(found, found, 0.15e-12, 85.0) == near(54e-6, rel=1e-3)

    # C1 is searched from 1 fF to 1 nF: a target met at 1.5 fF, and targets either side of the noise at 1 nF
    kt = BOLTZMANN * 358.15
    assert physics.capacitor_for_noise(math.sqrt(kt * 3e-15) / 3e-15, 0.0, 85.0) == near(1.5e-15, rel=1e-6)
    assert physics.capacitor_for_noise(1.01 * math.sqrt(kt * 2e-9) / 2e-9, 0.0, 85.0) < 1e-9
    with pytest.raises(ValueError, match="no capacitance"):
        physics.capacitor_for_noise(0.99 * math.sqrt(kt * 2e-9) / 2e-9, 0.0, 85.0)


def test_noise_estimator_spread_on_synthetic_data():
    # 64 conversions give about 8.9 % of spread in the estimated rms
    assert physics.estimate_spread(64) == near(0.0891, rel=1e-3)
    assert physics.estimate_spread(2) == near(1 / math.sqrt(2), rel=1e-9)
    draws = np.random.default_rng(20261220).normal(0.0, 1.0, size=(4000, 64))
    estimates = draws.std(axis=1, ddof=1)
    assert estimates.std() / estimates.mean() == near(physics.estimate_spread(64), rel=0.05)
    with pytest.raises(ValueError):
        physics.estimate_spread(1)


# ----------------------------------------------------------------------------
# Picking
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pick, expected", [(physics.worst, ("b", 2.0)), (physics.least, ("a", 1.0))])
def test_picks_in_both_orders(pick, expected):
    assert pick({"a": 1.0, "b": 2.0}) == expected
    assert pick({"b": 2.0, "a": 1.0}) == expected
    with pytest.raises(ValueError):
        pick({})


def test_drift_takes_the_largest_change_in_either_order():
    first = [corner_figures("tt", "tt", systematic=1e-3), corner_figures("tt_hot", "tt", systematic=3e-3),
             corner_figures("ss", "ss", systematic=2e-3), corner_figures("ss_hot", "ss", systematic=2.5e-3)]
    assert budget.drift(first) == near(2e-3)
    assert budget.drift(list(reversed(first))) == near(2e-3)


# ----------------------------------------------------------------------------
# One corner of the hand point
# ----------------------------------------------------------------------------

def test_loop_at_a_corner_by_hand(hand_point):
    loop = budget.make_loop(hand_point, SS_HOT, FACTORS)
    assert loop.beta == near(BETA_HOT, rel=1e-9)
    assert loop.c_out == near(C_OUT_HOT, rel=1e-9)
    assert loop.transconductance == near(G_HOT, rel=1e-9)
    assert loop.slew_current == near(3 * 100e-6, rel=1e-9)
    # M30's Id/gm of 100 mV at 27 C scaled to 85 C
    assert loop.vx_pole == near(60e-6 / (0.1 * 358.15 / 300.15) / 80e-15, rel=1e-9)
    assert (loop.null, loop.trip, loop.preset, loop.window) == near((3e-3, 0.0, -0.6, 10e-9))
    assert (loop.mirror_gate, loop.mirror_ratio) == near((120e-15, 3.0))
    # 40 mV of Id/gm at 27 C is n UT with n = 40 mV / UT at 27 C
    assert (loop.thermal_voltage, loop.slope_factor) == near((UT_HOT, 0.04 / UT_ROOM), rel=1e-9)
    # 30 uA in MI, a third of it in M32, the sink matched to MI; MI and the sink at 5 V each
    assert (loop.diode_bias, loop.sink) == near((10e-6, 30e-6))
    assert (loop.output_conductance, loop.balance) == near((60e-6 / 5.0, 0.0))
    # MI sees M32's drain voltage at 1.2 V - 0.6 V - 0.5 V from VCM; M32 starts at its bias and the tail
    assert (loop.early_v, loop.early_reference) == near((5.0, 0.1), rel=1e-9)
    assert loop.diode_start == near(110e-6, rel=1e-9)
    assert loop.switch_off == near(0.1e-9, rel=1e-9)
    assert loop.detector.slopes == near((1e6, 1e7), rel=1e-9)
    assert loop.detector.overshoots == near((0.4e-3, 6e-3), rel=1e-9)


def test_loop_with_mi_doubled_by_hand(hand_point):
    loop = budget.make_loop(hand_point, SS_HOT, FACTORS, k=6.0)
    assert loop.transconductance == near(2 * G_HOT, rel=1e-9)
    assert loop.slew_current == near(6 * 100e-6, rel=1e-9)
    # the gate node grows as 1 + k; M32 and the sink keep the clean design's bias, MI takes 60 uA
    assert (loop.mirror_gate, loop.mirror_ratio) == near((120e-15 * 7 / 4, 6.0))
    assert (loop.diode_bias, loop.sink) == near((10e-6, 30e-6))
    assert loop.output_conductance == near((60e-6 + 30e-6) / 5.0)
    assert loop.diode_start == near(110e-6, rel=1e-9)


def test_loop_refuses_a_corner_the_design_does_not_give(hand_point):
    with pytest.raises(design.ModelError, match="no ccb.gain_ua_mv for corner ff_cold"):
        budget.make_loop(hand_point, design.Corner("ff_cold", "ff", -40.0, "bcs"), FACTORS)
    without_null = {key: value for key, value in hand_point.items() if key != "ccb.null_mv.ss_hot"}
    with pytest.raises(design.ModelError, match="no ccb.null_mv for corner ss_hot"):
        budget.make_loop(without_null, SS_HOT, FACTORS)
    without_detector = {key: value for key, value in hand_point.items() if key != "detector.overshoot_mv.ss_hot"}
    with pytest.raises(design.ModelError, match="no detector.overshoot_mv for corner ss_hot"):
        budget.make_loop(without_detector, SS_HOT, FACTORS)


def test_trim_step_by_hand(hand_point):
    found = budget.trim_step_at_output(hand_point, SS_HOT, FACTORS, 0.4e-3, 0.5e-9)
    assert found == near(0.4e-3 / BETA_HOT * (1 - math.exp(-0.5e-9 / TAU_HOT)), rel=1e-9)
    both = budget.with_changes(hand_point, trim__mechanism="both")
    assert budget.trim_step_at_output(both, SS_HOT, FACTORS, 0.4e-3, 0.5e-9) == near(0.4e-3 / BETA_HOT, rel=1e-9)

    # no trip at the VCM input: the null-only step is unbounded, the whole step stands
    assert math.isinf(budget.trim_step_at_output(hand_point, SS_HOT, FACTORS, 0.4e-3, math.nan))
    assert budget.trim_step_at_output(both, SS_HOT, FACTORS, 0.4e-3, math.nan) == near(0.4e-3 / BETA_HOT, rel=1e-9)


def test_code_step_is_set_at_tt(hand_point):
    # 0.8 mV times beta at tt, 1.0 / 2.4
    corners = [SS_HOT, design.Corner("tt", "tt", 27.0, "typ")]
    for order in (corners, corners[::-1]):
        assert budget.code_step_at_vx(hand_point, FACTORS, order) == near(0.8e-3 / 2.4, rel=1e-9)


def test_systematic_offset_by_hand(hand_point):
    # 2 mV of overshoot, 0.7 mV and 0.5 mV of switch charge, 0.2 mV of turn-off kick
    assert budget.systematic_offset(hand_point, 2e-3) == near(3.4e-3, rel=1e-9)


def test_power_by_hand(hand_point):
    # 100 uA of tail, 1.5 pF charged by 0.7 V each 20 ns, 30 uA in MI and 10 uA in M32 half the period,
    # 120 uW of comparators, clocks, detector and strings
    found = budget.power(hand_point, 1.5e-12, np.array([-0.2, 0.4]))
    hand = 100e-6 * 1.2 + 1.5e-12 * 0.7 * 1.2 / 20e-9 + 40e-6 * 1.2 * 10 / 20 + 120e-6
    assert found == near(hand, rel=1e-9)


def _transfers(order, tripped=None):
    # 13 entries, as many as the model's inputs; the last is the VCM input
    trip_time = np.linspace(2e-9, 5e-9, 13)[order]
    trip_current = np.linspace(10e-6, 22e-6, 13)[order]
    if tripped is None:
        tripped = np.full(13, True)
    trip_time[~tripped] = np.nan
    trip_current[~tripped] = np.nan
    return physics.Transfers(budget.residues(), tripped, trip_time, trip_current,
                             np.linspace(1e-3, 2.2e-3, 13)[order], np.linspace(2.0e-3, 2.06e-3, 13)[order],
                             np.linspace(5e6, 11e6, 13)[order], np.linspace(1.0e-9, 1.6e-9, 13)[order],
                             np.linspace(8e-6, 14e-6, 13)[order], np.linspace(4e-3, 6.4e-3, 13)[order])


# the VCM input's figures in each order: overshoot, delay, slope, current and VX at OFF
FORWARD = (2.2e-3, 1.6e-9, 11e6, 14e-6, 6.4e-3)
BACKWARD = (1.0e-3, 1.0e-9, 5e6, 8e-6, 4e-3)


@pytest.mark.parametrize("order, middle", [(slice(None), FORWARD), (slice(None, None, -1), BACKWARD)])
def test_corner_figures_by_hand(hand_point, monkeypatch, order, middle):
    overshoot, delay, slope, off_current, off_vx = middle
    monkeypatch.setattr(physics, "step_transfer", lambda loop, ideal: _transfers(order))
    found = budget.evaluate(hand_point, SS_HOT, FACTORS, 0.4e-3)

    # loop
    assert (found.beta, found.c_out, found.transconductance) == near((BETA_HOT, C_OUT_HOT, G_HOT), rel=1e-9)
    assert found.tau == near(TAU_HOT, rel=1e-9)
    assert found.bandwidth == near(1 / TAU_HOT, rel=1e-9)
    assert found.vx_pole == near(60e-6 / (0.1 * 358.15 / 300.15) / 80e-15, rel=1e-9)

    # transfer; the latest cut is 5 ns + 1.6 ns + 0.1 ns in either order
    assert (found.delay, found.trip_slope, found.off_current, found.off_vx) == near(
        (delay, slope, off_current, off_vx), rel=1e-9)
    assert found.trip_current == near(22e-6, rel=1e-9)
    assert found.output_pole == near((10e-6 + 22e-6 / 3) / (0.04 / UT_ROOM * UT_HOT) / 120e-15, rel=1e-9)
    assert found.overshoot == near(overshoot, rel=1e-9)
    assert found.overshoot_spread == near(0.06e-3, rel=1e-6)
    assert found.settling == near(6.7e-9, rel=1e-9)
    assert found.tripped
    assert found.systematic == near(overshoot + 1.4e-3, rel=1e-9)
    assert found.trim_step == near(0.4e-3 / BETA_HOT * (1 - math.exp(-(delay + 0.1e-9) / TAU_HOT)), rel=1e-9)

    # noise, input-referred through the gain of 2.42 / 1.1
    sampled = math.sqrt(BOLTZMANN * 358.15 * 2.62e-12) / 2.42e-12
    transfer = math.sqrt(2 * 0.8 * 1.5 * 3 * BOLTZMANN * 358.15 / (BETA_HOT * C_OUT_HOT)) / 2.2
    detector = 40e-6 / BETA_HOT / 2.2
    assert (found.sampled_noise, found.transfer_noise, found.detector_noise) == near(
        (sampled, transfer, detector), rel=1e-9)
    assert found.noise == near(math.sqrt(sampled ** 2 + transfer ** 2 + detector ** 2), rel=1e-9)

    # power, the residues averaging 0 V and the errors 2.03 mV
    hand = 100e-6 * 1.2 + C_OUT_HOT * (0.6 + 2.03e-3) * 1.2 / 20e-9 + 40e-6 * 1.2 * 10 / 20 + 120e-6
    assert found.power == near(hand, rel=1e-9)


def test_corner_figures_when_inputs_do_not_trip(hand_point, monkeypatch):
    one_missed = np.full(13, True)
    one_missed[4] = False
    monkeypatch.setattr(physics, "step_transfer", lambda loop, ideal: _transfers(slice(None), one_missed))
    found = budget.evaluate(hand_point, SS_HOT, FACTORS, 0.4e-3)
    assert not found.tripped
    assert found.trip_current == near(22e-6, rel=1e-9)
    assert math.isinf(found.settling) and math.isinf(found.overshoot_spread)

    # M32 at its standing bias alone
    monkeypatch.setattr(physics, "step_transfer", lambda loop, ideal: _transfers(slice(None), np.full(13, False)))
    found = budget.evaluate(hand_point, SS_HOT, FACTORS, 0.4e-3)
    assert math.isnan(found.trip_current)
    assert found.output_pole == near(10e-6 / (0.04 / UT_ROOM * UT_HOT) / 120e-15, rel=1e-9)


def test_faulted_mirror_takes_the_largest_shift(hand_point, monkeypatch):
    # the clean loop (k = 3) and MI doubled (k = 6) at two corners; the second (ss_hot, its null at 3 mV)
    # does not trip when doubled
    errors = {3.0: np.array([1.0e-3, 2.0e-3, 3.0e-3]), 6.0: np.array([1.5e-3, 1.0e-3, 3.2e-3])}
    tt = design.Corner("tt", "tt", 27.0, "typ")

    def stepped(loop, ideal):
        tripped = np.full(3, loop.mirror_ratio == 3.0 or loop.null < 2.5e-3)
        return physics.Transfers(ideal[:3], tripped, *([np.zeros(3)] * 3), errors[loop.mirror_ratio])

    monkeypatch.setattr(physics, "step_transfer", stepped)
    shifts = budget.faulted_mirror(hand_point, [tt, SS_HOT], FACTORS)
    assert shifts["tt"] == near(1.0e-3, rel=1e-9)
    assert math.isinf(shifts["ss_hot"])


# ----------------------------------------------------------------------------
# Budget over the corners
# ----------------------------------------------------------------------------

def test_capacitor_mismatch_by_hand():
    # 1 % / sqrt(32.72 um2) x sqrt(2 / 20) x 3 x 0.3 V
    assert budget.capacitor_mismatch({"capacitors.c1_pf": 1.0}, 0.01) == near(0.4976e-3, rel=1e-3)

    # a unit of 49.08 fF of area and 0.92 fF of edge: 1.02 pF is 20.4 units, 1.03 pF is 20.6, 0.05 pF is one
    for c1, units in ((1.02, 20), (1.03, 21), (0.05, 1)):
        hand = 3 * 0.01 * math.sqrt(2 / (units * 5.72 * 5.72)) * 0.3
        assert budget.capacitor_mismatch({"capacitors.c1_pf": c1}, 0.01) == near(hand, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_budget_by_hand(hand_point, monkeypatch, order):
    by_name = {
        "tt": corner_figures("tt", "tt", systematic=4.0e-3, trim_step=0.3e-3, overshoot_spread=0.03e-3,
                             noise=110e-6, power=350e-6, settling=8e-9),
        "tt_hot": corner_figures("tt_hot", "tt", systematic=2.2e-3, trim_step=0.2e-3, overshoot_spread=0.01e-3,
                                 noise=90e-6, power=300e-6, settling=6e-9),
        "ss_hot": corner_figures("ss_hot", "ss", systematic=1.0e-3, trim_step=0.15e-3, overshoot_spread=0.02e-3,
                                 noise=100e-6, power=320e-6, settling=7e-9),
    }
    monkeypatch.setattr(budget, "evaluate", lambda point, corner, factors, step: by_name[corner.name])
    corners = [item.corner for item in by_name.values()][::order]
    found = budget.work(hand_point, corners, FACTORS, 0.01)

    # 24 units of 50 fF in C1
    mismatch = 3 * 0.01 * math.sqrt(2 / (24 * 5.72 * 5.72)) * 0.3
    assert found.code_step == near(0.8e-3 / 2.4, rel=1e-9)
    assert found.centre == near(2.5e-3, rel=1e-9)
    assert found.range_needed == near(1.5e-3 + 1.5e-3, rel=1e-9)
    assert found.range_given == near(0.15e-3 * 15 / 2, rel=1e-9)
    assert found.residual == near(0.15e-3, rel=1e-9)
    assert found.capacitor_mismatch == near(mismatch, rel=1e-9)
    assert found.input_dependent == near(0.03e-3, rel=1e-9)
    assert found.drift == near(1.8e-3, rel=1e-9)
    assert found.residue_error == near(0.15e-3 + mismatch + 0.03e-3 + 1.8e-3, rel=1e-9)
    assert (found.noise, found.power, found.settling) == near((110e-6, 350e-6, 8e-9), rel=1e-9)
    assert found.all_trip

    by_name["tt_hot"] = dataclasses.replace(by_name["tt_hot"], tripped=False)
    assert not budget.work(hand_point, corners, FACTORS, 0.01).all_trip


def test_with_changes_replaces_only_design_values(hand_point):
    changed = budget.with_changes(hand_point, loop__k=4.0)
    assert (changed["loop.k"], hand_point["loop.k"]) == (4.0, 3.0)
    with pytest.raises(design.ModelError, match="loop.nothing is not a design value"):
        budget.with_changes(hand_point, loop__nothing=1.0)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def _toml_value(entry):
    if isinstance(entry, dict):
        return "{" + ", ".join(f"{inner} = {_toml_value(value)}" for inner, value in entry.items()) + "}"
    if isinstance(entry, list):
        return "[" + ", ".join(_toml_value(value) for value in entry) + "]"
    if isinstance(entry, str):
        return f'"{entry}"'
    return repr(entry)


def _design_with(tmp_path, key, value):
    table_ = tomllib.loads(design.DESIGN.read_text())
    section, name = key.split(".")
    table_[section][name] = value
    lines = []
    for section_name, entries in table_.items():
        lines.append(f"[{section_name}]")
        for name_, entry in entries.items():
            lines.append(f"{name_} = {_toml_value(entry)}")
    path = tmp_path / "design.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# accepted range of each input
INPUT_RANGES = {
    "capacitors.c1_pf":              (0.05, 20.0),
    "capacitors.c2_pf":              (0.05, 20.0),
    "capacitors.cp_pf":              (0.0, 5.0),
    "capacitors.load_pf":            (0.0, 20.0),
    "capacitors.wiring_pf":          (0.0, 5.0),
    "loop.k":                        (0.5, 20.0),
    "loop.tail_ua":                  (1.0, 2000.0),
    "loop.standing_ua":              (0.0, 500.0),
    "loop.early_v":                  (0.1, 100.0),
    "loop.mirror_vsg_v":             (0.05, 1.2),
    "loop.mirror_gate_ff":           (1.0, 5000.0),
    "loop.mirror_id_over_gm_mv":     (10.0, 500.0),
    "loop.vx_mirror_gate_ff":        (1.0, 5000.0),
    "loop.vx_mirror_bias_ua":        (0.1, 2000.0),
    "loop.vx_mirror_id_over_gm_mv":  (10.0, 500.0),
    "loop.switch_off_ns":            (0.0, 5.0),
    "loop.gamma":                    (0.3, 2.0),
    "loop.mirror_gm_ratio":          (0.0, 5.0),
    "detector.noise_uv_at_vx":       (0.0, 1000.0),
    "timing.transfer_window_ns":     (1.0, 100.0),
    "timing.period_ns":              (1.0, 1000.0),
    "trim.steps":                    (1, 255),
    "trim.step_mv":                  (0.01, 10.0),
    "systematic.top_plate_mv":       (-50.0, 50.0),
    "systematic.autozero_mv":        (-50.0, 50.0),
    "systematic.turn_off_kick_mv":   (-50.0, 50.0),
    "random.offset_3sigma_mv":       (0.0, 50.0),
    "power.supply_v":                (0.5, 5.0),
    "power.comparators_uw":          (0.0, 10000.0),
    "power.clocks_uw":               (0.0, 10000.0),
    "power.detector_uw":             (0.0, 10000.0),
    "power.strings_uw":              (0.0, 10000.0),
    "targets.noise_uv":              (1.0, 10000.0),
}

# accepted range of each value given by corner
CORNER_RANGES = {
    "ccb.null_mv":     (-50.0, 50.0),
    "ccb.gain_ua_mv":  (0.01, 100.0),
}


def test_every_input_has_its_range():
    assert design.RANGES == INPUT_RANGES


@pytest.mark.parametrize("key", sorted(INPUT_RANGES))
def test_each_input_limit(tmp_path, key):
    low, high = INPUT_RANGES[key]
    step = max(abs(high) * 1e-6, 1e-9)
    for value in (low - step, high + step):
        with pytest.raises(design.ModelError, match=key.replace(".", r"\.")):
            design.load_design(_design_with(tmp_path, key, value))
    for value in (low, high):
        if key == "trim.steps":
            value = int(value)
        design.load_design(_design_with(tmp_path, key, value))


def test_design_file_holds_exactly_the_model_inputs():
    table_ = tomllib.loads(design.DESIGN.read_text())
    given = {f"{section}.{name}" for section, entries in table_.items() for name in entries}
    assert given == set(design.RANGES) | set(CORNER_RANGES) | {
        "detector.slopes_mv_ns", "detector.overshoot_mv", "trim.mechanism"}
    assert design.CORNER_TABLES == CORNER_RANGES


def _with_entry(tmp_path, key, corner, value):
    table_ = tomllib.loads(design.DESIGN.read_text())
    section, name = key.split(".")
    table_[section][name][corner] = value
    return _design_with(tmp_path, key, table_[section][name])


@pytest.mark.parametrize("key", sorted(CORNER_RANGES))
def test_each_corner_value_limit(tmp_path, key):
    low, high = CORNER_RANGES[key]
    for value in (low - max(abs(low) * 1e-6, 1e-9), high + high * 1e-6):
        with pytest.raises(design.ModelError, match=rf"{key.replace('.', '[.]')}[.]ss_hot = .* is outside"):
            design.load_design(_with_entry(tmp_path, key, "ss_hot", value))
    for value in (low, high):
        assert design.load_design(_with_entry(tmp_path, key, "ss_hot", value))[f"{key}.ss_hot"] == value


@pytest.mark.parametrize("key", sorted(CORNER_RANGES))
def test_corner_values_must_be_numbers_in_a_table(tmp_path, key):
    with pytest.raises(design.ModelError, match=rf"{key.replace('.', '[.]')}[.]tt = '6' is not a number"):
        design.load_design(_with_entry(tmp_path, key, "tt", "6"))
    for garbled in (3.0, {}):
        with pytest.raises(design.ModelError, match=f"{key} must give a value for each corner"):
            design.load_design(_design_with(tmp_path, key, garbled))


def test_tables_must_name_the_same_corners(tmp_path):
    table_ = tomllib.loads(design.DESIGN.read_text())
    gains = {name: value for name, value in table_["ccb"]["gain_ua_mv"].items() if name != "ff_hot"}
    with pytest.raises(design.ModelError, match=r"ccb.gain_ua_mv and ccb.null_mv name different corners \(ff_hot\)"):
        design.load_design(_design_with(tmp_path, "ccb.gain_ua_mv", gains))
    overshoots = dict(table_["detector"]["overshoot_mv"], ff_typ=[1.0] * 8)
    with pytest.raises(design.ModelError, match=r"detector.overshoot_mv and ccb.null_mv name different corners \(ff_typ\)"):
        design.load_design(_design_with(tmp_path, "detector.overshoot_mv", overshoots))


@pytest.mark.parametrize("slopes, problem", [
    ([0.00999, 2, 5, 7, 10, 20, 50, 100], r"slopes_mv_ns\[0\] = 0.00999 is outside"),
    ([1, 2, 5, 7, 10, 20, 50, 10000.01], r"slopes_mv_ns\[7\] = 10000.01 is outside"),
    ([1, 2, 5, 7, 7, 20, 50, 100], "does not rise"),
    ([1, 2, 7, 5, 10, 20, 50, 100], "does not rise"),
    ([1, 2, 5, 7, 10, 20, 50, "100"], r"slopes_mv_ns\[7\] = '100' is not a number"),
    ([1], "two slopes or more"),
    (5, "two slopes or more"),
])
def test_detector_slopes(tmp_path, slopes, problem):
    with pytest.raises(design.ModelError, match=problem):
        design.load_design(_design_with(tmp_path, "detector.slopes_mv_ns", slopes))


def test_detector_slope_limits_are_accepted(tmp_path):
    slopes = [0.01, 2, 5, 7, 10, 20, 50, 10000]
    assert design.load_design(_design_with(tmp_path, "detector.slopes_mv_ns", slopes))["detector.slopes_mv_ns"] == tuple(slopes)


@pytest.mark.parametrize("values, problem", [
    ([-0.000001, 1.55, 5.24, 8.21, 12.95, 26.86, 54.29, 86.67], r"overshoot_mv.tt\[0\] = -1e-06 is outside"),
    ([0.66, 1.55, 5.24, 8.21, 12.95, 26.86, 54.29, 1000.001], r"overshoot_mv.tt\[7\] = 1000.001 is outside"),
    ([0.66, 1.55, 5.24, 8.21, 12.95, 26.86, 54.29], "must list 8 overshoots"),
    ([0.66, 1.55, 5.24, 8.21, 12.95, 26.86, 54.29, "86.67"], r"overshoot_mv.tt\[7\] = '86.67' is not a number"),
    (0.66, "must list 8 overshoots"),
])
def test_detector_overshoots(tmp_path, values, problem):
    with pytest.raises(design.ModelError, match=problem):
        design.load_design(_with_entry(tmp_path, "detector.overshoot_mv", "tt", values))


def test_detector_overshoot_limits_are_accepted(tmp_path):
    values = [0.0, 1.55, 5.24, 8.21, 12.95, 26.86, 54.29, 1000.0]
    loaded = design.load_design(_with_entry(tmp_path, "detector.overshoot_mv", "tt", values))
    assert loaded["detector.overshoot_mv.tt"] == tuple(values)


def test_missing_detector_table(tmp_path):
    text = design.DESIGN.read_text()
    path = tmp_path / "design.toml"
    path.write_text(text[:text.index("[detector.overshoot_mv]")] + text[text.index("[timing]"):])
    with pytest.raises(design.ModelError, match="detector.overshoot_mv must give a value for each corner"):
        design.load_design(path)


def test_mechanism_and_whole_number_inputs(tmp_path):
    with pytest.raises(design.ModelError, match="trim.mechanism"):
        design.load_design(_design_with(tmp_path, "trim.mechanism", "nomechanism"))
    with pytest.raises(design.ModelError, match="not a whole number"):
        design.load_design(_design_with(tmp_path, "trim.steps", 15.5))
    with pytest.raises(design.ModelError, match="not a number"):
        design.load_design(_design_with(tmp_path, "loop.k", "2"))


def test_missing_and_garbled_inputs(tmp_path):
    with pytest.raises(design.ModelError, match="is missing"):
        design.load_design(tmp_path / "none.toml")
    with pytest.raises(design.ModelError, match="cannot be read"):
        design.load_design(CASES / "garbled.toml")
    path = tmp_path / "short.toml"
    path.write_text("[capacitors]\nc1_pf = 1.0\n")
    with pytest.raises(design.ModelError, match="c2_pf is missing"):
        design.load_design(path)


@pytest.mark.parametrize("case, problem", [("no_corner", "names no corner"), ("bad_corner", "process 'sf'"),
                                           ("hot_corner", "151.0 C, outside -55 C to 150 C"),
                                           ("cold_corner", "-55.1 C, outside -55 C to 150 C"),
                                           ("nameless_corner", "lacks a name"), ("garbled", "cannot be read")])
def test_bad_corners(case, problem):
    with pytest.raises(design.ModelError, match=problem):
        design.load_corners(CASES / f"{case}.toml")


def test_kit_figures_are_read_from_the_kit(tmp_path):
    assert design.kit_capacitor_corners() == near({"typ": 1.0, "bcs": 0.9, "wcs": 1.1})
    assert design.kit_capacitor_mismatch() == near(0.01)
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout").mkdir(parents=True)
    (models / "cornerCAP.lib").write_text((CASES / "cornerCAP_partial.lib").read_text())
    partial = kit.load(pdk_root=tmp_path)
    with pytest.raises(design.ModelError, match="no cap_carea for cap_bcs"):
        design.kit_capacitor_corners(partial)
    with pytest.raises(design.ModelError, match="cannot read the kit's capacitor mismatch"):
        design.kit_capacitor_mismatch(partial)


def test_settings_on_the_command_line(capsys):
    assert table.parse_setting("loop.k=4") == ("loop.k", 4.0)
    assert table.parse_setting("trim.mechanism = both") == ("trim.mechanism", "both")
    assert table.main(["--set", "loop.k"]) == 1
    assert "'loop.k' is not NAME=VALUE" in capsys.readouterr().err
    assert table.main(["--set", "loop.nothing=1"]) == 1
    assert "loop.nothing is not a design value" in capsys.readouterr().err


def test_table_fails_on_a_garbled_design(capsys):
    assert table.main(["--design", str(CASES / "garbled.toml")]) == 1
    assert "cannot be read" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# The design table
# ----------------------------------------------------------------------------

LIMITS = {"residue_error": (None, 2.0), "power": (None, 500.0), "noise": (None, 150.0), "trim_step": (None, 1.0)}
WINDOW_AND_TARGET = {"timing.transfer_window_ns": 10.0, "targets.noise_uv": 115.0}


def _closing_budget(**changes):
    values = dict(
        corners=[corner_figures("tt", output_pole=3.03e9, bandwidth=1e9, trim_step=0.99e-3),
                 corner_figures("ss_hot", output_pole=4e9, bandwidth=1e9, trim_step=0.5e-3)],
        code_step=0.0, centre=0.0, range_needed=2.0e-3, range_given=2.02e-3, capacitor_mismatch=0.0, drift=0.0,
        input_dependent=0.0, residual=0.0, residue_error=1.98e-3, noise=114e-6, power=495e-6, settling=9.9e-9,
        all_trip=True)
    values.update(changes)
    return budget.Budget(**values)


SLOW_POLE = [corner_figures("tt", output_pole=4e9, bandwidth=1e9), corner_figures("ss_hot", output_pole=2.97e9, bandwidth=1e9)]
LARGE_STEP = [corner_figures("tt", output_pole=4e9, bandwidth=1e9, trim_step=0.5e-3),
              corner_figures("ss_hot", output_pole=4e9, bandwidth=1e9, trim_step=1.01e-3)]


@pytest.mark.parametrize("failing, changes", [
    ((), {}),
    ((0,), {"all_trip": False}),
    ((1,), {"settling": 10.1e-9}),
    ((2,), {"corners": SLOW_POLE}),
    ((2,), {"corners": SLOW_POLE[::-1]}),
    ((3,), {"range_given": 1.98e-3}),
    ((4,), {"corners": LARGE_STEP}),
    ((4,), {"corners": LARGE_STEP[::-1]}),
    ((5,), {"residue_error": 2.02e-3}),
    ((6, 7), {"noise": 151e-6}),
    ((7,), {"noise": 116e-6}),
    ((8,), {"power": 505e-6}),
])
def test_each_budget_fails_only_past_its_bound(failing, changes):
    lines = table.checks(_closing_budget(**changes), WINDOW_AND_TARGET, LIMITS)
    assert [closes for *_, closes in lines] == [index not in failing for index in range(9)]


def test_table_prints_the_figures_by_hand(monkeypatch, capsys):
    first = corner_figures(
        "tt", beta=0.5, c_out=1.5e-12, transconductance=3e-3, bandwidth=1e9, tau=1e-9, delay=0.2e-9,
        trip_slope=7e6, off_current=12e-6, off_vx=5e-3, trip_current=20e-6, output_pole=3e9, vx_pole=20e9, overshoot=2e-3, overshoot_spread=0.01e-3,
        settling=6.5e-9, systematic=3.5e-3, trim_step=0.15e-3, sampled_noise=45e-6, transfer_noise=70e-6,
        detector_noise=50e-6, noise=97e-6, power=360e-6)
    second = dataclasses.replace(first, corner=design.Corner("ss_hot", "ss", 85.0, "wcs"), bandwidth=0.8e9,
                                 trip_current=math.nan, output_pole=2e9)
    result = _closing_budget(corners=[first, second], centre=3.7e-3, residual=0.1e-3, capacitor_mismatch=0.5e-3,
                             input_dependent=0.02e-3, drift=1.03e-3, residue_error=1.65e-3)
    monkeypatch.setattr(budget, "work", lambda point, corners: result)
    monkeypatch.setattr(budget, "faulted_mirror",
                        lambda point, corners, factors: {"tt": 0.3e-3, "ss_hot": 0.4e-3, "ff": math.inf})
    assert table.main([]) == 0
    printed = capsys.readouterr().out
    rows = {line[:38].strip(): line[38:].split() for line in printed.splitlines()}
    expected = {
        "beta": ["0.5000", "0.5000"], "C_out": ["pF", "1.500", "1.500"], "G": ["mA/V", "3.000", "3.000"],
        "loop bandwidth G beta / C_out": ["Mrad/s", "1000", "800"], "time constant": ["ns", "1.000", "1.000"],
        "VX slope at the crossing, VCM input": ["mV/ns", "7.00", "7.00"],
        "detector delay, VCM input": ["ns", "0.200", "0.200"], "current at the trip, largest": ["uA", "20.00", "-"],
        "MI current at OFF, VCM input": ["uA", "12.00", "12.00"], "VX at OFF, VCM input": ["mV", "5.00", "5.00"],
        "output mirror pole at that current": ["Mrad/s", "3000", "2000"],
        "output pole over bandwidth": ["3.00", "2.50"], "VX-side pole over bandwidth": ["20.00", "25.00"],
        "overshoot at VCM input": ["mV", "2.000", "2.000"], "error spread over the input": ["mV", "0.010", "0.010"],
        "cut-off after the preset, latest": ["ns", "6.50", "6.50"],
        "systematic offset before trim": ["mV", "3.500", "3.500"], "trim step at the output": ["mV", "0.150", "0.150"],
        "sampled noise, input": ["uV", "45.0", "45.0"], "transfer noise, input": ["uV", "70.0", "70.0"],
        "detector noise, input": ["uV", "50.0", "50.0"], "noise, total": ["uV", "97.0", "97.0"],
        "power": ["uW", "360.0", "360.0"],
    }
    assert {label: rows[label] for label, *_ in table.ROWS} == expected
    for line in ("trim centre (systematic sum)      3.700 mV", "residual after trim, half step    0.100 mV",
                 "C1/C2 mismatch, three sigma       0.500 mV", "spread over the input             0.020 mV",
                 "drift over temperature            1.030 mV",
                 "tt       offset moves   0.300 mV, residue error up to   1.950 mV: NOT CAUGHT",
                 "ss_hot   offset moves   0.400 mV, residue error up to   2.050 mV: caught",
                 "ff       offset moves no trip, residue error up to     inf mV: caught"):
        assert line in printed
    assert "output mirror pole over bandwidth, least             2.50 against         3  DOES NOT CLOSE" in printed


@pytest.fixture(scope="module")
def design_run():
    """The design table of the design file, with the budget and mirror shifts it printed."""
    kept = {}

    def keep(function, name):
        def kept_call(*args, **kwargs):
            kept[name] = function(*args, **kwargs)
            return kept[name]
        return kept_call

    printed = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(printed):
        patch.setattr(budget, "work", keep(budget.work, "budget"))
        patch.setattr(budget, "faulted_mirror", keep(budget.faulted_mirror, "shifts"))
        code = table.main([])
    return code, printed.getvalue(), kept["budget"], kept["shifts"]


def test_design_table_prints_each_budget(design_run):
    code, printed, _, _ = design_run
    assert code == 0
    assert "trim half-range against offsets to cover" in printed and "DOES NOT CLOSE" in printed
    assert printed.count("caught") == 7 and "NOT CAUGHT" not in printed


def test_corners_follow_the_kit_and_temperature(design_run):
    by_name = {item.corner.name: item for item in design_run[2].corners}
    assert by_name["ff_cold"].c_out < by_name["tt"].c_out < by_name["ss_hot"].c_out
    # the control block's measured 0.889, 0.774 and 0.712 uA/mV into M32
    assert by_name["tt_cold"].transconductance > by_name["tt"].transconductance > by_name["tt_hot"].transconductance
    assert by_name["ss_hot"].delay > by_name["tt"].delay > by_name["ff_cold"].delay


def test_null_only_trim_reaches_only_the_overshoot_share(design_run):
    # second review, case 1: (delta / beta)(1 - exp(-td / tau)) of the step reaches the output, td running
    # from the trip to the end of MI's current, 0.484 ns after OFF
    designed = design_run[2]
    tt = next(item for item in designed.corners if item.corner.name == "tt")
    share = 1 - math.exp(-(tt.delay + 0.484e-9) / tt.tau)
    assert tt.trim_step == near(designed.code_step / tt.beta * share, rel=1e-6)
    assert designed.range_given < designed.range_needed


def test_systematic_offset_is_the_sum_of_its_terms(design_run):
    designed = design_run[2]
    tt = next(item for item in designed.corners if item.corner.name == "tt")
    # overshoot plus 2.68 mV of top-plate charge; the auto-zero charge and the turn-off kick are zero
    assert tt.systematic == near(tt.overshoot + 2.68e-3)
    assert designed.centre == near((max(item.systematic for item in designed.corners)
                                    + min(item.systematic for item in designed.corners)) / 2)


def test_doubled_mirror_is_caught_with_clean_codes(design_run):
    assert min(design_run[3].values()) > 2e-3


@pytest.fixture(scope="module")
def both_references():
    return budget.work(budget.with_changes(design.load_design(), trim__mechanism="both"))


def test_both_references_give_the_whole_step(both_references):
    # every code moves the output by 0.85 mV x beta at tt over beta at the corner, 15 codes in all; the
    # smallest step is at ss (Cp 0.095 pF: beta 1.0 / 2.095 at tt, 1.1 / 2.295 at ss)
    tt = next(item for item in both_references.corners if item.corner.name == "tt")
    assert tt.trim_step == near(0.85e-3, rel=1e-6)
    assert both_references.range_given == near(0.85e-3 * (1.0 / 2.095) / (1.1 / 2.295) * 15 / 2, rel=1e-9)


@pytest.mark.xfail(strict=True, reason="with the measured design the systematic offsets run from 20.6 mV to 35.7 mV "
                                       "over the corners, so the trim must reach 9.59 mV (with 2 mV of random "
                                       "offset) and reaches 6.35 mV")
def test_both_references_cover_the_offsets(both_references):
    assert both_references.range_given >= both_references.range_needed


def test_a_mirror_ratio_of_ten_breaks_the_noise_limit():
    point = design.load_design()
    hot = next(corner for corner in design.load_corners() if corner.name == "tt_hot")
    planned = budget.evaluate(point, hot, design.kit_capacitor_corners(), 0.4e-3)
    tenfold = budget.evaluate(budget.with_changes(point, loop__k=10.0), hot, design.kit_capacitor_corners(), 0.4e-3)
    assert planned.noise < 115e-6
    assert tenfold.noise > 150e-6
