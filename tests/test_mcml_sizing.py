"""MCML sizing checks"""

from types import SimpleNamespace

import numpy as np
import pytest

from gimux.mcml import fit, sizing
from gimux.mcml.sizing import SizingError

SELECT = {"k": 300e-6, "vth0": 0.45, "body": 0.1, "a": -0.2, "lam": -2.0}
DATA = {"k": 60e-6, "vth0": 0.33, "body": 0.1, "alpha": 2.5, "lam": 1.0}


def test_select_forms_by_region():
    print("deep in triode the select current is the triode form, well past it the saturation form")
    gate, source = 0.9, 0.2
    overdrive = gate - source - 0.45 - 0.1 * source
    drain = source + 0.05
    triode = SELECT["k"] * sizing.FINGER / sizing.LENGTH * (overdrive - 0.2 * 0.05) * 0.05 * (1 - 2.0 * 0.05)
    assert sizing.select_current(SELECT, DATA, 1, gate, drain, source) == pytest.approx(triode, rel=1e-3)
    drain = source + overdrive + 0.2
    saturated = sizing.data_current(DATA, 1, gate, drain, source)
    assert sizing.select_current(SELECT, DATA, 1, gate, drain, source) == pytest.approx(saturated, rel=1e-3)


def test_tail_vdsat_by_hand():
    print("tail saturation voltage from its overdrive at the current")
    constants = {"k": 100e-6, "alpha": 2.0, "vdsat_offset": 0.05, "vdsat_slope": 0.5}

    # 160 uA = 100 uA/V2 * 12 * 4 um / 2 um * overdrive^2, so the overdrive is 0.2582 V
    overdrive = (160e-6 * sizing.TAIL_LENGTH / (100e-6 * 12 * sizing.FINGER)) ** 0.5
    assert sizing.tail_vdsat(constants, 12, 160e-6) == pytest.approx(0.05 + 0.5 * overdrive)


def stub(failing_lengths=(), tail_fails_from=None, least=5.0):
    """A problem whose gain and swing bounds hold from a given load length on."""
    def constraints(vector):
        length = vector[-1]
        rising = 1.0 if length >= least and length not in failing_lengths else -1.0
        tail = -1.0 if tail_fails_from is not None and length >= tail_fails_from else 1.0
        return np.array([rising, rising, tail])

    problem = sizing.Problem.__new__(sizing.Problem)
    problem.safe_constraints = constraints
    return problem


def test_shortest_load():
    print("shortest load on the grid, found by bisection")
    assert stub(least=5.0).length_for((2, 6, 12)) == pytest.approx(5.0)
    assert stub(least=5.004).length_for((2, 6, 12)) == pytest.approx(5.01)

    print("a tail margin that fails at that length, and bounds that never hold")
    assert stub(least=5.0, tail_fails_from=5.0).length_for((2, 6, 12)) is None
    assert stub(least=25.0).length_for((2, 6, 12)) is None


def test_mirror_worst_corner(monkeypatch):
    print("the mirror check takes the worse state at every corner, in both orders")
    problem = sizing.Problem.__new__(sizing.Problem)
    problem.corners = {"tt": {"name": "tt"}, "ss": {"name": "ss"}}
    mux = SimpleNamespace(states=lambda: ({"A0": 1.2}, {"A0": 1.0}), solve=lambda inputs: [0.4])
    problem.mux = lambda name, sizes: mux
    vector = [2, 6, 12, 8.0]
    for errors in ([0.05, 0.095], [0.095, 0.05]):
        monkeypatch.setattr(sizing, "mirror_errors", lambda corner, fingers, drains, errors=errors: errors)
        assert not problem.mirrored(vector)
    for errors in ([0.05, 0.089], [0.089, 0.05]):
        monkeypatch.setattr(sizing, "mirror_errors", lambda corner, fingers, drains, errors=errors: errors)
        assert problem.mirrored(vector)


def test_mirror_errors_sign(tmp_path):
    print("tail current of the bare devices, as a positive error, near zero at the reference's own VDS")
    corner = sizing.corners()["tt"]
    errors = sizing.mirror_errors(corner, 12, [0.3, 0.6], folder=tmp_path)
    print(f"  {errors[0] * 100:.2f}% at 0.3 V, {errors[1] * 100:.2f}% at 0.6 V")
    assert all(error >= 0 for error in errors)
    assert errors[0] < 0.1 and errors[1] < 0.1


def test_load_against_sheet_resistance(tmp_path):
    print("rppd at tt against the kit's 260 ohm per square and 35 ohm per contact at 1 um")
    line = sizing.resistor_lines([sizing.corners()["tt"]], folder=tmp_path)["tt"]
    measured = line["per_length"] * 8.01e-6 + line["contacts"]
    by_hand = 260 * 8.01e-6 / (1e-6 + 0.006e-6) + 2 * 35
    print(f"  {measured:.1f} ohm by ngspice, {by_hand:.1f} ohm by hand")
    assert measured == pytest.approx(by_hand, rel=0.02)


def test_failed_optimisation_refused(monkeypatch):
    print("a continuous optimisation that stops short is an error, not a starting point")
    monkeypatch.setattr(sizing.Problem, "solve", lambda self, start: SimpleNamespace(success=False, message="limit"))
    with pytest.raises(SizingError, match="stopped"):
        sizing.size(fit.load(), sizing.corners(), {})
