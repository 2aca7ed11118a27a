"""Template invariants"""

import gdstk
import pytest

from gimux import template as t
from gimux.cells import GENERATORS


def boxes(layout, layer):
    return [polygon.bounding_box() for polygon in layout.shapes(layer)]


@pytest.fixture(scope="module", params=sorted(GENERATORS))
def layout(request):
    return GENERATORS[request.param]()


def test_whole_sites(layout):
    assert layout.width == pytest.approx(layout.sites * t.SITE_WIDTH)


def test_rails(layout):
    rails = [pin for pin in layout.pins if pin.name in ("VDD", "VSS")]
    assert len(rails) == 2
    for pin in rails:
        (x0, y0, x1, y1), = pin.rects
        assert y1 - y0 == pytest.approx(t.RAIL_WIDTH)
        assert (x0, x1) == pytest.approx((0, layout.width))
        assert (y0 + y1) / 2 == pytest.approx(0 if pin.name == "VSS" else t.HEIGHT)


def test_same_well_and_implant_edges(layout):
    wells = boxes(layout, "NWell")
    assert [box[0][1] for box in wells] == pytest.approx([t.NWELL_BOTTOM])
    assert [box[1][1] for box in wells] == pytest.approx([t.NWELL_TOP])
    # every cell has the ring's implant at the same edges, whatever else it draws in pSD
    implant = gdstk.boolean(layout.shapes("pSD"), [], "or")
    for y0, y1 in (t.PSD_OUTER, t.PSD_INNER):
        strip = gdstk.rectangle((-t.SIDE_PSD, y0), (layout.width + t.SIDE_PSD, y1))
        assert not gdstk.boolean(strip, implant, "not")
    # and none outside them: below the cell, and between the ring and the PMOS implant
    edge = t.SIDE_PSD + 1.0
    for y0, y1 in ((t.PSD_OUTER[0] - 1.0, t.PSD_OUTER[0]), (t.PSD_INNER[1], t.PMOS_PSD[0])):
        outside = gdstk.rectangle((-edge, y0), (layout.width + edge, y1))
        assert not gdstk.boolean(outside, implant, "and")


def ring_closed(layout, bottom, top):
    """The Activ of one ring covers every point of its four strips."""
    activ = gdstk.boolean(layout.shapes("Activ"), [], "or")
    width = layout.width
    strips = [
        gdstk.rectangle((-t.SIDE_ACTIV, bottom[0]), (width + t.SIDE_ACTIV, bottom[1])),
        gdstk.rectangle((-t.SIDE_ACTIV, top[0]), (width + t.SIDE_ACTIV, top[1])),
        gdstk.rectangle((-t.SIDE_ACTIV, bottom[0]), (t.SIDE_ACTIV, top[1])),
        gdstk.rectangle((width - t.SIDE_ACTIV, bottom[0]), (width + t.SIDE_ACTIV, top[1])),
    ]
    return not gdstk.boolean(strips, activ, "not")


def test_ptap_ring_closed(layout):
    assert ring_closed(layout, t.PTAP_OUTER, t.PTAP_INNER)


def test_ntap_ring_closed(layout):
    assert ring_closed(layout, t.NTAP_INNER, t.NTAP_OUTER)


def test_gate_keepout(layout):
    gates = [polygon.bounding_box() for polygon in gdstk.boolean(layout.shapes("GatPoly"), layout.shapes("Activ"), "and")]
    # the tap and the fillers hold no device
    assert gates or layout.footprint in ("tap", "fill")
    for (x0, _), (x1, _) in gates:
        assert x0 >= t.GATE_KEEPOUT - 1e-9
        assert x1 <= layout.width - t.GATE_KEEPOUT + 1e-9


def test_fractional_sites_refused():
    with pytest.raises(ValueError):
        t.new_cell("nokit_cell", 2.5)
