# ============================================================================
# test_rings.py                   Guard ring check on drawn cases
# ============================================================================

import re

import pytest

from cases.rings import cases
from zapsampler import cells
from zapsampler.build import build_cell
from zapsampler.checks.rings import RingError, check, main, survey
from zapsampler.primitives.ring import RING_WIDTH_NM

FULL = RING_WIDTH_NM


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


def named_alone(path, name, kind, capsys):
    """Whether main fails the file and names its one device, A of cell name at the origin."""
    status = main([str(path)])
    lines = capsys.readouterr().out.splitlines()
    return status == 1 and lines == [f"{path}: {name} A in {name} at (0.000, 0.000) um is not enclosed by a closed {kind} ring",
                                     "rings: FAIL, 1 of 1 marked device not enclosed, 0 of 1 file not readable"]


@pytest.mark.parametrize("reach, lower_half", [(FULL, False), (FULL, True)], ids=["whole_side", "lower_half"])
def test_ptap_side_under_a_neighbour_well_fails(tmp_path, leaf_paths, capsys, reach, lower_half):
    path = cases.covered_side(tmp_path, leaf_paths, "ptap", "NWell", reach, lower_half)
    assert named_alone(path, "covered_side", "ptap", capsys)


@pytest.mark.parametrize("reach, lower_half", [(-5, False), (0, False), (5, False), (FULL - 5, False), (FULL - 5, True)],
                         ids=["clear", "abutting", "one_step_in", "one_step_short", "lower_half_one_step_short"])
def test_ptap_side_partly_under_a_well_passes(tmp_path, leaf_paths, reach, lower_half):
    assert check(cases.covered_side(tmp_path, leaf_paths, "ptap", "NWell", reach, lower_half)) == []


@pytest.mark.parametrize("layer", ["pSD", "nSD.block"])
def test_ntap_side_under_pSD_or_nSD_block_fails(tmp_path, leaf_paths, capsys, layer):
    assert named_alone(cases.covered_side(tmp_path, leaf_paths, "ntap", layer, FULL), "covered_side", "ntap", capsys)
    assert check(cases.covered_side(tmp_path, leaf_paths, "ntap", layer, FULL - 5)) == []


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_side_crossed_by_poly_fails(tmp_path, leaf_paths, capsys, kind):
    assert named_alone(cases.covered_side(tmp_path, leaf_paths, kind, "GatPoly", FULL), "covered_side", kind, capsys)
    assert check(cases.covered_side(tmp_path, leaf_paths, kind, "GatPoly", FULL - 5)) == []


def test_ntap_side_out_of_its_well_fails(tmp_path, leaf_paths, capsys):
    assert named_alone(cases.bared_side(tmp_path, leaf_paths, FULL), "bared_side", "ntap", capsys)
    assert check(cases.bared_side(tmp_path, leaf_paths, FULL - 5)) == []


def test_genuine_gds_passes(tmp_path, leaf_paths, capsys):
    path = cases.pair(tmp_path, leaf_paths)
    assert main([str(path)]) == 0
    assert "rings: pass, 4 marked devices checked in 1 file" in capsys.readouterr().out


@pytest.mark.parametrize("form, suffix, found", [
    ("LEF", ".gds", "LEF or DEF text beginning 'VERSION 5.8 ;'"),
    ("LEF", ".lef", "LEF or DEF text beginning 'VERSION 5.8 ;'"),
    ("CIF", ".gds", "CIF text beginning '(CIF file written "),
    ("CIF", ".cif", "CIF text beginning '(CIF file written "),
    ("OASIS", ".gds", "an OASIS stream"),
    ("OASIS", ".oas", "an OASIS stream"),
    ("GDS2Text", ".gds", "GDSII text beginning 'HEADER"),
    ("gzip", ".gds.gz", "gzip-compressed data"),
])
def test_other_format_fails(tmp_path, leaf_paths, capsys, form, suffix, found):
    path = cases.other_format(tmp_path, leaf_paths, form, suffix)
    with pytest.raises(RingError, match=rf"^cannot read {re.escape(str(path))} as GDS: it holds {re.escape(found)}"):
        check(path)
    assert main([str(path)]) == 1
    streams = capsys.readouterr()
    assert "nothing was marked" not in streams.out and f"it holds {found}" in streams.err


@pytest.mark.parametrize("data, found", [(b"", "nothing, the file is empty"),
                                         (b"# ring_s\n\n", "text with no statement"),
                                         (b"ring_s\n", "text beginning 'ring_s'")],
                         ids=["empty", "comment", "text"])
def test_file_of_no_layout_format_fails(tmp_path, data, found):
    path = tmp_path / "other.gds"
    path.write_bytes(data)
    with pytest.raises(RingError, match=f"^cannot read {re.escape(str(path))} as GDS: it holds {re.escape(found)},"):
        check(path)


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(RingError, match="no such file"):
        check(tmp_path / "absent.gds")
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("draw", [cases.garbled, cases.garbled_after_header, cases.truncated])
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
