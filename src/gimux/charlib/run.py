"""Characterisation jobs and their worker pool"""

import queue
import statistics
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..spice import ABORT, Ngspice, workers
from . import deck
from .function import evaluate, states, when
from .liberty import drive_grid
from .measure import MeasureError, WindowError, complete, edge_figures, input_charge, passive_figures, read_wrdata, release_figures, settled

THRESHOLDS = (0.2, 0.5, 0.8)
EDGE_START = 20e-12
MAX_STEP = 10e-12
ATTEMPTS = 3
COLUMNS = ["vin", "vout", "ivdd", "ivss", "iin"]

# input slew of the kit's third index, for the capacitance of a three-state output
OFF_SLEW_INDEX = 2

# share of the supply that an output may move on an input edge that should move no output
QUIET = 0.3


@dataclass
class Job:
    cell: str
    corner: dict
    netlist: Path
    inputs: list
    arc: object = None
    leakage_states: list = field(default_factory=list)
    off: str = ""
    drive: int = 1
    drivers: tuple = ()
    # (condition, side states) of the arc's pin in which its edges move no output
    passive: list = field(default_factory=list)

    @property
    def name(self):
        what = f"{self.arc.pin}-{self.arc.output}" if self.arc else "leakage"
        if self.arc and self.arc.condition:
            what += f" when {when(self.arc.condition)}"
        return f"{self.cell} {what} {self.corner['name']}"


def ramp(slew):
    """Full ramp time of a straight edge whose 20-80% time is slew."""
    return slew / (THRESHOLDS[2] - THRESHOLDS[0])


def picoseconds(value):
    return round(value * 1e12) * 1e-12


def step(slew):
    return min(MAX_STEP, max(1e-12, ramp(slew) / 20))


def sweep_point(slew, load, half):
    """One point of a sweep: an input rise at EDGE_START and a fall half a period later."""
    # ngspice substitutes vectors with six digits, so times are kept on a 1 ps grid
    return {"edge": EDGE_START, "ramp": picoseconds(ramp(slew)), "half": picoseconds(half), "load": load, "step": picoseconds(step(slew))}


def first_window(slew, load, drive=1):
    """A generous half period before anything is known of the cell, from 40 kohm for a X1 drive."""
    return ramp(slew) + 0.3e-9 + 40e3 / drive * (load + 10e-15)


def sized_window(slew, load, trials):
    """Half period from the delays and slews seen at the grid's extremes."""
    (load_low, delay_low, slew_low), (load_high, delay_high, slew_high) = trials
    share = (load - load_low) / (load_high - load_low) if load_high > load_low else 1.0
    delay = delay_low + share * (delay_high - delay_low)
    output_slew = slew_low + share * (slew_high - slew_low)
    return 1.3 * (max(ramp(slew), ramp(slew) / 2 + max(delay, 0.0)) + 3 * output_slew) + 50e-12


def pick_slowest(candidates):
    """Side states to sweep: the slowest at both extremes, or the slowest at each where they differ."""
    if not candidates:
        raise ValueError("no side state to pick from")
    for side, delays in candidates:
        if len(delays) != 2:
            raise ValueError(f"side state {side} has {len(delays)} extreme delays, expected 2")
    picked = []
    for extreme in range(2):
        slowest = max(candidates, key=lambda candidate: candidate[1][extreme])[0]
        if slowest not in picked:
            picked.append(slowest)
    return picked


class Runner:
    """Runs the points of one arc through one ngspice process."""

    def __init__(self, job, sim, grid):
        self.job, self.sim, self.grid = job, sim, grid
        self.vdd = job.corner["vdd"]
        self.transients = 0
        self.aborted = 0
        self.retried = 0
        self.scripts = 0

    def swing(self, pin):
        """Voltage step of an input pin, which its charge is divided by."""
        return self.vdd

    def window(self, slew, load):
        """Half period of a point before anything is known of the cell."""
        return first_window(slew, load, self.job.drive)

    def quiet_window(self, slew):
        """Half period of an input edge that moves no output, at the grid's first load."""
        return self.window(slew, self.grid[1][0] * 1e-12)

    def columns(self):
        """Waveform keys and the vectors that a sweep writes for them, ahead of any probes."""
        arc = self.job.arc
        return dict(zip(COLUMNS, deck.sweep_columns(arc.pin, arc.output)))

    def edges(self, tag, number, point, probes=()):
        """Waveform and window of each input edge of one swept point, the rise then the fall."""
        columns = self.columns()
        keys = ["time"] + list(columns) + ["pull_up", "pull_down"][:len(probes)]
        wave = dict(zip(keys, read_wrdata(self.sim.folder / f"{tag}_{number}.txt", list(columns.values()) + list(probes)).values()))
        rise_start, fall_start = point["edge"], point["edge"] + point["half"]
        complete(wave["time"], fall_start + point["half"])
        return [("rise", wave, rise_start, fall_start), ("fall", wave, fall_start, fall_start + point["half"])]

    def script(self, tag, side, points, precharge=None, probes=()):
        arc = self.job.arc
        return deck.sweep(tag, arc.pin, arc.output, side, self.vdd, points, precharge, switch=bool(self.job.off), probes=probes)

    def figures(self, wave, input_edge, output_edge, start, end, load):
        """Delay, slew, input charge and energy of one input edge that moves the output."""
        return edge_figures(wave, self.vdd, input_edge, output_edge, start, end, load, THRESHOLDS)

    def quiet_levels(self, state):
        """Levels that must hold while the arc's pin moves no output in this input state."""
        arc = self.job.arc
        if arc.three_state and evaluate(arc.three_state, state):
            return {}
        return {"vout": self.vdd * evaluate(arc.function, state)}

    def quiet_figures(self, wave, input_edge, start, end, levels):
        return passive_figures(wave, self.vdd, input_edge, start, end, levels, QUIET * self.vdd)

    def extra(self, sweeps):
        """Figures beyond the tables that a subclass takes from the swept points."""
        return {}

    def others(self):
        """Outputs beyond the arc's own that the same runs time."""
        return []

    def output_capacitance(self, arc):
        """Charge over swing of a three-state output driven from outside in every state that turns it off."""
        off_states = [state for state in states(self.job.inputs) if evaluate(arc.three_state, state)]
        vdd = self.vdd
        slew = self.grid[0][OFF_SLEW_INDEX] * 1e-9
        full, half, max_step = picoseconds(ramp(slew)), picoseconds(ramp(slew) + 0.5e-9), picoseconds(step(slew))
        charges = {"rise": [], "fall": []}
        for number, state in enumerate(off_states):
            tag = f"off{number}"
            path = self.sim.folder / f"{tag}.txt"
            if path.exists():
                path.unlink()
            self.sim.source(f"{tag}.ngs", deck.output_charge(tag, arc.output, state, vdd, EDGE_START, full, half, max_step), aborts=True)
            self.transients += 1
            columns = [f"v({arc.output})", "i(vprecharge)"]
            wave = dict(zip(["time", "vout", "iin"], read_wrdata(path, columns).values()))
            complete(wave["time"], EDGE_START + 2 * half)
            for input_edge, start, end in (("rise", EDGE_START, EDGE_START + half), ("fall", EDGE_START + half, EDGE_START + 2 * half)):
                settled(wave["time"], wave["vout"], vdd if input_edge == "rise" else 0.0, end, 0.01 * vdd)
                charges[input_edge].append(input_charge(wave, input_edge, start, end) / vdd)
        return {edge: largest(values) for edge, values in charges.items()}

    def points(self, side, targets, precharge=None):
        """Measure each (slew index, load index, half period) under one side state, longer windows on retry."""
        arc = self.job.arc
        results = {}
        pending = list(targets)
        for attempt in range(ATTEMPTS):
            if not pending:
                break
            points = [sweep_point(self.grid[0][slew_index] * 1e-9, self.grid[1][load_index] * 1e-12, half * 2 ** attempt)
                      for slew_index, load_index, half in pending]
            tag = self.sweep(side, points, precharge, self.job.drivers)
            retry = []
            probes = [f"v(xdut.{net.lower()})" for net in self.job.drivers]
            for number, ((slew_index, load_index, half), point) in enumerate(zip(pending, points)):
                try:
                    figures = {}
                    for input_edge, wave, start, end in self.edges(tag, number, point, probes):
                        output_edge = arc.output_edge(side, input_edge)
                        if output_edge is None:
                            settled(wave["time"], wave["vin"], self.vdd if input_edge == "rise" else 0.0, end, 0.01 * self.vdd)
                            figures[input_edge] = {"charge": input_charge(wave, input_edge, start, end), "output_edge": None}
                            if arc.kind == "three_state":
                                held = arc.output_edge(side, arc.enabling_edge)
                                figures[input_edge].update(release_figures(wave, self.vdd, input_edge, held, start, end, THRESHOLDS))
                            continue
                        figures[input_edge] = dict(self.figures(wave, input_edge, output_edge, start, end, point["load"]), output_edge=output_edge)
                except WindowError as error:
                    self.retried += 1
                    if attempt == ATTEMPTS - 1:
                        raise MeasureError(f"{self.job.name} point ({slew_index}, {load_index}): {error} after {ATTEMPTS} windows") from None
                    retry.append((slew_index, load_index, half))
                    continue
                results[(slew_index, load_index)] = figures
            pending = retry
        return results


    def sweep(self, side, points, precharge=None, probes=()):
        """Run the points of the arc's pin under one side state in one script, and return the script's tag."""
        self.scripts += 1
        tag = f"s{self.scripts}"

        # a worker's folder keeps the last job's waveforms, which must never be read as this one's
        for old in self.sim.folder.glob(f"{tag}_*.txt"):
            old.unlink()
        lines = self.sim.source(f"{tag}.ngs", self.script(tag, side, points, precharge, probes), aborts=True)
        self.transients += len(points)
        self.aborted += sum(1 for line in lines if ABORT.search(line) and "aborted" in line)
        return tag

    def passive(self, side, levels):
        """Energy of each input edge at every input slew under one side state that moves no output."""
        load = self.grid[1][0] * 1e-12
        points = [sweep_point(slew * 1e-9, load, self.quiet_window(slew * 1e-9)) for slew in self.grid[0]]
        tag = self.sweep(side, points)
        energies = []
        for number, point in enumerate(points):
            edges = [self.quiet_figures(wave, input_edge, start, end, levels)["energy"] for input_edge, wave, start, end in self.edges(tag, number, point)]

            # With no output moving, the charge that the gates push into a rail on one edge is drawn
            # again on the other, so one edge alone can read negative; each edge takes half the pair.
            energies.append(sum(edges) / 2)
        return {"rise": energies, "fall": list(energies)}


def passive_tables(runner, groups):
    """Input-pin energy of each condition, the larger over its side states at each slew."""
    arc = runner.job.arc
    tables = []
    for condition, sides in groups:
        found = []
        for side in sides:
            found.append(runner.passive(side, runner.quiet_levels({**side, arc.pin: 0})))
        tables.append({"condition": condition, **{edge: [max(energies[edge][index] for energies in found) for index in range(len(runner.grid[0]))]
                                                  for edge in ("rise", "fall")}})
    return tables


def slowest(candidates):
    """Figures of the side state with the longest delay at one point."""
    if not candidates:
        raise ValueError("no figures to pick from")
    return max(candidates, key=lambda figures: figures["delay"])


def edge_of(point, output_edge):
    """Figures of the input edge that gives this output edge at one point."""
    found = [figures for figures in point.values() if figures["output_edge"] == output_edge]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} input edges give an output {output_edge}")
    return found[0]


def precharge_level(arc, side, vdd):
    """The rail opposite to where the enabling edge takes a three-state output."""
    if arc.kind != "three_state":
        return None
    if arc.enabling_edge != "rise":
        raise MeasureError(f"{arc.pin} turns {arc.output} on with a fall; only enables that rise are characterised")
    return 0.0 if arc.output_edge(side, "rise") == "rise" else vdd


def seen(point, output, primary):
    """Figures of one point's input edges at one output; a second output's ride under "others"."""
    return point if output == primary else {edge: figures["others"][output] for edge, figures in point.items()}


def characterise_arc(job, sim, grid, runner=Runner):
    runner = runner(job, sim, grid)
    arc = job.arc
    outputs = [arc.output] + runner.others()
    last = (len(grid[0]) - 1, len(grid[1]) - 1)
    extremes = [(0, 0), last]
    precharges = [precharge_level(arc, side, job.corner["vdd"]) for side in arc.sides]

    # try every side state at the grid's extremes
    trials = {}
    for number, side in enumerate(arc.sides):
        targets = [(i, j, runner.window(grid[0][i] * 1e-9, grid[1][j] * 1e-12)) for i, j in extremes]
        trials[number] = runner.points(side, targets, precharges[number])

    chosen = {output: {} for output in outputs}
    for output in outputs:
        for output_edge in ("rise", "fall"):
            candidates = []
            for number, side in enumerate(arc.sides):
                delays = [figures["delay"] for point in extremes for figures in seen(trials[number][point], output, arc.output).values()
                          if figures["output_edge"] == output_edge]
                if delays:
                    candidates.append((number, delays))
            chosen[output][output_edge] = pick_slowest(candidates)

    # sweep the slowest side states over the whole grid
    sweeps = {}
    for number in sorted({number for picked in chosen.values() for numbers in picked.values() for number in numbers}):
        side = arc.sides[number]

        # an edge that turns the output off is given the window of the other edge
        timed = [edge for edge in ("rise", "fall") if trials[number][extremes[0]][edge]["output_edge"]]
        estimates = []
        for output in outputs:
            for edge in timed:
                low, high = (seen(trials[number][point], output, arc.output)[edge] for point in extremes)
                estimates.append(((grid[1][0] * 1e-12, low["delay"], low["slew"]), (grid[1][-1] * 1e-12, high["delay"], high["slew"])))
        targets = []
        for i, slew in enumerate(grid[0]):
            for j, load in enumerate(grid[1]):
                if (i, j) not in extremes:
                    half = max(sized_window(slew * 1e-9, load * 1e-12, estimate) for estimate in estimates)
                    targets.append((i, j, half))
        sweeps[number] = {**trials[number], **runner.points(side, targets, precharges[number])}

    # tables by output edge, from the slower swept side state at each point
    tables = {output: {} for output in outputs}
    for output in outputs:
        for output_edge, numbers in chosen[output].items():
            rows = {key: [] for key in ("delay", "slew", "energy")}
            for i in range(len(grid[0])):
                row = {key: [] for key in rows}
                for j in range(len(grid[1])):
                    figures = slowest([edge_of(seen(sweeps[number][(i, j)], output, arc.output), output_edge) for number in numbers])
                    for key in rows:
                        row[key].append(figures[key])
                for key in rows:
                    rows[key].append(row[key])
            tables[output][f"cell_{output_edge}"] = rows["delay"]
            tables[output][f"{output_edge}_transition"] = rows["slew"]
            tables[output][f"{output_edge}_power"] = rows["energy"]

    charges = {edge: [figures[edge]["charge"] for sweep in sweeps.values() for figures in sweep.values()] for edge in ("rise", "fall")}
    swing = runner.swing(arc.pin)
    result = {
        "pin": arc.pin, "output": arc.output, "sense": arc.sense, "kind": arc.kind, "condition": arc.condition,
        "sides": {edge: [arc.sides[number] for number in numbers] for edge, numbers in chosen[arc.output].items()},
        "tables": tables[arc.output],
        "capacitance": {edge: statistics.median(values) / swing for edge, values in charges.items()},
        "capacitance_range": {edge: (min(values) / swing, max(values) / swing) for edge, values in charges.items()},
    }
    if len(outputs) > 1:
        result["others"] = {output: {"tables": tables[output], "sides": {edge: [arc.sides[number] for number in numbers]
                                                                        for edge, numbers in chosen[output].items()}}
                            for output in outputs[1:]}
    if arc.kind == "three_state":
        result["output_capacitance"] = runner.output_capacitance(arc)
        result["disable_tables"] = release_tables(sweeps, grid)
    if job.passive:
        result["passive"] = passive_tables(runner, job.passive)
    result.update(runner.extra(sweeps))
    result.update(transients=runner.transients, aborted=runner.aborted, retried=runner.retried)
    return result


def release_tables(sweeps, grid):
    """Disable tables from the edges that turn the output off, the slower swept side state at each point."""
    tables = {}
    for released in ("rise", "fall"):
        delays, slews = [], []
        for i in range(len(grid[0])):
            row_delay, row_slew = [], []
            for j in range(len(grid[1])):
                found = [figures for sweep in sweeps.values() for figures in sweep[(i, j)].values() if figures.get("released") == released]
                if not found:
                    raise MeasureError(f"no swept side state releases the output from {'low' if released == 'rise' else 'high'}")
                figures = slowest(found)
                row_delay.append(figures["delay"])
                row_slew.append(figures["slew"])
            delays.append(row_delay)
            slews.append(row_slew)
        tables[f"cell_{released}"], tables[f"{released}_transition"] = delays, slews
    return tables


def largest(values):
    """Capacitance of the state that loads the most, and the range over all states."""
    if not values:
        raise MeasureError("no state to take an output capacitance from")
    return max(values), (min(values), max(values))


def execute(job, folder, grid):
    with Ngspice(folder) as sim:
        output = job.arc.output if job.arc else None
        sim.source("circuit.cir", deck.circuit(job.cell, job.netlist, job.corner, job.inputs, output, precharge=bool(job.off)))
        result = characterise_arc(job, sim, drive_grid(grid, job.drive)) if job.arc else {"transients": 0, "aborted": 0, "retried": 0}
        if job.leakage_states:
            off = (lambda state: evaluate(job.off, state)) if job.off else None
            lines = sim.source("leakage.ngs", deck.leakage(job.inputs, job.corner["vdd"], job.leakage_states, off))
            powers = deck.leakage_power(lines, job.inputs, job.corner["vdd"], job.leakage_states)
            result["leakage"] = list(zip(job.leakage_states, powers))
    return result


def run_all(jobs, grid, run_folder, count=None, report=print, execute=execute):
    """Run every job on a pool, one run folder for each worker."""
    count = count or workers()
    folders = queue.Queue()
    for number in range(count):
        folders.put(Path(run_folder) / f"worker{number}")
    lock = threading.Lock()
    done = [0]

    def work(job):
        folder = folders.get()
        try:
            result = execute(job, folder, grid)
        finally:
            folders.put(folder)
        with lock:
            done[0] += 1
            notes = [f"{result['retried']} run again with a longer window"] if result["retried"] else []
            notes += [f"{result['aborted']} stopped by ngspice before their stop time"] if result["aborted"] else []
            notes = f" ({', '.join(notes)})" if notes else ""
            report(f"{job.name}: {result['transients']} transients{notes}, done {done[0]} of {len(jobs)}")
        return result

    with ThreadPoolExecutor(max_workers=count) as pool:
        return list(pool.map(work, jobs))
