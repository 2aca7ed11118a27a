"""Delay table from the committed Liberty"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

COMMAND = "make delays"
CORNERS = ("tt", "ss", "ff")
SLEW_INDEX = 2
FIRST_LOAD, FIFTH_LOAD = 0, 4
FANOUT = 3
EDGES = (("rise", "cell_rise"), ("fall", "cell_fall"))
AXES = ("input_net_transition", "total_output_net_capacitance")
POWER_AXES = ("input_transition_time", "total_output_net_capacitance")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class LibertyError(ValueError):
    pass


def text(value):
    return str(value).strip().strip('"')


def unit_scale(value, base, source, name):
    """Size in SI units of a Liberty unit such as "1ns" or (1,pf)."""
    if isinstance(value, list) and len(value) == 2:
        value = f"{value[0]}{value[1]}"
    match = re.fullmatch(rf"(\d+(?:\.\d*)?)\s*([fpnum]?){base}", text(value or ""), flags=re.IGNORECASE)
    if not match:
        raise LibertyError(f"{source}: {name} {value!r} is not a unit of {base}")
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


@dataclass
class Liberty:
    path: Path
    corner: str
    library: object
    time: float
    capacitance: float
    leakage: float
    energy: float

    def fail(self, message):
        raise LibertyError(f"{self.path}: {message}")

    def number(self, group, name, where):
        value = group.get(name)
        if value is None:
            self.fail(f"{where} has no {name}")
        try:
            return float(value)
        except (TypeError, ValueError):
            self.fail(f"{where}: {name} {value!r} is not a number")

    def conditions(self):
        voltage = self.number(self.library, "nom_voltage", "library")
        temperature = self.number(self.library, "nom_temperature", "library")
        return f"{self.corner} ({voltage:g} V, {temperature:g} C)"

    def cells(self):
        return [text(cell.args[0]) for cell in self.library.get_groups("cell")]

    def cell(self, name):
        found = self.library.get_groups("cell", name)
        if len(found) != 1:
            self.fail(f"{len(found)} cells named {name}, expected one")
        return found[0]

    def pin(self, cell, name):
        found = [pin for pin in cell.get_groups("pin") if name in (text(arg) for arg in pin.args)]
        if len(found) != 1:
            self.fail(f"cell {text(cell.args[0])} has {len(found)} pins named {name}, expected one")
        return found[0]

    def pin_capacitance(self, cell, name):
        where = f"cell {text(cell.args[0])} pin {name}"
        return self.number(self.pin(cell, name), "capacitance", where)

    def femtofarads(self, value):
        return value * self.capacitance * 1e15

    def table(self, group, name, axes, where):
        """Slew and load indices (library units) and values of one lookup table."""
        found = group.get_groups(name)
        if len(found) != 1:
            self.fail(f"{where} has {len(found)} {name} tables, expected one")
        table = found[0]
        template = self.template(table, axes, f"{where} {name}")
        try:
            slews, loads = (np.asarray((table if index in table else template).get_array(index)[0], dtype=float)
                            for index in ("index_1", "index_2"))
            values = np.asarray(table.get_array("values"), dtype=float)
        except (TypeError, ValueError, KeyError) as error:
            self.fail(f"{where} {name}: unreadable table ({error})")
        if values.shape != (len(slews), len(loads)):
            self.fail(f"{where} {name}: {values.shape[0]} by {values.shape[1]} values for {len(slews)} slews and {len(loads)} loads")
        if len(slews) <= SLEW_INDEX or len(loads) <= FIFTH_LOAD:
            self.fail(f"{where} {name}: {len(slews)} slews and {len(loads)} loads, too few for slew index {SLEW_INDEX} and load index {FIFTH_LOAD}")
        if np.any(np.diff(loads) <= 0):
            self.fail(f"{where} {name}: loads do not rise")
        return slews, loads, values

    def template(self, table, axes, where):
        if not table.args:
            self.fail(f"{where} names no template")
        name = text(table.args[0])
        found = [group for kind in ("lu_table_template", "power_lut_template") for group in self.library.get_groups(kind, name)]
        if len(found) != 1:
            self.fail(f"{where}: {len(found)} templates named {name}, expected one")
        variables = tuple(text(found[0].get(variable, "")) for variable in ("variable_1", "variable_2"))
        if variables != axes:
            self.fail(f"{where}: template {name} has axes {variables}, expected {axes}")
        return found[0]


def read_liberty(path, corner):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: not readable as Liberty ({error})") from error
    time = unit_scale(library.get("time_unit"), "s", path, "time_unit")
    capacitance = unit_scale(library.get("capacitive_load_unit"), "f", path, "capacitive_load_unit")
    leakage = unit_scale(library.get("leakage_power_unit"), "W", path, "leakage_power_unit")
    voltage = unit_scale(library.get("voltage_unit"), "V", path, "voltage_unit")
    return Liberty(path, corner, library, time, capacitance, leakage, capacitance * voltage**2)


def read_corners(folder):
    return {corner: read_liberty(Path(folder) / f"gimux_{corner}.lib", corner) for corner in CORNERS}


def at_load(liberty, loads, row, load, where):
    """Linear interpolation along the load axis; a load outside the indices fails."""
    if not loads[0] <= load <= loads[-1]:
        liberty.fail(f"{where}: load {liberty.femtofarads(load):.4g} fF is outside the table's "
                     f"{liberty.femtofarads(loads[0]):.4g} to {liberty.femtofarads(loads[-1]):.4g} fF")
    return float(np.interp(load, loads, row))


@dataclass
class Arc:
    cell: str
    source: str
    output: str
    kind: str
    when: str
    corner: str
    slew: float
    loads: tuple
    rise: tuple
    fall: tuple

    @property
    def label(self):
        label = f"{self.source} to {self.output}"
        return f"{label} when {self.when}" if self.when else label


def cell_arcs(liberty, name):
    """Every timing arc of one cell: delays in ps at the first load, fan-out of three and fifth load."""
    cell = liberty.cell(name)
    arcs = []
    seen = set()

    # check every input pin's capacitance
    for pin in cell.get_groups("pin"):
        if text(pin.get("direction", "")) == "input":
            for pin_name in pin.args:
                liberty.pin_capacitance(cell, text(pin_name))

    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            output = text(pin.args[0])
            kind = text(timing.get("timing_type", "combinational"))
            when = text(timing.get("when", ""))
            sources = text(timing.get("related_pin", "")).split()
            if not sources:
                liberty.fail(f"cell {name} pin {output}: timing group with no related_pin")
            for source in sources:
                key = (source, output, kind, when)
                where = f"cell {name} arc {source} to {output} ({kind})"
                if key in seen:
                    liberty.fail(f"{where}: two timing groups")
                seen.add(key)
                fanout_load = FANOUT * liberty.pin_capacitance(cell, source)
                delays, indices = {}, set()
                for edge, table_name in EDGES:
                    slews, loads, values = liberty.table(timing, table_name, AXES, where)
                    row = values[SLEW_INDEX]
                    points = (row[FIRST_LOAD], at_load(liberty, loads, row, fanout_load, f"{where} {table_name} at fan-out of three"), row[FIFTH_LOAD])
                    delays[edge] = tuple(float(point) * liberty.time * 1e12 for point in points)
                    indices.add((float(slews[SLEW_INDEX]), float(loads[FIRST_LOAD]), float(loads[FIFTH_LOAD])))
                if len(indices) != 1:
                    liberty.fail(f"{where}: the rise and fall tables differ in slew or load indices")
                slew, first, fifth = indices.pop()
                arcs.append(Arc(name, source, output, kind, when, liberty.corner, slew * liberty.time * 1e12,
                                tuple(liberty.femtofarads(load) for load in (first, fanout_load, fifth)),
                                delays["rise"], delays["fall"]))
    return arcs


def corner_arcs(libraries, name):
    """Arcs of one cell at every corner, in Liberty order with the corners together."""
    by_corner = {corner: cell_arcs(liberty, name) for corner, liberty in libraries.items()}
    first_corner, first = next(iter(by_corner.items()))
    keys = [(arc.source, arc.output, arc.kind, arc.when) for arc in first]
    for corner, arcs in by_corner.items():
        found = [(arc.source, arc.output, arc.kind, arc.when) for arc in arcs]
        if sorted(found) != sorted(keys):
            libraries[corner].fail(f"cell {name} has arcs {sorted(found)}, but {libraries[first_corner].path} has {sorted(keys)}")
    ordered = []
    for key in keys:
        for arcs in by_corner.values():
            ordered += [arc for arc in arcs if (arc.source, arc.output, arc.kind, arc.when) == key]
    return ordered


def all_arcs(libraries):
    """Arcs of every cell of the first corner's Liberty, which every corner must hold."""
    names = next(iter(libraries.values())).cells()
    for liberty in libraries.values():
        if sorted(liberty.cells()) != sorted(names):
            liberty.fail(f"cells {sorted(liberty.cells())} differ from {sorted(names)}")
    return {name: corner_arcs(libraries, name) for name in names}


def conditions(arcs):
    """Input slew (ps) and first and fifth loads (fF) shared by every table."""
    found = {(round(arc.slew, 3), round(arc.loads[0], 3), round(arc.loads[2], 3)) for arc in arcs}
    if len(found) != 1:
        raise LibertyError(f"the tables differ in slew or load indices: {sorted(found)}")
    return found.pop()


def corners_text(libraries):
    names = [liberty.conditions() for liberty in libraries.values()]
    listed = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
    return f"The corners are {listed}."


def rst_table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    border = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [border, line(header), border] + [line(row) for row in rows] + [border]


def delay_rows(arcs):
    slew, first, fifth = conditions(arcs)
    header = ["Arc", "Timing type", "Corner", "Output", f"{first:g} fF (ps)", "FO3 load (fF)", "FO3 (ps)", f"{fifth:g} fF (ps)"]
    rows = []
    for arc in arcs:
        for edge in ("rise", "fall"):
            first_delay, fanout_delay, fifth_delay = getattr(arc, edge)
            rows.append([arc.label, arc.kind, arc.corner, edge, f"{first_delay:.1f}", f"{arc.loads[1]:.2f}", f"{fanout_delay:.1f}", f"{fifth_delay:.1f}"])
    return rst_table(header, rows)


def conditions_text(arcs):
    slew, first, fifth = conditions(arcs)
    return (f"Delays are read from the Liberty tables at an input slew of {slew:g} ps (the third slew index), "
            f"at the first load index ({first:g} fF), at a fan-out of three and at the fifth load index ({fifth:g} fF). "
            "The fan-out-of-three load is three times the capacitance of the arc's input pin at the same corner, "
            "and its delay is interpolated linearly along the load axis. Rise and fall are the edges of the output.")


def document(libraries, arcs_by_cell):
    files = ", ".join(f"``{liberty.path}``" for liberty in libraries.values())
    timed = {name: arcs for name, arcs in arcs_by_cell.items() if arcs}
    lines = [f".. Generated by `{COMMAND}` (python -m gimux.views.delays) from {', '.join(str(liberty.path) for liberty in libraries.values())}; do not edit.",
             "", "Cell delays", "===========", "",
             f"This table is generated by ``{COMMAND}`` from {files}."]
    if timed:
        slews = {round(arc.slew, 3) for arcs in timed.values() for arc in arcs}
        if len(slews) != 1:
            raise LibertyError(f"the tables differ in their third slew index: {sorted(slews)}")
        lines += ["", f"Delays are read from the Liberty tables at an input slew of {slews.pop():g} ps (the third slew index), "
                  "at each cell's first and fifth load indices, which grow with the cell's drive strength as the kit's do, "
                  "and at a fan-out of three. The fan-out-of-three load is three times the capacitance of the arc's input pin "
                  "at the same corner, and its delay is interpolated linearly along the load axis. Rise and fall are the edges "
                  "of the output. " + corners_text(libraries)]
    for name, arcs in timed.items():
        lines += ["", name, "-" * len(name), ""] + delay_rows(arcs)
    untimed = [name for name, arcs in arcs_by_cell.items() if not arcs]
    if untimed:
        lines += ["", "Cells without timing arcs: " + ", ".join(untimed) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gimux.views.delays")
    parser.add_argument("--lib", default="lib", help="folder of gimux_tt.lib, gimux_ss.lib and gimux_ff.lib")
    parser.add_argument("--out", default="doc/delays.rst")
    arguments = parser.parse_args(argv)
    try:
        libraries = read_corners(arguments.lib)
        for liberty in libraries.values():
            print(f"read {liberty.path}: {len(liberty.cells())} cells", file=sys.stderr)
        arcs_by_cell = all_arcs(libraries)
        page = document(libraries, arcs_by_cell)
    except LibertyError as error:
        sys.exit(f"delays: {error}")
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page)
    print(page)
    print(f"wrote {out}: {sum(len(arcs) for arcs in arcs_by_cell.values())} arcs of {len(arcs_by_cell)} cells", file=sys.stderr)


if __name__ == "__main__":
    main()
