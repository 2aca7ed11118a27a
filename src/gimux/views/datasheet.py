"""Cell datasheets"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from ..charlib.liberty import KIT_LIBERTY
from ..spice import KIT, SimulationError, pdk_root
from ..template import HEIGHT
from .delays import FIRST_LOAD, POWER_AXES, SLEW_INDEX, LibertyError, conditions_text, corner_arcs, \
    corners_text, delay_rows, read_corners, read_liberty, rst_table, text

COMMAND = "make doc"
MODULE = "python -m gimux.views.datasheet"
KIT_LAYERS = "libs.tech/klayout/tech/sg13g2.lyp"
KIT_ROW_HEIGHT = 3.78
KIT_SITE_WIDTH = 0.48
FLAGS = ("is_filler_cell", "dont_touch", "dont_use")
PICTURE = Path(__file__).with_name("klayout_picture.py")

# nearest cell of the kit's standard-cell library
KIT_CELLS = {
    "gimux_tap": (),
    "gimux_mux2_1": ("sg13g2_mux2_1",),
    "gimux_tbuf_8": ("sg13g2_ebufn_8",),
    "gimux_inv_2": ("sg13g2_inv_2",),
    "gimux_tie": ("sg13g2_tiehi", "sg13g2_tielo"),
    "gimux_fill_1": ("sg13g2_fill_1",),
    "gimux_fill_2": ("sg13g2_fill_2",),
    "gimux_fill_4": ("sg13g2_fill_4",),
}


def pdk_file(relative):
    """A file of the kit, relative to its folder under PDK_ROOT."""
    try:
        path = pdk_root() / KIT / relative
    except SimulationError as error:
        raise LibertyError(str(error)) from None
    if not path.is_file():
        raise LibertyError(f"{path}: no such file in the PDK")
    return path


def kit_rows(layout, kit, kit_cells=KIT_CELLS):
    """Name, area (um2) and width in sites of the kit cells nearest to a layout."""
    if layout.name not in kit_cells:
        raise LibertyError(f"{layout.name}: no entry in the kit cell list of gimux.views.datasheet")
    rows = []
    for name in kit_cells[layout.name]:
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


def function_lines(liberty, cell):
    lines = []
    for name, pin in liberty_pins(liberty, cell).items():
        if text(pin.get("direction", "")) != "output":
            continue
        if pin.get("function") is None:
            liberty.fail(f"cell {text(cell.args[0])} output {name} has no function")
        line = f"* ``{name} = {text(pin['function'])}``"
        if pin.get("three_state") is not None:
            line += f", high impedance when ``{text(pin['three_state'])}``"
        lines.append(line)
    if not lines:
        lines.append("The cell has no logic function.")
    flags = [flag for flag in FLAGS if text(cell.get(flag, "")) == "true"]
    if flags:
        lines += ["", "The Liberty marks it " + " and ".join(f"``{flag}``" for flag in flags) + "."]
    return lines


def pin_rows(layout, libraries):
    header = ["Pin", "Direction"] + [f"{corner} (fF)" for corner in libraries]
    rows = []
    for pin in sorted(layout.pins, key=lambda pin: (pin.use != "SIGNAL", pin.direction != "INPUT")):
        if pin.use != "SIGNAL":
            rows.append([pin.name, pin.use.lower()] + [""] * len(libraries))
            continue
        capacitances = []
        for liberty in libraries.values():
            cell = liberty.cell(layout.name)
            liberty_pin = liberty.pin(cell, pin.name)
            if liberty_pin.get("capacitance") is None and pin.direction != "INPUT":
                capacitances.append("")
            else:
                capacitances.append(f"{liberty.femtofarads(liberty.pin_capacitance(cell, pin.name)):.3f}")
        rows.append([pin.name, pin.direction.lower()] + capacitances)
    return rst_table(header, rows)


def energy_rows(name, libraries):
    """Internal energy of every output pin's power groups, in fJ, at the delay tables' slew index and first load."""
    by_corner = {}
    points = set()
    for corner, liberty in libraries.items():
        cell = liberty.cell(name)
        found = {}
        for pin_name, pin in liberty_pins(liberty, cell).items():
            groups = pin.get_groups("internal_power")
            if groups and text(pin.get("direction", "")) == "input":
                liberty.fail(f"cell {name} input {pin_name} has internal_power groups, which the datasheet does not read")
            for group in groups:
                when = text(group.get("when", ""))
                sources = text(group.get("related_pin", "")).split()
                if not sources:
                    liberty.fail(f"cell {name} pin {pin_name}: internal_power group with no related_pin")
                for source in sources:
                    where = f"cell {name} internal_power {source} to {pin_name}"
                    energies = []
                    for table_name in ("rise_power", "fall_power"):
                        slews, loads, values = liberty.table(group, table_name, POWER_AXES, where)
                        energies.append(values[SLEW_INDEX][FIRST_LOAD] * liberty.energy * 1e15)
                        points.add((round(slews[SLEW_INDEX] * liberty.time * 1e12, 3), round(liberty.femtofarads(loads[FIRST_LOAD]), 3)))
                    found[(source, pin_name, when)] = energies
        by_corner[corner] = found
    if len(points) > 1:
        raise LibertyError(f"cell {name}: the power tables differ in slew or load indices: {sorted(points)}")

    first_corner, first = next(iter(by_corner.items()))
    for corner, found in by_corner.items():
        if sorted(found) != sorted(first):
            libraries[corner].fail(f"cell {name} has power groups {sorted(found)}, but {libraries[first_corner].path} has {sorted(first)}")
    rows = []
    for key in first:
        source, output, when = key
        label = f"{source} to {output}" + (f" when {when}" if when else "")
        for corner, found in by_corner.items():
            rise, fall = found[key]
            rows.append([label, corner, f"{rise:.2f}", f"{fall:.2f}"])
    return rows, (points.pop() if points else (None, None))


def leakage_rows(name, libraries):
    """Leakage in pW: the cell's figure, then each state."""
    columns = []
    for liberty in libraries.values():
        cell = liberty.cell(name)
        states = [("cell_leakage_power", liberty.number(cell, "cell_leakage_power", f"cell {name}"))]
        for group in cell.get_groups("leakage_power"):
            states.append((text(group.get("when", "")) or "no condition", liberty.number(group, "value", f"cell {name} leakage_power")))
        columns.append([(state, value * liberty.leakage * 1e12) for state, value in states])
    first = [state for state, _ in columns[0]]
    for liberty, column in zip(libraries.values(), columns):
        if [state for state, _ in column] != first:
            liberty.fail(f"cell {name} has leakage states {[state for state, _ in column]}, expected {first}")
    return [[state] + [f"{column[number][1]:.1f}" for column in columns] for number, state in enumerate(first)]


def run_note():
    """Commit of the tree that made the pages, and whether it held changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise LibertyError(f"git could not name the commit ({error})") from error
    return f"commit ``{commit}``" + (" with uncommitted changes" if status else " (clean tree)")


def datasheet(layout, libraries, kit, run, kit_cells=KIT_CELLS):
    name = layout.name
    check_cell(layout, libraries)
    first = next(iter(libraries.values()))
    cell = first.cell(name)
    files = ", ".join(f"``{liberty.path}``" for liberty in libraries.values())
    lines = [f".. Generated by `{COMMAND}` ({MODULE}); do not edit.", "",
             name, "=" * len(name), "",
             f"This datasheet was written by ``{COMMAND}`` from the cell's generator and {files}.", "",
             f".. image:: ../../build/doc/{name}.png", f"   :alt: layout of {name}", ""]

    # describe function and pins
    lines += ["Function", "--------", ""] + function_lines(first, cell)
    lines += ["", "Pins", "----", "", "Pin capacitance is given at each corner.", ""] + pin_rows(layout, libraries)

    # compare the size with the kit
    size = [[name, f"{layout.area:.2f}", sites(layout.sites), f"{HEIGHT:g}"]]
    size += [[kit_name, f"{area:.2f}", sites(width), f"{height:g}"] for kit_name, area, width, height in kit_rows(layout, kit, kit_cells)]
    lines += ["", "Size", "----", ""]
    if len(size) > 1:
        lines += [f"The kit's cells are placed in rows of {KIT_ROW_HEIGHT:g} um, so their widths in {KIT_SITE_WIDTH:g} um sites "
                  "are their areas over both.", ""]
    else:
        lines += ["The kit has no cell of this kind.", ""]
    lines += rst_table(["Cell", "Area (um2)", "Width (sites)", "Row height (um)"], size)

    # add the delays
    arcs = corner_arcs(libraries, name)
    lines += ["", "Delays", "------", ""]
    lines += [conditions_text(arcs), ""] + delay_rows(arcs) if arcs else ["The cell has no timing arcs."]

    # add energy and leakage
    energy, (slew, load) = energy_rows(name, libraries)
    lines += ["", "Energy", "------", ""]
    if energy:
        lines += [f"Internal energy is read from the power tables at an input slew of {slew:g} ps (the third slew index) "
                  f"and a load of {load:g} fF (the first load index). Rise and fall are the edges of the output.", ""]
        lines += rst_table(["Arc", "Corner", "Rise (fJ)", "Fall (fJ)"], energy)
    else:
        lines.append("The cell has no internal power tables.")
    leakage = leakage_rows(name, libraries)
    lines += ["", "Leakage", "-------", ""]
    if len(leakage) > 1:
        lines += ["The first row is the Liberty's ``cell_leakage_power``, and the others are its leakage in each input state.", ""]
    else:
        lines += ["The Liberty gives the cell's ``cell_leakage_power`` only.", ""]
    lines += rst_table(["State"] + [f"{corner} (pW)" for corner in libraries], leakage)

    # name the run
    lines += ["", "Source", "------", "",
              f"The numbers were read from {files}, which ``make lib`` writes. {corners_text(libraries)} "
              f"This page was written by ``{COMMAND}`` ({MODULE}) at {run}."]
    return "\n".join(lines) + "\n"


def index_page(layouts, libraries):
    first = next(iter(libraries.values()))
    rows = []
    for layout in layouts:
        cell = first.cell(layout.name)
        outputs = [f"{name} = {text(pin['function'])}" for name, pin in liberty_pins(first, cell).items()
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
    from ..cells import GENERATORS

    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("--lib", default="lib", help="folder of gimux_tt.lib, gimux_ss.lib and gimux_ff.lib")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/cells")
    parser.add_argument("--pictures", default="build/doc")
    arguments = parser.parse_args(argv)
    try:
        libraries = read_corners(arguments.lib)
        kit = read_liberty(pdk_file(KIT_LIBERTY), "kit")
        run = run_note()
        layouts = [build() for build in GENERATORS.values()]
        render(list(GENERATORS), Path(arguments.gds), Path(arguments.pictures))
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for layout in layouts:
            path = out / f"{layout.name}.rst"
            path.write_text(datasheet(layout, libraries, kit, run))
            print(f"wrote {path}")
        (out / "index.rst").write_text(index_page(layouts, libraries))
        print(f"wrote {out / 'index.rst'}")
    except LibertyError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
