# ============================================================================
# test_offsets.py                 VREFT shift generator and offset drift
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zapsampler.measure import offsets, shift

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).parent / "cases" / "offsets"
LIMITS = ROOT / "signoff" / "zcbc_stage.limits.toml"


def _corner(name, process, temp, setting="typ"):
    return offsets.Corner(name, process, temp, 1.2, setting, setting)


def _limits(tmp_path, text, name="limits.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------

def test_keys_of_the_specification():
    samples = offsets.read_samples(LIMITS)
    found = offsets.keys(offsets.read_corners(LIMITS), samples)
    assert samples == 30 and len(found) == 7 + 30
    assert [key.name for key in found[:7]] == ["tt", "tt_cold", "tt_hot", "ff_cold", "ff_hot", "ss_cold", "ss_hot"]
    assert {(key.process, key.temp, key.seed) for key in found[7:]} == {("tt", -40, seed) for seed in range(1, 31)}
    assert found[-1].name == "tt_cold_sample_30"


def test_keys_cover_every_paired_lookup():
    corners = offsets.read_corners(LIMITS)
    produced = {(key.process, key.temp, key.seed) for key in offsets.keys(corners, 30)}
    asked = {(corner.process, shift.paired_temperature(corner.temp), 0) for corner in corners}
    asked |= {("tt", shift.paired_temperature(27), seed) for seed in range(1, 31)}
    assert len(corners) == 7 and asked <= produced
    assert produced - asked == {("tt", 27, 0)}


def test_sample_count_comes_from_the_residue_row(tmp_path):
    text = LIMITS.read_text().replace("samples = 30\ncell    = \"zcbc_stage\"\n\n[[spec]]\nname    = \"power\"",
                                      "samples = 4\ncell    = \"zcbc_stage\"\n\n[[spec]]\nname    = \"power\"")
    assert text != LIMITS.read_text()
    path = _limits(tmp_path, text)
    assert offsets.read_samples(path) == 4
    assert len(offsets.keys(offsets.read_corners(path), offsets.read_samples(path))) == 7 + 4


@pytest.mark.parametrize("row, problem", [
    ("", "has 0 rows named residue_error, not one"),
    ('[[spec]]\nname = "residue_error"\n', "gives samples = None"),
    ('[[spec]]\nname = "residue_error"\nsamples = 0\n', "gives samples = 0"),
    ('[[spec]]\nname = "residue_error"\nsamples = 2.5\n', "gives samples = 2.5"),
    ('[[spec]]\nname = "residue_error"\nsamples = true\n', "gives samples = True"),
    ('[[spec]]\nname = "residue_error"\nsamples = 3\n[[spec]]\nname = "residue_error"\nsamples = 3\n', "has 2 rows"),
])
def test_bad_sample_count_fails(tmp_path, row, problem):
    with pytest.raises(offsets.OffsetError, match=problem):
        offsets.read_samples(_limits(tmp_path, (CASES / "limits.toml").read_text().split("[[spec]]")[0] + row))


@pytest.mark.parametrize("old, new, problem", [
    ('temp    = 85', 'temp    = 125', "corner tt_hot of .* is at 125 C"),
    ('temp    = 85', 'temp    = 0', "corner tt_hot of .* is at 0 C"),
    ('process = "ss"', 'process = "sf"', "corner ss_cold of .* has process 'sf'"),
    ('res     = "wcs"', 'res     = "w cs"', "gives res = 'w cs'"),
    ('vdd     = 1.2\ntemp    = 27', 'vdd     = "1.2"\ntemp    = 27', "gives vdd = '1.2'"),
    ('name    = "tt_hot"\nprocess = "tt"\nvdd     = 1.2\ntemp    = 85',
     'name    = "tt_hot"\nprocess = "tt"\nvdd     = 1.2\ntemp    = -40', "corners tt_cold and tt_hot of .* are both tt"),
    ('name    = "tt"\n', 'label   = "tt"\n', "a corner of .* has no usable name"),
    ('temp    = 27', 'temp    = 27\n[x', "cannot read the specification"),
])
def test_bad_corner_fails(tmp_path, old, new, problem):
    text = (CASES / "limits.toml").read_text()
    assert old in text
    with pytest.raises(offsets.OffsetError, match=problem):
        offsets.read_corners(_limits(tmp_path, text.replace(old, new, 1)))


def test_specification_without_corners_fails(tmp_path):
    path = _limits(tmp_path, (CASES / "limits.toml").read_text().replace("[[corner]]", "[[place]]"))
    with pytest.raises(offsets.OffsetError, match="names no corner"):
        offsets.read_corners(path)
    with pytest.raises(offsets.OffsetError, match="cannot read the specification"):
        offsets.read_corners(tmp_path / "none.toml")


def test_corner_without_its_pair_fails():
    corners = [_corner("tt", "tt", 27), _corner("tt_cold", "tt", -40), _corner("tt_hot", "tt", 85),
               _corner("ff_cold", "ff", -40, "bcs")]
    with pytest.raises(offsets.OffsetError, match="corner ff_cold applies the shift found at ff 85 C, and no corner"):
        offsets.keys(corners, 30)


def test_samples_need_the_typical_corner_and_its_pair():
    cold, hot = _corner("tt_cold", "tt", -40), _corner("tt_hot", "tt", 85)
    with pytest.raises(offsets.OffsetError, match="no corner runs at tt 27 C, where the mismatch samples run"):
        offsets.keys([cold, hot], 30)
    found = offsets.keys([cold, hot, _corner("tt", "tt", 27)], 2)
    assert [key.name for key in found] == ["tt_cold", "tt_hot", "tt", "tt_cold_sample_1", "tt_cold_sample_2"]


# ----------------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------------

def test_header_of_a_corner():
    key = offsets.Key(_corner("ss_cold", "ss", -40, "wcs"), 0)
    assert offsets.header(key, "/kit/models").splitlines() == [
        "* run at ss, 1.2 V, -40 C, res wcs, cap wcs",
        ".lib /kit/models/cornerMOSlv.lib mos_ss",
        ".lib /kit/models/cornerMOShv.lib mos_ss",
        ".lib /kit/models/cornerRES.lib res_wcs",
        ".lib /kit/models/cornerCAP.lib cap_wcs",
        ".lib /kit/models/cornerHBT.lib hbt_typ",
        ".lib /kit/models/cornerDIO.lib dio_ss",
        ".include /kit/models/sg13g2_bondpad.lib",
        ".option seed=1",
        ".temp -40",
        ".param vdd=1.2",
    ]


def test_header_of_a_mismatch_sample():
    key = offsets.Key(_corner("tt_cold", "tt", -40), 17)
    assert offsets.header(key, Path("/kit/models")).splitlines() == [
        "* run at tt, 1.2 V, -40 C",
        ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch",
        ".lib /kit/models/cornerMOShv.lib mos_tt_mismatch",
        ".lib /kit/models/cornerRES.lib res_typ_mismatch",
        ".lib /kit/models/cornerCAP.lib cap_typ_mismatch",
        ".lib /kit/models/cornerHBT.lib hbt_typ_mismatch",
        ".lib /kit/models/cornerDIO.lib dio_tt",
        ".include /kit/models/sg13g2_bondpad.lib",
        ".option seed=17",
        ".temp -40",
        ".param vdd=1.2",
    ]
    assert key.name == "tt_cold_sample_17"


# ----------------------------------------------------------------------------
# Solve and drift, worked by hand
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("zero, step, slope, wanted", [
    (3.0, -2.0, -0.25, 12.0),        # offset falls with the shift
    (-3.0, -2.0, 0.05, 60.0),        # offset rises with the shift
    (-1.5, -6.5, -0.25, -6.0),
    (0.8, 4.8, 0.2, -4.0),
    (0.0, 5.0, 0.25, 0.0),
])
def test_solve_by_hand(zero, step, slope, wanted):
    found_slope, found_shift = offsets.solve(zero, step, 20.0)
    assert found_slope == pytest.approx(slope, abs=1e-12)
    assert found_shift == pytest.approx(wanted, abs=1e-9)


@pytest.mark.parametrize("step", [1.202, 0.798])
def test_slope_just_above_the_least_solves(step):
    # 0.202 mV over 20 mV is a slope of 0.0101 in size
    slope, found = offsets.solve(1.0, step, 20.0)
    assert abs(slope) == pytest.approx(0.0101, abs=1e-12)
    assert found == pytest.approx(-1.0 / slope, abs=1e-9)


@pytest.mark.parametrize("step", [1.198, 0.802, 1.0])
def test_slope_near_zero_fails(step):
    with pytest.raises(offsets.OffsetError, match="tt_cold: the shift does not move the output"):
        offsets.solve(1.0, step, 20.0, "tt_cold")


@pytest.mark.parametrize("zero, wanted", [(119.9, 599.5), (-119.9, -599.5)])
def test_shift_just_inside_the_supplies_solves(zero, wanted):
    # slope -0.2: the shift is 5 times the offset
    assert offsets.solve(zero, zero - 4.0, 20.0)[1] == pytest.approx(wanted, abs=1e-9)


@pytest.mark.parametrize("zero", [120.1, -120.1])
def test_shift_past_the_supplies_fails(zero):
    with pytest.raises(offsets.OffsetError, match="tt_hot: the shift that nulls the offset, -?600.5 mV, is more than 600 mV"):
        offsets.solve(zero, zero - 4.0, 20.0, "tt_hot")


@pytest.mark.parametrize("runs", [[[1.0, 1.999], [0.5, 0.6]], [[0.5, 0.6], [1.999, 1.0]]])
def test_points_just_within_a_millivolt_pass(runs):
    assert offsets.apart(runs) == pytest.approx(0.999, abs=1e-12)


@pytest.mark.parametrize("runs", [[[1.0, 2.001], [0.5, 0.6]], [[0.5, 0.6], [2.001, 1.0]]])
def test_points_more_than_a_millivolt_apart_fail(runs):
    with pytest.raises(offsets.OffsetError, match="ss_cold: the two Vin = VCM points lie 1.001 mV apart"):
        offsets.apart(runs, "ss_cold")


@pytest.mark.parametrize("zero, step", [(float("nan"), 1.0), (1.0, float("inf"))])
def test_non_finite_offset_fails(zero, step):
    with pytest.raises(offsets.OffsetError, match="is not a finite number"):
        offsets.solve(zero, step, 20.0)


def _measured(corner, process, temp, zero, slope, seed=0):
    key = offsets.Key(_corner(corner, process, temp), seed)
    return offsets.Measurement(key, Path("build/offsets") / key.name, zero, slope, -zero / slope)


def test_drift_by_hand():
    # tt: cold 0.5 - 0.25 s, so s = 2; hot 1.5 - 0.2 s, so s = 7.5.
    # Hot at 2 gives 1.1 mV; cold at 7.5 gives -1.375 mV.
    found = [_measured("tt_cold", "tt", -40, 0.5, -0.25), _measured("tt_hot", "tt", 85, 1.5, -0.2),
             _measured("tt", "tt", 27, 9.0, -0.25), _measured("tt_cold", "tt", -40, 9.0, -0.25, 1)]
    [(process, cold, hot, hot_offset, cold_offset)] = offsets.drift(found)
    assert process == "tt"
    assert (cold, hot, hot_offset, cold_offset) == pytest.approx((2.0, 7.5, 1.1, -1.375), abs=1e-12)
    assert offsets.drift_text(offsets.drift(found)).splitlines()[2].split() == [
        "tt", "2.0000", "7.5000", "1.1000", "-1.3750", "1.3750"]


@pytest.mark.parametrize("cold_slope, hot_slope, hot_offset, cold_offset", [
    (-0.25, -0.2, 1.6, -2.0),        # cold 0.5 mV, s = 2; hot 2.0 mV, s = 10
    (-0.2, -0.25, 1.375, -1.1),      # cold 0.5 mV, s = 2.5; hot 2.0 mV, s = 8
])
def test_worst_drift_at_either_end(cold_slope, hot_slope, hot_offset, cold_offset):
    found = [_measured("ff_cold", "ff", -40, 0.5, cold_slope), _measured("ff_hot", "ff", 85, 2.0, hot_slope)]
    [row] = offsets.drift(found)
    assert row[3:] == pytest.approx((hot_offset, cold_offset), abs=1e-12)
    line = offsets.drift_text([row]).splitlines()[2].split()
    assert float(line[5]) == max(abs(hot_offset), abs(cold_offset))


def test_drift_without_both_ends_fails():
    with pytest.raises(offsets.OffsetError, match="no process is measured at both -40 C and 85 C"):
        offsets.drift([_measured("tt_cold", "tt", -40, 0.5, -0.25), _measured("ff_hot", "ff", 85, 0.5, -0.25)])


# ----------------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------------

def test_printout_gives_both_points():
    text = "Circuit: * offset\noffset vres_mv=-2.6459\nvres = 5.96e-01\noffset vres_mv=-3.4887\nNote: done\n"
    assert offsets.read_offsets(text, "run.log") == [-2.6459, -3.4887]
    assert offsets.mean([-2.6459, -3.4887]) == pytest.approx(-3.0673, abs=1e-12)


@pytest.mark.parametrize("lines, problem", [
    ([], "gives 0 offset lines, not 2"),
    (["offset vres_mv=1.0"], "gives 1 offset lines, not 2"),
    (["offset vres_mv=1.0"] * 3, "gives 3 offset lines, not 2"),
    (["offset vres_mv=1.0", "offset vres_mv=abc"], "line 2: vres_mv = abc, not a finite number"),
    (["offset vres_mv=1.0", "offset vres_mv=nan"], "vres_mv = nan, not a finite number"),
    (["offset vres_mv=1e999", "offset vres_mv=1.0"], "vres_mv = 1e999, not a finite number"),
    (["offset vres_mv=1.0", "offset vres_mv="], "vres_mv = , not a finite number"),
    (["offset vres=1.0", "offset vres_mv=1.0"], "line 1 is not 'offset vres_mv=Y'"),
    (["offset vres_mv=1.0 vres_mv=2.0", "offset vres_mv=1.0"], "line 1 is not 'offset vres_mv=Y'"),
    (["offset vres_mv 1.0", "offset vres_mv=1.0"], "line 1 is not"),
    (["offset", "offset vres_mv=1.0"], "line 1 is not"),
    (["offset vres_mv=1.0", "offset vres_mv=1.0", "Error: no such vector vres"], "holds an ngspice error: Error: no"),
])
def test_garbled_printout_fails(lines, problem):
    with pytest.raises(offsets.OffsetError, match=problem):
        offsets.read_offsets("\n".join(lines) + "\n", "run.log")


# ----------------------------------------------------------------------------
# Shift file
# ----------------------------------------------------------------------------

def test_table_reads_back_for_every_lookup(tmp_path):
    corners = offsets.read_corners(LIMITS)
    wanted = offsets.keys(corners, offsets.read_samples(LIMITS))
    found = [_measured(key.corner.name, key.process, key.temp, 0.25 * (number + 1), -0.25, key.seed)
             for number, key in enumerate(wanted)]
    path = offsets.write_table(offsets.table_text(found, "schematic/zcbc_stage.spice", "at commit 1234567"),
                               tmp_path / "signoff" / "vreft_shift.csv")
    lines = path.read_text().splitlines()
    assert lines[0] == ("# Generated by python -m zapsampler.measure.offsets from schematic/zcbc_stage.spice "
                        "at commit 1234567; do not edit")
    assert lines[1] == "process,temp_c,seed,shift_mv,run"
    assert lines[3] == "tt,-40,0,2.0000,build/offsets/tt_cold"
    assert lines[-1] == "tt,-40,30,37.0000,build/offsets/tt_cold_sample_30"
    assert not list(tmp_path.glob("signoff/*.new"))

    # tt_cold is key 2 (2 mV), ff_hot key 5 (5 mV), sample 7 key 14 (14 mV)
    assert shift.paired_shift(path, "tt", 27, 0) == 2.0
    assert shift.paired_shift(path, "ff", -40, 0) == 5.0
    assert shift.paired_shift(path, "tt", 27, 7) == 14.0
    for corner in corners:
        shift.paired_shift(path, corner.process, corner.temp, 0)
    for seed in range(1, 31):
        shift.paired_shift(path, "tt", 27, seed)


def test_provenance_names_a_commit_or_says_it_is_unknown(tmp_path, monkeypatch):
    assert offsets.provenance(ROOT / "schematic" / "zcbc_stage.spice").startswith("at ")
    monkeypatch.chdir(tmp_path)
    assert offsets.provenance(tmp_path / "cells.spice") == "at an unknown commit"


# ----------------------------------------------------------------------------
# Generator on the stand-in deck and kit
# ----------------------------------------------------------------------------

@pytest.fixture
def stand_in(tmp_path):
    """Environment, options and paths of a run on the stand-in deck, kit and five corners."""
    pdk = tmp_path / "pdk"
    tech = pdk / "ihp-sg13g2" / "libs.tech"
    (tech / "klayout").mkdir(parents=True)
    shutil.copytree(CASES / "models", tech / "ngspice" / "models")
    (tech / "ngspice" / ".spiceinit").write_text("* stand-in kit\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environ = {name: value for name, value in os.environ.items()
               if not name.startswith("SIGNOFF_") and name != "SPICE_USERINIT_DIR"}
    environ["PDK_ROOT"] = str(pdk)
    output = tmp_path / "vreft_shift.csv"
    options = ["--template", str(CASES / "stand_in.sp"), "--netlist", str(tmp_path / "cells.spice"),
               "--limits", str(CASES / "limits.toml"), "--folder", str(tmp_path / "runs"), "--output", str(output)]
    return environ, options, output


# offset 1.0 (tt) or -3.1 (ss, res wcs) or 1.5 (tt mismatch), plus 0.01 (T - 27), slope -0.25
STAND_IN = {("tt", 27, 0): 4.0, ("tt", -40, 0): 1.32, ("tt", 85, 0): 6.32, ("ss", -40, 0): -15.08,
            ("ss", 85, 0): -10.08, ("tt", -40, 1): 3.32, ("tt", -40, 2): 3.32}


def test_stand_in_by_hand(stand_in, capsys):
    environ, options, output = stand_in
    assert offsets.main(options + ["--jobs", "3"], environ) == 0
    assert shift.read(output) == pytest.approx(STAND_IN, abs=1e-9)

    folder = Path(options[options.index("--folder") + 1])
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# Generated by python -m zapsampler.measure.offsets from ")
    assert lines[-1] == f"tt,-40,2,3.3200,{folder / 'tt_cold_sample_2'}"
    assert (folder / "tt_cold_sample_2" / "corner.spice").read_text().splitlines()[8] == ".option seed=2"
    assert (folder / "ss_hot" / ".spiceinit").read_text().startswith("set num_threads=1\n")
    deck = (folder / "ss_hot" / "shift_20.sp").read_text().splitlines()
    assert deck[1:4] == [f'.include "{folder / "ss_hot" / "corner.spice"}"', f'.include "{folder / "netlist.spice"}"',
                         ".param vreft_shift_mv = 20.0"]
    assert (folder / "ss_hot" / "shift_0.log").read_text().count("\noffset vres_mv=") == 2
    assert capsys.readouterr().out.splitlines()[-1] == "wrote " + str(output) + ": 7 keys, 14 runs"


def test_drift_of_the_stand_in(stand_in, capsys):
    # tt: cold 0.33 - 0.25 s, hot 1.58 - 0.25 s; the ends differ by 1.25 mV
    environ, options, output = stand_in
    assert offsets.main(options + ["--drift"], environ) == 0
    table = capsys.readouterr().out.splitlines()[-3:]
    assert table[0].split() == ["process", "shift_cold_mv", "shift_hot_mv", "hot_offset_mv", "cold_offset_mv",
                                "worst_mv"]
    assert table[1].split() == ["tt", "1.3200", "6.3200", "1.2500", "-1.2500", "1.2500"]
    assert table[2].split() == ["ss", "-15.0800", "-10.0800", "1.2500", "-1.2500", "1.2500"]


def _fake_ngspice(tmp_path, fails_in, status=3, printout=None):
    """An ngspice that fails in one run folder, or prints printout there, and runs the real one elsewhere."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    action = f"echo 'fake failure'; exit {status}" if printout is None else f"printf '{printout}'; exit 0"
    script.write_text(f"#!/bin/sh\ncase \"$(pwd)\" in\n  */{fails_in}) {action} ;;\nesac\n"
                      f"exec '{shutil.which('ngspice')}' \"$@\"\n")
    script.chmod(0o755)
    return str(folder) + os.pathsep


@pytest.mark.parametrize("previous", [None, "# an earlier table\n"])
def test_failed_worker_fails_the_whole_run(stand_in, tmp_path, capsys, previous):
    environ, options, output = stand_in
    if previous is not None:
        output.write_text(previous)
    environ["PATH"] = _fake_ngspice(tmp_path, "ss_hot") + environ["PATH"]
    assert offsets.main(options + ["--jobs", "2"], environ) == 1
    captured = capsys.readouterr()
    assert "ss_hot: ngspice exited with status 3; see " in captured.err
    assert captured.err.startswith("offsets: ") and captured.err.endswith("no shift file written\n")
    assert "wrote" not in captured.out
    assert (output.read_text() if output.exists() else None) == previous
    assert not list(tmp_path.glob("*.new"))


@pytest.mark.parametrize("printout, problem", [
    ("offset vres_mv=1.0\\n", "tt_cold_sample_1/shift_0.log gives 1 offset lines, not 2"),
    ("offset vres_mv=1.0\\noffset vres_mv=x\\n", "line 2: vres_mv = x, not a finite number"),
    ("offset vres_mv=1.0\\noffset vres_mv=1.0\\nError: unknown subckt: xdut\\n", "holds an ngspice error: Error"),
])
def test_garbled_run_fails_the_whole_run(stand_in, tmp_path, capsys, printout, problem):
    environ, options, output = stand_in
    environ["PATH"] = _fake_ngspice(tmp_path, "tt_cold_sample_1", printout=printout) + environ["PATH"]
    assert offsets.main(options, environ) == 1
    assert problem in capsys.readouterr().err
    assert not output.exists()


def _template(tmp_path, old, new):
    text = (CASES / "stand_in.sp").read_text()
    assert text.count(old) == 1
    path = tmp_path / "template.sp"
    path.write_text(text.replace(old, new))
    return str(path)


@pytest.mark.parametrize("case, problem", [
    ("flat", "the shift does not move the output: 20 mV of VREFT moves the offset from"),
    ("error_line", 'holds an ngspice error'),
    ("no_parameter", "never uses vreft_shift_mv"),
    ("no_template", "the bench template"),
    ("no_netlist", "the netlist"),
    ("no_kit", "PDK_ROOT is not set"),
    ("kit_file", "has no cornerHBT.lib"),
    ("no_section", "ngspice exited with status 1"),
    ("limits", "cannot read the specification"),
])
def test_generator_fails_loudly(stand_in, tmp_path, capsys, case, problem):
    environ, options, output = stand_in
    models = Path(environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if case == "flat":
        options += ["--template", _template(tmp_path, ".param slope = -0.25", ".param slope = 0.005")]
    elif case == "error_line":
        options += ["--template", _template(tmp_path, "let second = v(out) - 0.1\n",
                                            "let second = v(out) - 0.1\nlet z = nosuch + 1\n")]
    elif case == "no_parameter":
        options += ["--template", _template(tmp_path, "Vshift shift 0 {vreft_shift_mv}", "Vshift shift 0 0")]
    elif case == "no_template":
        options += ["--template", str(tmp_path / "none.sp")]
    elif case == "no_netlist":
        options += ["--netlist", str(tmp_path / "none.spice")]
    elif case == "no_kit":
        del environ["PDK_ROOT"]
    elif case == "kit_file":
        (models / "cornerHBT.lib").unlink()
    elif case == "no_section":
        text = (models / "cornerMOSlv.lib").read_text()
        (models / "cornerMOSlv.lib").write_text(text.replace(".LIB mos_ss\n", ".LIB mos_sf\n"))
    elif case == "limits":
        options += ["--limits", str(tmp_path / "none.toml")]
    assert offsets.main(options, environ) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("offsets: ") and problem in captured.err, captured.err
    assert not output.exists()


@pytest.mark.parametrize("jobs", ["0", "-1", "two", "1.5"])
def test_bad_job_count_is_refused(stand_in, capsys, jobs):
    environ, options, output = stand_in
    with pytest.raises(SystemExit) as exit:
        offsets.main(options + ["--jobs", jobs], environ)
    assert exit.value.code == 2 and "not a number of workers" in capsys.readouterr().err
    assert not output.exists()


def test_generator_as_make_runs_it(stand_in):
    environ, options, output = stand_in
    done = subprocess.run([sys.executable, "-m", "zapsampler.measure.offsets", *options], cwd=ROOT, env=environ,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert shift.read(output) == pytest.approx(STAND_IN, abs=1e-9)
    environ["PATH"] = _fake_ngspice(output.parent, "tt") + environ["PATH"]
    output.unlink()
    done = subprocess.run([sys.executable, "-m", "zapsampler.measure.offsets", *options], cwd=ROOT, env=environ,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "tt: ngspice exited with status 3" in done.stderr
    assert not output.exists()
