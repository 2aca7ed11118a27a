"""MCML device fit checks"""

from pathlib import Path

import numpy as np
import pytest

from gimux.mcml import fit
from gimux.mcml.fit import FitError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mcml"

# W/L = 2 for the switching forms, W = 4 um over L = 1 um for the tail
W, L = 2e-6, 1e-6
SWITCH = {"k": 100e-6, "vth0": 0.4, "body": 0.2, "alpha": 2.0, "lam": 0.5, "a": 0.5}
TAIL = {"k": 100e-6, "vth": 0.3, "alpha": 1.5, "length": 1e-6}

KNOWN = {
    "data": {"k": 80e-6, "vth0": 0.42, "body": 0.1, "alpha": 1.4},
    "data_clm": {"k": 65e-6, "vth0": 0.41, "body": 0.12, "alpha": 1.3, "lam": 0.4},
    "select": {"k": 300e-6, "vth0": 0.45, "body": 0.11, "a": 0.8, "lam": -1.5},
    "tail": {"k": 90e-6, "vth": 0.25, "alpha": 1.6},
    "tail_clm": {"k": 85e-6, "vth": 0.24, "alpha": 1.7, "lam": 0.3},
}


def grid(form):
    """Bias points of a synthetic sweep in the region of each form."""
    if form == "select":
        vds, overdrive, vsb = np.linspace(0.01, 0.15, 8), np.linspace(0.1, 0.45, 8), (0.1, 0.2, 0.3)
    elif form in ("tail", "tail_clm"):
        vds, overdrive, vsb = np.linspace(0.2, 0.5, 4), np.linspace(0.05, 0.35, 8), (0.0,)
    else:
        vds, overdrive, vsb = np.linspace(0.25, 0.6, 6), np.linspace(0.05, 0.4, 8), (0.15, 0.25, 0.35)
    threshold = KNOWN[form].get("vth0", KNOWN[form].get("vth"))
    points = [(threshold + 0.1 * source + step, drain, source) for source in vsb for step in overdrive for drain in vds]
    vgs, vds, vsb = (np.array(column) for column in zip(*points))
    return {"vgs": vgs, "vds": vds, "vsb": vsb, "used": fit.checkerboard(len(vgs) // len(np.unique(vds)), len(np.unique(vds)))}


def test_models_by_hand():
    print("model functions against hand-worked currents")

    # vth = 0.4 + 0.2 * 0.5 = 0.5, so 0.4 V of overdrive: 100 uA * 2 * 0.16 = 32 uA
    assert fit.saturation(0.9, 0.5, SWITCH, W, L) == pytest.approx(32e-6)

    # 32 uA * (1 + 0.5 * 0.4)
    assert fit.saturation_clm(0.9, 0.4, 0.5, SWITCH, W, L) == pytest.approx(38.4e-6)

    # 100 uA * 2 * (0.4 + 0.5 * 0.2) * 0.2 * (1 + 0.5 * 0.2)
    assert fit.triode(0.9, 0.2, 0.5, SWITCH, W, L) == pytest.approx(22e-6)

    # 100 uA * 4 * 0.25 ** 1.5
    assert fit.tail(0.55, TAIL, 4e-6) == pytest.approx(50e-6)

    # 50 uA * (1 + 0.5 * 0.3)
    assert fit.tail_clm(0.55, 0.3, dict(TAIL, lam=0.5), 4e-6) == pytest.approx(57.5e-6)

    print("the same on arrays, off below the threshold")
    currents = fit.saturation(np.array([0.4, 0.9]), np.array([0.5, 0.5]), SWITCH, W, L)
    assert currents == pytest.approx([0.0, 32e-6])
    assert fit.tail(np.array([0.2, 0.55]), TAIL, 4e-6) == pytest.approx([0.0, 50e-6])


@pytest.mark.parametrize("form", list(fit.FORMS))
def test_fit_gives_back_constants(form):
    print(f"fitting {form} to a sweep made by its own model")
    length = fit.TAIL_LENGTHS[0] if form.startswith("tail") else fit.SWITCH_LENGTH
    points = grid(form)
    points["ids"] = fit.current(form, points, KNOWN[form], fit.WIDTH, length)
    constants = fit.fit_current(form, points, fit.WIDTH, length)
    for name, value in KNOWN[form].items():
        print(f"  {name}: {constants[name]:.6g} for {value:.6g}")
        assert constants[name] == pytest.approx(value, rel=1e-4, abs=1e-6)
    assert constants["max_error_pct"] < 0.01
    assert constants["holdout_max_error_pct"] < 0.01


def test_reader_takes_a_sweep():
    print("reading a clean sweep file")
    columns = fit.read_sweep(CASES / "good.txt", least=fit.LEAST)
    assert len(columns["v(d)"]) == 6
    assert columns["i(vd)"] == pytest.approx(-columns[f"{fit.DEVICE}[ids]"])


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no waveform file"),
    ("empty.txt", "too short"),
    ("fields.txt", "fields"),
    ("garbled.txt", "not a number"),
    ("nan.txt", "not finite"),
    ("short.txt", "fewer"),
])
def test_reader_refuses(name, message):
    print(f"reading {name}, expecting a refusal")
    assert (CASES / name).exists() == (name != "missing.txt")
    with pytest.raises(FitError, match=message) as caught:
        fit.read_sweep(CASES / name, least=fit.LEAST)
    assert name in str(caught.value)


def test_fit_past_limit_raises():
    print("a sweep that one point in two triples, past the error limit")
    points = grid("data")
    points["ids"] = fit.current("data", points, KNOWN["data"], fit.WIDTH, fit.SWITCH_LENGTH)
    points["ids"][points["used"]] *= np.where(np.arange(points["used"].sum()) % 2 == 0, 1.0, 3.0)
    with pytest.raises(FitError, match="largest error"):
        fit.fit_current("data", points, fit.WIDTH, fit.SWITCH_LENGTH)


def test_fit_needs_points():
    print("a fit with fewer used points than constants")
    points = {name: values[:6] for name, values in grid("data").items()}
    points["ids"] = fit.current("data", points, KNOWN["data"], fit.WIDTH, fit.SWITCH_LENGTH)
    with pytest.raises(FitError, match="fewer"):
        fit.fit_current("data", points, fit.WIDTH, fit.SWITCH_LENGTH)


def test_committed_table():
    print("loading the committed table")
    table = fit.load()
    names = [corner["name"] for corner in fit.read_corners()]
    assert all(name in table for name in names)
    assert fit.TABLE.read_text().startswith("# Written by src/gimux/mcml/fit.py")
    text = fit.format_table(table)
    print(text)
    assert "8.2e-05" in text and all(name in text for name in names)


def test_load_refuses_missing_corner(tmp_path):
    print("a table without the ss corner, then one without a key")
    table = fit.load()
    corners = [corner for corner in fit.read_corners() if corner["name"] != "ss"]
    path = tmp_path / "fit.toml"
    path.write_text(fit.table_text(corners, table))
    with pytest.raises(FitError, match="no corner ss"):
        fit.load(path)

    path.write_text(fit.table_text(fit.read_corners(), table).replace("\nalpha = ", "\nslope = ", 1))
    with pytest.raises(FitError, match="alpha"):
        fit.load(path)

    with pytest.raises(FitError, match="no fit table"):
        fit.load(tmp_path / "none.toml")


def test_ngspice_sweep_at_tt(tmp_path):
    print("a small data-level sweep of sg13_lv_nmos at tt in ngspice")
    corner = next(corner for corner in fit.read_corners() if corner["name"] == "tt")
    sweep = fit.Sweep("data", fit.SWITCH_LENGTH, (0.15, 0.35), (0.25, 0.55, 0.1), (0.05, 0.4, 0.05), 0.4)
    with fit.Ngspice(tmp_path) as sim:
        points = fit.measure(sim, corner, sweep)
    print(f"  {len(points['ids'])} points, PSP vth {points['threshold']}")
    assert len(points["ids"]) == 2 * 4 * 8
    constants = fit.fit_current("data_clm", points, sweep.width, sweep.length)
    print(f"  errors {constants['max_error_pct']:.1f}% fitted, {constants['holdout_max_error_pct']:.1f}% held out")
    assert constants["max_error_pct"] < fit.MAX_ERROR_PCT
    assert 0.2 < constants["vth0"] < 0.6
