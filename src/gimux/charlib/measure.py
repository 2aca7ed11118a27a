"""Waveform measurement"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class WindowError(MeasureError):
    """The output did not settle inside its window, so a longer one is needed."""


def read_wrdata(path, columns, scale="time"):
    """Read an ngspice wrdata file with one shared scale column and a header line.

    A time scale must not go back, and a breakpoint that ngspice wrote twice is dropped. Any
    other scale, such as the v-sweep of a nested DC sweep, is read as it stands.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, too short for a waveform")
    header = lines[0].split()
    if [name.lower() for name in header] != [scale] + [name.lower() for name in columns]:
        raise MeasureError(f"{path}: header {header} is not {scale} and {columns}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if scale == "time":
        steps = np.diff(data[:, 0])
        if np.any(steps < 0):
            raise MeasureError(f"{path}: time goes back")

        # ngspice can write a breakpoint twice at the printed precision
        data = data[np.concatenate((steps > 0, [True]))]
    return {name: data[:, index] for index, name in enumerate([scale] + list(columns))}


def crossing(time, value, level, edge, start, stop):
    """First time in [start, stop] where the value crosses level on the given edge."""
    if not time[0] <= start < stop:
        raise MeasureError(f"window from {start:.4g} to {stop:.4g} s does not lie on the waveform")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    segment_time = np.concatenate(([start], time[inside], [stop]))
    segment_value = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    if edge == "rise":
        hits = np.nonzero((segment_value[:-1] < level) & (segment_value[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((segment_value[:-1] > level) & (segment_value[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    if len(hits) == 0:
        raise WindowError(f"no {edge} through {level:.4g} V between {start:.4g} and {stop:.4g} s")
    index = hits[0]
    t0, t1 = segment_time[index], segment_time[index + 1]
    v0, v1 = segment_value[index], segment_value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def swing_crossing(time, value, low, high, edge, start, stop, share=0.5):
    """First time in [start, stop] where a pin crosses a share of its own swing from low to high on the given edge."""
    if not high > low:
        raise MeasureError(f"a swing from {low:.4g} to {high:.4g} V has no {share:.0%} point")
    level = low + share * (high - low)
    try:
        return crossing(time, value, level, edge, start, stop)
    except WindowError:
        point = "mid-swing" if share == 0.5 else f"{share:.0%} point of its swing"
        raise WindowError(f"no {edge} through its {point} ({level:.4g} V, between {low:.4g} and {high:.4g} V) "
                          f"from {start:.4g} to {stop:.4g} s") from None


def integral(time, value, start, stop):
    """Trapezoidal integral over [start, stop], with the ends interpolated."""
    # ngspice may end a transient a rounding error short of its stop time
    slack = 1e-6 * (time[-1] - time[0])
    if not (time[0] <= start < stop <= time[-1] + slack):
        raise MeasureError(f"integral from {start:.4g} to {stop:.4g} s lies outside the waveform")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, points))


def complete(time, stop):
    """Raise WindowError where a transient stopped short of its window."""
    if time[-1] < stop - 1e-6 * stop:
        raise WindowError(f"the transient stopped at {time[-1]:.4g} s, short of {stop:.4g} s")


def settled(time, value, target, stop, tolerance):
    """Raise WindowError unless the value is within tolerance of target at stop."""
    reached = np.interp(stop, time, value)
    if abs(reached - target) > tolerance:
        raise WindowError(f"{reached:.4g} V at {stop:.4g} s is not within {tolerance:.3g} V of {target:.4g} V")


def input_charge(wave, input_edge, edge_start, window_end):
    """Charge that the input source moves on one edge, positive into the pin on a rise."""
    charge = -integral(wave["time"], wave["iin"], edge_start, window_end)
    return -charge if input_edge == "fall" else charge


def release_figures(wave, vdd, input_edge, held, edge_start, window_end, thresholds):
    """Delay and slew of the driver that held a three-state output, as the output is turned off.

    An output held high is released when its pull-up gate rises, and one held low when its
    pull-down gate falls. Liberty files a release from low under the rise tables.
    """
    if held not in ("rise", "fall"):
        raise ValueError(f"held must be rise or fall, not {held!r}")
    time = wave["time"]
    gate, edge = (wave["pull_up"], "rise") if held == "rise" else (wave["pull_down"], "fall")
    low, middle, high = (vdd * share for share in thresholds)
    settled(time, gate, vdd if edge == "rise" else 0.0, window_end, 0.01 * vdd)
    input_middle = crossing(time, wave["vin"], middle, input_edge, edge_start, window_end)
    first, second = (low, high) if edge == "rise" else (high, low)
    slew = crossing(time, gate, second, edge, edge_start, window_end) - crossing(time, gate, first, edge, edge_start, window_end)
    return {"delay": crossing(time, gate, middle, edge, edge_start, window_end) - input_middle, "slew": slew,
            "released": "fall" if held == "rise" else "rise"}


def edge_figures(wave, vdd, input_edge, output_edge, edge_start, window_end, load, thresholds):
    """Delay, output slew, input charge and internal energy of one input edge.

    The load's C V^2 / 2 comes off every edge, because a timer adds it as switching power.
    """
    time, vin, vout = wave["time"], wave["vin"], wave["vout"]
    low, middle, high = (vdd * share for share in thresholds)
    tolerance = 0.01 * vdd
    settled(time, vout, vdd if output_edge == "rise" else 0.0, window_end, tolerance)
    settled(time, vin, vdd if input_edge == "rise" else 0.0, window_end, tolerance)

    input_middle = crossing(time, vin, middle, input_edge, edge_start, window_end)
    output_middle = crossing(time, vout, middle, output_edge, edge_start, window_end)
    first, second = (low, high) if output_edge == "rise" else (high, low)
    slew = crossing(time, vout, second, output_edge, edge_start, window_end) - \
        crossing(time, vout, first, output_edge, edge_start, window_end)

    charge = input_charge(wave, input_edge, edge_start, window_end)
    energy = supply_energy(wave, vdd, edge_start, window_end) - load * vdd * vdd / 2
    return {"delay": output_middle - input_middle, "slew": slew, "charge": charge, "energy": energy}


def supply_energy(wave, vdd, edge_start, window_end):
    """Energy of one edge from both rails, less the leakage at the window's end.

    The charge that leaves VDD and the charge that reaches VSS differ by what the input
    source and the load move, so each edge takes their mean. Over a rise and a fall the
    mean adds up to the VDD charge alone, and the input's coupling through the gates is
    shared between the two edges instead of making one of them negative.
    """
    time = wave["time"]
    drawn = -integral(time, wave["ivdd"], edge_start, window_end)
    returned = integral(time, wave["ivss"], edge_start, window_end)
    settled_current = (-float(np.interp(window_end, time, wave["ivdd"])) + float(np.interp(window_end, time, wave["ivss"]))) / 2
    return vdd * ((drawn + returned) / 2 - settled_current * (window_end - edge_start))


def swing_edge_figures(wave, vdd, pins, input_edge, output_edge, edge_start, window_end, load, thresholds, output_levels, settle=0.02):
    """Delay, output slew, input charges and internal energy of one edge of a reduced-swing pair.

    pins gives the (low, high) drive levels of vin and of vin_n, the complement, which moves
    the other way. output_levels holds where the output settles after an input fall and after
    an input rise, and the output is timed between the shares of that swing. It must come within
    settle of that swing of its level by the window's end.
    """
    time, vin, vout = wave["time"], wave["vin"], wave["vout"]
    low, high = sorted(output_levels)
    after = output_levels[1 if input_edge == "rise" else 0]
    if after != (high if output_edge == "rise" else low):
        raise MeasureError(f"an input {input_edge} leaves the output at {after:.4g} V, which is no {output_edge} "
                           f"between {low:.4g} and {high:.4g} V")
    settled(time, vout, after, window_end, settle * (high - low))
    complement_edge = "fall" if input_edge == "rise" else "rise"
    for name, edge in (("vin", input_edge), ("vin_n", complement_edge)):
        pin_low, pin_high = pins[name]
        settled(time, wave[name], pin_high if edge == "rise" else pin_low, window_end, 0.01 * (pin_high - pin_low))

    input_middle = swing_crossing(time, vin, *pins["vin"], input_edge, edge_start, window_end)
    output_middle = swing_crossing(time, vout, low, high, output_edge, edge_start, window_end, thresholds[1])
    first, second = (thresholds[0], thresholds[2]) if output_edge == "rise" else (thresholds[2], thresholds[0])
    slew = swing_crossing(time, vout, low, high, output_edge, edge_start, window_end, second) - \
        swing_crossing(time, vout, low, high, output_edge, edge_start, window_end, first)

    charge = input_charge(wave, input_edge, edge_start, window_end)
    complement_charge = input_charge({"time": time, "iin": wave["iin_n"]}, complement_edge, edge_start, window_end)
    energy = supply_energy(wave, vdd, edge_start, window_end) - load * vdd * vdd / 2
    return {"delay": output_middle - input_middle, "slew": slew, "charge": charge, "complement_charge": complement_charge, "energy": energy}


def passive_figures(wave, vdd, input_edge, edge_start, window_end, levels, tolerance, input_levels=None):
    """Energy of an input edge that moves no output, which must stay within tolerance of its level."""
    time = wave["time"]
    low, high = input_levels or (0.0, vdd)
    settled(time, wave["vin"], high if input_edge == "rise" else low, window_end, 0.01 * (high - low))
    for name, level in levels.items():
        inside = (time >= edge_start) & (time <= window_end)
        worst = float(np.max(np.abs(wave[name][inside] - level)))
        if worst > tolerance:
            raise MeasureError(f"{name} moved {worst:.3g} V from {level:.3g} V on an input {input_edge} that should move no output")
    return {"charge": input_charge(wave, input_edge, edge_start, window_end), "energy": supply_energy(wave, vdd, edge_start, window_end)}
