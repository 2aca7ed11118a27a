"""Committed MCML study files against the rebuilt ones"""

import math
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "mcml"
COMMITTED = ROOT / "src" / "gimux" / "mcml"
TOLERANCE = 0.01


def differences(committed, built, place=""):
    """Keys and numbers that differ, numbers by more than the tolerance."""
    found = []
    for key in sorted(set(committed) | set(built)):
        where = f"{place}.{key}" if place else key
        if key not in committed or key not in built:
            found.append(f"{where} only in one file")
        elif isinstance(committed[key], dict) and isinstance(built[key], dict):
            found += differences(committed[key], built[key], where)
        elif isinstance(committed[key], list) and isinstance(built[key], list) and len(committed[key]) == len(built[key]):
            found += differences(dict(enumerate(committed[key])), dict(enumerate(built[key])), where)
        elif isinstance(committed[key], (int, float)) and isinstance(built[key], (int, float)):
            if not math.isclose(committed[key], built[key], rel_tol=TOLERANCE, abs_tol=1e-12):
                found.append(f"{where}: {committed[key]} committed, {built[key]} built")
        elif committed[key] != built[key]:
            found.append(f"{where}: {committed[key]!r} committed, {built[key]!r} built")
    return found


def read(path):
    if not path.is_file():
        pytest.fail(f"{path}: missing (run make mcml-sizing)")
    return tomllib.loads(path.read_text())


@pytest.mark.parametrize("name", ["fit.toml", "sizing.toml"])
def test_table(name):
    print(f"comparing {name} with the rebuilt one")
    found = differences(read(COMMITTED / name), read(BUILT / name))
    assert not found, f"{name} differs from build/mcml (run make mcml): " + "; ".join(found[:5])


@pytest.mark.parametrize("cell", ["gimux_cml_mux2", "gimux_cml_bias"])
def test_schematic(cell):
    print(f"comparing cdl/{cell}.cdl with the rebuilt one")
    built = BUILT / "cdl" / f"{cell}.cdl"
    if not built.is_file():
        pytest.fail(f"{built}: missing (run make mcml-sizing)")
    assert (ROOT / "cdl" / f"{cell}.cdl").read_text() == built.read_text()


def test_differences():
    print("a number 1% out, a missing key and a changed count are found, a close number is not")
    committed = {"mux2": {"load_length": 8.01e-6, "data_fingers": 2, "tail_fingers": 12}}
    assert differences(committed, {"mux2": {"load_length": 8.01e-6 * 1.005, "data_fingers": 2, "tail_fingers": 12}}) == []
    assert differences(committed, {"mux2": {"load_length": 8.01e-6 * 1.011, "data_fingers": 2, "tail_fingers": 12}})
    assert differences(committed, {"mux2": {"load_length": 8.01e-6, "data_fingers": 2}})
    assert differences(committed, {"mux2": {"load_length": 8.01e-6, "data_fingers": 3, "tail_fingers": 12}})

    print("candidates compared entry by entry, and a short list of another length")
    listed = {"candidate": [{"rank": 1, "tt": {"delay_fo2_ps": 61.0}}, {"rank": 2, "tt": {"delay_fo2_ps": 62.0}}]}
    close = {"candidate": [{"rank": 1, "tt": {"delay_fo2_ps": 61.2}}, {"rank": 2, "tt": {"delay_fo2_ps": 62.0}}]}
    assert differences(listed, close) == []
    far = {"candidate": [{"rank": 1, "tt": {"delay_fo2_ps": 61.0}}, {"rank": 2, "tt": {"delay_fo2_ps": 63.0}}]}
    assert differences(listed, far) == ["candidate.1.tt.delay_fo2_ps: 62.0 committed, 63.0 built"]
    assert differences(listed, {"candidate": listed["candidate"][:1]})
