"""gimux_mux2_1 pins"""

import pytest

from gimux import template as t
from gimux.cells import mux2_1
from gimux.tech import RULES


def m2_tracks_crossed(rect, sites):
    """Metal2 tracks whose whole wire width lies over rect."""
    x0, _, x1, _ = rect
    half = RULES["M2.a"] / 2
    return [k for k in range(sites) if x0 <= t.m2_track(k) - half + 1e-9 and t.m2_track(k) + half <= x1 + 1e-9]


def m1_tracks_crossed(rect):
    """Metal1 tracks whose whole wire width lies over rect."""
    _, y0, _, y1 = rect
    half = RULES["M1.a"] / 2
    return [k for k in range(12) if y0 <= t.m1_track(k) - half + 1e-9 and t.m1_track(k) + half <= y1 + 1e-9]


def test_crossing_limits():
    # track 1 of Metal2 is 0.62 to 0.82, track 4 of Metal1 is 1.81 to 1.97
    assert m2_tracks_crossed((0.62, 0, 0.82, 1), 10) == [1]
    assert m2_tracks_crossed((0.625, 0, 0.82, 1), 10) == []
    assert m2_tracks_crossed((0.62, 0, 0.815, 1), 10) == []
    assert m1_tracks_crossed((0, 1.81, 1, 1.97)) == [4]
    assert m1_tracks_crossed((0, 1.815, 1, 1.97)) == []
    assert m1_tracks_crossed((0, 1.81, 1, 1.965)) == []


@pytest.fixture(scope="module")
def layout():
    return mux2_1.build()


def test_ten_sites(layout):
    assert layout.sites == 10


def test_metal1_pins_cross_both_grids(layout):
    pins = [pin for pin in layout.pins if pin.layer == "Metal1" and pin.use == "SIGNAL"]
    assert sorted(pin.name for pin in pins) == ["S", "X"]
    for pin in pins:
        assert any(m2_tracks_crossed(rect, layout.sites) and m1_tracks_crossed(rect) for rect in pin.rects), pin.name


def test_metal2_pins_on_tracks(layout):
    pins = [pin for pin in layout.pins if pin.layer == "Metal2"]
    assert sorted(pin.name for pin in pins) == ["A0", "A1"]
    for pin in pins:
        for x0, y0, x1, y1 in pin.rects:
            assert m2_tracks_crossed((x0, y0, x1, y1), layout.sites), pin.name
            assert x1 - x0 == pytest.approx(RULES["M2.a"])
            assert len(m1_tracks_crossed((x0, y0, x1, y1))) >= 1
