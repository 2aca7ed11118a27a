"""VCO start-up and period readings"""

import math

import numpy as np

from ..charlib.measure import MeasureError, read_wrdata

# A ring must reach half the static swing within LIMIT periods of the kick.
LIMIT = 20
PERIODS = 4


def read_ring(path, column="ring"):
    wave = read_wrdata(path, [column])
    return wave["time"], wave[column]


def rising(time, value, start):
    """Times after start at which the value rises through zero, interpolated."""
    after = time >= start
    time, value = time[after], value[after]
    hits = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    return time[hits] - value[hits] * (time[hits + 1] - time[hits]) / (value[hits + 1] - value[hits])


def period(time, value, start, count=PERIODS):
    """Mean rise-to-rise period over the last count periods after start."""
    edges = rising(time, value, start)
    if len(edges) < count + 1:
        raise MeasureError(f"{len(edges)} rising zero crossings after {start * 1e9:.3f} ns, "
                           f"too few for {count} periods (the ring latched, stopped or grew late in the run)")
    return float(edges[-1] - edges[-count - 1]) / count


def grown(time, value, start, threshold):
    """First time after start at which the magnitude reaches threshold, or None."""
    hits = np.nonzero((time >= start) & (np.abs(value) >= threshold))[0]
    return float(time[hits[0]]) if len(hits) else None


def amplitude(time, value, start):
    """Half the peak-to-peak value from start to the end."""
    window = value[time >= start]
    if len(window) < 2:
        raise MeasureError(f"{len(window)} samples after {start * 1e9:.3f} ns, too few for an amplitude")
    return float(window.max() - window.min()) / 2


def startup(time, value, kick, swing, limit=LIMIT, count=PERIODS):
    """Start-up verdict, period and end amplitude of a ring differential kicked at time kick.

    The ring has started when its peak reaches half the static swing within limit periods
    of the kick, and the amplitude over the last quarter of the run is still that large.
    The period is taken from the last count periods after that point.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 3:
        raise MeasureError(f"{len(time)} times and {len(value)} values do not make a waveform")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("a sample of the waveform is not finite")
    if not time[0] <= kick < time[-1]:
        raise MeasureError(f"the kick at {kick * 1e9:.3f} ns lies outside the waveform")
    if not math.isfinite(swing) or swing <= 0:
        raise MeasureError(f"a static swing of {swing!r} V gives no start-up threshold")

    # judge the end, then the growth
    threshold = swing / 2
    end = amplitude(time, value, time[-1] - (time[-1] - time[0]) / 4)
    reached = grown(time, value, kick, threshold)
    result = {"threshold": threshold, "amplitude": end, "grown": reached, "period": None, "periods": None}
    if reached is None:
        return dict(result, started=False, verdict="did not start")

    # count the periods to growth with the running period
    found = period(time, value, reached, count)
    periods = (reached - kick) / found
    started = periods <= limit and end >= threshold
    return dict(result, period=found, periods=periods, started=started,
                verdict="started" if started else "did not start")
