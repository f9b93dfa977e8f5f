# ============================================================================
# cells.py                        Primitive cells that are signed off
# ============================================================================

from .primitives.cap import CapArray, CapCmim
from .primitives.mirror import CurrentMirror
from .primitives.mos import Nmos, Pmos
from .primitives.pair import MatchedPair
from .primitives.ring import GuardRing
from .primitives.rppd import Rppd

UNIT_CAP = CapCmim(5.72, 5.72)  # 50 fF


def primitives():
    return {
        "mirror_s": CurrentMirror(Nmos(1.0, 0.5, 2), (1, 1), dummies=1),
        "mirror_m": CurrentMirror(Nmos(2.0, 1.0, 2), (1, 2), dummies=1),
        "mirror_l": CurrentMirror(Pmos(4.0, 1.0, 4), (1, 2), dummies=2),
        "pair_s": MatchedPair(Nmos(1.0, 0.5, 2), units=2, dummies=1),
        "pair_m": MatchedPair(Pmos(2.0, 1.0, 2), units=2, dummies=1),
        "pair_l": MatchedPair(Pmos(5.0, 0.5, 4), units=4, dummies=2),
        "ring_s": GuardRing(6.0, 6.0, "ptap", Nmos(1.0, 0.13, 1)),
        "ring_m": GuardRing(12.0, 10.0, "ntap", Pmos(2.0, 0.5, 2, multiplier=2)),
        "ring_l": GuardRing(25.0, 25.0, "ptap", Nmos(4.0, 1.0, 4, multiplier=2)),
        "caparray_s": CapArray(UNIT_CAP, (2, 2), columns=2),
        "caparray_m": CapArray(UNIT_CAP, (8, 8), columns=4),
        "caparray_l": CapArray(UNIT_CAP, (20, 20), columns=10),
        "rppd_s": Rppd(0.5, 2.0),
        "rppd_m": Rppd(1.0, 4.0, segments=4, segment_pitch=2.0),
        "rppd_l": Rppd(0.5, 5.0, bends=2, bend_space=0.18),
    }
