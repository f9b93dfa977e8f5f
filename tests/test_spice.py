# ============================================================================
# test_spice.py                   SPICE of each primitive, read back
# ============================================================================

from pathlib import Path

import pytest

from zapsampler import cells, spice
from zapsampler.primitives.cap import CapArray, CapCmim
from zapsampler.primitives.checks import spice_length
from zapsampler.primitives.mirror import CurrentMirror
from zapsampler.primitives.mos import Mos, Nmos
from zapsampler.primitives.pair import MatchedPair
from zapsampler.primitives.ring import GuardRing
from zapsampler.primitives.rppd import Rppd

CASES = Path(__file__).parent / "cases" / "spice"


def expected_devices(primitive):
    """(model, w, l, fingers or bends, copies) of every device the dataclass describes."""
    if isinstance(primitive, Mos):
        return [(primitive.model, primitive.w, primitive.l, primitive.fingers, primitive.multiplier)]
    if isinstance(primitive, GuardRing):
        return expected_devices(primitive.content) if primitive.content else []
    if isinstance(primitive, Rppd):
        return [("rppd", primitive.w, primitive.l, primitive.bends, 1)] * primitive.segments
    if isinstance(primitive, CapCmim):
        return [(primitive.model, primitive.w, primitive.l, 0, 1)]
    if isinstance(primitive, CapArray):
        unit = primitive.unit
        ring = 2 * (primitive.rows + primitive.columns) + 4
        return [(unit.model, unit.w, unit.l, 0, copies) for copies in [*primitive.counts, ring]]
    unit = primitive.unit
    if isinstance(primitive, CurrentMirror):
        counts = [*primitive.ratio, 2 * primitive.dummies]
    else:
        counts = [primitive.units, primitive.units, 2 * primitive.dummies]
    return [(unit.model, unit.w, unit.l, unit.fingers, copies) for copies in counts]


def read_devices(text, name):
    found = []
    for device in spice.read(text)[name].instances:
        params = device.params
        shape = int(params.get("ng", params.get("b", 0)))
        found.append((device.model, round(spice.number(params["w"]) * 1e6, 6), round(spice.number(params["l"]) * 1e6, 6),
                      shape, int(params["m"])))
    return found


@pytest.mark.parametrize("name", sorted(cells.primitives()))
def test_catalogue_spice_matches_its_dataclass(name):
    primitive = cells.primitives()[name]
    text = primitive.spice(name)
    assert read_devices(text, name) == expected_devices(primitive)
    assert spice.read(text)[name].ports == list(primitive.ports)


@pytest.mark.parametrize("primitive", [Nmos(2.0, 0.13, 2, 3), CurrentMirror(Nmos(1.0, 0.5, 2), (2, 3), 2),
                                       MatchedPair(Nmos(2.0, 1.0, 4), 4, 1), CapCmim(3.0, 4.0),
                                       CapArray(CapCmim(5.72, 5.72), (3, 6), 3), Rppd(0.5, 1.0, 3, segment_pitch=1.0),
                                       Rppd(0.5, 1.0, bends=3, bend_space=0.5)])
def test_spice_matches_other_dataclasses(primitive):
    assert read_devices(primitive.spice("x"), "x") == expected_devices(primitive)


def test_numbers():
    assert spice.number("2u") == pytest.approx(2e-6)
    assert spice.number("1.5meg") == pytest.approx(1.5e6)
    assert spice.number("0.13") == pytest.approx(0.13)
    assert spice_length(0.13) == "0.13u" and spice_length(2.0) == "2u"
    with pytest.raises(spice.SpiceError):
        spice.number("u2")


@pytest.mark.parametrize("case, problem", [
    ("no_ends", "has no .ends"),
    ("stray_ends", ".ends without .subckt"),
    ("outside", "outside a subcircuit"),
    ("bare_mos", "cannot read"),
    ("nested", "misplaced .subckt"),
    ("no_model", "has no model"),
    ("short_element", "needs two nodes and a value"),
])
def test_garbled_spice_fails(case, problem):
    with pytest.raises(spice.SpiceError, match=problem):
        spice.read((CASES / f"{case}.sp").read_text())


def test_continuation_lines_and_comments():
    device = spice.read((CASES / "continued.sp").read_text())["a"].instances[0]
    assert device.params == {"w": "1u", "l": "0.5u", "ng": "2", "m": "1"}


def test_extracted_elements_are_read():
    found = spice.read((CASES / "extracted.sp").read_text())["a"].instances
    assert [(item.name, item.nodes, item.model) for item in found] == [
        ("X0", ["TOP__1", "B1"], "cap_cmim"), ("Cw0", ["TOP", "B1"], "c"), ("Rw0", ["TOP", "TOP__1"], "r")]
    assert spice.number(found[1].params["value"]) == pytest.approx(1.5e-16)


def test_rppd_segments_are_chained():
    devices = spice.read(Rppd(0.5, 1.0, 3, segment_pitch=1.0).spice("r"))["r"].instances
    assert [device.nodes for device in devices] == [["A", "r_1", "VSS"], ["r_1", "r_2", "VSS"], ["r_2", "B", "VSS"]]
