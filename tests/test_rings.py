# ============================================================================
# test_rings.py                   Guard ring check on drawn cases
# ============================================================================

import re

import pytest

from cases.rings import cases
from zapsampler import cells
from zapsampler.build import build_cell
from zapsampler.checks.rings import RingError, check, main, survey


@pytest.fixture(scope="module")
def built(tmp_path_factory, leaf_paths):
    out = tmp_path_factory.mktemp("build")
    for name, primitive in cells.primitives().items():
        build_cell(name, primitive, leaf_paths, out)
    return out / "gds"


def roles(offenders):
    return sorted(device.role for device in offenders)


def test_ringed_pair_passes(tmp_path, leaf_paths):
    path = cases.pair(tmp_path, leaf_paths)
    assert len(survey(path)) == 4
    assert check(path) == []


def test_pair_without_its_ring_fails(tmp_path, leaf_paths):
    assert roles(check(cases.pair(tmp_path, leaf_paths, ringed=False))) == ["A", "A", "B", "B"]


def test_ring_open_by_one_contact_pitch_fails(tmp_path, leaf_paths):
    assert roles(check(cases.gap_ring(tmp_path, leaf_paths, closed=False))) == ["A"]


def test_ring_closed_at_that_pitch_passes(tmp_path, leaf_paths):
    assert check(cases.gap_ring(tmp_path, leaf_paths, closed=True)) == []


def test_ring_without_contacts_fails(tmp_path, leaf_paths):
    assert roles(check(cases.contactless_ring(tmp_path, leaf_paths))) == ["A"]


@pytest.mark.parametrize("device", [cases.NMOS, cases.PMOS], ids=["nmos", "pmos"])
def test_ring_of_the_wrong_kind_fails(tmp_path, leaf_paths, device):
    wrong = "ntap" if device.ring == "ptap" else "ptap"
    assert [offender.kind for offender in check(cases.ringed_unit(tmp_path, leaf_paths, device, wrong))] == [device.ring]
    assert check(cases.ringed_unit(tmp_path, leaf_paths, device, device.ring)) == []


@pytest.mark.parametrize("ringed_left", [True, False], ids=["ringed_left", "ringed_right"])
def test_only_the_unringed_device_is_named(tmp_path, leaf_paths, capsys, ringed_left):
    path = cases.two_units(tmp_path, leaf_paths, ringed_left)
    assert main([str(path)]) == 1
    x = cases.SPACING_NM / 1000 if ringed_left else 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"{path}: two_units BARE in two_units at ({x:.3f}, 0.000) um is not enclosed by a closed ptap ring"
    assert "RINGED" not in "\n".join(lines)
    assert lines[1].startswith("rings: FAIL, 1 of 2 marked devices not enclosed")


def test_device_partly_in_the_hole_fails(tmp_path, leaf_paths):
    assert roles(check(cases.straddling(tmp_path, leaf_paths))) == ["A"]


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(RingError, match="no such file"):
        check(tmp_path / "absent.gds")
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("draw", [cases.garbled, cases.truncated])
def test_garbled_gds_fails(tmp_path, capsys, draw):
    path = draw(tmp_path)
    with pytest.raises(RingError, match="cannot read .* as GDS"):
        check(path)
    assert main([str(path)]) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["zapsampler matched bad_marker A", "zapsampler matched bad_marker A ptap spare",
                                  "zapsampler placed bad_marker A ptap", "zapsampler matched bad_marker A pwell"])
def test_marker_off_the_grammar_fails(tmp_path, leaf_paths, text):
    path = cases.bad_marker(tmp_path, leaf_paths, text)
    with pytest.raises(RingError, match=rf"^cell bad_marker, instance of nmos\S*: the marker {re.escape(repr(text))}"):
        check(path)
    assert main([str(path)]) == 1


def test_undecodable_marker_fails(tmp_path):
    with pytest.raises(RingError, match="^cell top, instance of unit: the marker cannot be read"):
        check(cases.undecodable_marker(tmp_path))


def test_unmarked_file_passes_with_a_note(built, capsys):
    assert main([str(built / "ring_s.gds")]) == 0
    out = capsys.readouterr().out
    assert "ring_s.gds: nothing was marked" in out and "rings: pass, 0 marked devices" in out


@pytest.mark.parametrize("name", sorted(cells.primitives()))
def test_production_cells_pass(built, name):
    assert check(built / f"{name}.gds") == []
