"""Primitive rule checks"""

import gdstk
import pytest

from gimux import template as t
from gimux.tech import LAYERS
from gimux.devices import RuleError, contact_column, gate, metal1, transistor_row


@pytest.fixture
def layout():
    return t.new_cell("probe", 4)


def test_contact_column_limits(layout):
    assert contact_column(layout, 1.0, 0.5, 0.66) == 1
    with pytest.raises(RuleError, match="Cnt.a"):
        contact_column(layout, 1.0, 0.5, 0.655)


def test_metal1_width(layout):
    metal1(layout, 0.5, 0.5, 0.66, 1.2)
    with pytest.raises(RuleError, match="M1.a"):
        metal1(layout, 0.5, 0.5, 0.655, 1.2)


def test_metal1_area(layout):
    metal1(layout, 0.5, 0.5, 0.8, 0.8)
    with pytest.raises(RuleError, match="M1.d"):
        metal1(layout, 0.5, 0.5, 0.79, 0.79)


def test_gate_length(layout):
    gate(layout, 1.0, 0.6, 1.2, 0.13)
    with pytest.raises(RuleError, match="Gat.a"):
        gate(layout, 1.0, 0.6, 1.2, 0.125)


def test_gate_space(layout):
    transistor_row(layout, "nmos", 0.35, 1.5, 0.6, 1.2, [0.8, 1.11], ["A", "B"], ["X", "N1", "Y"])
    with pytest.raises(RuleError, match="Gat.b"):
        transistor_row(layout, "nmos", 0.35, 1.5, 0.6, 1.2, [0.8, 1.105], ["A", "B"], ["X", "N1", "Y"])


def test_source_room(layout):
    transistor_row(layout, "nmos", 0.35, 1.5, 0.6, 1.2, [0.755], ["A"], ["X", "Y"])
    with pytest.raises(RuleError, match="Cnt.f"):
        transistor_row(layout, "nmos", 0.35, 1.5, 0.6, 1.2, [0.75], ["A"], ["X", "Y"])


def test_activ_width(layout):
    transistor_row(layout, "nmos", 0.35, 1.5, 0.6, 0.75, [0.8], ["A"], ["X", "Y"])
    with pytest.raises(RuleError, match="Act.a"):
        transistor_row(layout, "nmos", 0.35, 1.5, 0.6, 0.745, [0.8], ["A"], ["X", "Y"])


def test_gate_width(layout):
    gate(layout, 1.0, 0.6, 0.75)
    with pytest.raises(RuleError, match="Act.a"):
        gate(layout, 1.0, 0.6, 0.745)


def contact_spaces(layout):
    number, datatype = LAYERS["Cont"]
    boxes = sorted(p.bounding_box() for p in layout.cell.polygons if (p.layer, p.datatype) == (number, datatype))
    return [round(upper[0][1] - lower[1][1], 4) for lower, upper in zip(boxes, boxes[1:])]


def test_contact_space():
    # A column of 0.50 um holds two contacts at exactly Cnt.b; 5 nm less holds only one.
    column = t.CellLayout("column", 1, gdstk.Cell("column"))
    assert contact_column(column, 1.0, 0.5, 1.0) == 2
    assert contact_spaces(column) == [0.18]
    column = t.CellLayout("column", 1, gdstk.Cell("column"))
    assert contact_column(column, 1.0, 0.5, 0.995) == 1
