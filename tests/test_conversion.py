# ============================================================================
# test_conversion.py              Conversion bench figures and driver
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from zapsampler.measure import codes, conversion

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "conversion"

# Vin and D of the hand-built transfer, and its ideal residue 2 Vin - D 600
INPUTS = [(-300, -1), (-240, -1), (-152, -1), (-148, 0), (-90, 0), (-10, 0),
          (10, 0), (90, 0), (148, 0), (152, 1), (240, 1), (300, 1)]
IDEAL  = [0, 120, 296, -296, -180, -20, 20, 180, 296, -296, -120, 0]


def _line(point, vin, decision, vres, end_ns=6.0, end_ua=25.0):
    return (f"conversion point={point} vin_mv={vin:g} decision={decision} vres_mv={vres:.6g} "
            f"end_ns={end_ns:g} end_ua={end_ua:g}")


def _ideal(errors=None, ends=None, currents=None):
    """Lines of the ideal transfer, with an error, end or current changed at some points."""
    errors, ends, currents = errors or {}, ends or {}, currents or {}
    return [_line(number, vin, decision, ideal + errors.get(number, 0), ends.get(number, 6.0), currents.get(number, 25.0))
            for number, ((vin, decision), ideal) in enumerate(zip(INPUTS, IDEAL), 1)]


def _reduce(tmp_path, lines, stress=("stress gate_v=1.04",)):
    path = tmp_path / "run.log"
    path.write_text("\n".join(["Circuit: * conversion", *lines, *stress,
                               "Note: Simulation executed from .control section"]) + "\n")
    return dict(conversion.reduce_log(path))


# ----------------------------------------------------------------------------
# Figures of a transfer worked by hand
# ----------------------------------------------------------------------------

def test_ideal_residue_and_thresholds():
    assert [2 * vin - 600 * decision for vin, decision in INPUTS] == IDEAL


def test_gain_error_and_offset_by_hand(tmp_path):
    # Vres = 0.999 (2 Vin - D 600) - 0.3 mV, so each error is -0.001 x ideal - 0.3:
    # -0.596 mV at an ideal +296 mV, -0.004 mV at -296 mV, -0.3 mV at 0
    vres = [-0.3, 119.58, 295.404, -296.004, -180.12, -20.28, 19.68, 179.52, 295.404, -296.004, -120.18, -0.3]
    ends = [6.1, 6.4, 9.0, 9.35, 7.2, 6.3, 6.3, 7.2, 9.0, 9.3, 6.4, 6.1]
    currents = [24.0, 26.5, 30.8, 22.1, 25.0, 25.2, 24.8, 23.1, 20.0, 31.2, 28.4, 24.0]
    lines = [_line(number, vin, decision, value, end, current) for number, ((vin, decision), value, end, current)
             in enumerate(zip(INPUTS, vres, ends, currents), 1)]
    found = _reduce(tmp_path, lines)
    assert found == pytest.approx({"error_mv": 0.596, "spread_mv": 0.592, "end_ns": 9.35, "end_ua": 31.2,
                                       "gate_stress_v": 1.04}, abs=1e-9)


def test_points_in_any_line_order(tmp_path):
    lines = _ideal({3: 0.25, 8: -0.5})
    assert _reduce(tmp_path, lines[::-1]) == _reduce(tmp_path, lines)


@pytest.mark.parametrize("first, second", [(0.7, -0.9), (-0.9, 0.7)])
def test_largest_error_of_either_sign_in_either_order(tmp_path, first, second):
    found = _reduce(tmp_path, _ideal({2: first, 11: second}))
    assert found["error_mv"] == pytest.approx(0.9, abs=1e-9)
    assert found["spread_mv"] == pytest.approx(1.6, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.9), (0.9, 0.2)])
def test_spread_of_errors_of_one_sign(tmp_path, first, second):
    # the ideal points have no error, so the least is 0
    found = _reduce(tmp_path, _ideal({4: first, 9: second}))
    assert found["error_mv"] == pytest.approx(0.9, abs=1e-9)
    assert found["spread_mv"] == pytest.approx(0.9, abs=1e-9)
    every = _ideal({number: 0.1 for number in conversion.POINTS} | {4: first, 9: second})
    assert _reduce(tmp_path, every)["spread_mv"] == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("first, second", [(8.0, 9.0), (9.0, 8.0)])
def test_latest_end_in_either_order(tmp_path, first, second):
    assert _reduce(tmp_path, _ideal(ends={2: first, 9: second}))["end_ns"] == 9.0


@pytest.mark.parametrize("first, second", [(30.0, 31.5), (31.5, 30.0)])
def test_largest_current_in_either_order(tmp_path, first, second):
    assert _reduce(tmp_path, _ideal(currents={1: first, 12: second}))["end_ua"] == 31.5


def test_figures_print_as_name_equals_number(tmp_path, capsys):
    (tmp_path / "run.log").write_text("\n".join(_ideal({5: 0.25}) + ["stress gate_v=1.04"]) + "\n")
    assert conversion.main(["--log", str(tmp_path / "run.log")], environ={}) == 0
    assert capsys.readouterr().out.splitlines() == ["error_mv = 0.25", "spread_mv = 0.25", "end_ns = 6", "end_ua = 25",
                                                       "gate_stress_v = 1.04"]


# ----------------------------------------------------------------------------
# Decisions at the sub-ADC thresholds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vin, decision", [(150, 0), (150, 1), (-150, -1), (-150, 0), (150.001, 1), (149.999, 0),
                                           (-149.999, 0), (-150.001, -1)])
def test_decision_at_and_near_each_threshold(vin, decision):
    line = _line(1, vin, decision, 2 * vin - 600 * decision)
    assert conversion.parse_point(line, "line").decision == decision


@pytest.mark.parametrize("vin, decision, wanted", [(150.001, 0, "1"), (149.999, 1, "0"), (-149.999, -1, "0"),
                                                   (-150.001, 0, "-1"), (150, -1, "0 or 1"), (-150, 1, "-1 or 0")])
def test_decision_past_a_threshold_fails(vin, decision, wanted):
    line = _line(1, vin, decision, 2 * vin - 600 * decision)
    with pytest.raises(conversion.MeasureError, match=f"where the ideal sub-ADC decides {wanted}$"):
        conversion.parse_point(line, "line")


# ----------------------------------------------------------------------------
# Printouts that fail
# ----------------------------------------------------------------------------

def _replace(lines, number, old, new):
    assert old in lines[number - 1]
    return lines[:number - 1] + [lines[number - 1].replace(old, new)] + lines[number:]


def _bad(name):
    lines = _ideal()
    return {
        "thirteen":  (lines + [_line(13, 0, 0, 0)], "point 13 is outside 1 to 12"),
        "point_0":   ([_line(0, 0, 0, 0)] + lines, "point 0 is outside 1 to 12"),
        "eleven":    (lines[:11], "gives no conversion point 12$"),
        "none":      ([], "gives no conversion point 1, 2, 3"),
        "twice":     (lines + [lines[4]], "gives point 5 twice, on lines 6 and 14"),
        "swapped":   (_replace(lines, 10, "decision=1", "decision=0"), "decision 0 at vin_mv = 152, where"),
        "decision":  (_replace(lines, 6, "decision=0", "decision=2"), "decision = 2, not -1, 0 or 1"),
        "half":      (_replace(lines, 6, "decision=0", "decision=0.5"), "decision = 0.5, not -1, 0 or 1"),
        "word":      (_replace(lines, 3, "vres_mv=296", "vres_mv=abc"), "vres_mv = abc, not a number"),
        "digits":    (_replace(lines, 3, "vres_mv=296", "vres_mv=29.6.1"), "vres_mv = 29.6.1, not a number"),
        "nan":       (_replace(lines, 7, "vres_mv=20", "vres_mv=nan"), "vres_mv = nan, not a number"),
        "overflow":  (_replace(lines, 7, "end_ua=25", "end_ua=1e999"), "end_ua = 1e999, not a finite number"),
        "empty":     (_replace(lines, 8, "end_ns=6", "end_ns="), "end_ns = , not a number"),
        "fraction":  (_replace(lines, 2, "point=2", "point=2.0"), "point = 2.0, not a point number"),
        "short":     (_replace(lines, 9, " end_ua=25", ""), "gives no end_ua"),
        "unknown":   (_replace(lines, 9, "end_ua=25", "end_ua=25 vx_mv=1"), "'vx_mv=1' is not one of the fields"),
        "bare":      (_replace(lines, 9, "end_ua=25", "end_ua 25"), "'end_ua' is not one of the fields"),
        "repeated":  (_replace(lines, 9, "end_ua=25", "end_ua=25 end_ua=26"), "gives end_ua twice"),
    }[name]


@pytest.mark.parametrize("name", ["thirteen", "point_0", "eleven", "none", "twice", "swapped", "decision", "half",
                                  "word", "digits", "nan", "overflow", "empty", "fraction", "short", "unknown", "bare",
                                  "repeated"])
def test_bad_printout_fails(tmp_path, name):
    lines, problem = _bad(name)
    with pytest.raises(conversion.MeasureError, match=problem):
        _reduce(tmp_path, lines)


def test_gate_stress_is_printed_as_read(tmp_path):
    assert _reduce(tmp_path, _ideal(), ["stress gate_v=1.6499"])["gate_stress_v"] == 1.6499


@pytest.mark.parametrize("stress, problem", [
    ([], "gives 0 stress lines, not one"),
    (["stress gate_v=1.1", "stress gate_v=1.2"], "gives 2 stress lines, not one"),
    (["stress gate_v=abc"], "gate_v = abc, not a number"),
    (["stress gate_v=nan"], "gate_v = nan, not a number"),
    (["stress gate_v=-0.1"], "gate_v = -0.1, a gate-to-channel stress below zero"),
    (["stress 1.1"], "is not 'stress gate_v=V'"),
    (["stress gate_v=1.1 gate_v=1.2"], "is not 'stress gate_v=V'"),
])
def test_bad_stress_line_fails(tmp_path, stress, problem):
    with pytest.raises(conversion.MeasureError, match=problem):
        _reduce(tmp_path, _ideal(), stress)


def test_ngspice_error_voids_a_whole_printout(tmp_path):
    lines = _ideal() + ['Error: RHS "nosuch + 1" invalid']
    with pytest.raises(conversion.MeasureError, match='holds an ngspice error: Error: RHS "nosuch'):
        _reduce(tmp_path, lines)


def test_missing_and_garbled_log(tmp_path):
    with pytest.raises(conversion.MeasureError, match="cannot read the bench log"):
        conversion.reduce_log(tmp_path / "none.log")
    (tmp_path / "binary.log").write_bytes(b"conversion point=1 \xff\xfe\x00")
    with pytest.raises(conversion.MeasureError, match="cannot read the bench log"):
        conversion.reduce_log(tmp_path / "binary.log")


@pytest.mark.parametrize("log", ["none.log", "garbled.log"])
def test_log_option_fails_loudly(tmp_path, log):
    (tmp_path / "garbled.log").write_text("\n".join(_ideal()[:6]) + "\nconversion point=7 vin_mv=1\x00\n")
    done = subprocess.run([sys.executable, "-m", "zapsampler.measure.conversion", "--log", str(tmp_path / log)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("conversion: ")


# ----------------------------------------------------------------------------
# Driver on the stand-in deck
# ----------------------------------------------------------------------------

def _environ(tmp_path, process="tt", temp="27", seed=""):
    """signoff's variables for a run in tmp_path/run, with an empty header and netlist."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environ = {name: value for name, value in os.environ.items()
               if not name.startswith("SIGNOFF_") and name != "SPICE_USERINIT_DIR"}
    return environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_PROCESS": process, "SIGNOFF_TEMP": temp,
                      "SIGNOFF_SEED": seed, "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                      "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


def _drive(environ, template=CASES / "stand_in.sp", table=CASES / "trim_codes.csv"):
    return conversion.main(["--template", str(template), "--codes", str(table)], environ=environ)


HEADER = "process,temp_c,seed,code,offset_mv,step_min_mv,step_max_mv,run\n"


def _file(tmp_path, text, name="trim_codes.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def _printed(capsys):
    captured = capsys.readouterr()
    return {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}, captured.err


def test_stand_in_by_hand(tmp_path, capsys):
    # code 8 everywhere: errors 0.002 x ideal + 0.5 mV over ideal residues from
    # -298 to 298 mV; the end is 5 ns + 298 / 100 and the current 25 uA + 298 / 100
    # at the largest
    environ = _environ(tmp_path)
    assert _drive(environ) == 0
    printed, _ = _printed(capsys)
    assert printed == pytest.approx({"error_mv": 1.096, "spread_mv": 1.192, "end_ns": 7.98, "end_ua": 27.98,
                                     "gate_stress_v": 1.04}, abs=1e-9)

    folder = Path(environ["SIGNOFF_DIR"])
    deck = (folder / "conversion.sp").read_text().splitlines()
    assert deck[0] == (CASES / "stand_in.sp").read_text().splitlines()[0]
    assert deck[1:4] == [f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "cells.spice"}"',
                         ".param trim_code = 8"]
    assert (folder / "run.log").read_text().count("\nconversion point=") == 12
    assert (folder / ".spiceinit").read_text().startswith("set num_threads=1\n")


@pytest.mark.parametrize("temp, code, error", [
    ("-40", 5, 1.596),       # code 5 found at 85 C: errors from -0.096 - 1.5 to 1.096 - 1.5 mV
    ("85", 11, 2.596),       # code 11 found at -40 C: errors from -0.096 + 1.5 to 1.096 + 1.5 mV
])
def test_paired_code_reaches_the_deck(tmp_path, capsys, temp, code, error):
    table = _file(tmp_path, HEADER + "ff,-40,0,11,0,0.5,0.5,trim\nff,85,0,5,0,0.5,0.5,trim\n"
                                     "ff,-40,2,14,0,0.5,0.5,trim\n")
    environ = _environ(tmp_path, "ff", temp)
    assert _drive(environ, table=table) == 0
    printed, _ = _printed(capsys)
    assert printed["error_mv"] == pytest.approx(error, abs=1e-9)
    assert printed["spread_mv"] == pytest.approx(1.192, abs=1e-9)
    deck = (Path(environ["SIGNOFF_DIR"]) / "conversion.sp").read_text().splitlines()
    assert deck[3] == f".param trim_code = {code}"


def test_sample_takes_its_own_seed(tmp_path, capsys):
    # tt 27 C takes the code of its seed found at -40 C, 10: errors up to 1.096 + 1.0 mV
    table = _file(tmp_path, HEADER + "tt,-40,0,8,0,0.5,0.5,trim\ntt,-40,3,10,0,0.5,0.5,trim\n"
                                     "tt,85,3,0,0,0.5,0.5,trim\n")
    assert _drive(_environ(tmp_path, "tt", "27", "3"), table=table) == 0
    printed, _ = _printed(capsys)
    assert printed["error_mv"] == pytest.approx(2.096, abs=1e-9)


@pytest.mark.parametrize("code", [0, 15])
def test_end_codes_reach_the_deck(tmp_path, code):
    deck = conversion.write_deck(CASES / "stand_in.sp", "header.spice", "cells.spice", code, tmp_path / "deck.sp")
    assert deck.read_text().splitlines()[3] == f".param trim_code = {code}"


@pytest.mark.parametrize("code", [-1, 16, 2.5, 8.0, True, "8", None])
def test_deck_refuses_a_code_outside_the_range(tmp_path, code):
    with pytest.raises(conversion.MeasureError, match=f"trim code {code!r} is not an integer from 0 to 15"):
        conversion.write_deck(CASES / "stand_in.sp", "header.spice", "cells.spice", code, tmp_path / "deck.sp")
    assert not (tmp_path / "deck.sp").exists()


def test_signoff_start_up_file_is_used_as_given(tmp_path, capsys):
    start = tmp_path / "spice"
    start.mkdir()
    (start / ".spiceinit").write_text("set num_threads=1\n")
    environ = _environ(tmp_path) | {"SPICE_USERINIT_DIR": str(start)}
    assert _drive(environ) == 0
    assert _printed(capsys)[0]["error_mv"] == pytest.approx(1.096, abs=1e-9)
    assert not (Path(environ["SIGNOFF_DIR"]) / ".spiceinit").exists()


def _fake_ngspice(tmp_path, status):
    """An ngspice that prints the stand-in's points and exits with status."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (tmp_path / "points.log").write_text("\n".join(_ideal() + ["stress gate_v=1.04"]) + "\n")
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{tmp_path / 'points.log'}'\nexit {status}\n")
    script.chmod(0o755)
    return str(folder)


def test_fake_ngspice_is_read(tmp_path, capsys):
    environ = _environ(tmp_path)
    environ["PATH"] = _fake_ngspice(tmp_path, 0) + os.pathsep + environ["PATH"]
    assert _drive(environ) == 0
    assert _printed(capsys)[0] == {"error_mv": 0.0, "spread_mv": 0.0, "end_ns": 6.0, "end_ua": 25.0, "gate_stress_v": 1.04}


def _template(tmp_path, old, new):
    text = (CASES / "stand_in.sp").read_text()
    assert text.count(old) == 1
    return _file(tmp_path, text.replace(old, new), "template.sp")


@pytest.mark.parametrize("case, problem", [
    ("exit", "ngspice exited with status 3"),
    ("no_ngspice", "cannot start ngspice"),
    ("error_line", 'holds an ngspice error: Error: RHS "nosuch + 1" invalid'),
    ("unknown_cell", "ngspice exited with status 1"),
    ("no_parameter", "never uses trim_code"),
    ("own_parameter", "sets trim_code itself"),
    ("no_template", "cannot read the bench template"),
    ("missing_key", "has no code for tt at -40 C, seed 31"),
    ("no_table", "cannot read the trim code table"),
    ("garbled_table", "code '16' is not a trim code from 0 to 15"),
    ("temperature", "no trim code is paired with 50.0 C"),
    ("temperature_text", "SIGNOFF_TEMP = '27C' is not a temperature"),
    ("process", "SIGNOFF_PROCESS = 'sf' is not one of tt, ff, ss"),
    ("seed", "SIGNOFF_SEED = '0' is neither empty"),
    ("no_seed", "SIGNOFF_SEED is not set"),
    ("no_folder", "SIGNOFF_DIR = None is not a folder"),
    ("no_header", "SIGNOFF_HEADER = "),
    ("no_netlist", "SIGNOFF_NETLIST is not set"),
    ("no_start_up", "holds no .spiceinit"),
    ("no_kit", "neither SPICE_USERINIT_DIR nor PDK_ROOT is set"),
    ("unwritable_deck", "Is a directory"),
])
def test_driver_fails_loudly(tmp_path, capsys, case, problem):
    environ, template, table = _environ(tmp_path), CASES / "stand_in.sp", CASES / "trim_codes.csv"
    if case in ("exit", "no_ngspice"):
        environ["PATH"] = _fake_ngspice(tmp_path, 3) if case == "exit" else str(tmp_path)
    elif case == "error_line":
        template = _template(tmp_path, "  let index = index + 1\n", "  let index = index + 1\n  let z = nosuch + 1\n")
    elif case == "unknown_cell":
        template = _template(tmp_path, "Vin    in    0 0\n", "Vin    in    0 0\nXstage in 0 zcbc_stage\n")
    elif case == "no_parameter":
        template = _template(tmp_path, "Vtrim  trim  0 {trim_code}", "Vtrim  trim  0 8")
    elif case == "own_parameter":
        template = _template(tmp_path, ".param gain      = 1.002", ".param gain = 1.002 trim_code = 8")
    elif case == "no_template":
        template = tmp_path / "none.sp"
    elif case == "missing_key":
        environ |= {"SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "31"}
    elif case == "no_table":
        table = tmp_path / "none.csv"
    elif case == "garbled_table":
        table = _file(tmp_path, HEADER + "tt,-40,0,16,0,0.5,0.5,trim\n")
    elif case == "temperature":
        environ["SIGNOFF_TEMP"] = "50"
    elif case == "temperature_text":
        environ["SIGNOFF_TEMP"] = "27C"
    elif case == "process":
        environ["SIGNOFF_PROCESS"] = "sf"
    elif case == "seed":
        environ["SIGNOFF_SEED"] = "0"
    elif case == "no_seed":
        del environ["SIGNOFF_SEED"]
    elif case == "no_folder":
        del environ["SIGNOFF_DIR"]
    elif case == "no_header":
        environ["SIGNOFF_HEADER"] = str(tmp_path / "none.spice")
    elif case == "no_netlist":
        del environ["SIGNOFF_NETLIST"]
    elif case == "no_start_up":
        environ["SPICE_USERINIT_DIR"] = str(tmp_path)
    elif case == "no_kit":
        del environ["PDK_ROOT"]
    elif case == "unwritable_deck":
        (Path(environ["SIGNOFF_DIR"]) / "conversion.sp").mkdir()
    assert _drive(environ, template, table) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("conversion: ") and problem in captured.err


def test_driver_as_signoff_runs_it(tmp_path):
    environ = _environ(tmp_path, "ss", "85", "")
    command = [sys.executable, "-m", "zapsampler.measure.conversion",
               "--template", str(CASES / "stand_in.sp"), "--codes", str(CASES / "trim_codes.csv")]
    done = subprocess.run(command, cwd=ROOT, env=environ, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == ["error_mv", "spread_mv", "end_ns", "end_ua",
                                                                              "gate_stress_v"]
    environ["SIGNOFF_SEED"] = "31"
    done = subprocess.run(command, cwd=ROOT, env=environ, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == "" and "seed 31" in done.stderr
