# ============================================================================
# test_kit.py                     Kit lookup and its failures
# ============================================================================

from pathlib import Path

import pytest

from zapsampler import kit

CASES = Path(__file__).parent / "cases" / "kit"


def test_unknown_kit_name_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.load("nokit")


def test_missing_kit_path_fails(tmp_path):
    with pytest.raises(kit.KitError, match="kit ihp-sg13g2 is missing"):
        kit.load(pdk_root=tmp_path)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.load()


def _fake_kit(tmp_path, case):
    tech = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    tech.mkdir(parents=True)
    if case:
        (tech / "sg13g2.lyp").write_text((CASES / f"{case}.lyp").read_text())
    return kit.load(pdk_root=tmp_path)


def test_garbled_layer_map_fails(tmp_path):
    fake = _fake_kit(tmp_path, "garbled")
    with pytest.raises(kit.KitError, match="cannot read the layer map"):
        fake.layers


def test_layer_map_without_metal_fails(tmp_path):
    fake = _fake_kit(tmp_path, "no_metal")
    with pytest.raises(kit.KitError, match="names no Metal1.drawing"):
        fake.layers


def test_layer_map_is_read_from_the_kit(tmp_path):
    fake = _fake_kit(tmp_path, "remapped")
    assert fake.layer("Metal1.drawing") == (108, 3)
    with pytest.raises(kit.KitError, match="has no layer Metal9.drawing"):
        fake.layer("Metal9.drawing")


def test_missing_rules_fail(tmp_path):
    fake = _fake_kit(tmp_path, None)
    with pytest.raises(kit.KitError, match="cannot read the design rules"):
        fake.rule("Cnt_a")


def test_installed_kit_has_distinct_metals():
    installed = kit.default()
    assert installed.layer("Metal1.drawing") != installed.layer("Metal2.drawing")
    assert installed.rule("Cnt_a") > 0
