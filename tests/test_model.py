# ============================================================================
# test_model.py                   Hand model of the stage
# ============================================================================

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from zapsampler import kit
from zapsampler.model import __main__ as table
from zapsampler.model import budget, design, physics

CASES = Path(__file__).parent / "cases" / "model"


# ----------------------------------------------------------------------------
# Relations against cases worked by hand
# ----------------------------------------------------------------------------

def test_sampling_network():
    assert physics.feedback_factor(1.0, 1.0, 0.15) == pytest.approx(1 / 2.15)
    # 1.0 + 1.0 x 1.15 / 2.15 + 0.05
    assert physics.output_capacitance(1.0, 1.0, 0.15, 1.0, 0.05) == pytest.approx(1.58488, rel=1e-5)
    # 1.6 pF / (3.5 mA/V x 0.465)
    assert physics.loop_time_constant(3.5e-3, 0.465, 1.6e-12) == pytest.approx(0.9831e-9, rel=1e-3)


def test_residue_and_decision():
    assert list(physics.decision(np.array([-0.1501, -0.15, 0.15, 0.1501]), 0.6)) == [-1, 0, 0, 1]
    assert physics.ideal_residue(0.2, 1, 0.6) == pytest.approx(-0.2)
    # 0.2 V plus 2.15 x 0.465 mV
    assert physics.residue_from_vx(0.000465, 0.1, 0, 0.6, 1.0, 1.0, 0.15) == pytest.approx(0.2010, abs=1e-5)


def test_gain_relation_of_a_constant_current_stage():
    assert physics.overshoot(2e-3 / 1e-9, 0.2e-9) == pytest.approx(0.4e-3)
    # 10 mV + 0.5 V x (1 - 10 mV / 4 V)
    assert physics.constant_current_output(0.5, 0.010, 4.0) == pytest.approx(0.50875)
    assert physics.constant_current_gain(0.010, 4.0) == pytest.approx(1.995)


def test_linear_transfer_by_hand():
    # tau = 1.5 pF / (3 mA/V x 0.5) = 1 ns; the output settles at null / beta = 4 mV
    found = physics.linear_transfer(0.0, 0.002, 0.0, 3e-3, 0.5, 1.5e-12, 0.2e-9, -0.6)
    assert found.trip_time == pytest.approx(1e-9 * math.log(0.604 / 0.004), rel=1e-6)
    assert found.error == pytest.approx(0.004 * (1 - math.exp(-0.2)), rel=1e-6)
    assert found.overshoot == pytest.approx(found.error)


def test_linear_transfer_refuses_a_null_below_the_trip():
    with pytest.raises(ValueError, match="never reaches the trip"):
        physics.linear_transfer(0.0, -0.001, 0.0, 3e-3, 0.5, 1.5e-12, 0.2e-9, -0.6)


def test_stepped_transfer_meets_the_closed_form():
    loop = physics.Loop(3e-3, 0.5, 1.5e-12, 0.002, 0.0, 0.2e-9, output_conductance=5e-6)
    ideal = np.array([-0.3, 0.0, 0.3])
    runs = physics.step_transfer(loop, ideal)
    for index, value in enumerate(ideal):
        hand = physics.linear_transfer(value, 0.002, 0.0, 3e-3, 0.5, 1.5e-12, 0.2e-9, -0.6, 5e-6)
        assert runs.error[index] == pytest.approx(hand.error, rel=5e-3)
        assert runs.trip_time[index] == pytest.approx(hand.trip_time, rel=5e-3)


def test_slewing_by_hand():
    # 320 uA into 1.5 pF until G (null - VX) falls to 320 uA, then the exponential
    loop = physics.Loop(3.5e-3, 0.5, 1.5e-12, 0.002, 0.0, 0.2e-9, slew_current=320e-6)
    start = 0.5 * (-0.6 - 0.0)
    switch = 0.002 - 320e-6 / 3.5e-3
    slewing = (switch - start) / (0.5 * 320e-6 / 1.5e-12)
    tau = 1.5e-12 / (3.5e-3 * 0.5)
    hand = slewing + tau * math.log((0.002 - switch) / 0.002)
    assert physics.step_transfer(loop, np.array([0.0])).trip_time[0] == pytest.approx(hand, rel=5e-3)


def test_a_slow_mirror_raises_the_current_at_the_trip():
    fast = physics.Loop(3.5e-3, 0.465, 1.6e-12, 0.002, 0.0, 0.2e-9, slew_current=320e-6)
    slow = physics.Loop(3.5e-3, 0.465, 1.6e-12, 0.002, 0.0, 0.2e-9, slew_current=320e-6, mirror_gate=150e-15)
    quick = physics.step_transfer(fast, np.array([0.0]))
    lagging = physics.step_transfer(slow, np.array([0.0]))
    assert quick.trip_current[0] == pytest.approx(3.5e-3 * 0.002, rel=0.02)
    assert lagging.trip_current[0] > 2 * quick.trip_current[0]
    assert lagging.overshoot[0] > quick.overshoot[0]


def test_noise_by_hand():
    # sqrt(k x 358.15 K x 2.15 pF) / 2 pF
    assert physics.sampled_noise(1e-12, 1e-12, 0.15e-12, 85.0) == pytest.approx(51.55e-6, rel=1e-3)
    assert physics.excess_factor(0.67, 0.35, 2) == pytest.approx(3.618)
    # sqrt(3.6 kT / (0.465 x 1.6 pF)) / 2 at 27 C
    assert physics.transfer_noise(3.6, 0.465, 1.6e-12, 27.0) == pytest.approx(70.78e-6, rel=1e-3)
    assert physics.detector_noise(46.5e-6, 0.465) == pytest.approx(50.0e-6)
    assert physics.rss(3.0, 4.0) == pytest.approx(5.0)


def test_capacitor_for_noise():
    found = physics.capacitor_for_noise(54e-6, 0.15e-12, 85.0)
    assert physics.sampled_noise(found, found, 0.15e-12, 85.0) == pytest.approx(54e-6, rel=1e-3)
    with pytest.raises(ValueError, match="no capacitance"):
        physics.capacitor_for_noise(1e-12, 0.15e-12, 85.0)


@pytest.mark.parametrize("pick, expected", [(physics.worst, ("b", 2.0)), (physics.least, ("a", 1.0))])
def test_picks_in_both_orders(pick, expected):
    assert pick({"a": 1.0, "b": 2.0}) == expected
    assert pick({"b": 2.0, "a": 1.0}) == expected
    with pytest.raises(ValueError):
        pick({})


def test_drift_takes_the_largest_change_in_either_order():
    def item(process, offset):
        return budget.CornerFigures(design.Corner(process, process, 27.0, "typ"), *([0.0] * 12), True, offset,
                                    *([0.0] * 6))

    first = [item("tt", 1e-3), item("tt", 3e-3), item("ss", 2e-3), item("ss", 2.5e-3)]
    assert budget.drift(first) == pytest.approx(2e-3)
    assert budget.drift(list(reversed(first))) == pytest.approx(2e-3)


def test_capacitor_mismatch_by_hand():
    # 1 % / sqrt(32.72 um2) x sqrt(2 / 20) x 3 x 0.3 V
    assert budget.capacitor_mismatch({"capacitors.c1_pf": 1.0}, 0.01) == pytest.approx(0.4976e-3, rel=1e-3)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def _design_with(tmp_path, key, value):
    table_ = tomllib.loads(design.DESIGN.read_text())
    section, name = key.split(".")
    table_[section][name] = value
    lines = []
    for section_name, entries in table_.items():
        lines.append(f"[{section_name}]")
        for name_, entry in entries.items():
            if isinstance(entry, dict):
                entry = "{" + ", ".join(f"{inner} = {number}" for inner, number in entry.items()) + "}"
            elif isinstance(entry, str):
                entry = f'"{entry}"'
            lines.append(f"{name_} = {entry}")
    path = tmp_path / "design.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("key", sorted(design.RANGES))
def test_each_input_limit(tmp_path, key):
    low, high = design.RANGES[key]
    step = max(abs(high) * 1e-6, 1e-9)
    for value in (low - step, high + step):
        with pytest.raises(design.ModelError, match=key.replace(".", r"\.")):
            design.load_design(_design_with(tmp_path, key, value))
    for value in (low, high):
        if key == "trim.steps":
            value = int(value)
        design.load_design(_design_with(tmp_path, key, value))


def test_delay_and_mechanism_inputs(tmp_path):
    with pytest.raises(design.ModelError, match="delay_ns.ss"):
        design.load_design(_design_with(tmp_path, "detector.delay_ns", {"tt": 0.2, "ff": 0.15, "ss": 5.01}))
    with pytest.raises(design.ModelError, match="each of tt, ff, ss"):
        design.load_design(_design_with(tmp_path, "detector.delay_ns", {"tt": 0.2, "ff": 0.15}))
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
                                           ("hot_corner", "outside -55 C to 150 C"), ("garbled", "cannot be read")])
def test_bad_corners(case, problem):
    with pytest.raises(design.ModelError, match=problem):
        design.load_corners(CASES / f"{case}.toml")


def test_kit_figures_are_read_from_the_kit(tmp_path):
    assert design.kit_capacitor_corners() == pytest.approx({"typ": 1.0, "bcs": 0.9, "wcs": 1.1})
    assert design.kit_capacitor_mismatch() == pytest.approx(0.01)
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout").mkdir(parents=True)
    (models / "cornerCAP.lib").write_text((CASES / "cornerCAP_partial.lib").read_text())
    partial = kit.load(pdk_root=tmp_path)
    with pytest.raises(design.ModelError, match="no cap_carea for cap_bcs"):
        design.kit_capacitor_corners(partial)
    with pytest.raises(design.ModelError, match="cannot read the kit's capacitor mismatch"):
        design.kit_capacitor_mismatch(partial)


# ----------------------------------------------------------------------------
# The design table
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def planned():
    return budget.work()


def test_corners_follow_the_kit_and_temperature(planned):
    by_name = {item.corner.name: item for item in planned.corners}
    assert by_name["ff_cold"].c_out < by_name["tt"].c_out < by_name["ss_hot"].c_out
    assert by_name["tt_cold"].transconductance > by_name["tt"].transconductance > by_name["tt_hot"].transconductance
    assert by_name["ss_hot"].delay > by_name["tt"].delay > by_name["ff_cold"].delay


def test_plan_trim_reaches_only_the_overshoot_share(planned):
    # second review, case 1: (delta / beta)(1 - exp(-td / tau)) of the step reaches the output
    tt = next(item for item in planned.corners if item.corner.name == "tt")
    share = 1 - math.exp(-tt.delay / tt.tau)
    assert tt.trim_step == pytest.approx(planned.code_step / tt.beta * share, rel=1e-6)
    assert planned.range_given < planned.range_needed


def test_both_references_give_the_whole_step():
    moved = budget.work(budget.with_changes(design.load_design(), trim__mechanism="both"))
    tt = next(item for item in moved.corners if item.corner.name == "tt")
    assert tt.trim_step == pytest.approx(0.85e-3, rel=1e-6)
    assert moved.range_given >= moved.range_needed


def test_doubled_mirror_is_caught_with_clean_codes():
    shifts = budget.faulted_mirror(design.load_design(), design.load_corners(), design.kit_capacitor_corners())
    assert min(shifts.values()) > 2e-3


def test_table_prints_each_budget(capsys):
    assert table.main([]) == 0
    printed = capsys.readouterr().out
    assert "trim half-range against offsets to cover" in printed and "DOES NOT CLOSE" in printed
    assert printed.count("caught") >= 7


def test_table_fails_on_a_garbled_design(capsys):
    assert table.main(["--design", str(CASES / "garbled.toml")]) == 1
    assert "cannot be read" in capsys.readouterr().err
    assert table.main(["--set", "loop.nothing=1"]) == 1


def test_noise_estimator_spread_on_synthetic_data():
    # 64 conversions give about 8.9 % of spread in the estimated rms
    assert physics.estimate_spread(64) == pytest.approx(0.0891, rel=1e-3)
    draws = np.random.default_rng(20261220).normal(0.0, 1.0, size=(4000, 64))
    estimates = draws.std(axis=1, ddof=1)
    assert estimates.std() / estimates.mean() == pytest.approx(physics.estimate_spread(64), rel=0.05)
    with pytest.raises(ValueError):
        physics.estimate_spread(1)


def test_a_mirror_ratio_of_ten_breaks_the_noise_limit():
    point = design.load_design()
    hot = next(corner for corner in design.load_corners() if corner.name == "tt_hot")
    planned = budget.evaluate(point, hot, design.kit_capacitor_corners(), 0.4e-3)
    tenfold = budget.evaluate(budget.with_changes(point, loop__k=10.0), hot, design.kit_capacitor_corners(), 0.4e-3)
    assert planned.noise < 115e-6
    assert tenfold.noise > 150e-6


def test_systematic_offset_is_the_sum_of_its_terms(planned):
    tt = next(item for item in planned.corners if item.corner.name == "tt")
    # overshoot plus 0.8 mV, 0.4 mV and 0.3 mV of switch charge and turn-off kick
    assert tt.systematic == pytest.approx(tt.overshoot + 1.5e-3)
    assert planned.centre == pytest.approx((max(item.systematic for item in planned.corners)
                                            + min(item.systematic for item in planned.corners)) / 2)
