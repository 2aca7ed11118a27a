"""Primitive rule checks"""

import pytest

from gimux import template as t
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
    transistor_row(layout, "nmos", 0.35, 1.5, 0.6, 1.2, [0.8, 1.11])
    with pytest.raises(RuleError, match="Gat.b"):
        transistor_row(layout, "nmos", 0.35, 1.5, 0.6, 1.2, [0.8, 1.105])


def test_source_room(layout):
    transistor_row(layout, "nmos", 0.35, 1.5, 0.6, 1.2, [0.755])
    with pytest.raises(RuleError, match="Cnt.f"):
        transistor_row(layout, "nmos", 0.35, 1.5, 0.6, 1.2, [0.75])


def test_activ_width(layout):
    transistor_row(layout, "nmos", 0.35, 1.5, 0.6, 0.75, [0.8])
    with pytest.raises(RuleError, match="Act.a"):
        transistor_row(layout, "nmos", 0.35, 1.5, 0.6, 0.745, [0.8])
