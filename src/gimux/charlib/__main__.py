"""Characterise the row cells"""

import argparse
import sys
import time
import tomllib
from collections import Counter
from pathlib import Path

from liberty.parser import parse_liberty

from ..cells import GENERATORS
from ..spice import KIT, pdk_root, workers
from . import liberty
from .function import arcs, passive, states
from .run import Job, run_all

COMMAND = "make lib"


def kit_grid():
    """Input slews (ns) and loads (pF) of the kit's own delay template."""
    path = pdk_root() / KIT / liberty.KIT_LIBERTY
    return liberty.template_grid(parse_liberty(path.read_text()), path)


def corners(limits):
    data = tomllib.loads(Path(limits).read_text())
    found = [{key: corner[key] for key in ("name", "process", "vdd", "temp")} for corner in data.get("corner", [])]
    if not found:
        raise SystemExit(f"{limits}: no [[corner]]")
    return found


def describe(layout):
    inputs = [pin.name for pin in layout.signal_pins("INPUT")]
    outputs = {pin.name: pin.function for pin in layout.signal_pins("OUTPUT")}
    for name, function in outputs.items():
        if not function:
            raise SystemExit(f"{layout.name}: output {name} has no function")
    three_states = {pin.name: pin.three_state for pin in layout.signal_pins("OUTPUT") if pin.three_state}
    return {"name": layout.name, "area": layout.area, "footprint": layout.footprint, "attributes": layout.liberty,
            "inputs": inputs, "outputs": outputs, "three_states": three_states, "drive": layout.drive, "drivers": layout.drivers}


def plan(descriptions, corner_list, extracted):
    """One job for each arc at each corner; input states for leakage are shared out among them."""
    jobs = []
    for corner in corner_list:
        for cell in descriptions:
            netlist = Path(extracted) / f"{cell['name']}.spice"
            if not netlist.is_file():
                raise SystemExit(f"{netlist}: no extracted netlist (run signoff extract first)")
            three_states = cell.get("three_states", {})
            cell_arcs = arcs(cell["inputs"], cell["outputs"], three_states)
            quiet = passive(cell["inputs"], cell["outputs"], three_states)
            drive = cell.get("drive", 1)
            drivers = cell.get("drivers", {})
            for output in three_states:
                if output not in drivers:
                    raise SystemExit(f"{cell['name']}: three-state output {output} names no driver gate nets")
            cell_jobs = [Job(cell["name"], corner, netlist, cell["inputs"], arc, off=three_states.get(arc.output, ""), drive=drive,
                             drivers=tuple(drivers.get(arc.output, ())) if arc.kind == "three_state" else ())
                         for arc in cell_arcs] or [Job(cell["name"], corner, netlist, cell["inputs"], drive=drive)]

            # measure each pin's quiet edges in the process of its first arc
            for pin, groups in quiet.items():
                first = next((job for job in cell_jobs if job.arc and job.arc.pin == pin), None)
                if first is None:
                    raise SystemExit(f"{cell['name']}: input {pin} moves no output in some states but has no arc to measure them with")
                first.passive = groups
            for number, state in enumerate(states(cell["inputs"])):
                cell_jobs[number % len(cell_jobs)].leakage_states.append(state)
            jobs += cell_jobs
    return jobs


def default_arc(conditional):
    """The arc without a condition, taking at each point the figures of the slower conditional arc."""
    first = conditional[0]
    tables = {}
    for edge in ("rise", "fall"):
        delays = [arc["tables"][f"cell_{edge}"] for arc in conditional]
        rows = len(delays[0])
        picked = [[max(range(len(conditional)), key=lambda number: delays[number][i][j]) for j in range(len(delays[0][i]))] for i in range(rows)]
        for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
            tables[name] = [[conditional[picked[i][j]]["tables"][name][i][j] for j in range(len(picked[i]))] for i in range(rows)]
    return {"pin": first["pin"], "output": first["output"], "sense": "non_unate", "kind": first["kind"], "condition": None,
            "tables": tables}


def merged_capacitance(results):
    """Pin capacitance from every arc of the pin: the mean of their medians and the widest range."""
    merged = {}
    for edge in ("rise", "fall"):
        merged[edge] = sum(result["capacitance"][edge] for result in results) / len(results)
        merged[f"{edge}_range"] = (min(result["capacitance_range"][edge][0] for result in results),
                                   max(result["capacitance_range"][edge][1] for result in results))
    return merged


def assemble(description, jobs, results):
    cell = dict(description, arcs=[], capacitance={}, leakage=[], passive={})
    by_pin = {}
    for job, result in zip(jobs, results):
        cell["leakage"] += result.get("leakage", [])
        if job.arc:
            cell["arcs"].append(result)
            if "output_capacitance" in result:
                cell.setdefault("output_capacitance", {})[job.arc.output] = result["output_capacitance"]
            by_pin.setdefault(job.arc.pin, []).append(result)
            if "passive" in result:
                cell["passive"][job.arc.pin] = result["passive"]

    # add a default after the conditional arcs of each pin and output
    arcs = []
    for result in cell["arcs"]:
        arcs.append(result)
        if result.get("condition"):
            group = [other for other in cell["arcs"] if other["pin"] == result["pin"] and other["output"] == result["output"] and other.get("condition")]
            if result is group[-1]:
                arcs.append(default_arc(group))
    cell["arcs"] = arcs

    order = {tuple(state.items()): number for number, state in enumerate(states(description["inputs"]))}
    cell["leakage"].sort(key=lambda item: order[tuple(item[0].items())])
    cell["capacitance"] = {pin: merged_capacitance(by_pin[pin]) for pin in description["inputs"]}
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gimux.charlib")
    parser.add_argument("--limits", default="signoff/gimux.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--runs", default="build/charlib")
    parser.add_argument("--workers", type=int, default=workers())
    parser.add_argument("cells", nargs="*", default=sorted(GENERATORS))
    options = parser.parse_args(argv)
    start = time.time()

    unknown = set(options.cells) - set(GENERATORS)
    if unknown:
        raise SystemExit(f"no generator for {sorted(unknown)}")
    descriptions = [describe(GENERATORS[name]()) for name in options.cells]
    grid = kit_grid()
    corner_list = corners(options.limits)
    jobs = plan(descriptions, corner_list, options.extracted)
    print(f"characterising {len(descriptions)} cells at {len(corner_list)} corners: {len(jobs)} ngspice processes on {options.workers} workers")
    results = run_all(jobs, grid, options.runs, options.workers, report=lambda line: print(line, flush=True))

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    processes, transients = Counter(), Counter()
    for corner in corner_list:
        cells = []
        for description in descriptions:
            picked = [(job, result) for job, result in zip(jobs, results) if job.corner is corner and job.cell == description["name"]]
            cells.append(assemble(description, [job for job, _ in picked], [result for _, result in picked]))
            processes[corner["name"]] += len(picked)
            transients[corner["name"]] += sum(result["transients"] for _, result in picked)
        path = out / f"gimux_{corner['name']}.lib"
        path.write_text(liberty.library(corner, grid, cells, COMMAND))
        print(f"wrote {path}")
    for corner in corner_list:
        print(f"{corner['name']}: {processes[corner['name']]} ngspice processes, {transients[corner['name']]} transients")
    print(f"characterisation: {sum(transients.values())} transients in {time.time() - start:.0f} s")


if __name__ == "__main__":
    sys.exit(main())
