"""MCML sizing checks"""

import math
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gimux.mcml import fit, sizing
from gimux.mcml.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
SELECT = {"k": 300e-6, "vth0": 0.45, "body": 0.1, "a": -0.2, "lam": -2.0}
DATA = {"k": 60e-6, "vth0": 0.33, "body": 0.1, "alpha": 2.5, "lam": 1.0}
BOUNDS = {"swing_ratio": 1.0, "eta": 0.4, "gain": 1.0, "tail_margin_mv": 50.0, "mirror_error_pct": 10.0}
CORNERS = ("tt", "ss", "ff", "ss_highres")

# Corners whose predicted delay misses the simulated one by more than the plan's 10%, each listed in signoff/pending
DELAY_MISSES = {
    "ff": "the model's fan-out-of-two delay runs 12.3% above the chain's at ff (76.5 against 68.1 ps, make "
          "mcml-sizing), where tt, ss and ss_highres stay within 8%; listed as test:mcml:predicted_delay_ff",
}


def test_select_forms_by_region():
    print("deep in triode the select current is the triode form, well past it the saturation form")
    gate, source = 0.9, 0.2
    overdrive = gate - source - 0.45 - 0.1 * source
    drain = source + 0.05
    triode = SELECT["k"] * sizing.FINGER / sizing.LENGTH * (overdrive - 0.2 * 0.05) * 0.05 * (1 - 2.0 * 0.05)
    assert sizing.select_current(SELECT, DATA, sizing.FINGER, gate, drain, source) == pytest.approx(triode, rel=1e-3)
    drain = source + overdrive + 0.2
    saturated = sizing.data_current(DATA, sizing.FINGER, gate, drain, source)
    assert sizing.select_current(SELECT, DATA, sizing.FINGER, gate, drain, source) == pytest.approx(saturated, rel=1e-3)


def test_tail_vdsat_by_hand():
    print("tail saturation voltage from its overdrive at the current")
    constants = {"k": 100e-6, "alpha": 2.0, "vdsat_offset": 0.05, "vdsat_slope": 0.5}

    # 160 uA = 100 uA/V2 * 48 um / 2 um * overdrive^2, so the overdrive is 0.2582 V
    overdrive = (160e-6 * 2e-6 / (100e-6 * 48e-6)) ** 0.5
    assert sizing.tail_vdsat(constants, 48e-6, 2e-6, 160e-6) == pytest.approx(0.05 + 0.5 * overdrive)
    assert overdrive == pytest.approx(0.2582, abs=1e-4)


def test_drain_junction_by_hand():
    caps = {"cj_drain": 1e-3, "cjsw_drain": 2e-11}

    # one 4 um finger: 4 x 0.34 um of area and 2 (4 + 0.34) um of edge
    print("one finger: its drain is an end diffusion")
    assert sizing.drain_junction(caps, 4e-6, 1) == pytest.approx(1e-3 * 1.36e-12 + 2e-11 * 8.68e-6)

    # two 4 um fingers share one inner drain of 4 x 0.38 um, with edges of 2 (4 + 0.38) um
    print("two fingers: the drain is the shared inner diffusion")
    assert sizing.drain_junction(caps, 8e-6, 2) == pytest.approx(1e-3 * 1.52e-12 + 2e-11 * 8.76e-6)

    # three 3 um fingers: drains at one end and in the middle, 3 x (0.34 + 0.38) um
    print("three fingers: an end and an inner drain")
    assert sizing.drain_junction(caps, 9e-6, 3) == pytest.approx(1e-3 * 2.16e-12 + 2e-11 * 2 * (6e-6 + 0.72e-6))


def mux_at(name, sizes, pin_charge=2e-9):
    corner = sizing.corners()[name]
    line = {"per_length": 250e6, "contacts": 70.0, "cap_per_length": 7e-11, "cap_heads": 8.5e-17}
    return sizing.Mux(fit.load()[name], corner, line, sizes, pin_charge)


SIZES = {"data_width": 4e-6, "data": 2, "select": 6, "tail": 12, "tail_length": 2e-6, "load_length": 8e-6}


def test_load_capacitance_by_hand():
    print("every charge on the output at tt: two fan-out pins, three overlaps, two drains and the rppd end")
    mux = mux_at("tt", SIZES)
    caps = fit.load()["tt"]["caps"]
    pins = 2 * 2e-9 * 8e-6
    overlap = 3 * caps["cgdo"] * 8e-6
    junctions = 2 * (caps["cj_drain"] * 8e-6 * 0.19e-6 + caps["cjsw_drain"] * 8.76e-6)
    body = 7e-11 * 8e-6 + 8.5e-17
    load = mux.load_capacitance()
    print(f"  {load['total'] * 1e15:.2f} fF: pins {load['pins'] * 1e15:.2f}, overlap {load['overlap'] * 1e15:.2f}, "
          f"junctions {load['junctions'] * 1e15:.2f}, body {load['body'] * 1e15:.3f}")
    assert load["total"] == pytest.approx(pins + overlap + junctions + body)
    assert mux.delay() == pytest.approx(0.69 * (250e6 * 8e-6 + 70) * (pins + overlap + junctions + body))
    assert mux.delay(3) > mux.delay(2)

    print("no fan-out charge, no load")
    with pytest.raises(SizingError, match="fan-out"):
        mux_at("tt", SIZES, pin_charge=None).load_capacitance()


def test_unfitted_width_refused():
    print("a data finger width that the fit does not cover")
    with pytest.raises(SizingError, match="no table"):
        mux_at("tt", dict(SIZES, data_width=2.5e-6))


def stub(least=5.0, select_least=None):
    """A problem whose gain and swing hold from a given load length on, the select path from another."""
    problem = sizing.Problem.__new__(sizing.Problem)

    def rising(sizes, paths=("data", "select")):
        length = sizes["load_length"] * 1e6 + 1e-9
        if "select" in paths and select_least is not None and length < select_least:
            return False
        return length >= least

    problem.rising = rising
    return problem


def test_shortest_load():
    print("shortest load on the grid, found by bisection")
    assert stub(least=5.0).shortest_load(SIZES) == pytest.approx(5.0e-6)
    assert stub(least=5.004).shortest_load(SIZES) == pytest.approx(5.01e-6)

    print("a select path that needs a longer load, and bounds that never hold")
    assert stub(least=5.0, select_least=7.0).shortest_load(SIZES) == pytest.approx(7.0e-6)
    assert stub(least=5.0, select_least=7.0).shortest_load(SIZES, paths=("data",)) == pytest.approx(5.0e-6)
    assert stub(least=25.0).shortest_load(SIZES) is None


def test_least_tail(monkeypatch):
    print("fewest tail fingers whose margin and other bounds hold")
    problem = sizing.Problem.__new__(sizing.Problem)
    margins = {count: 0.040 + 0.002 * count for count in range(4, 25)}

    class Margin:
        def __init__(self, count):
            self.count = count

        def tail_margin(self):
            return margins[self.count]

    problem.mux = lambda name, sizes: Margin(sizes["tail"])
    problem.holds = lambda sizes: True
    problem.bounds = BOUNDS

    # 0.040 + 0.002 n >= 0.065 from n = 12.5, so 14 on the grid of two
    assert problem.least_tail(SIZES) == 14

    print("the mirror or the gain fails at the least count, and holds two steps up")
    problem.holds = lambda sizes: sizes["tail"] >= 18
    assert problem.least_tail(SIZES) == 18

    print("a margin that never holds")
    margins.update({count: 0.0 for count in margins})
    assert problem.least_tail(SIZES) is None


def test_mirror_worst_corner():
    print("the mirror error takes the worse state at every corner, in both orders")
    problem = sizing.Problem.__new__(sizing.Problem)
    problem.corners = {"tt": {"name": "tt"}, "ss": {"name": "ss"}}
    voltages = np.array([0.0, 1.0])
    problem.mux = lambda name, sizes: type("M", (), {"tail_nodes": lambda self: [0.2, 0.8]})()
    for first, second in ((0.05, 0.095), (0.095, 0.05)):
        problem.mirrors = {
            ("tt", 2e-6): (voltages, {12: np.array([160e-6, 160e-6 * (1 + first)])}),
            ("ss", 2e-6): (voltages, {12: np.array([160e-6, 160e-6 * (1 + second)])}),
        }
        worst = problem.mirror_error(SIZES)
        print(f"  {first:.3f} at tt and {second:.3f} at ss: worst {worst:.4f}")
        assert worst == pytest.approx(0.8 * 0.095)

    print("a tail count that was not swept, and a drain outside the sweep")
    with pytest.raises(SizingError, match="no mirror of 10"):
        sizing.mirror_error_at((voltages, {12: voltages}), 10, [0.5])
    with pytest.raises(SizingError, match="outside"):
        sizing.mirror_error_at((voltages, {12: voltages}), 12, [1.2])


def test_mirror_errors_sign(tmp_path):
    print("tail current of the bare devices, as a positive error, near zero at the reference's own VDS")
    corner = sizing.corners()["tt"]
    errors = sizing.mirror_errors(corner, 12, 2e-6, [0.3, 0.6], folder=tmp_path)
    print(f"  {errors[0] * 100:.2f}% at 0.3 V, {errors[1] * 100:.2f}% at 0.6 V")
    assert all(error >= 0 for error in errors)
    assert errors[0] < 0.1 and errors[1] < 0.1


def test_load_against_sheet_resistance(tmp_path):
    line = sizing.resistor_lines([sizing.corners()["tt"]], folder=tmp_path)["tt"]

    print("rppd at tt against the kit's 260 ohm per square and 35 ohm per contact at 1 um")
    measured = line["per_length"] * 8.01e-6 + line["contacts"]
    by_hand = 260 * 8.01e-6 / (1e-6 + 0.006e-6) + 2 * 35
    print(f"  {measured:.1f} ohm by ngspice, {by_hand:.1f} ohm by hand")
    assert measured == pytest.approx(by_hand, rel=0.02)

    # each end carries half the body and head, 0.5 (l + 0.86 um) w at 90 aF/um2, and l + 0.86 um + w at 25 aF/um
    print("capacitance of one end at tt against the kit's 90 aF/um2 and 25 aF/um")
    measured = line["cap_per_length"] * 8.01e-6 + line["cap_heads"]
    by_hand = 90e-18 * 0.5 * (8.01 + 0.86) * 1.0 + 25e-18 * (8.01 + 0.86 + 1.0)
    print(f"  {measured * 1e15:.4f} fF by ngspice, {by_hand * 1e15:.4f} fF by hand")
    assert measured == pytest.approx(by_hand, rel=0.02)


# Choice of the short list

def figures(delay=60.0, gain=1.5, tail=60.0, swing=2.0, eta=0.49, mirror=5.0):
    found = {}
    for name in CORNERS:
        found[name] = {"delay_fo2_ps": delay, "delay_fo3_ps": delay * 1.25, "gain_min": gain, "tail_margin_mv": tail,
                       "swing_ratio": swing, "eta": eta, "mirror_error_pct": mirror}
    return found


def test_failures_at_each_bound():
    print("every figure just past its bound is a miss, and a figure just inside is not")
    assert sizing.failures(figures(), BOUNDS) == []
    cases = {"tail_margin_mv": (49.0, 50.0), "gain_min": (1.35, 1.37), "swing_ratio": (0.99, 1.0), "eta": (0.399, 0.4),
             "mirror_error_pct": (9.01, 9.0)}
    for figure, (past, inside) in cases.items():
        for value, missed in ((past, True), (inside, False)):
            found = figures()
            corner = "ss" if figure == "gain_min" else "ss_highres"
            found[corner][figure] = value
            found_missed = sizing.failures(found, BOUNDS)
            print(f"  {figure} = {value} at {corner}: {[text for _, _, text in found_missed]}")
            assert [(name, item) for name, item, _ in found_missed] == ([(corner, figure)] if missed else [])

    print("a missing and a garbled figure are misses")
    found = figures()
    del found["tt"]["eta"]
    found["ff"]["swing_ratio"] = math.nan
    missed = sizing.failures(found, BOUNDS)
    print(f"  {[text for _, _, text in missed]}")
    assert [(name, figure) for name, figure, _ in missed] == [("tt", "eta"), ("ff", "swing_ratio")]


def run_size(monkeypatch, short_list, simulated):
    problem = sizing.Problem.__new__(sizing.Problem)
    problem.delay = lambda sizes: sizes["predicted"] * 1e-12
    monkeypatch.setattr(sizing, "search", lambda problem, jobs: short_list)
    monkeypatch.setattr(sizing, "simulate_short_list", lambda problem, found, folder, jobs: ([{}] * len(found), simulated))
    return sizing.size(problem, BOUNDS)[4]


def candidate(predicted, tail=12):
    return dict(SIZES, tail=tail, predicted=predicted)


def test_simulation_reorders_the_model(monkeypatch):
    print("two candidates that the model and ngspice rank apart: the simulated faster one is kept, in both orders")
    short_list = [candidate(50.0), candidate(55.0)]
    assert run_size(monkeypatch, short_list, [figures(delay=64.0), figures(delay=61.0)]) == 1
    assert run_size(monkeypatch, short_list, [figures(delay=61.0), figures(delay=64.0)]) == 0

    print("the simulated faster one just past the tail margin is refused")
    assert run_size(monkeypatch, short_list, [figures(delay=64.0), figures(delay=61.0, tail=49.0)]) == 0
    assert run_size(monkeypatch, short_list, [figures(delay=61.0, tail=49.0), figures(delay=64.0)]) == 1

    print("delays within the tie keep the smaller tail, in both orders")
    short_list = [candidate(50.0, tail=24), candidate(50.0, tail=8)]
    assert run_size(monkeypatch, short_list, [figures(delay=61.0), figures(delay=61.2)]) == 1
    assert run_size(monkeypatch, list(reversed(short_list)), [figures(delay=61.2), figures(delay=61.0)]) == 0


def test_no_candidate_holds(monkeypatch):
    print("a short list in which every candidate misses a bound stops with the reasons")
    short_list = [candidate(50.0), candidate(55.0)]
    with pytest.raises(SizingError, match="no candidate") as caught:
        run_size(monkeypatch, short_list, [figures(tail=49.0), figures(mirror=11.0)])
    print(f"  {caught.value}")
    assert "tail_margin_mv" in str(caught.value) and "mirror_error_pct" in str(caught.value)


def test_limits_from_the_specification(tmp_path):
    print("the bounds of the search come from the locked rows")
    assert sizing.limits() == BOUNDS

    print("a limits file without the mirror row")
    text = (ROOT / "signoff" / "gimux_cml.limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('name = "cml_bias_mirror"', 'name = "cml_bias_other"'))
    with pytest.raises(SizingError, match="cml_bias_mirror"):
        sizing.limits(path)


# The committed sizing against ngspice

def committed():
    return tomllib.loads(sizing.RESULT.read_text())


@pytest.mark.parametrize("corner", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=DELAY_MISSES[name])) if name in DELAY_MISSES else name
    for name in CORNERS])
def test_predicted_delay(corner):
    result = committed()
    predicted = result["predicted"][corner]["delay_fo2"] * 1e12
    simulated = result["simulated"][corner]["delay_fo2_ps"]
    error = predicted / simulated - 1
    print(f"{corner}: predicted {predicted:.1f} ps, simulated {simulated:.1f} ps at a fan-out of two, error {error:+.1%}")
    assert abs(error) <= 0.10


def test_chosen_meets_every_bound():
    result = committed()
    chosen = [entry for entry in result["candidate"] if entry["chosen"]]
    print(f"{len(result['candidate'])} candidates, {len(chosen)} chosen")
    assert len(chosen) == 1 and not chosen[0]["missed"]
    assert 1 <= len(result["candidate"]) <= sizing.SHORT_LIST
    simulated = {name: result["simulated"][name] for name in CORNERS}
    assert sizing.failures(simulated, sizing.limits()) == []


def test_mirror_against_signoff_sim():
    print("the committed sizing's mirror error at ff against signoff's own run of the cml_bias bench")
    result = subprocess.run(["signoff", "sim", "signoff/gimux_cml.toml", "cml_bias", "--corner", "ff", "--schematic"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr
    match = re.search(r"\bmirror_error_pct=([-+0-9.eE]+)", result.stdout)
    assert match, "signoff sim printed no mirror_error_pct"
    expected = committed()["simulated"]["ff"]["mirror_error_pct"]
    print(f"signoff sim {float(match.group(1)):.3f}%, sizing.toml {expected:.3f}%")
    assert float(match.group(1)) == pytest.approx(expected, abs=0.05)


def test_study_tables_current():
    print("the short list and the predicted against simulated table of doc/mcml_study.rst against sizing.toml")
    text = (ROOT / "doc" / "mcml_study.rst").read_text()
    for table in sizing.study_tables(committed()).strip().split("\n\n"):
        assert table in text, "doc/mcml_study.rst is stale: paste python -m gimux.mcml.sizing --tables"
