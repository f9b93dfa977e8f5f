# ============================================================================
# test_mos.py                     Limits of the MOS leaves
# ============================================================================

import pytest

from zapsampler.primitives.mos import Nmos, Pmos


def refused(parameter, *args):
    for kind in (Nmos, Pmos):
        with pytest.raises(ValueError, match=rf"^{parameter}: "):
            kind(*args)


def accepted(*args):
    for kind in (Nmos, Pmos):
        kind(*args)


def test_length_limits():
    refused("l", 1.0, 0.125)
    accepted(1.0, 0.13)
    accepted(1.0, 10.0)
    refused("l", 1.0, 10.005)


def test_finger_width_limits():
    refused("w", 0.145, 0.13)
    accepted(0.15, 0.13)
    accepted(10.0, 0.13)
    refused("w", 10.01, 0.13)
    refused("w", 20.02, 0.13, 2)
    accepted(20.0, 0.13, 2)


def test_narrow_finger_must_be_on_10_nm():
    accepted(0.29, 0.13)
    refused("w", 0.295, 0.13)
    accepted(0.305, 0.13)
    refused("w", 0.585, 0.13, 2)
    accepted(0.58, 0.13, 2)


def test_grid():
    refused("w", 1.0002, 0.13)
    refused("l", 1.0, 0.1302)
    refused("w", 1.005, 0.13, 2)


def test_finger_count_limits():
    refused("fingers", 1.0, 0.13, 0)
    accepted(1.0, 0.13, 1)
    accepted(30.0, 0.13, 100)
    refused("fingers", 30.3, 0.13, 101)
    refused("fingers", 1.0, 0.13, 2.0)


def test_multiplier_limits():
    refused("multiplier", 1.0, 0.13, 1, 0)
    accepted(1.0, 0.13, 1, 1)
    accepted(1.0, 0.13, 1, 100)
    refused("multiplier", 1.0, 0.13, 1, 101)


def test_nonsense_sizes():
    refused("w", -1.0, 0.13)
    refused("l", 1.0, "0.13")
    refused("w", True, 0.13)


def test_spice_line():
    device = Pmos(4.0, 0.5, 4, 3)
    line = device.spice_line("M1", "d", "g", "s", "b")
    assert line == "XM1 d g s b sg13_lv_pmos w=4u l=0.5u ng=4 m=3"
    assert device.unit().multiplier == 1
