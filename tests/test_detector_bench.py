# ============================================================================
# test_detector_bench.py          Detector bench on behavioural detectors
# ============================================================================

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "detector.sp"
CASES = Path(__file__).parent / "cases" / "detector"
SLOPES = [1, 2, 5, 7, 10, 20, 50, 100]

# trip above VCM (mV), RC of OFF (ns) and supply resistor (kohm) of each case
KNOWN = {"dyn": (0.0, 0.5, 120.0), "inv4": (1.0, 0.1, 60.0), "inv4s": (7.0, 0.1, 240.0), "pre": (7.4, 0.1, 120.0)}


def _run(folder, library):
    """Figures and output of the bench with the designs taken from a case library."""
    # signoff supplies the supply parameter and the cells after the title line
    lines = DECK.read_text().split("\n")
    lines[1:1] = [".param vdd=1.2", f".include {library}"]
    (folder / "deck.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", done.stdout, re.M)}
    return figures, done.stdout + done.stderr


def _trips_in_phi2(name, slope):
    # VX stops 7.17 mV above VCM at the end of PHI2 at 1 mV/ns
    return KNOWN[name][0] + slope * KNOWN[name][1] * math.log(2) < 7.17 or slope > 1


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return _run(tmp_path_factory.mktemp("known"), CASES / "delayed.spice")


# ----------------------------------------------------------------------------
# Figures of detectors with a known trip
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(KNOWN))
def test_overshoot_and_delay_follow_the_trip_and_the_rc(known, name):
    figures, output = known
    trip, rc, _ = KNOWN[name]
    for slope in SLOPES:
        if not _trips_in_phi2(name, slope):
            continue
        overshoot = trip + slope * rc * math.log(2)
        # the case comparators switch inside one 20 ps step of the bench
        tolerance = 0.01 + 0.02 * slope
        assert figures[f"{name}_s{slope}_mv"] == pytest.approx(overshoot, abs=tolerance), output[-2000:]
        assert figures[f"{name}_s{slope}_ns"] == pytest.approx(overshoot / slope, abs=tolerance / slope)


def test_each_design_is_charged_its_own_supply(known):
    figures, _ = known
    assert {name: figures[f"{name}_uw"] for name in KNOWN} == \
        pytest.approx({name: 1.2 ** 2 / (resistor * 1e3) * 1e6 for name, (_, _, resistor) in KNOWN.items()}, rel=5e-3)


def test_off_is_low_before_the_trip(known):
    # dyn trips at VCM itself, so its OFF starts from VDD/2 at the step (37.55 ns)
    figures, _ = known
    for name, (_, rc, _) in KNOWN.items():
        bound = 0.6 * math.exp(-(38.5 - 37.55) / rc) + 0.01
        assert max(figures[f"{name}_s{slope}_low_v"] for slope in SLOPES if _trips_in_phi2(name, slope)) < bound


def test_a_detector_that_lets_off_fall_in_the_next_auto_zero_is_seen(known):
    # The case detectors follow VX, which is back at VCM from 50 ns.
    figures, _ = known
    assert figures["inv4_s5_held_v"] < 0.6


# ----------------------------------------------------------------------------
# Trips at the end of the window, false trips, missing designs
# ----------------------------------------------------------------------------

def test_trip_just_inside_the_end_of_phi2_is_measured(known):
    figures, _ = known
    assert figures["inv4s_s1_mv"] == pytest.approx(7.0 + 0.1 * math.log(2), abs=0.03)


def test_no_trip_before_the_end_of_phi2_prints_no_figure(known):
    figures, output = known
    assert "pre_s1_mv" not in figures and "pre_s1_ns" not in figures
    assert "v(off_pre)=0.6 rise=1 from=39n to=49.7n failed" in output
    # neither the next design nor the next slope takes a stale value
    assert figures["pre_s2_mv"] == pytest.approx(7.4 + 0.2 * math.log(2), abs=0.05)
    assert figures["inv4s_s1_mv"] != figures["inv4_s1_mv"]


def test_a_trip_far_below_vcm_shows_as_off_high_before_vcm(tmp_path):
    figures, _ = _run(tmp_path, CASES / "early.spice")
    assert figures["dyn_s2_low_v"] > 0.6
    # still on the 100 mV/ns approach when OFF crosses
    assert figures["dyn_s2_mv"] == pytest.approx(-100 + 100 * 0.5 * math.log(2), abs=2.0)
    assert figures["inv4_s2_low_v"] < 0.01


def test_a_missing_design_fails_the_whole_run(tmp_path):
    figures, output = _run(tmp_path, CASES / "missing.spice")
    assert figures == {}
    assert "unknown subckt" in output and "dzcd_pre" in output
