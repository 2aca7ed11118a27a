"""Placement grid"""

import pytest

from gimux import template as t
from gimux.devices import RuleError
from gimux.grid import DIFFUSION_EDGE, HALF_PITCH, POLY_PITCH, Grid


def cell(sites):
    return t.new_cell("grid_case", sites)


def test_pitch_from_rules():
    # half a gate 0.065, Cnt.f 0.11, half a contact 0.08
    assert HALF_PITCH == pytest.approx(0.255)
    assert POLY_PITCH == pytest.approx(0.51)
    # diffusion keep-out 0.335, Cnt.c 0.07, half a contact 0.08
    assert DIFFUSION_EDGE == pytest.approx(0.485)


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
