"""Placement grid"""

import pytest

from gimux import template as t
from gimux.devices import RuleError
from gimux.grid import DIFFUSION_EDGE, HALF_PITCH, PAD_CLEARANCE, POLY_PITCH, Grid


def cell(sites):
    return t.new_cell("grid_case", sites)


def test_pitch_from_rules():
    # half a gate 0.065, Cnt.f 0.11, half a contact 0.08
    assert HALF_PITCH == pytest.approx(0.255)
    assert POLY_PITCH == pytest.approx(0.51)
    # diffusion keep-out 0.335, Cnt.c 0.07, half a contact 0.08
    assert DIFFUSION_EDGE == pytest.approx(0.485)
    # half a pad 0.13 (Cnt.a and M1.c1), M1.b 0.18, half a wire 0.08
    assert PAD_CLEARANCE == pytest.approx(0.39)


def test_columns_alternate_and_centre():
    grid = Grid.centred(cell(10), 13)
    assert grid.diffusion(0) == grid.column(0)
    assert grid.gate(0) - grid.diffusion(0) == pytest.approx(HALF_PITCH)
    assert grid.gate(1) - grid.gate(0) == pytest.approx(POLY_PITCH)
    left = grid.column(0)
    right = grid.width - grid.column(12)
    assert left == pytest.approx(right, abs=0.005)


def test_widest_fits_and_one_more_does_not():
    layout = cell(10)
    grid = Grid.widest(layout)
    assert grid.columns == 15
    with pytest.raises(RuleError, match="pSD.d"):
        Grid.centred(layout, 17)


def test_edge_limit_both_sides():
    layout = cell(4)
    Grid(layout.width, 3, DIFFUSION_EDGE)
    with pytest.raises(RuleError, match="pSD.d"):
        Grid(layout.width, 3, DIFFUSION_EDGE - 0.005)
    last_ok = layout.width - DIFFUSION_EDGE - 2 * HALF_PITCH
    Grid(layout.width, 3, round(last_ok, 3))
    with pytest.raises(RuleError, match="pSD.d"):
        Grid(layout.width, 3, round(last_ok + 0.005, 3))


def test_three_sites_hold_no_contacted_gate():
    # 0.485 + 0.51 + 0.485 um is more than 1.44 um, so an inverter takes four sites
    with pytest.raises(RuleError, match="pSD.d"):
        Grid.centred(cell(3), 3)


def test_even_count_refused():
    with pytest.raises(RuleError, match="diffusion column"):
        Grid.centred(cell(10), 12)


def test_out_of_range():
    grid = Grid.centred(cell(10), 13)
    with pytest.raises(IndexError):
        grid.column(13)
    with pytest.raises(IndexError):
        grid.gate(6)
    with pytest.raises(IndexError):
        Grid.lane(12)
    with pytest.raises(IndexError):
        grid.m2(10)


def test_tracks():
    grid = Grid.centred(cell(10), 13)
    assert Grid.lane(3) == pytest.approx(1.47)
    assert grid.m2(9) == pytest.approx(4.56)
    assert grid.m2_near(2.35) == 4
    assert grid.m2_near(2.45) == 5
    assert grid.m2_near(-1) == 0
    assert Grid.along_lane(2, 1.0, 0.5) == pytest.approx((0.5, 0.97, 1.0, 1.13))


def test_track_beside_pads():
    grid = Grid.centred(cell(10), 13)
    # gate 0 at 1.125 and gate 5 at 3.675 clear tracks 1 (0.72) and 8 (4.08)
    assert grid.m2_beside(0, -1) == 1
    assert grid.m2_beside(5, 1) == 8
    with pytest.raises(ValueError):
        grid.m2_beside(0, 0)


def test_track_beside_pads_at_the_limit():
    layout = cell(10)
    # gate 0 exactly PAD_CLEARANCE right of track 1 (0.72) still takes it, 0.005 closer does not
    assert Grid(layout.width, 13, 0.855).m2_beside(0, -1) == 1
    assert Grid(layout.width, 13, 0.85).m2_beside(0, -1) == 0
    # the same on the right of the last gate, against track 8 (4.08)
    last = 4.08 - PAD_CLEARANCE - 11 * HALF_PITCH
    assert Grid(layout.width, 13, round(last, 3)).m2_beside(5, 1) == 8
    assert Grid(layout.width, 13, round(last + 0.005, 3)).m2_beside(5, 1) == 9


def test_vertical_rectangles():
    grid = Grid.centred(cell(10), 13)
    assert grid.along_track(4, 2.71, 1.47) == pytest.approx((2.06, 1.47, 2.26, 2.71))
    assert grid.along_track(0, 0, 1, width=0.3) == pytest.approx((0.09, 0, 0.39, 1))
    assert Grid.along_column(1.125, 2.71, 1.47) == pytest.approx((1.045, 1.47, 1.205, 2.71))
    assert Grid.along_column(1.0, 0, 1, width=0.26) == pytest.approx((0.87, 0, 1.13, 1))
    with pytest.raises(IndexError):
        grid.along_track(10, 0, 1)
