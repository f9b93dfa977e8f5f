# ============================================================================
# test_trim.py                    Trim figures, code table and its generator
# ============================================================================

import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zapsampler.measure import codes, trim, trim_codes

ROOT     = Path(__file__).resolve().parent.parent
CASES    = Path(__file__).parent / "cases" / "trim"
FIXTURES = Path(__file__).parent / "fixtures" / "signoff"
LIMITS   = ROOT / "signoff" / "zcbc_stage.limits.toml"
MODELS   = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

# Codes 0 to 15 a 0.5 mV step apart, code 7 nearest zero
EVEN = [0.5 * code - 3.6 for code in range(16)]


def _lines(offsets, order=None):
    order = range(16) if order is None else order
    return [f"trim code={code} vres_mv={offsets[code]:.10g}" for code in order]


def _text(lines):
    return "\n".join(["Circuit: * trim", "Doing analysis at TEMP = 27.000000", *lines,
                      "Note: Simulation executed from .control section"]) + "\n"


def _figures(offsets, order=None):
    return dict(trim.figures(trim.read_codes(_text(_lines(offsets, order)), "run.log")))


def _printed(tmp_path, capsys, offsets):
    (tmp_path / "run.log").write_text(_text(_lines(offsets)))
    assert trim.main(["--log", str(tmp_path / "run.log")], environ={}) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def _with_step(step, at, offsets=EVEN):
    """Offsets with the step from code at to at + 1 replaced, later codes moved with it."""
    change = step - (offsets[at + 1] - offsets[at])
    return [value + (change if code > at else 0.0) for code, value in enumerate(offsets)]


# ----------------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------------

def test_codes_in_any_line_order():
    order = [9, 3, 15, 0, 1, 2, 4, 5, 6, 7, 8, 10, 11, 12, 13, 14]
    text = _text(_lines(EVEN, order))
    assert trim.read_codes(text, "run.log") == pytest.approx(EVEN, abs=1e-12)


def test_signoff_run_log_of_a_trim_printout():
    # run.log of a deck bench with this post script, taken from a signoff sim run at tt, sample 17
    found = dict(trim.reduce_log(FIXTURES / "trim_run.log"))
    assert found == pytest.approx({"step_min_mv": 0.499, "step_max_mv": 1.001, "code": 4, "offset_mv": 0.001,
                                   "range_mv": 8.001}, abs=1e-12)


def _bad(name):
    lines = _lines(EVEN)
    return {
        "missing":   (lines[:15], "gives no trim line for code 15 "),
        "none":      ([], "gives no trim line for code 0, 1, 2"),
        "twice":     (lines + [lines[4]], "gives code 4 twice, on lines 7 and 19"),
        "sixteen":   (lines + ["trim code=16 vres_mv=4.5"], "line 19: code 16 is outside 0 to 15"),
        "negative":  (["trim code=-1 vres_mv=0"] + lines, "code = -1, not a trim code"),
        "fraction":  (lines[:2] + ["trim code=2.0 vres_mv=-2.6"] + lines[3:], "code = 2.0, not a trim code"),
        "word":      (lines[:5] + ["trim code=5 vres_mv=abc"] + lines[6:], "vres_mv = abc, not a finite number"),
        "nan":       (lines[:5] + ["trim code=5 vres_mv=nan"] + lines[6:], "vres_mv = nan, not a finite number"),
        "overflow":  (lines[:5] + ["trim code=5 vres_mv=1e999"] + lines[6:], "vres_mv = 1e999, not a finite"),
        "empty":     (lines[:5] + ["trim code=5 vres_mv="] + lines[6:], "vres_mv = , not a finite number"),
        "short":     (lines[:5] + ["trim code=5"] + lines[6:], "is not 'trim code=K vres_mv=Y'"),
        "bare":      (lines[:5] + ["trim"] + lines[6:], "is not 'trim code=K vres_mv=Y'"),
        "spaced":    (lines[:5] + ["trim code=5 vres_mv -1.1"] + lines[6:], "is not 'trim code=K vres_mv=Y'"),
        "extra":     (lines[:5] + ["trim code=5 vres_mv=-1.1 x=1"] + lines[6:], "is not 'trim code=K vres_mv=Y'"),
        "repeated":  (lines[:5] + ["trim code=5 code=5"] + lines[6:], "is not 'trim code=K vres_mv=Y'"),
        "swapped":   (lines[:5] + ["trim vres_mv=-1.1 code=5"] + lines[6:], "is not 'trim code=K vres_mv=Y'"),
        "error":     (lines + ["Error: no such vector vout"], "holds an ngspice error: Error: no such vector"),
        "aborted":   (lines + ["doAnalyses: TRAN:  Timestep too small"], "holds an ngspice error: doAnalyses"),
    }[name]


@pytest.mark.parametrize("name", ["missing", "none", "twice", "sixteen", "negative", "fraction", "word", "nan",
                                  "overflow", "empty", "short", "bare", "spaced", "extra", "repeated", "swapped",
                                  "error", "aborted"])
def test_bad_printout_fails(name):
    lines, problem = _bad(name)
    with pytest.raises(trim.TrimError, match=problem):
        trim.read_codes(_text(lines), "run.log")


# ----------------------------------------------------------------------------
# Figures worked by hand
# ----------------------------------------------------------------------------

def test_figures_of_an_even_trim():
    # 0.5 mV a code from -3.6 mV: code 7 is -0.1 mV
    assert _figures(EVEN) == pytest.approx({"step_min_mv": 0.5, "step_max_mv": 0.5, "code": 7, "offset_mv": -0.1,
                                            "range_mv": 7.5}, abs=1e-12)


@pytest.mark.parametrize("at", [0, 7, 14])
@pytest.mark.parametrize("step, printed", [(1.001, "1.001"), (0.999, "0.999"), (1.0000001, "1.0000001")])
def test_step_either_side_of_a_millivolt_prints_as_it_is(tmp_path, capsys, at, step, printed):
    found = _printed(tmp_path, capsys, _with_step(step, at))
    assert found["step_max_mv"] == printed
    assert (float(found["step_max_mv"]) > 1.0) == (step > 1.0)
    assert found["step_min_mv"] == "0.5"


@pytest.mark.parametrize("at", [0, 7, 14])
def test_reversed_step_gives_a_negative_least_step(at):
    found = _figures(_with_step(-0.2, at))
    assert found["step_min_mv"] == pytest.approx(-0.2, abs=1e-12)
    assert found["step_max_mv"] == pytest.approx(0.5, abs=1e-12)


def test_reversed_trim_gives_negative_steps():
    found = _figures(EVEN[::-1])
    assert found["step_min_mv"] == pytest.approx(-0.5, abs=1e-12)
    assert found["step_max_mv"] == pytest.approx(-0.5, abs=1e-12)
    assert found["range_mv"] == pytest.approx(-7.5, abs=1e-12)
    assert found["code"] == 8


@pytest.mark.parametrize("first, second", [(0.3, 0.8), (0.8, 0.3)])
def test_largest_and_least_step_in_either_order(first, second):
    found = _figures(_with_step(second, 12, _with_step(first, 2)))
    assert found["step_max_mv"] == pytest.approx(0.8, abs=1e-12)
    assert found["step_min_mv"] == pytest.approx(0.3, abs=1e-12)


@pytest.mark.parametrize("low, high, code, offset", [
    (-0.3, 0.2, 9, 0.2),
    (-0.2, 0.3, 8, -0.2),
    (0.3, -0.2, 9, -0.2),        # falling trim
    (0.2, -0.3, 8, 0.2),
    (-0.25, 0.25, 8, -0.25),     # a tie takes the lower code
    (0.25, -0.25, 8, 0.25),
])
def test_code_nearest_zero(low, high, code, offset):
    offsets = [low + (0.5 if low < high else -0.5) * (index - 8) for index in range(16)]
    offsets[9] = high
    found = _figures(offsets)
    assert found["code"] == code
    assert found["offset_mv"] == pytest.approx(offset, abs=1e-12)


def test_code_at_either_end():
    assert _figures([value - 4.0 for value in EVEN])["code"] == 15
    assert _figures([value + 4.0 for value in EVEN])["code"] == 0


# ----------------------------------------------------------------------------
# Post script as signoff runs it
# ----------------------------------------------------------------------------

def test_post_script_reads_the_run_log(tmp_path, capsys):
    shutil.copy(FIXTURES / "trim_run.log", tmp_path / "run.log")
    assert trim.main([], environ={"SIGNOFF_DIR": str(tmp_path)}) == 0
    assert capsys.readouterr().out.splitlines() == ["step_min_mv = 0.499", "step_max_mv = 1.001", "code = 4",
                                                    "offset_mv = 0.001", "range_mv = 8.001"]


@pytest.mark.parametrize("case, problem", [
    ("no_folder", "SIGNOFF_DIR = None is not a folder"),
    ("empty_folder", "SIGNOFF_DIR = '' is not a folder"),
    ("not_a_folder", "is not a folder"),
    ("no_log", "cannot read the trim bench log"),
    ("binary_log", "cannot read the trim bench log"),
    ("garbled_log", "gives no trim line for code 15"),
])
def test_post_script_fails_loudly(tmp_path, case, problem):
    environ = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    run = tmp_path / "run"
    run.mkdir()
    if case == "empty_folder":
        environ["SIGNOFF_DIR"] = ""
    elif case == "not_a_folder":
        environ["SIGNOFF_DIR"] = str(tmp_path / "none")
    elif case != "no_folder":
        environ["SIGNOFF_DIR"] = str(run)
    if case == "binary_log":
        (run / "run.log").write_bytes(b"trim code=0 vres_mv=\xff\xfe\n")
    elif case == "garbled_log":
        (run / "run.log").write_text(_text(_lines(EVEN)[:15]))
    done = subprocess.run([sys.executable, "-m", "zapsampler.measure.trim"], cwd=ROOT, env=environ,
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("trim: ") and problem in done.stderr, done.stderr


@pytest.mark.parametrize("log", ["none.log", "garbled.log"])
def test_log_option_fails_loudly(tmp_path, capsys, log):
    (tmp_path / "garbled.log").write_text(_text(_lines(EVEN) + ["trim code=3 vres_mv=0"]))
    assert trim.main(["--log", str(tmp_path / log)], environ={}) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("trim: ")


# ----------------------------------------------------------------------------
# Code table
# ----------------------------------------------------------------------------

HEADER = "process,temp_c,seed,code,offset_mv,step_min_mv,step_max_mv,run\n"


def _table(tmp_path, text, name="trim_codes.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_lookup_of_a_key(tmp_path):
    path = _table(tmp_path, "# from a test\n" + HEADER + 'ss,85,12,15,-0.375,0.41,0.62,"trim, ss 85"\n'
                  "tt,-40,0,0,1.5e-1,0.4,0.6,trim\n")
    table = codes.read(path)
    assert codes.lookup(table, "ss", 85, 12) == codes.Entry(15, -0.375, 0.41, 0.62, "trim, ss 85")
    assert codes.lookup(table, "tt", -40.0, 0).code == 0
    assert codes.end_codes(table) == [("ss", 85, 12), ("tt", -40, 0)]


def test_open_item_key_of_an_end_code():
    assert codes.pending_key(("ss", -40, 0)) == "unbuilt:trim_end:ss_-40C:seed_0"
    assert codes.pending_key(("tt", 85, 17)) == "unbuilt:trim_end:tt_85C:seed_17"


def test_codes_inside_the_range_are_not_ends(tmp_path):
    table = codes.read(_table(tmp_path, HEADER + "tt,-40,0,1,0,0.5,0.5,trim\ntt,85,0,14,0,0.5,0.5,trim\n"))
    assert codes.end_codes(table) == []


@pytest.mark.parametrize("process, temp, seed", [("ss", 85, 13), ("ss", -40, 12), ("ff", 85, 12), ("ss", 85, 0),
                                                 ("ss", 85.5, 12), ("ss", 27, 12)])
def test_missing_key_fails(tmp_path, process, temp, seed):
    table = codes.read(_table(tmp_path, HEADER + "ss,85,12,7,-0.375,0.5,0.5,trim\n"))
    with pytest.raises(codes.CodeError, match=f"has no code for {process} at {temp:g} C, seed {seed}$"):
        codes.lookup(table, process, temp, seed)


def test_unknown_process_fails(tmp_path):
    table = codes.read(_table(tmp_path, HEADER + "ss,85,12,7,-0.375,0.5,0.5,trim\n"))
    with pytest.raises(codes.CodeError, match="process 'sf' is not one of tt, ff, ss"):
        codes.lookup(table, "sf", 85, 12)


def test_duplicate_key_fails(tmp_path):
    path = _table(tmp_path, HEADER + "ff,-40,3,7,0.1,0.5,0.5,trim\nff,85,3,8,0.2,0.5,0.5,trim\n"
                  "ff,-40,3,9,0.1,0.5,0.5,other\n")
    with pytest.raises(codes.CodeError, match="gives ff at -40 C, seed 3 twice, on lines 2 and 4"):
        codes.read(path)


ROW = "tt,-40,0,7,-0.1,0.5,0.5,trim"


@pytest.mark.parametrize("text, problem", [
    ("", "holds no header and no codes"),
    ("# only a comment\n", "holds no header and no codes"),
    (HEADER, "holds no codes"),
    ("process,temp_c,seed,shift_mv,run\ntt,-40,0,0,trim\n", "header 'process,temp_c,seed,shift_mv,run', not"),
    (HEADER.replace("code,", "trim,") + ROW + "\n", "header 'process,temp_c,seed,trim,offset_mv"),
    (HEADER + "tt,-40,0,7,-0.1,0.5,0.5\n", "line 2 has 7 fields, not 8"),
    (HEADER + ROW + ",more\n", "line 2 has 9 fields, not 8"),
    (HEADER + ROW.replace("tt", "sf") + "\n", "process 'sf' is not one of tt, ff, ss"),
    (HEADER + ROW.replace("-40", "27") + "\n", "temp_c '27' is not one of -40, 85"),
    (HEADER + ROW.replace("-40", "-40.0") + "\n", "temp_c '-40.0' is not one of"),
    (HEADER + "tt,-40,-1,7,-0.1,0.5,0.5,trim\n", "seed '-1' is not 0"),
    (HEADER + "tt,-40,x,7,-0.1,0.5,0.5,trim\n", "seed 'x' is not 0"),
    (HEADER + "tt,-40,0,16,-0.1,0.5,0.5,trim\n", "code '16' is not a trim code from 0 to 15"),
    (HEADER + "tt,-40,0,2.5,-0.1,0.5,0.5,trim\n", "code '2.5' is not a trim code"),
    (HEADER + "tt,-40,0,-1,-0.1,0.5,0.5,trim\n", "code '-1' is not a trim code"),
    (HEADER + "tt,-40,0,,-0.1,0.5,0.5,trim\n", "code '' is not a trim code"),
    (HEADER + "tt,-40,0,7,abc,0.5,0.5,trim\n", "offset_mv 'abc' is not a finite number"),
    (HEADER + "tt,-40,0,7,nan,0.5,0.5,trim\n", "offset_mv 'nan' is not a finite number"),
    (HEADER + "tt,-40,0,7,-0.1,1e999,0.5,trim\n", "step_min_mv '1e999' is not a finite number"),
    (HEADER + "tt,-40,0,7,-0.1,0.5,0.5.1,trim\n", "step_max_mv '0.5.1' is not a finite number"),
    (HEADER + "tt,-40,0,7,-0.1,0.5,0.5, \n", "line 2 does not say which run found the code"),
    (HEADER + 'tt,-40,0,7,-0.1,0.5,0.5,"trim\n', "line 2 is not a CSV row: unexpected end of data"),
    (HEADER + 'tt,-40,0,7,-0.1,0.5,0.5,"trim"med\n', "line 2 is not a CSV row"),
])
def test_garbled_table_fails(tmp_path, text, problem):
    with pytest.raises(codes.CodeError, match=problem):
        codes.read(_table(tmp_path, text))


def test_unreadable_table_fails(tmp_path):
    with pytest.raises(codes.CodeError, match="cannot read the trim code table"):
        codes.read(tmp_path / "none.csv")
    (tmp_path / "binary.csv").write_bytes(HEADER.encode() + b"tt,-40,0,7,\xff,0.5,0.5,trim\n")
    with pytest.raises(codes.CodeError, match="cannot read the trim code table"):
        codes.read(tmp_path / "binary.csv")


@pytest.mark.parametrize("temp, paired", [(-40, 85), (85, -40), (27, -40), ("-40.0", 85), ("85", -40)])
def test_pairing_rule(temp, paired):
    assert codes.paired_temperature(temp) == paired


@pytest.mark.parametrize("temp", [125, 0, 26.9, -40.5, "cold", None, float("nan")])
def test_unknown_temperature_has_no_pair(temp):
    with pytest.raises(codes.CodeError, match="no trim code is paired with"):
        codes.paired_temperature(temp)


def test_paired_code_takes_the_other_end(tmp_path):
    path = _table(tmp_path, HEADER + "ff,-40,0,3,0.1,0.5,0.5,trim\nff,85,0,12,0.2,0.5,0.5,trim\n"
                  "tt,-40,4,6,0.1,0.5,0.5,trim\ntt,85,4,10,0.1,0.5,0.5,trim\n")
    assert codes.paired_code(path, "ff", -40, 0) == 12
    assert codes.paired_code(path, "ff", 85, 0) == 3
    assert codes.paired_code(path, "tt", 27, 4) == 6
    assert codes.paired_code(path, "tt", 85.0, 4) == 6
    assert codes.paired_code(path, "tt", -40, 4) == 10


@pytest.mark.parametrize("process, temp, seed, problem", [
    ("tt", -40, 0, r"no code for tt at 85 C, seed 0 \(a run at tt -40 C applies the code found at 85 C\)"),
    ("ss", 85, 4, r"no code for ss at -40 C, seed 4 \(a run at ss 85 C applies"),
    ("tt", 27, 5, r"no code for tt at -40 C, seed 5 \(a run at tt 27 C applies"),
])
def test_paired_code_of_a_missing_key_fails(tmp_path, process, temp, seed, problem):
    path = _table(tmp_path, HEADER + "tt,-40,4,6,0.1,0.5,0.5,trim\ntt,85,4,10,0.1,0.5,0.5,trim\n")
    with pytest.raises(codes.CodeError, match=problem):
        codes.paired_code(path, process, temp, seed)


@pytest.mark.parametrize("text, seed", [("", 0), ("1", 1), ("30", 30)])
def test_seed_key(text, seed):
    assert codes.seed_key(text) == seed


@pytest.mark.parametrize("text, problem", [(None, "SIGNOFF_SEED is not set"), ("0", "neither empty"),
                                           ("-1", "neither empty"), ("3.0", "neither empty"), (" ", "neither empty")])
def test_bad_seed_fails(text, problem):
    with pytest.raises(codes.CodeError, match=problem):
        codes.seed_key(text)


# ----------------------------------------------------------------------------
# Generator: keys and corner header
# ----------------------------------------------------------------------------

def _corner(name, process, temp, setting="typ"):
    return trim_codes.Corner(name, process, temp, 1.2, setting, setting)


def _limits(tmp_path, text, name="limits.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_keys_of_the_specification():
    samples = trim_codes.read_samples(LIMITS)
    found = trim_codes.keys(trim_codes.read_corners(LIMITS), samples)
    assert samples == 30 and len(found) == 6 * 31
    assert [key.name for key in found[:6]] == ["tt_cold", "tt_hot", "ff_cold", "ff_hot", "ss_cold", "ss_hot"]
    assert {key.row for key in found} == {(process, temp, seed) for process in codes.PROCESSES
                                          for temp in codes.TEMPERATURES for seed in range(31)}
    assert found[-1].name == "ss_hot_sample_30"


def test_keys_cover_every_paired_lookup():
    corners = trim_codes.read_corners(LIMITS)
    produced = {key.row for key in trim_codes.keys(corners, 30)}
    asked = {(corner.process, codes.paired_temperature(corner.temp), seed) for corner in corners
             for seed in range(31)}
    assert len(corners) == 7 and asked == produced


def test_keys_of_one_process():
    found = trim_codes.keys(trim_codes.read_corners(LIMITS), 2, "ss")
    assert [key.name for key in found] == ["ss_cold", "ss_hot", "ss_cold_sample_1", "ss_hot_sample_1",
                                           "ss_cold_sample_2", "ss_hot_sample_2"]
    with pytest.raises(trim_codes.TrimCodeError, match="no corner of the specification is ff at -40 or 85 C"):
        trim_codes.keys(trim_codes.read_corners(CASES / "limits.toml"), 2, "ff")


def test_corner_without_its_pair_fails():
    corners = [_corner("tt", "tt", 27), _corner("tt_cold", "tt", -40), _corner("tt_hot", "tt", 85),
               _corner("ff_cold", "ff", -40, "bcs")]
    with pytest.raises(trim_codes.TrimCodeError, match="corner ff_cold applies the code found at ff 85 C, and no"):
        trim_codes.keys(corners, 30)
    with pytest.raises(trim_codes.TrimCodeError, match="corner tt applies the code found at tt -40 C, and no"):
        trim_codes.keys([_corner("tt", "tt", 27), _corner("tt_hot", "tt", 85)], 30)


def test_sample_count_comes_from_the_residue_row(tmp_path):
    text = (CASES / "limits.toml").read_text().replace("samples = 2", "samples = 4")
    assert trim_codes.read_samples(_limits(tmp_path, text)) == 4


@pytest.mark.parametrize("row, problem", [
    ("", "has 0 rows named residue_error, not one"),
    ('[[spec]]\nname = "residue_error"\n', "gives samples = None"),
    ('[[spec]]\nname = "residue_error"\nsamples = 0\n', "gives samples = 0"),
    ('[[spec]]\nname = "residue_error"\nsamples = 2.5\n', "gives samples = 2.5"),
    ('[[spec]]\nname = "residue_error"\nsamples = true\n', "gives samples = True"),
    ('[[spec]]\nname = "residue_error"\nsamples = 3\n[[spec]]\nname = "residue_error"\nsamples = 3\n', "has 2 rows"),
])
def test_bad_sample_count_fails(tmp_path, row, problem):
    with pytest.raises(trim_codes.TrimCodeError, match=problem):
        trim_codes.read_samples(_limits(tmp_path, (CASES / "limits.toml").read_text().split("[[spec]]")[0] + row))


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
    with pytest.raises(trim_codes.TrimCodeError, match=problem):
        trim_codes.read_corners(_limits(tmp_path, text.replace(old, new, 1)))


def test_specification_without_corners_fails(tmp_path):
    path = _limits(tmp_path, (CASES / "limits.toml").read_text().replace("[[corner]]", "[[place]]"))
    with pytest.raises(trim_codes.TrimCodeError, match="names no corner"):
        trim_codes.read_corners(path)
    with pytest.raises(trim_codes.TrimCodeError, match="cannot read the specification"):
        trim_codes.read_corners(tmp_path / "none.toml")


def test_header_of_a_corner():
    key = trim_codes.Key(_corner("ss_cold", "ss", -40, "wcs"), 0)
    assert trim_codes.header(key, "/kit/models").splitlines() == [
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
    key = trim_codes.Key(_corner("ff_hot", "ff", 85, "bcs"), 17)
    assert trim_codes.header(key, Path("/kit/models")).splitlines() == [
        "* run at ff, 1.2 V, 85 C, res bcs, cap bcs",
        ".lib /kit/models/cornerMOSlv.lib mos_ff_mismatch",
        ".lib /kit/models/cornerMOShv.lib mos_ff_mismatch",
        ".lib /kit/models/cornerRES.lib res_bcs_mismatch",
        ".lib /kit/models/cornerCAP.lib cap_bcs_mismatch",
        ".lib /kit/models/cornerHBT.lib hbt_typ_mismatch",
        ".lib /kit/models/cornerDIO.lib dio_ff",
        ".include /kit/models/sg13g2_bondpad.lib",
        ".option seed=17",
        ".temp 85",
        ".param vdd=1.2",
    ]
    assert key.name == "ff_hot_sample_17"


@pytest.mark.parametrize("fixture, seed", [("tt_header.spice", 0), ("tt_sample_17_header.spice", 17)])
def test_header_is_what_signoff_writes(fixture, seed):
    # The corner lines of run.sp from signoff sim at tt; signoff ends its seed line with a space
    wanted = [line.rstrip() for line in (FIXTURES / fixture).read_text().splitlines()]
    assert trim_codes.header(trim_codes.Key(_corner("tt", "tt", 27), seed), MODELS).splitlines() == wanted


# ----------------------------------------------------------------------------
# Generator: drift and table, worked by hand
# ----------------------------------------------------------------------------

def _measured(name, process, temp, offsets, seed=0):
    key = trim_codes.Key(_corner(name, process, temp), seed)
    return trim_codes.Measurement(key, Path("build/trim_codes") / key.name, tuple(offsets))


def test_drift_by_hand():
    # cold: code 7 at -0.1 mV; hot 1.1 mV higher, so code 5 at 0.0 mV.
    # Hot at code 7 gives 1.0 mV, cold at code 5 -1.1 mV.
    hot = [value + 1.1 for value in EVEN]
    found = [_measured("tt_cold", "tt", -40, EVEN), _measured("tt_hot", "tt", 85, hot)]
    [row] = trim_codes.drift(found)
    assert row[:4] == ("tt", 0, 7, 5)
    assert row[4:] == pytest.approx((1.0, -1.1), abs=1e-12)
    lines = trim_codes.drift_text([row]).splitlines()
    assert lines[2].split() == ["tt", "0", "7", "5", "1.0000", "-1.1000", "1.1000"]
    assert lines[3] == "Worst drift 1.1000 mV, tt seed 0"


@pytest.mark.parametrize("first, second", [(0.8, 1.3), (1.3, 0.8)])
def test_worst_drift_over_seeds_in_either_order(first, second):
    found = []
    for seed, rise in ((1, first), (2, second)):
        found += [_measured("ss_cold", "ss", -40, EVEN, seed),
                  _measured("ss_hot", "ss", 85, [value + rise for value in EVEN], seed)]
    rows = trim_codes.drift(found)
    assert len(rows) == 2
    worst = 2 if second > first else 1
    assert trim_codes.worst(rows)[1] == worst
    lines = trim_codes.drift_text(rows).splitlines()
    assert lines[2].split()[:2] == ["ss", str(worst)]
    assert lines[-1].startswith("Worst drift ") and lines[-1].endswith(f"ss seed {worst}")


@pytest.mark.parametrize("cold_rise, hot_rise, worst_process", [(-1.5, 1.0, "tt"), (-1.0, 1.5, "ff")])
def test_worst_drift_over_processes_in_either_order(cold_rise, hot_rise, worst_process):
    found = [_measured("tt_cold", "tt", -40, EVEN), _measured("tt_hot", "tt", 85, [v + cold_rise for v in EVEN]),
             _measured("ff_cold", "ff", -40, EVEN), _measured("ff_hot", "ff", 85, [v + hot_rise for v in EVEN])]
    assert trim_codes.worst(trim_codes.drift(found))[0] == worst_process


@pytest.mark.parametrize("rise, hot_offset, cold_offset", [
    (1.0, 0.9, -1.1),       # hot code 5 at -0.1 mV; hot at code 7 0.9 mV, cold at code 5 -1.1 mV
    (-1.0, -1.1, 0.9),      # hot code 9 at -0.1 mV; hot at code 7 -1.1 mV, cold at code 9 0.9 mV
    (0.8, 0.7, -0.6),       # hot code 6 at 0.2 mV; hot at code 7 0.7 mV, cold at code 6 -0.6 mV
])
def test_larger_end_of_a_pair(rise, hot_offset, cold_offset):
    found = [_measured("ff_cold", "ff", -40, EVEN), _measured("ff_hot", "ff", 85, [v + rise for v in EVEN])]
    [row] = trim_codes.drift(found)
    assert row[4:] == pytest.approx((hot_offset, cold_offset), abs=1e-12)
    assert float(trim_codes.drift_text([row]).splitlines()[2].split()[6]) == pytest.approx(
        max(abs(hot_offset), abs(cold_offset)), abs=1e-9)


def test_drift_without_both_ends_fails():
    with pytest.raises(trim_codes.TrimCodeError, match="no process is measured at both -40 C and 85 C"):
        trim_codes.drift([_measured("tt_cold", "tt", -40, EVEN), _measured("ff_hot", "ff", 85, EVEN)])
    with pytest.raises(trim_codes.TrimCodeError, match="no process is measured at both"):
        trim_codes.drift([_measured("tt_cold", "tt", -40, EVEN, 1), _measured("tt_hot", "tt", 85, EVEN, 2)])


def test_table_reads_back_for_every_lookup(tmp_path):
    corners = trim_codes.read_corners(LIMITS)
    wanted = trim_codes.keys(corners, trim_codes.read_samples(LIMITS))

    # key n is n % 16 codes down, so that code n % 16 is at -0.1 mV
    found = [_measured(key.corner.name, key.process, key.temp, [value - 0.5 * (number % 16 - 7) for value in EVEN],
                       key.seed) for number, key in enumerate(wanted)]
    output = tmp_path / "signoff" / "trim_codes.csv"
    table = trim_codes.write_table(trim_codes.table_text(found, "schematic/zcbc_stage.spice", "(sha256 0123456789abcdef)"),
                                   output)
    lines = output.read_text().splitlines()
    assert lines[0] == ("# Generated by python -m zapsampler.measure.trim_codes from schematic/zcbc_stage.spice "
                        "(sha256 0123456789abcdef); do not edit")
    assert lines[1] == "# Processes tt ff ss at -40 C and 85 C, seeds 0 to 30"
    assert lines[2] == "process,temp_c,seed,code,offset_mv,step_min_mv,step_max_mv,run"
    assert lines[3] == "tt,-40,0,0,-0.1000,0.5000,0.5000,build/trim_codes/tt_cold"
    assert lines[-1] == "ss,85,30,9,-0.1000,0.5000,0.5000,build/trim_codes/ss_hot_sample_30"
    assert codes.read(output) == table and len(table) == 186
    assert not list(output.parent.glob("*.new"))

    # tt_cold is key 0, tt_hot key 1, ff_hot key 3, tt_cold_sample_7 key 42
    assert codes.paired_code(output, "tt", 27, 0) == 0
    assert codes.paired_code(output, "tt", -40, 0) == 1
    assert codes.paired_code(output, "ff", -40, 0) == 3
    assert codes.paired_code(output, "tt", 27, 7) == 42 % 16
    for corner in corners:
        for seed in range(31):
            codes.paired_code(output, corner.process, corner.temp, seed)
    assert codes.end_codes(table) == [key.row for number, key in enumerate(wanted) if number % 16 in (0, 15)]


def test_table_that_does_not_read_back_is_not_written(tmp_path):
    output = _table(tmp_path, "# an earlier table\n")
    with pytest.raises(trim_codes.TrimCodeError, match="does not read back: .* holds no codes"):
        trim_codes.write_table("# nothing\n" + HEADER, output)
    assert output.read_text() == "# an earlier table\n"
    assert not list(tmp_path.glob("*.new"))


def test_provenance_names_the_inputs_by_content(tmp_path):
    netlist, template = tmp_path / "cells.spice", tmp_path / "trim.sp"
    netlist.write_text("* cells\n")
    template.write_text("* trim\n")
    cells, bench = (hashlib.sha256(text).hexdigest()[:16] for text in (b"* cells\n", b"* trim\n"))
    first = trim_codes.provenance(netlist, template)
    assert first == f"(sha256 {cells}) with {template} (sha256 {bench})"
    template.write_text("* trim, changed\n")
    assert trim_codes.provenance(netlist, template) != first


def test_provenance_of_a_missing_file_fails(tmp_path):
    with pytest.raises(trim_codes.TrimCodeError, match="cannot read .*cells.spice"):
        trim_codes.provenance(tmp_path / "cells.spice", tmp_path / "trim.sp")


# ----------------------------------------------------------------------------
# Generator on the stand-in deck and kit
# ----------------------------------------------------------------------------

# Codes and offsets of the stand-in at its four corners and sample 1, worked
# from the stand-in kit: process_mv + res_mv + 0.01 (T - 27) mV, then
# 0.5 (K - 8) + 0.01 (K - 8)^2 at code K
STAND_IN = {
    ("tt", -40, 0): (7, -0.16), ("tt", 85, 0): (5, 0.17), ("ss", -40, 0): (15, 0.22), ("ss", 85, 0): (13, 0.23),
    ("tt", -40, 1): (6, -0.13), ("tt", 85, 1): (3, -0.17), ("ss", -40, 1): (14, 0.09), ("ss", 85, 1): (12, 0.14),
}


@pytest.fixture
def stand_in(tmp_path):
    """Environment, options and output of a run on the stand-in deck, kit and five corners."""
    pdk = tmp_path / "pdk"
    tech = pdk / "ihp-sg13g2" / "libs.tech"
    (tech / "klayout").mkdir(parents=True)
    shutil.copytree(CASES / "models", tech / "ngspice" / "models")
    (tech / "ngspice" / ".spiceinit").write_text("* stand-in kit\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environ = {name: value for name, value in os.environ.items()
               if not name.startswith("SIGNOFF_") and name != "SPICE_USERINIT_DIR"}
    environ["PDK_ROOT"] = str(pdk)
    output = tmp_path / "trim_codes.csv"
    options = ["--template", str(CASES / "stand_in.sp"), "--netlist", str(tmp_path / "cells.spice"),
               "--limits", str(CASES / "limits.toml"), "--folder", str(tmp_path / "runs"), "--output", str(output),
               "--seeds", "1"]
    return environ, options, output


def test_stand_in_end_to_end(stand_in, capsys):
    environ, options, output = stand_in
    assert trim_codes.main(options + ["--jobs", "2"], environ) == 0
    table = codes.read(output)
    assert {key: entry.code for key, entry in table.items()} == {key: code for key, (code, _) in STAND_IN.items()}
    for key, (_, offset) in STAND_IN.items():
        assert table[key].offset_mv == pytest.approx(offset, abs=1e-9)
    assert {(entry.step_min_mv, entry.step_max_mv) for entry in table.values()} == {(0.35, 0.63)}

    folder = Path(options[options.index("--folder") + 1])
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# Generated by python -m zapsampler.measure.trim_codes from ")
    assert lines[-1] == f"ss,85,1,12,0.1400,0.3500,0.6300,{folder / 'ss_hot_sample_1'}"
    assert (folder / "ss_hot_sample_1" / "corner.spice").read_text().splitlines()[8] == ".option seed=1"
    assert (folder / "ss_cold" / ".spiceinit").read_text().startswith("set num_threads=1\n")
    deck = (folder / "ss_cold" / "trim.sp").read_text().splitlines()
    assert deck[1:3] == [f'.include "{folder / "ss_cold" / "corner.spice"}"', f'.include "{folder / "netlist.spice"}"']
    assert (folder / "ss_cold" / "trim.log").read_text().count("\ntrim code=") == 16

    # tt seed 1: cold code 6, hot code 3, hot at 6 1.12 mV, cold at 3 -1.42 mV;
    # ss seed 0: cold code 15, hot code 13, hot at 15 1.47 mV, cold at 13 -1.02 mV
    printed = capsys.readouterr().out.splitlines()
    assert len([line for line in printed if line.split()[1:2] == ["code"] and not line.startswith(" ")]) == 8
    at = printed.index(f"wrote {output}: 8 keys")
    assert printed[at + 1:at + 3] == ["Codes at an end of the range (0 or 15):",
                                     "  unbuilt:trim_end:ss_-40C:seed_0     code 15, ss at -40 C, seed 0"]
    assert printed[-3].split() == ["tt", "1", "6", "3", "1.1200", "-1.4200", "1.4200"]
    assert printed[-2].split() == ["ss", "0", "15", "13", "1.4700", "-1.0200", "1.4700"]
    assert printed[-1] == "Worst drift 1.4700 mV, ss seed 0"


def test_stand_in_corners_only_and_one_process(stand_in, capsys):
    environ, options, output = stand_in
    assert trim_codes.main(options + ["--seeds", "0", "--only", "tt"], environ) == 0
    assert set(codes.read(output)) == {("tt", -40, 0), ("tt", 85, 0)}
    assert output.read_text().splitlines()[1] == "# Processes tt at -40 C and 85 C, seeds 0 to 0"
    assert "No code is at an end of the range (0 or 15)" in capsys.readouterr().out


def test_start_up_file_of_the_caller_is_not_used(stand_in, tmp_path):
    environ, options, output = stand_in
    environ["SPICE_USERINIT_DIR"] = str(tmp_path / "none")
    assert trim_codes.main(options + ["--seeds", "0"], environ) == 0
    assert codes.read(output)[("ss", 85, 0)].code == 13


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
def test_failed_run_fails_the_whole_command(stand_in, tmp_path, capsys, previous):
    environ, options, output = stand_in
    if previous is not None:
        output.write_text(previous)
    environ["PATH"] = _fake_ngspice(tmp_path, "ss_hot") + environ["PATH"]
    assert trim_codes.main(options + ["--jobs", "2"], environ) == 1
    captured = capsys.readouterr()
    log = Path(options[options.index("--folder") + 1]) / "ss_hot" / "trim.log"
    assert f"ss_hot: ngspice exited with status 3; see {log}" in captured.err
    assert captured.err.startswith("trim_codes: ") and captured.err.endswith("no code table written\n")
    assert "wrote" not in captured.out
    assert (output.read_text() if output.exists() else None) == previous
    assert not list(tmp_path.glob("*.new"))


LINES = "".join(f"trim code={code} vres_mv={0.5 * code - 3.6:.4g}\\n" for code in range(15))


@pytest.mark.parametrize("printout, problem", [
    (LINES, "tt_cold_sample_1/trim.log gives no trim line for code 15"),
    (LINES + "trim code=14 vres_mv=3.4\\n", "tt_cold_sample_1/trim.log gives code 14 twice"),
    (LINES + "trim code=15 vres_mv=x\\n", "trim.log line 16: vres_mv = x, not a finite number"),
    (LINES + "trim code=15 vres_mv=3.9\\nError: unknown subckt: zcbc_stage\\n", "holds an ngspice error: Error"),
])
def test_garbled_run_fails_the_whole_command(stand_in, tmp_path, capsys, printout, problem):
    environ, options, output = stand_in
    environ["PATH"] = _fake_ngspice(tmp_path, "tt_cold_sample_1", printout=printout) + environ["PATH"]
    assert trim_codes.main(options, environ) == 1
    captured = capsys.readouterr().err
    assert captured.startswith("trim_codes: tt_cold_sample_1: ") and problem in captured, captured
    assert not output.exists()


def _template(tmp_path, old, new):
    text = (CASES / "stand_in.sp").read_text()
    assert text.count(old) == 1
    path = tmp_path / "template.sp"
    path.write_text(text.replace(old, new))
    return str(path)


@pytest.mark.parametrize("case, problem", [
    ("error_line", "holds an ngspice error"),
    ("fifteen", "gives no trim line for code 15"),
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
    if case == "error_line":
        options += ["--template", _template(tmp_path, "  let code = code + 1\n",
                                            "  let code = code + 1\n  let z = nosuch + 1\n")]
    elif case == "fifteen":
        options += ["--template", _template(tmp_path, "while code < 16", "while code < 15")]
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
        (models / "cornerMOSlv.lib").write_text(text.replace(".LIB mos_ss_mismatch\n", ".LIB mos_sf_mismatch\n"))
    elif case == "limits":
        options += ["--limits", str(tmp_path / "none.toml")]
    assert trim_codes.main(options, environ) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("trim_codes: ") and problem in captured.err, captured.err
    assert not output.exists()


@pytest.mark.parametrize("option, value, problem", [
    ("--jobs", "0", "not a number of workers"), ("--jobs", "-1", "not a number of workers"),
    ("--jobs", "two", "not a number of workers"), ("--jobs", "1.5", "not a number of workers"),
    ("--seeds", "-1", "not a number of mismatch samples"), ("--seeds", "x", "not a number of mismatch samples"),
    ("--only", "sf", "invalid choice: 'sf'"),
])
def test_bad_option_is_refused(stand_in, capsys, option, value, problem):
    environ, options, output = stand_in
    with pytest.raises(SystemExit) as exit:
        trim_codes.main(options + [option, value], environ)
    assert exit.value.code == 2 and problem in capsys.readouterr().err
    assert not output.exists()


def test_generator_as_make_runs_it(stand_in):
    environ, options, output = stand_in
    done = subprocess.run([sys.executable, "-m", "zapsampler.measure.trim_codes", *options, "--seeds", "0"],
                          cwd=ROOT, env=environ, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert {key: entry.code for key, entry in codes.read(output).items()} == {
        key: code for key, (code, _) in STAND_IN.items() if key[2] == 0}
    environ["PATH"] = _fake_ngspice(output.parent, "tt_cold") + environ["PATH"]
    output.unlink()
    done = subprocess.run([sys.executable, "-m", "zapsampler.measure.trim_codes", *options], cwd=ROOT, env=environ,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "tt_cold: ngspice exited with status 3" in done.stderr
    assert not output.exists()
