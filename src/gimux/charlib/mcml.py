"""Characterise the MCML cells"""

import argparse
import ast
import operator
import statistics
import sys
import time
import tomllib
from collections import Counter
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import cells
from ..mcml.bench import header_text
from ..mcml.fit import read_corners
from ..spice import Ngspice, workers
from . import deck, liberty
from .__main__ import assemble, kit_grid, merged_capacitance
from .function import arcs, passive, states
from .measure import MeasureError, complete, input_charge, passive_figures, read_wrdata, swing_edge_figures
from .run import COLUMNS, THRESHOLDS, Job, Runner, characterise_arc, ramp, run_all

COMMAND = "make mcml-lib"
LIBRARY = "gimux_cml"
PIN_CAPS = f"{LIBRARY}_pin_caps.csv"

# An MCML output is a load resistor of about 2 kohm, so this is some five time constants of it.
WINDOW_RESISTANCE = 12e3
SELF_LOAD = 20e-15

# Each edge kicks the bias line through the tail, and its filter takes nanoseconds to recover, which
# holds an output about 1% of its swing off its operating point, so an output counts as settled at 2%.
SETTLE = 0.02

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class ConfigurationError(Exception):
    pass


def level(text, vdd):
    """Value of a declared level, a number or an expression in vdd such as 'vdd - 0.38'."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return float(vdd)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise ConfigurationError(f"level {text!r} is not a number or an expression in vdd")

    try:
        tree = ast.parse(str(text), mode="eval")
    except SyntaxError:
        raise ConfigurationError(f"level {text!r} is not a number or an expression in vdd") from None
    return value(tree.body)


def settings(configuration, name):
    """The cell's keys in a signoff configuration, over those of its [library]."""
    path = Path(configuration)
    if not path.is_file():
        raise ConfigurationError(f"{path}: no configuration")
    data = tomllib.loads(path.read_text())
    found = [cell for cell in data.get("cell", []) if cell.get("name") == name]
    if len(found) != 1:
        raise ConfigurationError(f"{path}: {len(found)} [[cell]] entries named {name}, expected one")
    return {**data.get("library", {}), **found[0]}


def pin_levels(cell_settings, pins, vdd):
    """(low, high) of each pin at one supply, from the declared levels."""
    declared = cell_settings.get("levels", {})
    missing = [pin for pin in pins if pin not in declared]
    if missing:
        raise ConfigurationError(f"{cell_settings['name']}: no declared levels for {', '.join(missing)}")
    found = {}
    for pin in pins:
        if len(declared[pin]) != 2:
            raise ConfigurationError(f"{cell_settings['name']}: {pin} declares {len(declared[pin])} levels, expected two")
        low, high = (level(text, vdd) for text in declared[pin])
        if not low < high:
            raise ConfigurationError(f"{cell_settings['name']}: {pin} levels {low:.4g} and {high:.4g} V at vdd {vdd:g} V do not rise")
        found[pin] = (low, high)
    return found


def describe(layout, cell_settings):
    """Pins, function and complement pairs of a block from its layout and its signoff keys."""
    bias = set(cell_settings.get("bias", {}))
    complements = dict(getattr(layout, "complements", {}) or {})

    # ports in the LEF's order, by name
    pins = sorted((pin for pin in layout.pins if pin.use not in ("POWER", "GROUND")), key=lambda pin: pin.name)
    directions = {pin.name: pin.direction for pin in pins}
    outputs = {pin.name: pin.function for pin in pins if pin.direction == "OUTPUT" and pin.name not in bias}

    # a complement output that names no function is the inverse of its true pin
    for true, complement in complements.items():
        if complement in outputs and not outputs[complement]:
            outputs[complement] = f"!({outputs[true]})"
    for name, function in outputs.items():
        if not function:
            raise ConfigurationError(f"{layout.name}: output {name} has no function")
    inputs = [pin.name for pin in pins if pin.direction == "INPUT" and pin.name not in bias and pin.name not in complements.values()]
    return {"name": layout.name, "area": layout.area, "ports": [pin.name for pin in pins], "inputs": inputs, "outputs": outputs,
            "complements": {true: complement for true, complement in complements.items() if true in inputs},
            "output_complements": {true: complement for true, complement in complements.items() if true in outputs},
            "bias_pins": {name: directions[name].lower() for name in directions if name in bias}}


def data_pins(description):
    """Each input that one other pin selects: (select, level of the select that leaves it unselected)."""
    found = {}
    for pin, groups in passive(description["inputs"], description["outputs"]).items():
        if len(groups) == 1 and len(groups[0][0]) == 1:
            (select, quiet_level), = groups[0][0].items()
            found[pin] = (select, quiet_level)
    return found


def fixture_cells(fixture):
    """Subcircuits that the fixture's instance lines name."""
    return [line.split()[-1] for line in fixture.splitlines() if line.strip()[:1].lower() == "x"]


@dataclass
class BlockJob(Job):
    levels: dict = field(default_factory=dict)
    complements: dict = field(default_factory=dict)
    fixture: str = ""
    includes: tuple = ()
    # arcs of the same pin and condition to the other outputs, timed in the same runs
    partners: tuple = ()

    @property
    def outputs(self):
        return [self.arc.output] + [arc.output for arc in self.partners] if self.arc else []


def load_name(output, job):
    return "cload" if output == job.arc.output else f"cload_{output.lower()}"


def circuit(job):
    """The cell with its fixture, its supplies, a source on every input and complement, and a load on every timed output."""
    ports = deck.subckt_ports(job.netlist, job.cell)
    driven = [name for pin in job.inputs for name in (pin, job.complements[pin])]
    lines = [f"* {job.cell} at {job.corner['name']} with its fixture", header_text(job.corner).rstrip("\n")]
    lines += [f".include {Path(path).resolve()}" for path in job.includes]
    lines += [".option noinit", f"xdut {' '.join(ports)} {job.cell}", *job.fixture.splitlines(),
              f"vvdd VDD 0 {job.corner['vdd']:g}", "vvss VSS 0 0"]
    lines += [f"{deck.source_name(name)} {name} 0 pwl(0 0 1 0)" for name in driven]
    lines += [f"{load_name(output, job)} {output} 0 1e-15" for output in job.outputs]
    return "\n".join(lines + [".end", ""])


def operating_script(job, side):
    """Operating points with the arc's pin low and high, each timed output's level on a tagged line."""
    lines = ["*ng_script", ".control", "option numdgt=9"]
    lines += [deck.level(name, value) for name, value in deck.source_levels(list(side), job.corner["vdd"], side, job.levels, job.complements).items()]
    pin = job.arc.pin
    for value in (0, 1):
        lines += [deck.level(name, voltage) for name, voltage in deck.source_levels([pin], job.corner["vdd"], {pin: value}, job.levels, job.complements).items()]
        lines.append("op")
        for number, output in enumerate(job.outputs):
            lines += [f"let settled{number} = v({output})", f"echo @@settled {value} {output} $&settled{number}"]
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ""])


def settled_levels(lines, outputs):
    """Each output's level with the pin low and high, from the tagged lines."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields[:1] == ["@@settled"]:
            if len(fields) != 4:
                raise MeasureError(f"settled line {line.strip()!r} has {len(fields) - 1} fields, expected 3")
            try:
                found[(int(fields[1]), fields[2])] = float(fields[3])
            except ValueError:
                raise MeasureError(f"settled line {line.strip()!r} is not a value, an output and a level") from None
    expected = sorted((value, output) for value in (0, 1) for output in outputs)
    if sorted(found) != expected:
        raise MeasureError(f"settled levels for {sorted(found)}, expected {expected}")
    return {output: (found[(0, output)], found[(1, output)]) for output in outputs}


class BlockRunner(Runner):
    """A runner that drives each pin and its complement between the declared levels, loads and times every output
    of the pair at its own mid-swing, and starts each edge from the operating point."""

    def __init__(self, job, sim, grid):
        super().__init__(job, sim, grid)
        self.complement = job.complements[job.arc.pin]
        self.operating = {}
        self.side = None
        self.quiet_charges = {"rise": [], "fall": []}
        self.quiet_tolerance = 0.0

    def swing(self, pin):
        low, high = self.job.levels[pin]
        return high - low

    def window(self, slew, load):
        return ramp(slew) + 0.3e-9 + WINDOW_RESISTANCE * (load + SELF_LOAD)

    def quiet_window(self, slew):
        # No output edge bounds how long the bias line takes to recover from an edge that moves no output,
        # so the energy of such an edge is taken over the window of the grid's largest load.
        return self.window(slew, self.grid[1][-1] * 1e-12)

    def others(self):
        return self.job.outputs[1:]

    def columns(self):
        arc = self.job.arc
        found = dict(zip(COLUMNS, deck.sweep_columns(arc.pin, arc.output)))
        found.update({"vin_n": f"v({self.complement})", "iin_n": f"i({deck.source_name(self.complement)})"})
        return {**found, **{f"vout_{output}": f"v({output})" for output in self.others()}}

    def script(self, tag, side, points, precharge=None, probes=()):
        arc = self.job.arc
        return deck.sweep(tag, arc.pin, arc.output, side, self.vdd, points, levels=self.job.levels, complements=self.job.complements,
                          extra=list(self.columns().values())[len(COLUMNS):], loads=[load_name(output, self.job) for output in self.job.outputs],
                          apart=True)

    def edges(self, tag, number, point, probes=()):
        """Each input edge in a transient of its own, which starts at the edge from the operating point."""
        columns = self.columns()
        found = []
        for input_edge in ("rise", "fall"):
            wave = dict(zip(["time"] + list(columns), read_wrdata(self.sim.folder / f"{tag}_{number}_{input_edge}.txt", list(columns.values())).values()))
            complete(wave["time"], point["edge"] + point["half"])
            found.append((input_edge, wave, point["edge"], point["edge"] + point["half"]))
        return found

    def output_levels(self, side):
        """Each timed output's levels under one side state, from an operating point of each input state."""
        key = tuple(sorted(side.items()))
        if key not in self.operating:
            lines = self.sim.source(f"op{len(self.operating)}.ngs", operating_script(self.job, side))
            self.operating[key] = settled_levels(lines, self.job.outputs)
        return self.operating[key]

    def sweep(self, side, points, precharge=None, probes=()):
        self.side = side
        self.output_levels(side)
        tag = super().sweep(side, points, precharge, probes)

        # each point ran its two edges apart
        self.transients += len(points)
        return tag

    def figures(self, wave, input_edge, output_edge, start, end, load):
        """Figures of the arc's output, and under others those of each other output, with the energy of every load taken off."""
        pin, levels = self.job.arc.pin, self.output_levels(self.side)
        pins = {"vin": self.job.levels[pin], "vin_n": self.job.levels[self.complement]}
        found = swing_edge_figures(wave, self.vdd, pins, input_edge, output_edge, start, end, load, THRESHOLDS, levels[self.job.arc.output], SETTLE)
        found["energy"] -= len(self.others()) * load * self.vdd * self.vdd / 2
        found["others"] = {}
        for partner in self.job.partners:
            edge = partner.output_edge(self.side, input_edge)
            other = swing_edge_figures({**wave, "vout": wave[f"vout_{partner.output}"]}, self.vdd, pins, input_edge, edge, start, end, load,
                                       THRESHOLDS, levels[partner.output], SETTLE)
            found["others"][partner.output] = dict(other, energy=found["energy"], output_edge=edge)
        return found

    def quiet_levels(self, state):
        """Each output's level while the pin moves no output, from which it may move to the middle of its declared levels.

        A select edge kicks the bias line, so the low output of the extracted mux rises by a quarter to a third of its
        swing while nothing switches, which its logic margin alone would refuse.
        """
        arc = self.job.arc
        side = {name: value for name, value in state.items() if name != arc.pin}
        found, tolerances = {}, []
        for output, (level, _) in self.output_levels(side).items():
            highest_low, lowest_high = self.job.levels[output]
            if highest_low < level < lowest_high:
                raise MeasureError(f"{self.job.name}: {output} stands at {level:.4g} V, inside its declared margins "
                                   f"from {highest_low:.4g} to {lowest_high:.4g} V")
            tolerances.append(abs(level - (highest_low + lowest_high) / 2))
            found["vout" if output == arc.output else f"vout_{output}"] = level
        self.quiet_tolerance = min(tolerances)
        return found

    def quiet_figures(self, wave, input_edge, start, end, levels):
        pin = self.job.arc.pin
        found = passive_figures(wave, self.vdd, input_edge, start, end, levels, self.quiet_tolerance, self.job.levels[pin])
        complement_edge = "fall" if input_edge == "rise" else "rise"
        complement = input_charge({"time": wave["time"], "iin": wave["iin_n"]}, complement_edge, start, end)
        self.quiet_charges[input_edge].append((found["charge"], complement))
        return found

    def extra(self, sweeps):
        """Complement pin capacitance from the swept points, and both pins' capacitance where the pin moved no output."""
        pin = self.job.arc.pin
        charges = {edge: [figures[edge]["complement_charge"] for sweep in sweeps.values() for figures in sweep.values()]
                   for edge in ("rise", "fall")}
        found = {"complement_capacitance": capacitance(charges, self.swing(self.complement))}
        if any(self.quiet_charges.values()):
            found["quiet_capacitance"] = {
                pin: capacitance({edge: [pair[0] for pair in pairs] for edge, pairs in self.quiet_charges.items()}, self.swing(pin)),
                self.complement: capacitance({edge: [pair[1] for pair in pairs] for edge, pairs in self.quiet_charges.items()},
                                             self.swing(self.complement))}
        return found


def capacitance(charges, swing):
    """Median charge over swing of each edge, and its range, as the merged capacitance takes them."""
    for edge, values in charges.items():
        if not values:
            raise MeasureError(f"no {edge} charge to take a capacitance from")
    return {"capacitance": {edge: statistics.median(values) / swing for edge, values in charges.items()},
            "capacitance_range": {edge: (min(values) / swing, max(values) / swing) for edge, values in charges.items()}}


def execute(job, folder, grid):
    with Ngspice(folder) as sim:
        sim.source("circuit.cir", circuit(job))
        result = characterise_arc(job, sim, grid, BlockRunner) if job.arc else {"transients": 0, "aborted": 0, "retried": 0}

        # leakage with every input at its declared levels
        if job.leakage_states:
            vdd = job.corner["vdd"]
            lines = sim.source("leakage.ngs", deck.leakage(job.inputs, vdd, job.leakage_states, levels=job.levels, complements=job.complements))
            powers = deck.leakage_power(lines, job.inputs, vdd, job.leakage_states, job.levels, job.complements)
            result["leakage"] = list(zip(job.leakage_states, powers))
    return result


def plan(descriptions, corner_list, extracted, cell_settings):
    """One job for each arc to a true output of each cell with arcs at each corner, which times the complement output's
    arc of the same pin and condition in the same runs, because signoff loads both; leakage states are shared out among them."""
    jobs = []
    for corner in corner_list:
        for cell in descriptions:
            if not cell["outputs"]:
                continue
            name = cell["name"]
            fixture = cell_settings[name].get("fixture", "")
            includes = [Path(extracted) / f"{cell_name}.spice" for cell_name in [name] + fixture_cells(fixture)]
            for path in includes:
                if not path.is_file():
                    raise SystemExit(f"{path}: no extracted netlist (run signoff extract first)")
            complements = cell["complements"]
            missing = [pin for pin in cell["inputs"] if pin not in complements]
            if missing:
                raise SystemExit(f"{name}: inputs {', '.join(missing)} have no complement pin")
            levels = pin_levels(cell_settings[name], cell["inputs"] + [complements[pin] for pin in cell["inputs"]] + list(cell["outputs"]),
                                corner["vdd"])
            quiet = passive(cell["inputs"], cell["outputs"])
            found = arcs(cell["inputs"], cell["outputs"])
            pairs = cell.get("output_complements", {})
            cell_jobs = []
            for arc in found:
                if arc.output in pairs.values():
                    continue
                partners = tuple(other for other in found if other.output == pairs.get(arc.output) and other.pin == arc.pin
                                 and other.condition == arc.condition)
                cell_jobs.append(BlockJob(name, corner, includes[0], cell["inputs"], arc, levels=levels, complements=complements,
                                          fixture=fixture, includes=tuple(includes), partners=partners))

            # measure each pin's quiet edges in the process of its first arc
            for pin, groups in quiet.items():
                next(job for job in cell_jobs if job.arc.pin == pin).passive = groups
            for number, state in enumerate(states(cell["inputs"])):
                cell_jobs[number % len(cell_jobs)].leakage_states.append(state)
            jobs += cell_jobs
    return jobs


def assemble_block(description, jobs, results):
    """The Liberty cell of a block: its arcs, every input's capacitance in port order, and each pin's quiet capacitance."""
    if not jobs:
        return dict(description, arcs=[], capacitance={}, leakage=[], passive={}, quiet_capacitance={})

    # each partner arc gets a result of its own, in the order of the outputs
    expanded = []
    for job, result in zip(jobs, results):
        expanded.append((job, result))
        for partner in job.partners:
            other = result["others"][partner.output]
            shared = {key: value for key, value in result.items() if key not in ("others", "leakage", "passive", "tables", "sides")}
            expanded.append((replace(job, arc=partner), dict(shared, pin=partner.pin, output=partner.output, sense=partner.sense,
                                                            kind=partner.kind, condition=partner.condition, **other)))
    order = list(description["outputs"])
    expanded.sort(key=lambda pair: order.index(pair[0].arc.output))
    jobs, results = [job for job, _ in expanded], [result for _, result in expanded]
    cell = assemble(description, jobs, results)
    measured = dict(cell["capacitance"])
    quiet = {}
    for true, complement in description["complements"].items():
        picked = [result for job, result in zip(jobs, results) if job.arc and job.arc.pin == true]
        measured[complement] = merged_capacitance([result["complement_capacitance"] for result in picked])
        for result in picked:
            quiet.update(result.get("quiet_capacitance", {}))
    cell["capacitance"] = {pin: measured[pin] for pin in description["ports"] if pin in measured}
    cell["quiet_capacitance"] = {pin: merged_capacitance([found]) for pin, found in quiet.items()}
    return cell


def mean_capacitance(found):
    return (found["rise"] + found["fall"]) / 2


def pin_caps_text(rows):
    lines = [f"# Written by `{COMMAND}` (python -m gimux.charlib.mcml) from the extracted netlists, not by hand.",
             "# Capacitance of each MCML data pin in fF, the charge of its rise and fall over its declared swing with",
             "# its pair driven together, with the pair selected and unselected. The Liberty carries the selected one.",
             "corner,cell,pin,selected_when,unselected_when,selected_ff,unselected_ff"]
    lines += [",".join(row) for row in rows]
    return "\n".join(lines + [""])


def pin_caps_rows(corner, cell, description):
    """Rows of the table for every data pin of a cell and its complement."""
    rows = []
    for pin, (select, unselected) in data_pins(description).items():
        selected_when = select if not unselected else f"!{select}"
        unselected_when = select if unselected else f"!{select}"
        for name in (pin, description["complements"][pin]):
            if name not in cell["quiet_capacitance"]:
                raise MeasureError(f"{cell['name']} at {corner['name']}: {name} has no capacitance with its pair unselected")
            selected, unselected_cap = (mean_capacitance(found) * 1e15 for found in (cell["capacitance"][name], cell["quiet_capacitance"][name]))
            rows.append([corner["name"], cell["name"], name, selected_when, unselected_when, f"{selected:.3f}", f"{unselected_cap:.3f}"])
    return rows


def characterise(descriptions, cell_settings, corner_list, extracted, out, runs, count):
    """Run every job, write a Liberty at each corner and the pin capacitance table, and print the counts."""
    start = time.time()
    grid = kit_grid()
    jobs = plan(descriptions, corner_list, extracted, cell_settings)
    print(f"characterising {len(descriptions)} MCML cells at {len(corner_list)} corners: {len(jobs)} ngspice processes on {count} workers")
    results = run_all(jobs, grid, runs, count, report=lambda line: print(line, flush=True), execute=execute)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    processes, transients = Counter(), Counter()
    rows = []
    for corner in corner_list:
        found = []
        for description in descriptions:
            picked = [(job, result) for job, result in zip(jobs, results) if job.corner is corner and job.cell == description["name"]]
            cell = assemble_block(description, [job for job, _ in picked], [result for _, result in picked])
            found.append(cell)
            if picked:
                rows += pin_caps_rows(corner, cell, description)
            processes[corner["name"]] += len(picked)
            transients[corner["name"]] += sum(result["transients"] for _, result in picked)
        path = out / f"{LIBRARY}_{corner['name']}.lib"
        path.write_text(liberty.library(corner, grid, found, COMMAND, library_name=LIBRARY, title="MCML cells", kind="MCML cells"))
        print(f"wrote {path}")
    path = out / PIN_CAPS
    path.write_text(pin_caps_text(rows))
    print(f"wrote {path}")
    for corner in corner_list:
        print(f"{corner['name']}: {processes[corner['name']]} ngspice processes, {transients[corner['name']]} transients")
    print(f"MCML characterisation: {sum(transients.values())} transients in {time.time() - start:.0f} s")
    return jobs, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gimux.charlib.mcml")
    parser.add_argument("--configuration", default="signoff/gimux_cml.toml")
    parser.add_argument("--limits", default="signoff/gimux_cml.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--runs", default="build/charlib_mcml")
    parser.add_argument("--workers", type=int, default=workers())
    parser.add_argument("cells", nargs="*")
    options = parser.parse_args(argv)

    blocks = getattr(cells, "BLOCKS", None)
    if not blocks:
        raise SystemExit("gimux.cells has no BLOCKS, so there is no MCML layout to characterise")
    names = options.cells or sorted(blocks)
    unknown = set(names) - set(blocks)
    if unknown:
        raise SystemExit(f"no block generator for {sorted(unknown)}")
    try:
        found = {name: settings(options.configuration, name) for name in names}
        descriptions = [describe(blocks[name](), found[name]) for name in names]
    except ConfigurationError as error:
        raise SystemExit(str(error)) from None
    characterise(descriptions, found, read_corners(options.limits), options.extracted, options.out, options.runs, options.workers)


if __name__ == "__main__":
    sys.exit(main())
