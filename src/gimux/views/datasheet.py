"""Cell datasheets"""

import argparse
import csv
import shutil
import subprocess
import sys
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function

from ..template import HEIGHT
from .delays import FIRST_LOAD, KIT_CELLS, MCML_CORNERS, POWER_AXES, SLEW_INDEX, LibertyError, bias_pins, check_kit, \
    compare, condition_labels, conditions_text, corners_text, delay_rows, input_names, kit_entry, pdk_file, read_corners, \
    read_kit, rst_table, sources_rows, text, truth_table

COMMAND = "make doc"
MODULE = "python -m gimux.views.datasheet"
KIT_LAYERS = "libs.tech/klayout/tech/sg13g2.lyp"
KIT_ROW_HEIGHT = 3.78
KIT_SITE_WIDTH = 0.48
FLAGS = ("is_filler_cell", "dont_touch", "dont_use")
PICTURE = Path(__file__).with_name("klayout_picture.py")
LOAD_TOLERANCE_FF = 1e-3
BLOCK_COMMAND = "make mcml-lib"
PIN_CAPS = "gimux_cml_pin_caps.csv"
PIN_CAP_COLUMNS = ["corner", "cell", "pin", "selected_when", "unselected_when", "selected_ff", "unselected_ff"]


def first(mapping):
    return next(iter(mapping.values()))


def kit_rows(layout, kits, kit_cells=KIT_CELLS):
    """Name, area (um2) and width in sites of the kit cells nearest to a layout."""
    rows = []
    for name in kit_entry(layout.name, kit_cells):
        kit = first(kits)
        area = kit.number(kit.cell(name), "area", f"cell {name}")
        rows.append((name, area, area / KIT_ROW_HEIGHT / KIT_SITE_WIDTH, KIT_ROW_HEIGHT))
    return rows


def sites(value):
    return f"{value:g}" if abs(value - round(value)) < 1e-6 else f"{value:.2f}"


def liberty_pins(liberty, cell):
    return {text(name): pin for pin in cell.get_groups("pin") for name in pin.args}


def check_cell(layout, libraries):
    """The Liberty cell at every corner matches the layout's area and signal pins."""
    signal = {pin.name: pin.direction.lower() for pin in layout.pins if pin.use == "SIGNAL"}
    for liberty in libraries.values():
        if layout.name not in liberty.cells():
            liberty.fail(f"no cell {layout.name}, which the generators build (run make lib)")
        cell = liberty.cell(layout.name)
        area = liberty.number(cell, "area", f"cell {layout.name}")
        if abs(area - layout.area) > 1e-4:
            liberty.fail(f"cell {layout.name} has area {area:g}, the layout {layout.area:g}")
        found = {name: text(pin.get("direction", "")) for name, pin in liberty_pins(liberty, cell).items()}
        if found != signal:
            liberty.fail(f"cell {layout.name} has pins {found}, the layout {signal}")


def flag_names(cell):
    return [flag for flag in FLAGS if text(cell.get(flag, "")) == "true"]


def flags_text(cell):
    return " and ".join(f"``{flag}``" for flag in flag_names(cell)) or "with no flag"


def function_lines(liberty, cell, bias=frozenset()):
    lines = []
    for name, pin in liberty_pins(liberty, cell).items():
        if text(pin.get("direction", "")) != "output" or name in bias:
            continue
        if pin.get("function") is None:
            liberty.fail(f"cell {text(cell.args[0])} output {name} has no function")
        line = f"* ``{name} = {text(pin['function'])}``"
        if pin.get("three_state") is not None:
            line += f", high impedance when ``{text(pin['three_state'])}``"
        lines.append(line)
    if not lines:
        lines.append("The cell has no logic function.")
    if flag_names(cell):
        lines += ["", f"The Liberty marks it {flags_text(cell)}."]
    return lines


def capacitance_text(liberty, cell, name, direction):
    if liberty.pin(cell, name).get("capacitance") is None and direction != "input":
        return ""
    return f"{liberty.femtofarads(liberty.pin_capacitance(cell, name)):.3f}"


def kit_pin(kit, entry, pin_name):
    """Kit cell and pin name that stand for one pin of a cell, or None."""
    for kit_name, renames in entry.items():
        name = renames.get(pin_name, pin_name)
        if name in liberty_pins(kit, kit.cell(kit_name)):
            return kit_name, name
    return None


def pin_rows(layout, libraries, kits, kit_cells=KIT_CELLS):
    """Pin capacitance at every corner, beside that of the kit pin that stands for it."""
    entry = kit_entry(layout.name, kit_cells)
    header = ["Pin", "Direction"] + [f"{corner} (fF)" for corner in libraries]
    if entry:
        header += ["Kit pin"] + [f"Kit {corner} (fF)" for corner in kits]
    rows = []
    for pin in sorted(layout.pins, key=lambda pin: (pin.use != "SIGNAL", pin.direction != "INPUT")):
        if pin.use != "SIGNAL":
            rows.append([pin.name, pin.use.lower()] + [""] * (len(header) - 2))
            continue
        direction = pin.direction.lower()
        row = [pin.name, direction]
        row += [capacitance_text(liberty, liberty.cell(layout.name), pin.name, direction) for liberty in libraries.values()]
        found = kit_pin(first(kits), entry, pin.name) if entry else None
        if found:
            kit_name, name = found
            row.append(name if len(entry) == 1 else f"{name} ({kit_name})")
            row += [capacitance_text(kit, kit.cell(kit_name), name, direction) for kit in kits.values()]
        elif entry:
            row += [""] * (1 + len(kits))
        rows.append(row)
    return rst_table(header, rows)


def enable(expression):
    """The one pin of a high-impedance condition and the level that enables the output, or None."""
    function = parse_boolean_function(expression)
    if len(function.free_symbols) != 1:
        return None
    symbol, = function.free_symbols
    off_low, off_high = (bool(function.subs({symbol: level})) for level in (False, True))
    if off_low == off_high:
        return None
    return symbol.name, "high" if off_low else "low"


def same_function(ours, theirs, inputs, kit_inputs, where):
    if not ours or not theirs:
        return ours == theirs
    return truth_table(ours, inputs, where[0]) == truth_table(theirs, kit_inputs, where[1])


def load_text(value):
    return f"{value:g} fF" if value is not None else "no stated limit"


def output_differences(ours, theirs, names, inputs, libraries):
    """Differences in kind of one output pin against the kit pin that stands for it."""
    name, kit_name = names
    liberty, kit = libraries
    where = (f"{liberty.path}: pin {name}", f"{kit.path}: pin {kit_name}")
    lines = []

    # compare the functions
    function, kit_function = text(ours.get("function", "")), text(theirs.get("function", ""))
    if not same_function(function, kit_function, *inputs, where):
        lines.append(f"``{name}`` is ``{function or 'without function'}``, and the kit's ``{kit_name}`` is ``{kit_function or 'without function'}``.")

    # compare the high-impedance conditions
    condition, kit_condition = text(ours.get("three_state", "")), text(theirs.get("three_state", ""))
    if condition and not kit_condition:
        lines.append(f"``{name}`` is a three-state output, and the kit's ``{kit_name}`` is not.")
    elif kit_condition and not condition:
        lines.append(f"The kit's ``{kit_name}`` is a three-state output, and ``{name}`` is not.")
    elif not same_function(condition, kit_condition, *inputs, where):
        line = f"``{name}`` is high impedance when ``{condition}``, and the kit's ``{kit_name}`` when ``{kit_condition}``"
        enables = enable(condition), enable(kit_condition)
        if all(enables):
            line += f", so the enable ``{enables[0][0]}`` is active {enables[0][1]} where the kit's ``{enables[1][0]}`` is active {enables[1][1]}"
        lines.append(line + ".")

    # compare drive and driver type
    limit, kit_limit = (library.femtofarads(library.number(group, "max_capacitance", f"pin {pin}")) if group.get("max_capacitance") is not None else None
                        for library, group, pin in ((liberty, ours, name), (kit, theirs, kit_name)))
    if (limit is None) != (kit_limit is None) or (limit is not None and abs(limit - kit_limit) > LOAD_TOLERANCE_FF):
        lines.append(f"``{name}`` is rated for a load of {load_text(limit)} (``max_capacitance``), "
                     f"and the kit's ``{kit_name}`` for {load_text(kit_limit)}.")
    driver, kit_driver = text(ours.get("driver_type", "")), text(theirs.get("driver_type", ""))
    if driver != kit_driver:
        lines.append(f"``{name}`` has " + (f"``driver_type : {driver}``" if driver else "no ``driver_type``")
                     + f", and the kit's ``{kit_name}`` has " + (f"``driver_type : {kit_driver}``." if kit_driver else "none."))
    return lines


def axis_text(arcs):
    """How the tables of one output place their load axis, at the first corner."""
    own = {arc.own for arc in arcs}
    if not any(any(pair) for pair in own):
        return "start at the external load"
    if len(own) > 1:
        return "count differing parts of the pin's own capacitance in the load axis"
    (rise, fall), = own
    return f"count the pin's own capacitance in the load axis ({rise:.2f} fF rising and {fall:.2f} fF falling at {arcs[0].corner})"


def arc_differences(comparison):
    lines = []
    for pair in comparison.pairs:
        label = f"``{pair.source} to {pair.output}`` ({pair.kind}" + (f", when ``{pair.condition}``" if pair.truth else "") + ")"
        if not pair.kit:
            lines.append(f"The kit has no arc {label}.")
        elif not pair.ours:
            lines.append(f"Only the kit has the arc {label}.")
        elif pair.first().sense != first(pair.kit).sense:
            lines.append(f"The arc {label} is ``{pair.first().sense}``, and the kit's is ``{first(pair.kit).sense}``.")

    # compare the load axes of each output
    for output in dict.fromkeys(pair.output for pair in comparison.pairs):
        pairs = [pair for pair in comparison.pairs if pair.output == output]
        ours = [first(pair.ours) for pair in pairs if pair.ours]
        theirs = [first(pair.kit) for pair in pairs if pair.kit]
        if ours and theirs and {arc.own for arc in ours} != {arc.own for arc in theirs}:
            lines.append(f"The kit's tables of ``{output}`` {axis_text(theirs)}, and this cell's {axis_text(ours)}. "
                         "The figures here are read at the same external loads.")
    return lines


def kit_differences(layout, libraries, kits, comparison):
    """Sentences on every way in which the kit cells differ in kind: pins, functions, drive, flags and arcs."""
    liberty, kit = first(libraries), first(kits)
    cell = liberty.cell(layout.name)
    inputs = input_names(cell)
    ours = liberty_pins(liberty, cell)
    lines = []

    # pair the pins and compare the flags
    counterparts = {}
    for kit_name, renames in comparison.kit_cells.items():
        back = {theirs: mine for mine, theirs in renames.items()}
        kit_cell = kit.cell(kit_name)
        if flag_names(cell) != flag_names(kit_cell):
            lines.append(f"The Liberty marks this cell {flags_text(cell)}, and the kit's ``{kit_name}`` {flags_text(kit_cell)}.")
        for kit_pin_name, group in liberty_pins(kit, kit_cell).items():
            mine = back.get(kit_pin_name, kit_pin_name)
            if mine in ours:
                counterparts[mine] = kit_pin_name, group, [renames.get(pin, pin) for pin in inputs]
            else:
                lines.append(f"The kit's ``{kit_name}`` has a pin ``{kit_pin_name}``, which this cell lacks.")

    # name the pins the kit names otherwise
    renamed = [f"``{name}`` is the kit's ``{counterparts[name][0]}``." for name in ours
               if name in counterparts and counterparts[name][0] != name]
    lines = renamed + lines

    # compare each pin with its counterpart
    for name, pin in ours.items():
        if name not in counterparts:
            lines.append(f"``{name}`` has no counterpart in the kit.")
            continue
        kit_pin_name, group, kit_inputs = counterparts[name]
        direction, kit_direction = text(pin.get("direction", "")), text(group.get("direction", ""))
        if direction != kit_direction:
            lines.append(f"``{name}`` is an {direction}, and the kit's ``{kit_pin_name}`` an {kit_direction}.")
        elif direction == "output":
            lines += output_differences(pin, group, (name, kit_pin_name), (inputs, kit_inputs), (liberty, kit))
    return lines + arc_differences(comparison)


def energy_rows(name, libraries):
    """Internal energy in fJ at the delay tables' slew index, and at the first load where a table has a load axis."""
    by_corner = {}
    slews, loads = set(), set()
    for corner, liberty in libraries.items():
        cell = liberty.cell(name)
        found = {}
        for pin_name, pin in liberty_pins(liberty, cell).items():
            is_input = text(pin.get("direction", "")) == "input"
            for group in pin.get_groups("internal_power"):
                when = text(group.get("when", ""))
                sources = text(group.get("related_pin", "")).split()
                if is_input and sources not in ([], [pin_name]):
                    liberty.fail(f"cell {name} input {pin_name}: internal_power group related to {' '.join(sources)}, which the datasheet does not read")
                if is_input:
                    sources = []
                if not is_input and not sources:
                    liberty.fail(f"cell {name} pin {pin_name}: internal_power group with no related_pin")
                for source in sources or [""]:
                    key = (source, pin_name, when)
                    where = f"cell {name} internal_power " + (f"{source} to {pin_name}" if source else f"of input {pin_name}")
                    if key in found:
                        liberty.fail(f"{where}{', when ' + when if when else ''}: two internal_power groups")
                    energies = []
                    for table_name in ("rise_power", "fall_power"):
                        if is_input:
                            slew_index, values = liberty.slew_table(group, table_name, where)
                            energies.append(values[SLEW_INDEX] * liberty.energy * 1e15)
                        else:
                            slew_index, load_index, values = liberty.table(group, table_name, POWER_AXES, where)
                            energies.append(values[SLEW_INDEX][FIRST_LOAD] * liberty.energy * 1e15)
                            loads.add(round(liberty.femtofarads(load_index[FIRST_LOAD]), 3))
                        slews.add(round(slew_index[SLEW_INDEX] * liberty.time * 1e12, 3))
                    found[key] = energies
        by_corner[corner] = found
    if len(slews) > 1 or len(loads) > 1:
        raise LibertyError(f"cell {name}: the power tables differ in slew or load indices: slews {sorted(slews)} ps, loads {sorted(loads)} fF")

    first_corner, first_found = next(iter(by_corner.items()))
    for corner, found in by_corner.items():
        if sorted(found) != sorted(first_found):
            libraries[corner].fail(f"cell {name} has power groups {sorted(found)}, but {libraries[first_corner].path} has {sorted(first_found)}")
    labels = condition_labels(list(first_found))
    rows = []
    for key in first_found:
        source, pin_name, when = key
        arc = f"{source} to {pin_name}" if source else f"{pin_name} input"
        for corner, found in by_corner.items():
            rise, fall = found[key]
            rows.append([arc, labels[key], corner, f"{rise:.2f}", f"{fall:.2f}"])
    return rows, (slews.pop() if slews else None), (loads.pop() if loads else None)


def leakage_rows(name, libraries):
    """Leakage in pW: the cell's figure, then each state."""
    columns = []
    for liberty in libraries.values():
        cell = liberty.cell(name)
        states = [("cell_leakage_power", liberty.number(cell, "cell_leakage_power", f"cell {name}"))]
        for group in cell.get_groups("leakage_power"):
            states.append((text(group.get("when", "")) or "no condition", liberty.number(group, "value", f"cell {name} leakage_power")))
        columns.append([(state, value * liberty.leakage * 1e12) for state, value in states])
    states = [state for state, _ in columns[0]]
    for liberty, column in zip(libraries.values(), columns):
        if [state for state, _ in column] != states:
            liberty.fail(f"cell {name} has leakage states {[state for state, _ in column]}, expected {states}")
    return [[state] + [f"{column[number][1]:.1f}" for column in columns] for number, state in enumerate(states)]


def energy_lines(name, libraries):
    energy, slew, load = energy_rows(name, libraries)
    if not energy:
        return ["The cell has no internal power tables."]
    lines = [f"Internal energy is read from the power tables at an input slew of {slew:g} ps (the third slew index)"]
    lines[0] += f" and a load of {load:g} fF (the first load index)." if load is not None else "."
    lines[0] += " Rise and fall are the edges of the output."
    if any(row[0].endswith(" input") for row in energy):
        lines[0] += (" A row that names an input alone gives that input pin's own ``internal_power``, "
                     "whose table has no load axis, and its rise and fall are the edges of that input.")
    return lines + [""] + rst_table(["Arc", "Condition", "Corner", "Rise (fJ)", "Fall (fJ)"], energy)


def page_head(name, sources):
    """Header, title, source line and layout picture of a datasheet."""
    return [f".. Generated by `{COMMAND}` ({MODULE}); do not edit.", "",
            name, "=" * len(name), "",
            f"This datasheet was written by ``{COMMAND}`` from {sources}.", "",
            f".. image:: ../../build/doc/{name}.png", f"   :alt: layout of {name}", ""]


def datasheet(layout, libraries, kits, kit_cells=KIT_CELLS):
    name = layout.name
    check_cell(layout, libraries)
    entry = kit_entry(name, kit_cells)
    if entry:
        check_kit(libraries, kits)
    sources = kits if entry else {}
    cell = first(libraries).cell(name)
    files = ", ".join(f"``{liberty.name}``" for liberty in libraries.values())
    lines = page_head(name, f"the cell's generator and {files}")

    # describe function and pins
    lines += ["Function", "--------", ""] + function_lines(first(libraries), cell)
    lines += ["", "Pins", "----", ""]
    if entry:
        lines += ["Pin capacitance is given at each corner, beside that of the kit pin that stands for the pin.", ""]
    else:
        lines += ["Pin capacitance is given at each corner.", ""]
    lines += pin_rows(layout, libraries, kits, kit_cells)

    # compare the size with the kit
    size = [[name, f"{layout.area:.2f}", sites(layout.sites), f"{HEIGHT:g}"]]
    size += [[kit_name, f"{area:.2f}", sites(width), f"{height:g}"] for kit_name, area, width, height in kit_rows(layout, kits, kit_cells)]
    lines += ["", "Size", "----", ""]
    if entry:
        lines += [f"The kit's cells are placed in rows of {KIT_ROW_HEIGHT:g} um, so their widths in {KIT_SITE_WIDTH:g} um sites "
                  "are their areas over both.", ""]
    else:
        lines += ["The kit has no cell of this kind.", ""]
    lines += rst_table(["Cell", "Area (um2)", "Width (sites)", "Row height (um)"], size)

    # name the kit cell's differences in kind
    comparison = compare(libraries, sources, name, kit_cells)
    if entry:
        differences = kit_differences(layout, libraries, kits, comparison)
        kit_names = " and ".join(f"``{kit_name}``" for kit_name in entry)
        nearest = f"The nearest cells of the kit are {kit_names}" if len(entry) > 1 else f"The nearest cell of the kit is {kit_names}"
        lines += ["", "Kit cell", "--------", ""]
        if differences:
            lines += [f"{nearest}. {'They differ' if len(entry) > 1 else 'It differs'} from this cell as follows:", ""]
            lines += [f"* {line}" for line in differences]
        else:
            lines += [f"{nearest}, which has the same pins, function, drive and timing arcs as this cell."]

    # add the delays
    lines += ["", "Delays", "------", ""]
    if comparison.pairs:
        lines += [conditions_text(comparison), ""] + delay_rows(comparison, libraries)
    else:
        lines.append("The cell has no timing arcs.")

    # add energy and leakage
    lines += ["", "Energy", "------", ""] + energy_lines(name, libraries)
    leakage = leakage_rows(name, libraries)
    lines += ["", "Leakage", "-------", ""]
    if len(leakage) > 1:
        lines += ["The first row is the Liberty's ``cell_leakage_power``, and the others are its leakage in each input state.", ""]
    else:
        lines += ["The Liberty gives the cell's ``cell_leakage_power`` only.", ""]
    lines += rst_table(["State"] + [f"{corner} (pW)" for corner in libraries], leakage)

    # name the files it was written from
    lines += ["", "Source", "------", "",
              f"The numbers were read from the files below, of which ``make lib`` writes the library's own. {corners_text(libraries)} "
              f"This page was written by ``{COMMAND}`` ({MODULE}) from these files and the cell's generator alone, "
              "so a page written again from the same files is the same.", ""]
    lines += sources_rows(libraries, sources)
    return "\n".join(lines) + "\n"


def read_pin_caps(path):
    """Rows of the MCML pin capacitance table, keyed by (cell, pin, corner); a missing or garbled table fails."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no pin capacitance table (run {BLOCK_COMMAND})")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not lines or lines[0].split(",") != PIN_CAP_COLUMNS:
        raise LibertyError(f"{path}: the columns are not {','.join(PIN_CAP_COLUMNS)}")
    found = {}
    for number, row in enumerate(rows, start=2):
        if None in row or any(value is None or value == "" for value in row.values()):
            raise LibertyError(f"{path}: row {number} does not fill every column")
        try:
            selected, unselected = float(row["selected_ff"]), float(row["unselected_ff"])
        except ValueError:
            raise LibertyError(f"{path}: row {number} has a capacitance that is not a number") from None
        key = (row["cell"], row["pin"], row["corner"])
        if key in found:
            raise LibertyError(f"{path}: two rows for {row['cell']} {row['pin']} at {row['corner']}")
        found[key] = (row["selected_when"], row["unselected_when"], selected, unselected)
    return found


def block_pin_rows(layout, libraries, bias, pin_caps):
    """Pin capacitance of a block at every corner, with each data pin's capacitance with its pair unselected."""
    header = ["Pin", "Direction"] + [f"{corner} (fF)" for corner in libraries]
    data = sorted({pin for cell, pin, _ in pin_caps if cell == layout.name})
    header += [f"Unselected {corner} (fF)" for corner in libraries] if data else []
    rows = []
    for pin in sorted(layout.pins, key=lambda pin: (pin.use not in ("SIGNAL", "ANALOG"), pin.name in bias, pin.direction != "INPUT", pin.name)):
        direction = pin.direction.lower()
        if pin.use not in ("SIGNAL", "ANALOG") or pin.name in bias:
            kind = pin.use.lower() if pin.use not in ("SIGNAL", "ANALOG") else f"bias {direction}"
            rows.append([pin.name, kind] + [""] * (len(header) - 2))
            continue
        row = [pin.name, direction]
        row += [capacitance_text(liberty, liberty.cell(layout.name), pin.name, direction) for liberty in libraries.values()]
        if data:
            row += [f"{pin_caps[(layout.name, pin.name, corner)][3]:.3f}" if (layout.name, pin.name, corner) in pin_caps else ""
                    for corner in libraries]
        rows.append(row)
    missing = [pin for pin in data for corner in libraries if (layout.name, pin, corner) not in pin_caps]
    if missing:
        raise LibertyError(f"{layout.name}: the pin capacitance table lacks {', '.join(sorted(set(missing)))} at some corner")
    return rst_table(header, rows), data


def check_block(layout, libraries, bias):
    """The Liberty cell at every corner matches the block's area and its signal and bias pins."""
    pins = {pin.name: pin.direction.lower() for pin in layout.pins if pin.use in ("SIGNAL", "ANALOG")}
    for liberty in libraries.values():
        if layout.name not in liberty.cells():
            liberty.fail(f"no cell {layout.name}, which the generators build (run {BLOCK_COMMAND})")
        cell = liberty.cell(layout.name)
        # Liberty writes six significant digits, which a block's area can exceed
        area = liberty.number(cell, "area", f"cell {layout.name}")
        if abs(area - layout.area) > max(1e-4, 1e-5 * layout.area):
            liberty.fail(f"cell {layout.name} has area {area:g}, the layout {layout.area:g}")
        found = {name: text(pin.get("direction", "")) for name, pin in liberty_pins(liberty, cell).items()}
        if found != pins:
            liberty.fail(f"cell {layout.name} has pins {found}, the layout {pins}")
        unknown = sorted(set(bias) - set(found))
        if unknown:
            liberty.fail(f"cell {layout.name}: bias pins {', '.join(unknown)} are not in the Liberty")


def block_datasheet(layout, libraries, bias, pin_caps):
    """Datasheet of an MCML block from its generator, its Liberty at every corner and the pin capacitance table."""
    name = layout.name
    check_block(layout, libraries, bias)
    cell = first(libraries).cell(name)
    files = ", ".join(f"``{liberty.name}``" for liberty in libraries.values())
    lines = page_head(name, f"the cell's generator, {files} and ``lib/{PIN_CAPS}``")

    # describe function and pins
    lines += ["Function", "--------", ""] + function_lines(first(libraries), cell, bias)
    if layout.complements:
        pairs = ", ".join(f"{true} and {complement}" for true, complement in layout.complements.items())
        lines += ["", f"The cell is differential: {pairs} are true and complement pins, and each input pair must switch together."]
    lines += ["", "Pins", "----", ""]
    rows, data = block_pin_rows(layout, libraries, bias, pin_caps)
    text_line = ("Pin capacitance is the charge of a rise and a fall over the pin's declared swing, with its complement "
                 "driven together, at each corner.")
    if data:
        text_line += (" A data pin loads less when the select leaves its pair unselected, and the Liberty carries the "
                      "selected figure, so the last columns give the unselected one from the pin capacitance table.")
    if bias:
        text_line += " Bias pins carry no signal and have no capacitance in the Liberty."
    lines += [text_line, ""] + rows

    # give the block's size
    lines += ["", "Size", "----", "",
              f"The cell is a block of {layout.rows} rows of {HEIGHT:g} um and {sites(layout.sites)} sites. The kit has no cell of this kind.", ""]
    lines += rst_table(["Cell", "Area (um2)", "Width (um)", "Height (um)"],
                       [[name, f"{layout.area:.2f}", f"{layout.width:g}", f"{layout.height:g}"]])

    # add the delays
    comparison = compare(libraries, {}, name, bias=frozenset(bias))
    lines += ["", "Delays", "------", ""]
    if comparison.pairs:
        lines += [conditions_text(comparison) + " Delays and slews are taken between crossings of each pin's own mid-swing.", ""]
        lines += delay_rows(comparison, libraries)
    else:
        lines.append("The cell has no timing arcs.")

    # add energy and leakage
    lines += ["", "Energy", "------", ""] + energy_lines(name, libraries)
    lines += ["", "Static power", "------------", ""]
    given = [liberty.cell(name).get("cell_leakage_power") is not None for liberty in libraries.values()]
    if any(given) and not all(given):
        raise LibertyError(f"cell {name}: cell_leakage_power is given at some corners only")
    if all(given):
        lines += ["An MCML cell draws its tail current in every state, so the Liberty's leakage is its static power. It is taken "
                  "from the supplies with the configuration's bias fixture in place, so it holds the reference current of the "
                  "bias cell as well as the cell's own tail current.", ""]
        lines += rst_table(["State"] + [f"{corner} (pW)" for corner in libraries], leakage_rows(name, libraries))
    else:
        lines.append("The Liberty gives the cell no leakage. Its supply current is the reference current that its IB pin takes.")

    # name the files it was written from
    lines += ["", "Source", "------", "",
              f"The numbers were read from the files below, which ``{BLOCK_COMMAND}`` writes. {corners_text(libraries)} "
              f"This page was written by ``{COMMAND}`` ({MODULE}) from these files and the cell's generator alone, "
              "so a page written again from the same files is the same.", ""]
    lines += sources_rows(libraries, {})
    return "\n".join(lines) + "\n"


def index_page(layouts, libraries, blocks=(), block_libraries=None):
    rows = []
    for group, found in ((layouts, libraries), (blocks, block_libraries)):
        if not group:
            continue
        liberty = first(found)
        for layout in group:
            cell = liberty.cell(layout.name)
            outputs = [f"{name} = {text(pin['function'])}" for name, pin in liberty_pins(liberty, cell).items()
                       if text(pin.get("direction", "")) == "output" and pin.get("function") is not None]
            rows.append([f"`{layout.name} <{layout.name}.rst>`_", ", ".join(outputs) or "none", f"{layout.area:.2f}"])
    lines = [f".. Generated by `{COMMAND}` ({MODULE}); do not edit.", "",
             "Cell datasheets", "===============", "",
             "Each cell of the library has a datasheet, written from its generator and the committed Liberty.", ""]
    return "\n".join(lines + rst_table(["Cell", "Function", "Area (um2)"], rows)) + "\n"


def render(names, gds_folder, out_folder):
    """Draw each built GDS into a PNG with KLayout and the kit's layer colours."""
    layers = pdk_file(KIT_LAYERS)
    klayout = shutil.which("klayout")
    if not klayout:
        raise LibertyError("klayout is not on PATH")
    out_folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        gds = gds_folder / f"{name}.gds"
        if not gds.is_file():
            raise LibertyError(f"{gds}: no such GDS (run make build)")
        png = out_folder / f"{name}.png"
        png.unlink(missing_ok=True)
        result = subprocess.run([klayout, "-zz", "-r", str(PICTURE), "-rd", f"gds={gds}", "-rd", f"png={png}", "-rd", f"lyp={layers}"],
                                capture_output=True, text=True)
        if result.returncode != 0 or not png.is_file():
            raise LibertyError(f"{gds}: KLayout drew no picture ({result.stderr.strip() or result.stdout.strip()})")
        print(f"drew {png}")


def main(argv=None):
    from ..cells import BLOCKS, GENERATORS

    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("--lib", default="lib", help="folder of gimux_CORNER.lib, gimux_cml_CORNER.lib and the MCML pin capacitance table")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/cells")
    parser.add_argument("--pictures", default="build/doc")
    arguments = parser.parse_args(argv)
    try:
        libraries = read_corners(arguments.lib)
        block_libraries = read_corners(arguments.lib, MCML_CORNERS, "gimux_cml")
        pin_caps = read_pin_caps(Path(arguments.lib) / PIN_CAPS)
        bias = bias_pins()
        kits = read_kit(libraries)
        layouts = [build() for build in GENERATORS.values()]
        blocks = [build() for build in BLOCKS.values()]
        render(list(GENERATORS) + list(BLOCKS), Path(arguments.gds), Path(arguments.pictures))
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for layout in layouts:
            path = out / f"{layout.name}.rst"
            path.write_text(datasheet(layout, libraries, kits))
            print(f"wrote {path}")
        for layout in blocks:
            path = out / f"{layout.name}.rst"
            path.write_text(block_datasheet(layout, block_libraries, bias.get(layout.name, frozenset()), pin_caps))
            print(f"wrote {path}")
        (out / "index.rst").write_text(index_page(layouts, libraries, blocks, block_libraries))
        print(f"wrote {out / 'index.rst'}")
    except LibertyError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
