"""Delay table from the committed Liberty"""

import argparse
import hashlib
import re
import sys
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import tomllib

import numpy as np
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty

from ..charlib.liberty import KIT_LIBERTY
from ..spice import KIT, SimulationError, pdk_root

COMMAND = "make delays"
MODULE = "python -m gimux.views.delays"
CORNERS = ("tt", "ss", "ff")
MCML_CORNERS = ("tt", "ss", "ff", "ss_highres")
MCML_CONFIGURATION = Path(__file__).resolve().parents[3] / "signoff" / "gimux_cml.toml"
SLEW_INDEX = 2
FIRST_LOAD, FIFTH_LOAD = 0, 4
FANOUT = 3
EDGES = (("rise", "cell_rise"), ("fall", "cell_fall"))
AXES = ("input_net_transition", "total_output_net_capacitance")
POWER_AXES = ("input_transition_time", "total_output_net_capacitance")
INPUT_POWER_AXES = ("input_transition_time", "")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
DIGEST_LENGTH = 12
LOAD_TOLERANCE = 1e-6

# Cells whose delay bends far from linear over the grid cell that holds their fan-out-of-three load. A linear read
# there runs short of the cell, so the pages say so beside their figures.
BENT_FANOUT = ("gimux_inv_2",)

# kit Liberty of each corner, at the same supply and temperature
KIT_LIBERTIES = {
    "tt": KIT_LIBERTY,
    "ss": str(Path(KIT_LIBERTY).with_name("sg13g2_stdcell_slow_1p08V_125C.lib")),
    "ff": str(Path(KIT_LIBERTY).with_name("sg13g2_stdcell_fast_1p32V_m40C.lib")),
}

# nearest cells of the kit, each with the pins it names otherwise
KIT_CELLS = {
    "gimux_tap": {},
    "gimux_mux2_1": {"sg13g2_mux2_1": {}},
    "gimux_tbuf_8": {"sg13g2_ebufn_8": {"EN": "TE_B"}},
    "gimux_inv_2": {"sg13g2_inv_2": {}},
    "gimux_tie": {"sg13g2_tiehi": {"HI": "L_HI"}, "sg13g2_tielo": {"LO": "L_LO"}},
    "gimux_fill_1": {"sg13g2_fill_1": {}},
    "gimux_fill_2": {"sg13g2_fill_2": {}},
    "gimux_fill_4": {"sg13g2_fill_4": {}},
    "gimux_cml_mux2": {},
    "gimux_cml_bias": {},
}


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
    name: str = ""
    digest: str = ""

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

    def nominal(self):
        return self.number(self.library, "nom_voltage", "library"), self.number(self.library, "nom_temperature", "library")

    def conditions(self):
        voltage, temperature = self.nominal()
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

    def grid(self, group, name, axes, where):
        """Slew and load indices (library units) and values of one lookup table of any size."""
        table, template = self.lookup(group, name, axes, where)
        try:
            slews, loads = (np.asarray((table if index in table else template).get_array(index)[0], dtype=float)
                            for index in ("index_1", "index_2"))
            values = np.asarray(table.get_array("values"), dtype=float)
        except (TypeError, ValueError, KeyError) as error:
            self.fail(f"{where} {name}: unreadable table ({error})")
        if values.shape != (len(slews), len(loads)):
            self.fail(f"{where} {name}: {values.shape[0]} by {values.shape[1]} values for {len(slews)} slews and {len(loads)} loads")
        return slews, loads, values

    def table(self, group, name, axes, where):
        """Slew and load indices (library units) and values of one lookup table, with the delay table's points."""
        slews, loads, values = self.grid(group, name, axes, where)
        if len(slews) <= SLEW_INDEX or len(loads) <= FIFTH_LOAD:
            self.fail(f"{where} {name}: {len(slews)} slews and {len(loads)} loads, too few for slew index {SLEW_INDEX} and load index {FIFTH_LOAD}")
        if np.any(np.diff(loads) <= 0):
            self.fail(f"{where} {name}: loads do not rise")
        return slews, loads, values

    def slew_table(self, group, name, where):
        """Slew index (library units) and values of a table on the input slew alone."""
        table, template = self.lookup(group, name, INPUT_POWER_AXES, where)
        try:
            slews = np.asarray((table if "index_1" in table else template).get_array("index_1")[0], dtype=float)
            values = np.asarray(table.get_array("values"), dtype=float)
        except (TypeError, ValueError, KeyError) as error:
            self.fail(f"{where} {name}: unreadable table ({error})")
        if values.shape != (1, len(slews)):
            self.fail(f"{where} {name}: {values.size} values in {values.shape[0]} rows for {len(slews)} slews")
        if len(slews) <= SLEW_INDEX:
            self.fail(f"{where} {name}: {len(slews)} slews, too few for slew index {SLEW_INDEX}")
        return slews, values[0]

    def lookup(self, group, name, axes, where):
        found = group.get_groups(name)
        if len(found) != 1:
            self.fail(f"{where} has {len(found)} {name} tables, expected one")
        return found[0], self.template(found[0], axes, f"{where} {name}")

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

    def own_load(self, cell, output, timing, table_name, loads, where):
        """Capacitance of the output pin that a table counts in its load axis (library units), or 0.

        The kit's three-state cells start their load axis at the template's first load plus the
        output pin's own capacitance, so their tables are shifted back to the external load.
        """
        _, template = self.lookup(timing, table_name, AXES, where)
        try:
            first = float(template.get_array("index_2")[0][0])
        except (TypeError, ValueError, KeyError, IndexError) as error:
            self.fail(f"{where} {table_name}: its template has no index_2 to tell the external load from ({error})")
        pin = self.pin(cell, output)
        edge = "rise_capacitance" if table_name == "cell_rise" else "fall_capacitance"
        attribute = next((name for name in (edge, "capacitance") if pin.get(name) is not None), None)
        candidates = [0.0] + ([self.number(pin, attribute, f"cell {text(cell.args[0])} pin {output}")] if attribute else [])
        for candidate in candidates:
            if abs(loads[0] - first - candidate) < LOAD_TOLERANCE:
                return candidate
        self.fail(f"{where} {table_name}: first load {self.femtofarads(loads[0]):.4g} fF is neither the template's "
                  f"{self.femtofarads(first):.4g} fF nor that plus the capacitance of pin {output}")


def bias_pins(configuration=MCML_CONFIGURATION):
    """Pins of each cell that a signoff configuration declares as bias, which carry no signal and no capacitance."""
    path = Path(configuration)
    if not path.is_file():
        raise LibertyError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LibertyError(f"{path}: not readable as TOML ({error})") from None
    return {cell["name"]: frozenset(cell.get("bias", {})) for cell in data.get("cell", []) if "name" in cell}


def read_liberty(path, corner, name=None):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    data = path.read_bytes()
    try:
        library = parse_liberty(data.decode())
    except Exception as error:
        raise LibertyError(f"{path}: not readable as Liberty ({error})") from error
    time = unit_scale(library.get("time_unit"), "s", path, "time_unit")
    capacitance = unit_scale(library.get("capacitive_load_unit"), "f", path, "capacitive_load_unit")
    leakage = unit_scale(library.get("leakage_power_unit"), "W", path, "leakage_power_unit")
    voltage = unit_scale(library.get("voltage_unit"), "V", path, "voltage_unit")
    return Liberty(path, corner, library, time, capacitance, leakage, capacitance * voltage**2,
                   name or str(path), hashlib.sha256(data).hexdigest()[:DIGEST_LENGTH])


def read_corners(folder, corners=CORNERS, library="gimux"):
    return {corner: read_liberty(Path(folder) / f"{library}_{corner}.lib", corner) for corner in corners}


def pdk_file(relative):
    """A file of the kit, relative to its folder under PDK_ROOT."""
    try:
        path = pdk_root() / KIT / relative
    except SimulationError as error:
        raise LibertyError(str(error)) from None
    if not path.is_file():
        raise LibertyError(f"{path}: no such file in the PDK")
    return path


def read_kit(corners):
    """The kit's Liberty at each corner."""
    kits = {}
    for corner in corners:
        if corner not in KIT_LIBERTIES:
            raise LibertyError(f"corner {corner}: no kit Liberty in gimux.views.delays")
        relative = KIT_LIBERTIES[corner]
        kits[corner] = read_liberty(pdk_file(relative), corner, f"$PDK_ROOT/{KIT}/{relative}")
    return kits


def check_kit(libraries, kits):
    """Every corner has a kit Liberty at its own supply and temperature."""
    for corner, liberty in libraries.items():
        if corner not in kits:
            liberty.fail(f"no kit Liberty for corner {corner}")
        if kits[corner].nominal() != liberty.nominal():
            kits[corner].fail(f"is at {kits[corner].conditions()}, but {liberty.path} at {liberty.conditions()}")


def at_load(liberty, loads, row, load, where):
    """Linear interpolation along the load axis; a load outside the indices fails."""
    if not loads[0] <= load <= loads[-1]:
        liberty.fail(f"{where}: load {liberty.femtofarads(load):.4g} fF is outside the table's "
                     f"{liberty.femtofarads(loads[0]):.4g} to {liberty.femtofarads(loads[-1]):.4g} fF")
    return float(np.interp(load, loads, row))


def parsed(expression, where):
    """A Liberty function and its symbols by pin name."""
    try:
        function = parse_boolean_function(expression)
    except Exception as error:
        raise LibertyError(f"{where}: {expression!r} is not a Liberty function ({type(error).__name__})") from None
    return function, {symbol.name: symbol for symbol in function.free_symbols}


def truth_table(expression, names, where):
    """Values of a Liberty function over every state of the named pins."""
    function, symbols = parsed(expression, where)
    unknown = sorted(set(symbols) - set(names))
    if unknown:
        raise LibertyError(f"{where}: {expression!r} names {', '.join(unknown)}, which are not among {', '.join(names)}")
    return tuple(bool(function.subs({symbols[name]: value for name, value in zip(names, values) if name in symbols}))
                 for values in product((False, True), repeat=len(names)))


def input_names(cell, bias=frozenset()):
    """Signal inputs of a Liberty cell, without the bias pins named."""
    return [text(name) for pin in cell.get_groups("pin") if text(pin.get("direction", "")) == "input"
            for name in pin.args if text(name) not in bias]


@dataclass
class Arc:
    cell: str
    source: str
    output: str
    kind: str
    sense: str
    when: str
    corner: str
    slew: float
    loads: tuple
    rise: tuple
    fall: tuple
    own: tuple = (0.0, 0.0)
    second: float = 0.0

    @property
    def label(self):
        return f"{self.source} to {self.output}"


def cell_arcs(liberty, name, bias=frozenset()):
    """Every timing arc of one cell: delays in ps at the first load, fan-out of three and fifth load.

    Loads are external, without any output capacitance that a table counts in its axis.
    """
    cell = liberty.cell(name)
    arcs = []
    seen = set()

    # check every signal input's capacitance
    for pin_name in input_names(cell, bias):
        liberty.pin_capacitance(cell, pin_name)

    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            output = text(pin.args[0])
            kind = text(timing.get("timing_type", "combinational"))
            sense = text(timing.get("timing_sense", ""))
            when = text(timing.get("when", ""))
            sources = text(timing.get("related_pin", "")).split()
            if not sources:
                liberty.fail(f"cell {name} pin {output}: timing group with no related_pin")
            for source in sources:
                if source in bias:
                    liberty.fail(f"cell {name} pin {output}: timing group related to bias pin {source}")
                key = (source, output, kind, when)
                where = f"cell {name} arc {source} to {output} ({kind}{', when ' + when if when else ''})"
                if key in seen:
                    liberty.fail(f"{where}: two timing groups")
                seen.add(key)
                fanout_load = FANOUT * liberty.pin_capacitance(cell, source)
                delays, indices, own = {}, [], {}
                for edge, table_name in EDGES:
                    slews, loads, values = liberty.table(timing, table_name, AXES, where)
                    own[edge] = liberty.own_load(cell, output, timing, table_name, loads, where)
                    loads = loads - own[edge]
                    row = values[SLEW_INDEX]
                    points = (row[FIRST_LOAD], at_load(liberty, loads, row, fanout_load, f"{where} {table_name} at fan-out of three"), row[FIFTH_LOAD])
                    delays[edge] = tuple(float(point) * liberty.time * 1e12 for point in points)
                    indices.append((slews[SLEW_INDEX], loads[FIRST_LOAD], loads[FIFTH_LOAD], loads[FIRST_LOAD + 1]))
                if not np.allclose(indices[0], indices[1], rtol=0, atol=LOAD_TOLERANCE):
                    liberty.fail(f"{where}: the rise and fall tables differ in slew or external load indices")
                slew, first, fifth, second = (float(index) for index in indices[0])
                arcs.append(Arc(name, source, output, kind, sense, when, liberty.corner, slew * liberty.time * 1e12,
                                tuple(liberty.femtofarads(load) for load in (first, fanout_load, fifth)),
                                delays["rise"], delays["fall"], (liberty.femtofarads(own["rise"]), liberty.femtofarads(own["fall"])),
                                liberty.femtofarads(second)))
    return arcs


def arc_key(arc):
    return arc.source, arc.output, arc.kind, arc.when


def corner_arcs(libraries, name, bias=frozenset()):
    """Arcs of one cell at every corner, in Liberty order with the corners together."""
    by_corner = {corner: cell_arcs(liberty, name, bias) for corner, liberty in libraries.items()}
    first_corner, first = next(iter(by_corner.items()))
    keys = [arc_key(arc) for arc in first]
    for corner, arcs in by_corner.items():
        found = [arc_key(arc) for arc in arcs]
        if sorted(found) != sorted(keys):
            libraries[corner].fail(f"cell {name} has arcs {sorted(found)}, but {libraries[first_corner].path} has {sorted(keys)}")
    ordered = []
    for key in keys:
        for arcs in by_corner.values():
            ordered += [arc for arc in arcs if arc_key(arc) == key]
    return ordered


def cell_names(libraries):
    """Cells of the first corner's Liberty, which every corner must hold."""
    names = next(iter(libraries.values())).cells()
    for liberty in libraries.values():
        if sorted(liberty.cells()) != sorted(names):
            liberty.fail(f"cells {sorted(liberty.cells())} differ from {sorted(names)}")
    return names


def all_arcs(libraries, bias=None):
    bias = bias or {}
    return {name: corner_arcs(libraries, name, bias.get(name, frozenset())) for name in cell_names(libraries)}


@dataclass
class Pair:
    """One arc of a cell beside the same arc of its kit cell, at every corner."""
    source: str
    output: str
    kind: str
    truth: tuple
    ours: dict = field(default_factory=dict)
    kit: dict = field(default_factory=dict)
    condition: str = ""

    def first(self):
        return next(iter((self.ours or self.kit).values()))


@dataclass
class Comparison:
    name: str
    kit_cells: dict
    pairs: list

    def arcs(self):
        return [arc for pair in self.pairs for arc in list(pair.ours.values()) + list(pair.kit.values())]


def kit_entry(name, kit_cells):
    if name not in kit_cells:
        raise LibertyError(f"{name}: no entry in the kit cell list of gimux.views.delays")
    return kit_cells[name]


def condition_labels(keys):
    """The state each group names: its when, "default" beside conditional groups of the same arc, else nothing."""
    conditional = {key[:-1] for key in keys if key[-1]}
    return {key: key[-1] if key[-1] else ("default" if key[:-1] in conditional else "") for key in keys}


def compare(libraries, kits, name, kit_cells=KIT_CELLS, bias=frozenset()):
    """Arcs of a cell matched with its kit cells' arcs by pins, timing type and condition."""
    entry = kit_entry(name, kit_cells)
    if entry and sorted(kits) != sorted(libraries):
        raise LibertyError(f"{name}: kit Liberty at corners {sorted(kits)}, expected {sorted(libraries)}")
    first = next(iter(libraries.values()))
    inputs = input_names(first.cell(name), bias)
    pairs = {}

    # take this cell's arcs
    for arc in corner_arcs(libraries, name, bias):
        where = f"{libraries[arc.corner].path}: cell {name} arc {arc.label}"
        truth = truth_table(arc.when, inputs, where) if arc.when else None
        pair = pairs.setdefault((arc.source, arc.output, arc.kind, truth), Pair(arc.source, arc.output, arc.kind, truth))
        if arc.corner in pair.ours:
            raise LibertyError(f"{where}: two {arc.kind} groups for the same state")
        pair.ours[arc.corner] = arc

    # match the kit's arcs through the pin names
    for kit_name, renames in entry.items():
        back = {kit: ours for ours, kit in renames.items()}
        kit_inputs = [renames.get(pin, pin) for pin in inputs]
        for arc in corner_arcs(kits, kit_name):
            where = f"{kits[arc.corner].path}: cell {kit_name} arc {arc.label}"
            truth = truth_table(arc.when, kit_inputs, where) if arc.when else None
            source, output = back.get(arc.source, arc.source), back.get(arc.output, arc.output)
            pair = pairs.setdefault((source, output, arc.kind, truth), Pair(source, output, arc.kind, truth))
            if arc.corner in pair.kit:
                raise LibertyError(f"{where}: two kit arcs match {source} to {output} ({arc.kind})")
            pair.kit[arc.corner] = arc

    # group the arcs of each pin pair, this cell's first
    groups = list(dict.fromkeys((pair.source, pair.output) for pair in pairs.values()))
    ordered = sorted(pairs.values(), key=lambda pair: (groups.index((pair.source, pair.output)), not pair.ours))
    keys = [(pair.source, pair.output, pair.kind, pair.truth) for pair in ordered]
    labels = condition_labels(keys)
    for key, pair in zip(keys, ordered):
        pair.condition = pair.first().when if pair.truth else labels[key]
    return Comparison(name, entry, ordered)


def all_comparisons(libraries, kits, kit_cells=KIT_CELLS, bias=None):
    bias = bias or {}
    return [compare(libraries, kits, name, kit_cells, bias.get(name, frozenset())) for name in cell_names(libraries)]


def conditions(arcs):
    """Input slew (ps) and first and fifth external loads (fF) shared by every table."""
    found = {(round(arc.slew, 3), round(arc.loads[0], 3), round(arc.loads[2], 3)) for arc in arcs}
    if len(found) != 1:
        cells = ", ".join(sorted({arc.cell for arc in arcs}))
        raise LibertyError(f"{cells}: the tables differ in slew or load indices: {sorted(found)}")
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


def figures(arc, edge):
    """First-load delay, fan-out load, fan-out delay and fifth-load delay of one edge, or blanks."""
    if arc is None:
        return ["", "", "", ""]
    first, fanout, fifth = getattr(arc, edge)
    return [f"{first:.1f}", f"{arc.loads[1]:.2f}", f"{fanout:.1f}", f"{fifth:.1f}"]


def delay_rows(comparison, corners):
    """Rows of every arc at every corner and edge, with the kit's figures beside them when the cell has a kit cell."""
    slew, first, fifth = conditions(comparison.arcs())
    header = ["Arc", "Condition", "Timing type", "Corner", "Output"]
    if comparison.kit_cells:
        header += [f"{first:g} fF (ps)", f"Kit {first:g} fF (ps)", "FO3 load (fF)", "FO3 (ps)",
                   "Kit FO3 load (fF)", "Kit FO3 (ps)", f"{fifth:g} fF (ps)", f"Kit {fifth:g} fF (ps)"]
    else:
        header += [f"{first:g} fF (ps)", "FO3 load (fF)", "FO3 (ps)", f"{fifth:g} fF (ps)"]
    rows = []
    for pair in comparison.pairs:
        for corner in corners:
            for edge in ("rise", "fall"):
                ours = figures(pair.ours.get(corner), edge)
                row = [f"{pair.source} to {pair.output}", pair.condition, pair.kind, corner, edge]
                if comparison.kit_cells:
                    kit = figures(pair.kit.get(corner), edge)
                    row += [ours[0], kit[0], ours[1], ours[2], kit[1], kit[2], ours[3], kit[3]]
                else:
                    row += ours
                rows.append(row)
    return rst_table(header, rows)


def fanout_note(comparison, bent=BENT_FANOUT):
    """Why a listed cell's fan-out-of-three figures read short, or nothing for any other cell."""
    if comparison.name not in bent:
        return ""
    ours = [arc for pair in comparison.pairs for arc in pair.ours.values()]
    gaps = {(round(arc.loads[0], 3), round(arc.second, 3)) for arc in ours}
    outside = sorted(round(arc.loads[1], 3) for arc in ours if not arc.loads[0] <= arc.loads[1] <= arc.second)
    if len(gaps) != 1 or outside:
        raise LibertyError(f"{comparison.name}: fan-out-of-three loads {outside} fF are not between the first two load "
                           f"indices {sorted(gaps)}, which is the grid cell that the note of BENT_FANOUT is about")
    lower, upper = gaps.pop()
    return (f"For ``{comparison.name}`` the fan-out-of-three load lies between the first two loads of its table "
            f"({lower:g} fF and {upper:g} fF), where its delay is far from linear in the load, so its fan-out-of-three "
            "figures read shorter than the cell's delay at that load.")


def conditions_text(comparison):
    slew, first, fifth = conditions(comparison.arcs())
    lines = (f"Delays are read from the Liberty tables at an input slew of {slew:g} ps (the third slew index), "
             f"at the first load index ({first:g} fF), at a fan-out of three and at the fifth load index ({fifth:g} fF). "
             "The fan-out-of-three load is three times the capacitance of the arc's input pin at the same corner, "
             "and its delay is interpolated linearly along the load axis.")
    note = fanout_note(comparison)
    if note:
        lines += " " + note
    lines += " Rise and fall are the edges of the output."
    if comparison.kit_cells:
        lines += " " + kit_text(comparison)
    return lines


def kit_text(comparison):
    """Which kit cell the kit columns come from, and how its pins and loads are read."""
    names = []
    for kit_name, renames in comparison.kit_cells.items():
        renamed = ", ".join(f"``{kit}`` stands for ``{ours}``" for ours, kit in renames.items())
        names.append(f"``{kit_name}``" + (f" (in which {renamed})" if renamed else ""))
    line = (f"The kit columns give the same arc of {' and '.join(names)} at the same corner, with the fan-out of three "
            "taken from the kit cell's own input pin.")
    if any(any(arc.own) for arc in comparison.arcs()):
        line += (" A table that counts its output pin's own capacitance in the load axis is read at the same external "
                 "loads as the others.")
    if any(not pair.ours for pair in comparison.pairs):
        line += " Rows without figures of this cell are arcs that only the kit cell has."
    return line


def sources_rows(libraries, kits):
    return rst_table(["File", "SHA-256 (first 12 digits)"],
                     [[f"``{liberty.name}``", liberty.digest] for liberty in list(libraries.values()) + list(kits.values())])


def cell_sections(comparisons, libraries):
    """A section of rows for each cell with arcs, and a line naming the cells without."""
    lines = []
    timed = [comparison for comparison in comparisons if comparison.pairs]
    for comparison in timed:
        name = comparison.name
        lines += ["", name, "-" * len(name), ""]
        if comparison.kit_cells:
            lines += [kit_text(comparison), ""]
        lines += delay_rows(comparison, libraries)
    untimed = [comparison.name for comparison in comparisons if not comparison.pairs]
    if untimed:
        lines += ["", "Cells without timing arcs: " + ", ".join(untimed) + "."]
    return lines


def document(libraries, kits, comparisons, blocks=None):
    """The page: the row cells, then the MCML cells of blocks (their libraries and comparisons) if given."""
    block_libraries, block_comparisons = blocks or ({}, [])
    files = ", ".join(f"``{liberty.name}``" for liberty in list(libraries.values()) + list(block_libraries.values()))
    timed = [comparison for comparison in comparisons + block_comparisons if comparison.pairs]
    lines = [f".. Generated by `{COMMAND}` ({MODULE}); do not edit.",
             "", "Cell delays", "===========", "",
             f"This table is generated by ``{COMMAND}`` from {files} and the kit's Liberty at the same corners."]
    if timed:
        slews = {round(arc.slew, 3) for comparison in timed for arc in comparison.arcs()}
        if len(slews) != 1:
            raise LibertyError(f"the tables differ in their third slew index: {sorted(slews)}")
        lines += ["", f"Delays are read from the Liberty tables at an input slew of {slews.pop():g} ps (the third slew index), "
                  "at each cell's first and fifth load indices, which grow with the cell's drive strength as the kit's do, "
                  "and at a fan-out of three. The fan-out-of-three load is three times the capacitance of the arc's input pin "
                  "at the same corner, and its delay is interpolated linearly along the load axis. "
                  + "".join(note + " " for note in map(fanout_note, timed) if note)
                  + "Rise and fall are the edges of the output. " + corners_text(libraries),
                  "", "An arc that the Liberty splits by the state of the other inputs has one row for each ``when`` "
                  "condition, which names the state, and a row marked default for its group without a condition. "
                  "Beside each figure is that of the kit's nearest cell at the same point, where the kit has the arc."]
    lines += cell_sections(comparisons, libraries)
    if block_comparisons:
        lines += ["", "MCML cells", "----------", "",
                  "The MCML cells have a library of their own at each corner. Each true input is driven together with its "
                  "complement between the levels that the cell declares, and delays and slews are taken between crossings of "
                  "each pin's own mid-swing, so they do not compare with a delay at half the supply. The fan-out-of-three "
                  "load takes the data pin's capacitance with its pair selected, which is the one the Liberty carries. "
                  "The kit has no MCML cell. " + corners_text(block_libraries)]
        lines += cell_sections(block_comparisons, block_libraries)
    sources = {**{liberty.name: liberty for liberty in libraries.values()}, **{liberty.name: liberty for liberty in block_libraries.values()}}
    lines += ["", "Sources", "-------", "", "The table follows from these files alone.", ""]
    lines += sources_rows(sources, kits)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("--lib", default="lib", help="folder of gimux_CORNER.lib and gimux_cml_CORNER.lib")
    parser.add_argument("--out", default="doc/delays.rst")
    arguments = parser.parse_args(argv)
    try:
        libraries = read_corners(arguments.lib)
        block_libraries = read_corners(arguments.lib, MCML_CORNERS, "gimux_cml")
        for liberty in list(libraries.values()) + list(block_libraries.values()):
            print(f"read {liberty.path}: {len(liberty.cells())} cells", file=sys.stderr)
        kits = read_kit(libraries)
        check_kit(libraries, kits)
        for kit in kits.values():
            print(f"read {kit.path}", file=sys.stderr)
        comparisons = all_comparisons(libraries, kits)
        block_comparisons = all_comparisons(block_libraries, {}, bias=bias_pins())
        page = document(libraries, kits, comparisons, (block_libraries, block_comparisons))
    except LibertyError as error:
        sys.exit(f"delays: {error}")
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page)
    print(page)
    everything = comparisons + block_comparisons
    ours = sum(1 for comparison in everything for pair in comparison.pairs if pair.ours)
    kit_only = sum(1 for comparison in everything for pair in comparison.pairs if not pair.ours)
    print(f"wrote {out}: {ours} arcs of {len(everything)} cells, and {kit_only} arcs that only the kit cells have", file=sys.stderr)


if __name__ == "__main__":
    main()
