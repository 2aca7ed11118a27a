"""Liberty period of a ring"""

from dataclasses import dataclass, field

import numpy as np

from ..views.delays import AXES, LibertyError, parsed, text

EDGES = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}
PASSES = 20
SETTLED = 1e-9


@dataclass
class StageArc:
    """One stage as a timing tool sees it: its arc, the side levels and what its output drives."""
    index: int
    instance: str
    cell: str
    source: str
    output: str
    side: dict
    loads: list
    routing: float = 0.0


@dataclass
class StageTiming:
    stage: StageArc
    when: str
    inverting: bool
    load: dict = field(default_factory=dict)
    slew_in: dict = field(default_factory=dict)
    delay: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)


def evaluate(expression, levels, where):
    """Value of a Liberty function with every pin it names at a known level."""
    function, symbols = parsed(expression, where)
    unknown = sorted(set(symbols) - set(levels))
    if unknown:
        raise LibertyError(f"{where}: {', '.join(unknown)} in {expression!r} are at no known level")
    return bool(function.subs({symbols[name]: levels[name] for name in symbols}))


def select_arc(liberty, cell, stage, where):
    """The one arc from the stage's input that holds with its side inputs at their levels.

    A conditional arc whose when is false is dropped, and the default arc is dropped where a
    conditional one holds, as a timing tool does with constants on the side inputs.
    """
    arcs = [timing for timing in liberty.pin(cell, stage.output).get_groups("timing")
            if stage.source in text(timing.get("related_pin", "")).split()
            and text(timing.get("timing_type", "combinational")) == "combinational"]
    held = [timing for timing in arcs if timing.get("when") is not None
            and evaluate(text(timing.get("when")), stage.side, f"{where} when")]
    kept = held or [timing for timing in arcs if timing.get("when") is None]
    if len(kept) != 1:
        liberty.fail(f"{where}: {len(kept)} arcs from {stage.source} to {stage.output} hold, expected one")
    return kept[0]


def inverting(liberty, cell, arc, stage, where):
    """Whether the output moves against the input, from the arc's sense or, for a non-unate arc, the function."""
    sense = text(arc.get("timing_sense", ""))
    if sense in ("positive_unate", "negative_unate"):
        return sense == "negative_unate"
    if sense != "non_unate":
        liberty.fail(f"{where}: timing_sense {sense!r}")
    function = text(liberty.pin(cell, stage.output).get("function", ""))
    low, high = (evaluate(function, {**stage.side, stage.source: level}, f"{where} function") for level in (False, True))
    if low == high:
        liberty.fail(f"{where}: {stage.output} does not follow {stage.source} with the side inputs at their levels")
    return not high


def pin_load(liberty, cell, pin, edge):
    """Capacitance of an input pin on one edge of its net, in library units."""
    group = liberty.pin(liberty.cell(cell), pin)
    where = f"cell {cell} pin {pin}"
    for name in (f"{edge}_capacitance", "capacitance"):
        if group.get(name) is not None:
            return liberty.number(group, name, where)
    liberty.fail(f"{where} has no capacitance")


def table(liberty, arc, name, where):
    """Slew index, load index and values of one table, in library units."""
    slews, loads, values = liberty.grid(arc, name, AXES, where)
    if len(slews) < 2 or len(loads) < 2:
        liberty.fail(f"{where} {name}: {len(slews)} slews and {len(loads)} loads, too few to interpolate")
    if np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
        liberty.fail(f"{where} {name}: indices do not rise")
    return slews, loads, values


def bilinear(liberty, arc, name, slew, load, where):
    """Bilinear interpolation in the grid cell round the point; a point off the grid fails."""
    slews, loads, values = table(liberty, arc, name, where)
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        liberty.fail(f"{where} {name}: slew {slew:.6g} and load {load:.6g} lie outside the table's "
                     f"{slews[0]:g} to {slews[-1]:g} by {loads[0]:g} to {loads[-1]:g}, and are not extrapolated")
    i = min(int(np.searchsorted(slews, slew, side="right")) - 1, len(slews) - 2)
    j = min(int(np.searchsorted(loads, load, side="right")) - 1, len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def prepare(liberty, stage):
    """The stage's arc, its sense and its load on each edge (library units)."""
    where = f"stage {stage.index} ({stage.instance}, {stage.cell} {stage.source} to {stage.output})"
    cell = liberty.cell(stage.cell)
    if liberty.pin(cell, stage.output).get("capacitance") not in (None, 0, 0.0):
        liberty.fail(f"{where}: output pin {stage.output} has a capacitance of its own, which the sum does not take")
    arc = select_arc(liberty, cell, stage, where)
    timing = StageTiming(stage, text(arc.get("when", "")), inverting(liberty, cell, arc, stage, where))
    routing = stage.routing / liberty.capacitance
    for edge in EDGES:
        timing.load[edge] = routing + sum(pin_load(liberty, cell_name, pin, edge) for cell_name, pin in stage.loads)
    return timing, arc, where


def ring_sum(liberty, stages, passes=PASSES):
    """Delay and slew of every stage, iterated round the ring until every slew settles.

    Each stage takes its input slew from the stage before it, on the edge that makes its
    output edge. Returns the stages' timing (times in seconds, loads in farads) and the
    Liberty period, the sum of every stage's rise and fall delay.
    """
    prepared = [prepare(liberty, stage) for stage in stages]

    # start every slew at the first grid slew of its own table
    slews = []
    for timing, arc, where in prepared:
        slews.append({edge: table(liberty, arc, f"{edge}_transition", where)[0][0] for edge in EDGES})

    for _ in range(passes):
        change = 0.0
        for position, (timing, arc, where) in enumerate(prepared):
            before = slews[position - 1]
            for edge in EDGES:
                slew = before[OPPOSITE[edge] if timing.inverting else edge]
                timing.slew_in[edge] = slew
                timing.delay[edge] = bilinear(liberty, arc, f"cell_{edge}", slew, timing.load[edge], where)
                new = bilinear(liberty, arc, f"{edge}_transition", slew, timing.load[edge], where)
                change = max(change, abs(new - slews[position][edge]))
                slews[position][edge] = new
                timing.slew[edge] = new
        if change <= SETTLED:
            break
    else:
        raise LibertyError(f"{liberty.path}: the slews have not settled after {passes} passes round the ring "
                           f"(last change {change * liberty.time * 1e12:.3g} ps)")

    # convert to seconds and farads
    timings = []
    for timing, _, _ in prepared:
        for values, scale in ((timing.delay, liberty.time), (timing.slew, liberty.time),
                              (timing.slew_in, liberty.time), (timing.load, liberty.capacitance)):
            for edge in EDGES:
                values[edge] *= scale
        timings.append(timing)
    return timings, sum(timing.delay[edge] for timing in timings for edge in EDGES)


def tie_levels(liberty, instances):
    """Level of every net that a tie cell's constant output drives."""
    levels = {}
    for instance in instances:
        cell = liberty.cell(instance.cell)
        for pin, net in instance.pins.items():
            if pin in ("VDD", "VSS"):
                continue
            function = text(liberty.pin(cell, pin).get("function", ""))
            if function in ("0", "1"):
                levels[net] = function == "1"
    return levels


def ring_stages(ring, liberty, routing, port_levels):
    """Every stage of a ring for the sum, with side inputs at the tie cells' and the ports' levels.

    routing gives the routing capacitance of each stage net in farads.
    """
    levels = {**tie_levels(liberty, ring.instances()), **port_levels}
    stages = []
    for stage in ring.stages:
        gate = stage.gate
        side = {}
        for pin, net in gate.pins.items():
            if pin in (stage.input, stage.output, "VDD", "VSS"):
                continue
            if net not in levels:
                raise LibertyError(f"stage {stage.index} ({gate.name}): side input {pin} on net {net} has no fixed level")
            side[pin] = levels[net]
        loads = [(cell, pin) for _, cell, pin in ring.loads(stage.output_net)]
        stages.append(StageArc(stage.index, gate.name, gate.cell, stage.input, stage.output, side, loads,
                               routing[stage.output_net]))
    return stages
