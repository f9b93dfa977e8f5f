# ============================================================================
# test_passives.py                cap_cmim, capacitor array and rppd limits
# ============================================================================

import pytest

from zapsampler.primitives.cap import CapArray, CapCmim, centroid_placement
from zapsampler.primitives.rppd import Rppd

UNIT = CapCmim(5.72, 5.72)


def refused(parameter, kind, *args, **keywords):
    with pytest.raises(ValueError, match=rf"^{parameter}: "):
        kind(*args, **keywords)


def test_cmim_side_limits():
    refused("w", CapCmim, 1.135, 5.0)
    refused("l", CapCmim, 5.0, 1.135)
    CapCmim(1.14, 1.15)
    CapCmim(1000.0, 1.14)
    refused("w", CapCmim, 1000.005, 1.14)
    refused("w", CapCmim, 5.7201, 5.72)


def test_cmim_area_limits():
    refused("l", CapCmim, 1.14, 1.14)
    CapCmim(1.14, 1.145)
    CapCmim(75.0, 75.0)
    refused("l", CapCmim, 75.0, 75.005)


def test_cmim_capacitance_by_hand():
    # 1.5 fF/um2 x 5.72 um x 5.72 um + 0.04 fF/um x 4 x 5.72 um = 49.08 + 0.915 fF
    assert UNIT.capacitance == pytest.approx(49.995e-15, rel=1e-3)
    assert CapCmim(10.0, 2.0).capacitance == pytest.approx(30.96e-15, rel=1e-3)


def test_array_counts():
    refused("counts", CapArray, UNIT, ())
    refused("counts", CapArray, UNIT, [2, 2])
    refused("counts", CapArray, UNIT, (0, 2), 1)
    refused("counts", CapArray, UNIT, (65, 1), 2)
    CapArray(UNIT, (64, 64), 8)
    refused("counts", CapArray, UNIT, (1, 1, 2), 2)
    refused("counts", CapArray, UNIT, (3, 5), 2)
    refused("counts", CapArray, UNIT, (1, 1), 2)
    CapArray(UNIT, (4, 5), 3)
    refused("unit", CapArray, "cmim", (2, 2), 2)


def test_array_columns():
    refused("columns", CapArray, UNIT, (2, 2), 0)
    refused("columns", CapArray, UNIT, (2, 2), 65)
    refused("columns", CapArray, UNIT, (2, 2), 3)
    CapArray(UNIT, (2, 2), 4)


def test_array_needs_room_for_its_tracks():
    refused("counts", CapArray, CapCmim(5.72, 3.0), (2, 2), 2)
    refused("counts", CapArray, UNIT, (2, 2, 2), 2)
    CapArray(CapCmim(8.12, 8.12), (2, 2, 2, 2), 4)


@pytest.mark.parametrize("counts, rows, columns", [((2, 2), 2, 2), ((20, 20), 4, 10), ((20, 20), 5, 8),
                                                   ((6, 2), 2, 4), ((2, 6), 2, 4), ((4, 5), 3, 3),
                                                   ((2, 4, 6, 4), 4, 4)])
def test_placement_is_common_centroid(counts, rows, columns):
    grid = centroid_placement(counts, rows, columns)
    for index, units in enumerate(counts):
        places = [(row, column) for row in range(rows) for column in range(columns) if grid[row][column] == index]
        assert len(places) == units
        assert sum(row for row, _ in places) / units == pytest.approx((rows - 1) / 2)
        assert sum(column for _, column in places) / units == pytest.approx((columns - 1) / 2)


def test_placement_rows_end_on_different_capacitors():
    grid = centroid_placement((20, 20), 4, 10)
    assert all(row[0] != row[-1] for row in grid)
    assert all(grid[0][column] != grid[-1][column] for column in range(10))


def test_rppd_limits():
    refused("w", Rppd, 0.495, 2.0)
    refused("l", Rppd, 0.5, 0.495)
    Rppd(0.5, 0.5)
    refused("segments", Rppd, 0.5, 2.0, 0)
    Rppd(0.5, 2.0, 32, segment_pitch=0.68)
    refused("segments", Rppd, 0.5, 2.0, 33, segment_pitch=0.68)
    refused("bends", Rppd, 0.5, 2.0, bends=-1)
    Rppd(0.5, 2.0, bends=100)
    refused("bends", Rppd, 0.5, 2.0, bends=101)
    refused("bend_space", Rppd, 0.5, 2.0, bends=1, bend_space=0.175)
    Rppd(0.5, 2.0, bends=1, bend_space=9.99)
    refused("bend_space", Rppd, 0.5, 2.0, bends=1, bend_space=9.995)


def test_rppd_pcell_traps():
    refused("bend_space", Rppd, 0.5, 2.0, bends=2, bend_space=0.4)
    Rppd(0.5, 2.0, bends=2, bend_space=0.395)
    Rppd(0.5, 2.0, bends=3, bend_space=0.4)
    refused("segment_pitch", Rppd, 1.0, 2.0, 2, segment_pitch=1.175)
    Rppd(1.0, 2.0, 2, segment_pitch=1.18)
    refused("bends", Rppd, 1.0, 2.0, 2, bends=1, segment_pitch=2.0)
