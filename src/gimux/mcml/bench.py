"""MCML bench circuits and readings"""

import os
import re
import tomllib
from pathlib import Path

from ..spice import KIT, Ngspice, SimulationError, pdk_root
from . import fit

SIZING = Path(__file__).with_name("sizing.toml")
MOS = "sg13_lv_nmos"
VALUE = re.compile(r"^\s*([\w@.\[\]()\-]+)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def environment():
    """The corner and files that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    bench = {name.removeprefix("SIGNOFF_").lower(): os.environ[name] for name in names}
    bench["vdd"] = float(bench["vdd"])
    for name in ("header", "netlist"):
        if not Path(bench[name]).is_file():
            raise BenchError(f"{bench[name]}: missing")
    return bench


def sizing(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no sizing result")
    return tomllib.loads(path.read_text())


def subckt(netlist, cell):
    """Device lines of one subcircuit, continuation lines joined."""
    text = Path(netlist).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    return [line.split() for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]


def device(netlist, cell, gate, source=None):
    """Name of the first MOS instance of the cell whose gate (and source) net is given."""
    for fields in subckt(netlist, cell):
        if len(fields) < 6 or fields[0][0].upper() != "X" or fields[5].lower() != MOS:
            continue
        if fields[2] == gate and (source is None or fields[3] == source):
            return fields[0].lower()
    raise BenchError(f"{netlist}: {cell} has no {MOS} with gate {gate}" + (f" and source {source}" if source else ""))


def probe(instance, name, parameter):
    """Operating-point parameter of a kit MOS inside a cell instance."""
    return f"@n.{instance}.{name}.n{MOS}[{parameter}]"


def supplies(bench, reference):
    """Supplies, the bias cell and the static levels of figure 3.2, shared by every bench."""
    return [
        f"* gimux MCML bench at {bench['corner']}",
        f".include {bench['header']}",
        f".include {bench['netlist']}",
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"iref VDD ib {reference:g}",
        "xbias ib vbn VDD VSS gimux_cml_bias",
        "* rails into a like gate, and a second gate to restore the levels",
        "xlevel0 VDD VSS VDD VSS VSS VDD h0 l0 vbn VDD VSS gimux_cml_mux2",
        "xlevel1 h0 l0 h0 l0 l0 h0 hi lo vbn VDD VSS gimux_cml_mux2",
        "* an inverter with its outputs on its inputs sits at mid-swing",
        "xbalance mid_n mid mid_n mid lo hi mid mid_n vbn VDD VSS gimux_cml_mux2",
    ]


def run(folder, name, deck, script):
    """Source the deck and a control script in one ngspice process, and read every 'name = value'."""
    try:
        with Ngspice(folder) as sim:
            sim.source(f"{name}.cir", deck)
            lines = sim.source(f"{name}.ngs", "*ng_script\n.control\n" + script + "\n.endc\n")
    except SimulationError as error:
        raise BenchError(str(error)) from None
    values = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, *names):
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return [values[name.lower()] for name in names]


# Runs outside signoff, on the schematics in cdl/

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "gimux_cml.limits.toml"
CELLS = ("gimux_cml_mux2", "gimux_cml_bias")


def corner(name, limits=LIMITS):
    for found in fit.read_corners(limits):
        if found["name"] == name:
            return found
    raise BenchError(f"{limits}: no corner {name}")


def header_text(found):
    """Model and corner lines as signoff writes them for a bench."""
    folder = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* {found['name']}",
        f".lib {folder}/cornerMOSlv.lib mos_{found['process']}",
        f".lib {folder}/cornerRES.lib res_{found['res']}",
        f".temp {found['temp']:g}",
        f".param vdd={found['vdd']:g}",
        "",
    ])


def netlist_text(cells=CELLS, folder=ROOT / "cdl"):
    """The schematics with each kit MOS written as the subcircuit instance that ngspice needs."""
    lines = []
    for cell in cells:
        path = Path(folder) / f"{cell}.cdl"
        if not path.is_file():
            raise BenchError(f"{path}: missing")
        for line in path.read_text().splitlines():
            if line[:1].upper() == "M":
                line = "X" + line
            lines.append(line)
    return "\n".join(lines) + "\n"


def schematic_environment(name, folder, cells=ROOT / "cdl"):
    """Header, netlist and the variables of a signoff command bench, for a run on the schematics in cells."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = corner(name)
    (folder / "header.spice").write_text(header_text(found))
    (folder / "cells.spice").write_text(netlist_text(folder=cells))
    return {"header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"), "dir": str(folder),
            "corner": name, "vdd": float(found["vdd"])}
