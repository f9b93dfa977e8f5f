# ============================================================================
# test_composites.py              Mirror, pair and ring parameters
# ============================================================================

import pytest

from zapsampler import spice
from zapsampler.primitives.mirror import CurrentMirror, interleave
from zapsampler.primitives.mos import Nmos, Pmos
from zapsampler.primitives.pair import MatchedPair
from zapsampler.primitives.ring import GuardRing

UNIT = Nmos(1.0, 0.5, 2)


def multipliers(text, name):
    devices = spice.read(text)[name].instances
    return {device.name: int(device.params["m"]) for device in devices}


@pytest.mark.parametrize("ratio, expected", [((1, 2), {"XMREF": 1, "XMOUT": 2}), ((2, 1), {"XMREF": 2, "XMOUT": 1})])
def test_mirror_ratio_sets_device_count_on_each_side(ratio, expected):
    mirror = CurrentMirror(UNIT, ratio, dummies=1)
    found = multipliers(mirror.spice("m"), "m")
    assert {name: found[name] for name in expected} == expected
    roles = [slot.role for slot in mirror.slots() if slot.matched]
    assert roles.count("REF") == ratio[0] and roles.count("OUT") == ratio[1]


def test_interleave_patterns():
    assert interleave(1, 2) == list("BAB")
    assert interleave(2, 1) == list("ABA")
    assert interleave(1, 4) == list("BBABB")
    assert interleave(1, 1) == list("AB")


@pytest.mark.parametrize("ratio", [(0, 1), (1, 0), (17, 1), (1, 17), (1.0, 1), (1,), [1, 1]])
def test_mirror_ratio_limits(ratio):
    with pytest.raises(ValueError, match="^ratio: "):
        CurrentMirror(UNIT, ratio)


def test_mirror_ratio_at_its_limits():
    CurrentMirror(UNIT, (16, 1))
    CurrentMirror(UNIT, (1, 16))


@pytest.mark.parametrize("kind", [CurrentMirror, MatchedPair])
def test_dummy_limits(kind):
    for dummies in (0, 5):
        with pytest.raises(ValueError, match="^dummies: "):
            kind(UNIT, dummies=dummies)
    kind(UNIT, dummies=1)
    kind(UNIT, dummies=4)


@pytest.mark.parametrize("kind", [CurrentMirror, MatchedPair])
def test_unit_must_be_a_single_device(kind):
    with pytest.raises(ValueError, match="^unit: "):
        kind(Nmos(1.0, 0.5, 2, 2))
    with pytest.raises(ValueError, match="^unit: "):
        kind("nmos")


def test_pair_unit_counts():
    for units in (0, 1, 3, 18):
        with pytest.raises(ValueError, match="^units: "):
            MatchedPair(UNIT, units)
    assert MatchedPair(UNIT, 2).pattern() == "ABBA"
    assert MatchedPair(UNIT, 16).pattern() == "ABBA" * 8


def test_pair_is_common_centroid():
    pair = MatchedPair(Pmos(2.0, 1.0, 2), 4, dummies=2)
    slots = pair.slots()
    places = {role: [index for index, slot in enumerate(slots) if slot.role == role] for role in "AB"}
    assert sum(places["A"]) / len(places["A"]) == sum(places["B"]) / len(places["B"])
    assert [slot.role for slot in slots[:2] + slots[-2:]] == ["DUMMY"] * 4


@pytest.mark.parametrize("side", ["width", "height"])
def test_ring_side_limits(side):
    def ring(value):
        sizes = {"width": 5.0, "height": 5.0, side: value}
        return GuardRing(sizes["width"], sizes["height"])

    for value in (0.995, 500.005, 2.0001):
        with pytest.raises(ValueError, match=f"^{side}: "):
            ring(value)
    ring(1.0)
    ring(500.0)


def test_ring_kind_must_suit_its_content():
    with pytest.raises(ValueError, match="^kind: "):
        GuardRing(5.0, 5.0, "nokind")
    with pytest.raises(ValueError, match="^kind: "):
        GuardRing(5.0, 5.0, "ntap", Nmos(1.0, 0.13))
    with pytest.raises(ValueError, match="^kind: "):
        GuardRing(5.0, 5.0, "ptap", Pmos(1.0, 0.13))
    with pytest.raises(ValueError, match="^content: "):
        GuardRing(5.0, 5.0, "ptap", "nmos")
    assert GuardRing(5.0, 5.0, "ntap", Pmos(1.0, 0.13)).net == "VDD"
