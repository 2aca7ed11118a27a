"""Ring figures from a transient and an extracted netlist"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..charlib.measure import MeasureError, read_wrdata

EDGES = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnum])?", re.IGNORECASE)


class RingError(Exception):
    pass


@dataclass
class Edges:
    """Mid-supply crossing times of one net."""
    rise: np.ndarray
    fall: np.ndarray

    def of(self, edge):
        return self.rise if edge == "rise" else self.fall


# Transient

def read_transient(path, columns, stop):
    """Waveform of an ngspice wrdata file that must reach its stop time."""
    try:
        wave = read_wrdata(path, columns)
    except MeasureError as error:
        raise RingError(str(error)) from None
    reached = wave["time"][-1]
    if reached < stop * (1 - 1e-6):
        raise RingError(f"{path}: the transient ends at {reached * 1e12:.6g} ps, short of {stop * 1e12:.6g} ps")
    return wave


def crossings(time, value, level):
    """Times where the value crosses level going up and going down, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    above = value >= 0
    found = {}
    for edge, hits in (("rise", ~above[:-1] & above[1:]), ("fall", above[:-1] & ~above[1:])):
        index = np.nonzero(hits)[0]
        v0, v1 = value[index], value[index + 1]
        found[edge] = time[index] - v0 * (time[index + 1] - time[index]) / (v1 - v0)
    return Edges(found["rise"], found["fall"])


def net_crossings(wave, columns, level):
    """Crossings of every stage net, by net name; a net that never crosses fails."""
    found = {net: crossings(wave["time"], wave[column], level) for net, column in columns.items()}
    silent = [net for net, edges in found.items() if len(edges.rise) + len(edges.fall) == 0]
    if len(silent) == len(found):
        raise RingError(f"the ring does not oscillate: no stage net crosses {level:.4g} V")
    if silent:
        raise RingError(f"stage nets {', '.join(silent)} never cross {level:.4g} V")
    return found


def cycles(edges, net, settle, measure):
    """Rising crossings that bound the measured cycles of one net, after the settling cycles."""
    need = settle + measure + 1
    if len(edges.rise) < 2:
        raise RingError(f"the ring does not oscillate: {net} rises {len(edges.rise)} times")
    if len(edges.rise) < need:
        raise RingError(f"{net} rises {len(edges.rise)} times, too few for {settle} settling and {measure} measured cycles")
    return edges.rise[settle:need]


def period(bounds):
    """Mean length of the measured cycles."""
    return float((bounds[-1] - bounds[0]) / (len(bounds) - 1))


def check_cycles(found, bounds):
    """Every net crosses exactly once on each edge in every measured cycle."""
    for net, edges in found.items():
        for edge in EDGES:
            counts = np.diff(np.searchsorted(edges.of(edge), bounds, side="left"))
            odd = np.nonzero(counts != 1)[0]
            if len(odd):
                cycle = odd[0]
                raise RingError(f"{net} crosses {counts[cycle]} times on its {edge} between "
                                f"{bounds[cycle] * 1e9:.4g} and {bounds[cycle + 1] * 1e9:.4g} ns, where one crossing is due")


def stage_delay(output, source, edge, inverting, bounds, name):
    """Mean delay of one output edge from the matching input crossing, over the measured cycles."""
    input_edge = OPPOSITE[edge] if inverting else edge
    ends = output.of(edge)
    ends = ends[(ends >= bounds[0]) & (ends < bounds[-1])]
    starts = source.of(input_edge)
    delays = []
    for end in ends:
        before = starts[starts < end]
        if len(before) == 0:
            raise RingError(f"{name}: no input {input_edge} before its output {edge} at {end * 1e9:.4g} ns")
        delays.append(end - before[-1])
    if not delays:
        raise RingError(f"{name}: no output {edge} in the measured cycles")
    cycle = period(bounds)
    delays = np.array(delays)
    if np.any(delays >= cycle / 2):
        raise RingError(f"{name}: a {edge} delay of {delays.max() * 1e12:.4g} ps is half a period or more, "
                        f"so an input crossing is missing")
    return float(delays.mean())


def stage_delays(stages, found, bounds):
    """Rise and fall delay of every stage, by stage index.

    stages holds (index, input net, output net, inverting) for each stage.
    """
    delays = {}
    for index, source, output, inverting in stages:
        name = f"stage {index} ({source} to {output})"
        delays[index] = {edge: stage_delay(found[output], found[source], edge, inverting, bounds, name) for edge in EDGES}
    return delays


# Spreads

def spread(values, what):
    """(max - min) / mean in percent."""
    values = np.asarray(list(values), dtype=float)
    if len(values) < 2:
        raise RingError(f"{what}: {len(values)} values, too few for a spread")
    mean = values.mean()
    if not np.all(np.isfinite(values)) or mean <= 0:
        raise RingError(f"{what}: values {values.tolist()} have no positive mean")
    return float((values.max() - values.min()) / mean * 100)


def delay_spread(delays, indices):
    """Spread of each edge's delay over the given stages, and the worse of the two."""
    found = {edge: spread((delays[index][edge] for index in indices), f"{edge} delay spread") for edge in EDGES}
    found["worst"] = max(found["rise"], found["fall"])
    return found


# Capacitance

def number(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise RingError(f"{where}: {text!r} is not a value")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * (1e6 if suffix == "meg" else SCALES[suffix])


def subckt_lines(path, name):
    """Element lines of one subcircuit, continuation lines joined, numbered as in the file."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no netlist")
    lines, inside, found = [], False, False
    for position, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if found:
                raise RingError(f"{path}: two subcircuits named {name}")
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside:
            lines.append((position, line))
    if not found:
        raise RingError(f"{path}: no .subckt {name}")
    return lines


def capacitors(path, name):
    """Every capacitor of one subcircuit as (net, net, farads), nets in lower case."""
    found = []
    for line_number, line in subckt_lines(path, name):
        if line[0].upper() != "C":
            continue
        words = line.split()
        where = f"{path}:{line_number}"
        if len(words) != 4:
            raise RingError(f"{where}: capacitor line {line!r} is not 'Cname net net value'")
        value = number(words[3], where)
        if value < 0:
            raise RingError(f"{where}: negative capacitance {value:g}")
        found.append((words[1].lower(), words[2].lower(), value))
    return found


def net_capacitance(found, net, where):
    """Sum of every capacitor that touches a net, coupling included."""
    net = net.lower()
    touching = [value for first, second, value in found if net in (first, second)]
    if not touching:
        raise RingError(f"{where}: no capacitor on net {net}")
    return float(sum(touching))


def routing_capacitance(flat, net, pins):
    """A stage net's flat capacitance less each cell's own capacitance on its pin of that net.

    pins holds the own capacitance of every cell pin on the net, driver included.
    """
    routing = flat - sum(pins)
    if routing < 0:
        raise RingError(f"net {net}: the cells' own pin capacitance, {sum(pins) * 1e15:.4g} fF, exceeds "
                        f"the net's {flat * 1e15:.4g} fF")
    return routing


class CellCapacitance:
    """Each cell's own extracted capacitance on its pins, read once per cell."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cells = {}

    def pin(self, cell, pin):
        if cell not in self.cells:
            path = self.folder / f"{cell}.spice"
            self.cells[cell] = (path, capacitors(path, cell))
        path, found = self.cells[cell]
        return net_capacitance(found, pin, f"{path} ({cell})")
