"""MCML figures: swing bound, swing ratio, eta"""

import math

import numpy as np


class FigureError(Exception):
    pass


def swing_bound(vgs, vth):
    """Least input swing that steers the whole tail current, sqrt(2) (VGS - Vth) at balance."""
    overdrive = vgs - vth
    if not math.isfinite(overdrive) or overdrive <= 0:
        raise FigureError(f"data pair at balance has VGS {vgs:.4g} V and Vth {vth:.4g} V, so no overdrive")
    return math.sqrt(2) * overdrive


def peaks(differential, settle=0):
    """Positive and negative peak of a differential waveform, both as magnitudes.

    The first settle samples are left out, so the start-up of a transient does not count.
    """
    values = np.asarray(differential, dtype=float)[settle:]
    if values.size < 3:
        raise FigureError(f"{values.size} samples after settling, too few for peaks")
    if not np.all(np.isfinite(values)):
        raise FigureError("a differential sample is not finite")
    high, low = float(values.max()), float(values.min())
    if high <= 0 or low >= 0:
        raise FigureError(f"the differential output never changes sign (from {low:.4g} to {high:.4g} V)")
    return high, -low


def swing(differential, settle=0):
    """The smaller one-sided peak of Y - Y_N, which is I R for a full steer."""
    return min(peaks(differential, settle))


def swing_ratio(one_sided, vgs, vth):
    return one_sided / swing_bound(vgs, vth)


def eta(differential, settle=0):
    """Output balance, the smaller one-sided peak over the peak-to-peak swing."""
    high, low = peaks(differential, settle)
    return min(high, low) / (high + low)


def gain(output_span, input_span):
    """Differential gain from two differential spans, refusing a zero input."""
    if not input_span or not math.isfinite(input_span) or not math.isfinite(output_span):
        raise FigureError(f"gain of {output_span!r} over {input_span!r} is undefined")
    return abs(output_span / input_span)
