"""MCML VCO readings on synthetic rings"""

from pathlib import Path

import numpy as np
import pytest

from gimux.charlib.measure import MeasureError
from gimux.mcml import vco

CASES = Path(__file__).resolve().parent / "cases" / "mcml"

PERIOD = 800e-12
KICK = 20e-12
SWING = 0.3


def ring(rate, stop=30e-9, step=2e-12, start=1e-3, limit=0.3):
    """A sine of known period from the kick on, its envelope growing (or decaying) by rate per period."""
    time = np.arange(0, stop, step)
    since = np.clip(time - KICK, 0, None)
    envelope = np.minimum(start * rate ** (since / PERIOD), limit)
    return time, envelope * np.sin(2 * np.pi * since / PERIOD)


def test_growing_ring_starts_with_its_period():
    time, value = ring(3.0)
    found = vco.startup(time, value, KICK, SWING)
    print(f"period {found['period'] * 1e12:.3f} ps after {found['periods']:.2f} periods")
    assert found["verdict"] == "started"
    assert found["period"] == pytest.approx(PERIOD, rel=1e-4)
    assert found["amplitude"] == pytest.approx(0.3, rel=1e-3)

    # the envelope reaches half the swing after log(150) / log(3) periods, and a peak follows within half a period
    envelope = np.log(150) / np.log(3)
    assert envelope <= found["periods"] <= envelope + 0.5


def test_decaying_ring_did_not_start():
    time, value = ring(0.7)
    found = vco.startup(time, value, KICK, SWING)
    assert found["verdict"] == "did not start"
    assert not found["started"]
    assert found["period"] is None


def test_slow_growth_did_not_start():
    # half the swing after about 24 periods, beyond the limit of 20
    time, value = ring(1.23, stop=40e-9)
    found = vco.startup(time, value, KICK, SWING)
    print(f"grown after {found['periods']:.1f} periods")
    assert found["periods"] > vco.LIMIT
    assert found["verdict"] == "did not start"


def test_latched_ring_fails():
    time, value = ring(3.0, stop=5e-9)
    value[time > 2.5e-9] = SWING
    with pytest.raises(MeasureError, match="too few for 4 periods"):
        vco.startup(time, value, KICK, SWING)


def test_short_waveform_fails():
    time, value = vco.read_ring(CASES / "vco_short.txt")
    with pytest.raises(MeasureError, match=r"2 rising zero crossings .* too few for 4 periods"):
        vco.startup(time, value, KICK, SWING)


def test_missing_waveform_fails():
    with pytest.raises(MeasureError, match="no waveform file"):
        vco.read_ring(CASES / "vco_missing.txt")


def test_no_swing_fails():
    time, value = ring(3.0)
    with pytest.raises(MeasureError, match="no start-up threshold"):
        vco.startup(time, value, KICK, 0.0)
