# ============================================================================
# test_rppd.py                    rppd hand value and bench post-processing
# ============================================================================

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from zapsampler import cells, kit
from zapsampler.measure import rppd
from zapsampler.model import design

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LOGS = CASES / "rppd"


def _kit_with(tmp_path, corners, models):
    """A kit whose resistor files are the given texts."""
    root = tmp_path / "ihp-sg13g2" / "libs.tech"
    (root / "klayout").mkdir(parents=True)
    (root / "ngspice" / "models").mkdir(parents=True)
    (root / "ngspice" / "models" / "cornerRES.lib").write_text(corners)
    if models is not None:
        (root / "ngspice" / "models" / "resistors_mod.lib").write_text(models)
    return kit.load(pdk_root=tmp_path)


def _kit_models():
    return (kit.default().models / "resistors_mod.lib").read_text()


def _kit_corners():
    return (kit.default().models / "cornerRES.lib").read_text()


def _rows():
    table = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return [row for row in table["spec"] if row["figure"].startswith("rppd.")]


# ----------------------------------------------------------------------------
# Hand value against cases worked by hand
# ----------------------------------------------------------------------------

def test_sheet_of_each_setting_is_read_from_the_kit():
    assert {name: design.kit_rppd(name).sheet for name in design.RESISTOR_SETTINGS} == \
        pytest.approx({"typ": 260.0, "bcs": 234.0, "wcs": 286.0})


def test_straight_cell_by_hand():
    model = design.kit_rppd("typ")
    # 260 ohm x 2 um / 0.512 um, and 35 ohm um / 0.5 um at each end
    assert rppd.hand_resistance(cells.primitives()["rppd_s"], model, 27.0) == pytest.approx(1155.625, rel=1e-6)


def test_segments_and_bends_by_hand():
    model = design.kit_rppd("typ")
    # 4 x (260 x 4 / 1.012 + 2 x 35 / 1)
    assert rppd.hand_resistance(cells.primitives()["rppd_m"], model, 27.0) == pytest.approx(4390.672, rel=1e-6)
    # 260 x (3 x 5 + 2 x (2 / 1.85 x 0.506 + 0.18)) / 0.512 + 2 x 35 / 0.5
    assert rppd.hand_resistance(cells.primitives()["rppd_l"], model, 27.0) == pytest.approx(8495.574, rel=1e-6)


def test_temperature_by_hand():
    model = design.kit_rppd("bcs")
    # 58 K above 27 C: body x (1 + 58 x (170e-6 + 58 x 0.4e-6)), ends x (1 - 58 x 950e-6)
    body = 234 * 2 / 0.512 * (1 + 58 * (170e-6 + 58 * 0.4e-6))
    ends = 140 * (1 - 58 * 950e-6)
    assert rppd.hand_resistance(cells.primitives()["rppd_s"], model, 85.0) == pytest.approx(body + ends, rel=1e-6)
    assert body + ends == pytest.approx(1056.59, rel=1e-5)


@pytest.mark.parametrize("name, setting, temp", [("rppd_s", "typ", 27.0), ("rppd_m", "wcs", -40.0),
                                                  ("rppd_l", "bcs", 85.0)])
def test_hand_value_meets_the_kit_subcircuit(tmp_path, name, setting, temp):
    models = kit.default().models
    deck = "\n".join([
        f"* {name} schematic at res_{setting}, {temp:g} C",
        f".lib {models / 'cornerRES.lib'} res_{setting}",
        f".temp {temp:g}",
        cells.primitives()[name].spice(name),
        f"X1 a 0 0 {name}",
        "Va a 0 0.1",
        ".control",
        "set num_threads=1",
        f"pre_osdi {models.parent / 'osdi' / 'r3_cmc.osdi'}",
        "op",
        "let r = -0.1 / i(Va)",
        'echo "r_ohm = $&r"',
        ".endc",
        ".end",
    ])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"^r_ohm = (\S+)\s*$", done.stdout, re.M)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-2000:]
    hand = rppd.hand_resistance(cells.primitives()[name], design.kit_rppd(setting), temp)
    assert float(found[1]) == pytest.approx(hand, rel=1e-4)


def test_window_of_the_rows_refuses_a_wrong_setting_and_a_factor_of_two():
    rows = _rows()
    assert {row["figure"] for row in rows} == {f"rppd.{prefix}_error_pct" for prefix in rppd.CELLS}
    for row in rows:
        cell = cells.primitives()[rppd.CELLS[row["figure"].split(".")[1].split("_")[0]]]
        hands = {name: rppd.hand_resistance(cell, design.kit_rppd(name), 27.0) for name in design.RESISTOR_SETTINGS}
        for simulated in design.RESISTOR_SETTINGS:
            for assumed in design.RESISTOR_SETTINGS:
                if simulated != assumed:
                    error = 100 * (hands[simulated] / hands[assumed] - 1)
                    assert not row["min"] <= error <= row["max"], f"{row['name']}: {assumed} for {simulated}"
        assert 100 * (2 * hands["typ"] / hands["typ"] - 1) > row["max"]
        assert 100 * (0.5 * hands["typ"] / hands["typ"] - 1) < row["min"]


# ----------------------------------------------------------------------------
# Kit model files
# ----------------------------------------------------------------------------

def test_unknown_setting_fails():
    with pytest.raises(design.ModelError, match="'tt' is not one of typ, bcs, wcs"):
        design.kit_rppd("tt")


def test_partial_corner_file(tmp_path):
    partial = _kit_with(tmp_path, (CASES / "model" / "cornerRES_partial.lib").read_text(), _kit_models())
    assert design.kit_rppd("typ", partial).sheet == 260.0
    with pytest.raises(design.ModelError, match="no rsh_rppd in res_bcs"):
        design.kit_rppd("bcs", partial)
    with pytest.raises(design.ModelError, match="no section res_wcs"):
        design.kit_rppd("wcs", partial)


def test_missing_model_files(tmp_path):
    bare = _kit_with(tmp_path, _kit_corners(), None)
    with pytest.raises(design.ModelError, match="cannot read the kit's resistor models"):
        design.kit_rppd("typ", bare)
    (bare.models / "cornerRES.lib").unlink()
    with pytest.raises(design.ModelError, match="cannot read the kit's resistor corners"):
        design.kit_rppd("typ", bare)


def test_partial_model_card(tmp_path):
    partial = _kit_with(tmp_path, _kit_corners(), (CASES / "model" / "resistors_mod_partial.lib").read_text())
    with pytest.raises(design.ModelError, match="gives no tc1rc for the rppd model card"):
        design.kit_rppd("typ", partial)


@pytest.mark.parametrize("old, new, problem", [
    ("+leff=(b+1)*l+(2/kappa*weff+ps)*b\n+lhead=0.86e-6\n+rzspec=35e-6", "+leff=(b+1)*l\n+lhead=0.86e-6\n+rzspec=35e-6",
     r"leff = \(b\+1\)\*l, not"),
    ("+weff=w+0.006e-6\n+leff=(b+1)*l+(2/kappa", "+weff=w*1.01\n+leff=(b+1)*l+(2/kappa", "not w plus an offset"),
    ("+rsh=rsh_rppd", "+rsh=260", "rsh = 260, not rsh_rppd"),
    ("+xw=0.006\n+rc=rz", "+xw=0.006\n+rcw=2\n+rc=rz", "sets rcw"),
    ("+xw=0.006\n+rc=rz", "+xw=0.0o6\n+rc=rz", "xw = 0.0o6 for the rppd model card, not a number"),
    ("+tc1=170e-6", "+tc1=nan", "tc1 = nan for the rppd model card, not a number"),
    (".model res_rppd r3_cmc", ".model res_rppd r2_cmc", "not r3_cmc"),
    ("NR1 1 bn 2 dt res_rppd L=leff W=weff m=m", "NR1 1 bn 2 dt res_rppd L=l W=weff m=m", "has l = l, not leff"),
])
def test_model_forms_that_the_hand_value_follows(tmp_path, old, new, problem):
    text = _kit_models()
    assert text.count(old) == 1
    changed = _kit_with(tmp_path, _kit_corners(), text.replace(old, new))
    with pytest.raises(design.ModelError, match=problem):
        design.kit_rppd("typ", changed)


# ----------------------------------------------------------------------------
# Bench output and corner
# ----------------------------------------------------------------------------

def test_bench_output_is_read():
    assert rppd.read_log(LOGS / "run.log") == {"s": 1167.63, "m": 4396.88, "l": 8507.58}


@pytest.mark.parametrize("name, problem", [
    ("garbled.log", "m_r_ohm = 4396.8.8, not a number"),
    ("short.log", "gives no l_r_ohm"),
    ("twice.log", "gives s_r_ohm twice"),
    ("failed.log", "m_r_ohm = nan, not a positive resistance"),
    ("none.log", "cannot read the bench output"),
])
def test_bad_bench_output_fails(name, problem):
    with pytest.raises(rppd.MeasureError, match=problem):
        rppd.read_log(LOGS / name)


def test_negative_resistance_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("s_r_ohm = 1167.63\nm_r_ohm = 4396.88\nl_r_ohm = -8507.58\n")
    with pytest.raises(rppd.MeasureError, match="l_r_ohm = -8507.58, not a positive resistance"):
        rppd.read_log(path)


@pytest.mark.parametrize("temp", ["-55", "150"])
def test_temperature_at_each_limit(temp):
    assert rppd.corner({"SIGNOFF_RES": "typ", "SIGNOFF_TEMP": temp}) == ("typ", float(temp))


@pytest.mark.parametrize("environ, problem", [
    ({"SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "-55.01"}, "outside -55 C to 150 C"),
    ({"SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "150.01"}, "outside -55 C to 150 C"),
    ({"SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27C"}, "'27C' is not a temperature"),
    ({"SIGNOFF_RES": "typ"}, "None is not a temperature"),
    ({"SIGNOFF_TEMP": "27"}, "SIGNOFF_RES is not set"),
])
def test_bad_corner_fails(environ, problem):
    with pytest.raises(rppd.MeasureError, match=problem):
        rppd.corner(environ)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def _environ(folder, res="typ", temp="27"):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_RES": res, "SIGNOFF_TEMP": temp}


def test_post_prints_hand_value_and_error(tmp_path, capsys):
    shutil.copy(LOGS / "run.log", tmp_path / "run.log")
    assert rppd.main(_environ(tmp_path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["s_hand_ohm"]) == pytest.approx(1155.625, rel=1e-5)
    assert float(printed["s_error_pct"]) == pytest.approx(100 * (1167.63 / 1155.625 - 1), abs=1e-4)
    assert sorted(printed) == sorted(f"{prefix}_{name}" for prefix in rppd.CELLS for name in ("hand_ohm", "error_pct"))


@pytest.mark.parametrize("row", _rows(), ids=lambda row: row["name"])
def test_error_just_past_each_limit(tmp_path, capsys, row):
    prefix = row["figure"].split(".")[1].split("_")[0]
    hand = rppd.hand_resistance(cells.primitives()[rppd.CELLS[prefix]], design.kit_rppd("typ"), 27.0)
    for limit, step in ((row["min"], -0.01), (row["max"], 0.01)):
        for offset, inside in ((-step, True), (step, False)):
            measured = {name: 1000.0 for name in rppd.CELLS}
            measured[prefix] = hand * (1 + (limit + offset) / 100)
            (tmp_path / "run.log").write_text("".join(f"{name}_r_ohm = {value:.9g}\n" for name, value in measured.items()))
            assert rppd.main(_environ(tmp_path)) == 0
            printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
            assert (row["min"] <= float(printed[f"{prefix}_error_pct"]) <= row["max"]) == inside, (limit, offset)


@pytest.mark.parametrize("environ, problem", [
    ({}, "SIGNOFF_DIR is not set"),
    (_environ(LOGS / "none"), "cannot read the bench output"),
    (_environ(LOGS, res="tt"), "'tt' is not one of"),
])
def test_post_fails_loudly(tmp_path, capsys, environ, problem):
    assert rppd.main(environ) == 1
    captured = capsys.readouterr()
    assert problem in captured.err and captured.out == ""
