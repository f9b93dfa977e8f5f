# ============================================================================
# test_spice.py                   SPICE of each primitive, read back
# ============================================================================

from pathlib import Path

import pytest

from zapsampler import cells, spice
from zapsampler.primitives.checks import spice_length
from zapsampler.primitives.mirror import CurrentMirror
from zapsampler.primitives.mos import Mos, Nmos
from zapsampler.primitives.pair import MatchedPair
from zapsampler.primitives.ring import GuardRing

CASES = Path(__file__).parent / "cases" / "spice"


def expected_devices(primitive):
    """(model, w, l, fingers, copies) of every device the dataclass describes."""
    if isinstance(primitive, Mos):
        return [(primitive.model, primitive.w, primitive.l, primitive.fingers, primitive.multiplier)]
    if isinstance(primitive, GuardRing):
        return expected_devices(primitive.content) if primitive.content else []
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
        found.append((device.model, round(spice.number(params["w"]) * 1e6, 6), round(spice.number(params["l"]) * 1e6, 6),
                      int(params["ng"]), int(params["m"])))
    return found


@pytest.mark.parametrize("name", sorted(cells.primitives()))
def test_catalogue_spice_matches_its_dataclass(name):
    primitive = cells.primitives()[name]
    text = primitive.spice(name)
    assert read_devices(text, name) == expected_devices(primitive)
    assert spice.read(text)[name].ports == list(primitive.ports)


@pytest.mark.parametrize("primitive", [Nmos(2.0, 0.13, 2, 3), CurrentMirror(Nmos(1.0, 0.5, 2), (2, 3), 2),
                                       MatchedPair(Nmos(2.0, 1.0, 4), 4, 1)])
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
])
def test_garbled_spice_fails(case, problem):
    with pytest.raises(spice.SpiceError, match=problem):
        spice.read((CASES / f"{case}.sp").read_text())


def test_continuation_lines_and_comments():
    device = spice.read((CASES / "continued.sp").read_text())["a"].instances[0]
    assert device.params == {"w": "1u", "l": "0.5u", "ng": "2", "m": "1"}
