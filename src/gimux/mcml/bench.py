"""MCML bench circuits and readings"""

import os
import re
import tomllib
from pathlib import Path

import numpy as np

from ..charlib.measure import MeasureError, crossing, integral, read_wrdata
from ..spice import KIT, Ngspice, SimulationError, pdk_root
from . import figures, fit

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


def devices(netlist, cell, gate, source=None):
    """Names of the MOS instances of the cell whose gate net is given, and whose source or drain is source.

    An extracted netlist has one instance per finger, may write either diffusion first and
    writes inner nets in lower case, so nets are compared as SPICE does, without case.
    """
    found = []
    for fields in subckt(netlist, cell):
        if len(fields) < 6 or fields[0][0].upper() != "X" or fields[5].lower() != MOS:
            continue
        nets = [field.lower() for field in fields[1:4]]
        if nets[1] == gate.lower() and (source is None or source.lower() in (nets[0], nets[2])):
            found.append(fields[0].lower())
    if not found:
        raise BenchError(f"{netlist}: {cell} has no {MOS} with gate {gate}" + (f" and source {source}" if source else ""))
    return found


def device(netlist, cell, gate, source=None):
    """Name of the first MOS instance of the cell whose gate (and source or drain) net is given."""
    return devices(netlist, cell, gate, source)[0]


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


# Figures of the cml_mux2 and cml_bias benches

CELL = "gimux_cml_mux2"
PORTS = "A0 A0_N A1 A1_N S S_N"

# Each gain path: static and balanced inputs in port order; '+' and '-' take the two halves of the
# small signal, added to the balanced level through series sources.
PATHS = {
    "a0_a1low": "+ - lo hi lo hi",
    "a0_a1high": "+ - hi lo lo hi",
    "a1_a0low": "lo hi + - hi lo",
    "a1_a0high": "hi lo + - hi lo",
    "s_a0high": "hi lo lo hi + -",
    "s_a0low": "lo hi hi lo + -",
}

# Input states of the mux that the bias cell feeds: held levels, and every input at mid-swing
MIRROR_STATES = {
    "held": "hi lo lo hi lo hi",
    "balanced": "mid mid_n mid mid_n mid mid_n",
}

PERIOD = 2e-9
EDGE = 50e-12
PERIODS = 3
SETTLED = 100e-12
FANOUTS = (2, 3)

# The chain puts the gate under test about three gate delays behind the pwl, so the run goes a
# quarter period past the last period for its last edge to settle.
STOP = PERIODS * PERIOD + PERIOD / 4


def gain_deck(environment, sizing):
    lines = supplies(environment, sizing["bias"]["reference_current"])
    for path, inputs in PATHS.items():
        nets = []
        for port, level in zip(PORTS.split(), inputs.split()):
            if level in "+-":
                net = f"{port.lower()}_{path}"
                mid, phase = ("mid", 0) if level == "+" else ("mid_n", 180)
                lines.append(f"v{net} {net} {mid} dc 0 ac 0.5 {phase}")
                nets.append(net)
            else:
                nets.append(level)
        lines.append(f"x{path} {' '.join(nets)} y_{path} yn_{path} vbn VDD VSS {CELL}")

    # every input at mid-swing for the tail margin, and every input held for the off current
    lines.append(f"xtail mid mid_n mid mid_n mid mid_n y_tail yn_tail vbn VDD VSS {CELL}")
    lines.append(f"xheld hi lo lo hi lo hi y_held yn_held vbn VDD VSS {CELL}")
    return "\n".join(lines + [".end", ""])


def chain(fanout):
    """The chain of figure 5.10 behind the pwl pair, with the gate under test at one fan-out."""
    lines = [
        f"* a like gate shapes the pwl edge, and the driver drives the gate under test at a fan-out of {fanout}",
        f"xshape{fanout} pa pa_n lo hi lo hi s{fanout} s{fanout}_n vbn VDD VSS {CELL}",
        f"xdriver{fanout} s{fanout} s{fanout}_n lo hi lo hi d{fanout} d{fanout}_n vbn VDD VSS {CELL}",
        f"xdut{fanout} d{fanout} d{fanout}_n lo hi lo hi y{fanout} y{fanout}_n vbn VDD VSS {CELL}",
        "* loads on their selected A0 pair, each driving a like gate",
    ]
    for load in range(fanout):
        pins = f"y{fanout} y{fanout}_n"
        if fanout == 2 and load == 0:
            # Sense both pins of the first load, so that its A0 current can be read and A0_N is loaded alike.
            lines += [f"vsense y{fanout} sense 0", f"vsense_n y{fanout}_n sense_n 0"]
            pins = "sense sense_n"
        name = f"{fanout}_{load}"
        lines += [f"xload{name} {pins} lo hi lo hi l{name} l{name}_n vbn VDD VSS {CELL}",
                  f"xnext{name} l{name} l{name}_n lo hi lo hi n{name} n{name}_n vbn VDD VSS {CELL}"]
    return lines


def chain_deck(environment, sizing):
    low = environment["vdd"] - sizing["levels"]["input_swing"]
    high = environment["vdd"]
    points = []
    for period in range(PERIODS):
        start = period * PERIOD
        points += [(start + PERIOD / 4, high), (start + PERIOD / 4 + EDGE, low),
                   (start + 3 * PERIOD / 4, low), (start + 3 * PERIOD / 4 + EDGE, high)]
    wave = " ".join(f"{time:.4g} {value:.4g}" for time, value in [(0, high)] + points)
    wave_n = " ".join(f"{time:.4g} {high + low - value:.4g}" for time, value in [(0, high)] + points)
    lines = supplies(environment, sizing["bias"]["reference_current"])
    lines += [f"vdrive pa 0 pwl({wave})", f"vdrive_n pa_n 0 pwl({wave_n})"]
    for fanout in FANOUTS:
        lines += chain(fanout)
    lines += [
        "* A0 driven alone, with its pair selected and unselected, for its capacitance",
        f"vselected ca 0 pwl({wave})",
        f"vselected_n ca_n 0 pwl({wave_n})",
        f"xselected ca ca_n lo hi lo hi cy cy_n vbn VDD VSS {CELL}",
        f"vunselected cb 0 pwl({wave})",
        f"vunselected_n cb_n 0 pwl({wave_n})",
        f"xunselected cb cb_n lo hi hi lo cz cz_n vbn VDD VSS {CELL}",
    ]
    return "\n".join(lines + [".end", ""])


def chain_delays(wave, fanout, last):
    """Fall and rise delay of the gate under test between the zero crossings of its differential input and output."""
    input_wave = wave[f"v(d{fanout})"] - wave[f"v(d{fanout}_n)"]
    output_wave = wave[f"v(y{fanout})"] - wave[f"v(y{fanout}_n)"]
    delays = {}
    try:
        for edge, start in (("fall", last + PERIOD / 4), ("rise", last + 3 * PERIOD / 4)):
            arrival = crossing(wave["time"], input_wave, 0.0, edge, start, start + PERIOD / 2)
            delays[edge] = crossing(wave["time"], output_wave, 0.0, edge, arrival, start + PERIOD / 2) - arrival
    except MeasureError as error:
        raise BenchError(f"delay at a fan-out of {fanout}: {error}") from None
    return delays


def mux_figures(environment, sizing):
    """Every figure of the cml_mux2 bench by name, in the order that the bench prints them."""
    folder = Path(environment["dir"])
    netlist = environment["netlist"]
    found = {}

    # find the devices whose operating point is read
    data_fingers = devices(netlist, CELL, "A0", "N0")
    data_n_fingers = devices(netlist, CELL, "A0_N", "N0")
    tail_fingers = devices(netlist, CELL, "VBN", "VSS")
    data, data_n, tail = data_fingers[0], data_n_fingers[0], tail_fingers[0]

    # operating points and small-signal gains
    # Currents are summed over the fingers, which an extracted netlist holds as devices of their own.
    probes = [probe("xa0_a1low", name, parameter) for name in (data, data_n) for parameter in ("vgs", "vth")]
    probes += [probe("xtail", tail, parameter) for parameter in ("vds", "vdss")]
    sums = {"tail_ids": [probe("xtail", name, "ids") for name in tail_fingers],
            "off_ids": [probe("xheld", name, "ids") for name in data_n_fingers],
            "on_ids": [probe("xheld", name, "ids") for name in data_fingers]}
    script = ["op", "print v(mid) v(mid_n) v(hi) v(lo) v(vbn) v(xtail.t)", "print " + " ".join(probes)]
    script += [f"print {' '.join(terms)}" for terms in sums.values()]
    script.append("ac lin 1 1k 1k")
    script += [f"let gain_{path} = mag(v(y_{path}) - v(yn_{path}))" for path in PATHS]
    script.append("print " + " ".join(f"gain_{path}" for path in PATHS))
    values = run(folder, "gain", gain_deck(environment, sizing), "\n".join(script))
    mid, mid_n, high, low = need(values, "v(mid)", "v(mid_n)", "v(hi)", "v(lo)")
    print(f"levels at {environment['corner']}: mid {mid:.4f} V and {mid_n:.4f} V, high {high:.4f} V, low {low:.4f} V")

    # gain of every path
    for path in PATHS:
        (span,) = need(values, f"gain_{path}")
        found[f"gain_{path}"] = figures.gain(span, 1.0)

    # tail with every input at mid-swing, and the static power that its current sets
    vds, vdsat = need(values, *probes[4:6])
    current, off, on = (sum(need(values, *terms)) for terms in sums.values())
    found["tail_vds_mv"] = vds * 1e3
    found["tail_vdsat_mv"] = vdsat * 1e3
    found["tail_current_ua"] = current * 1e6
    found["power_uw"] = environment["vdd"] * current * 1e6

    # off devices of the held pair against the on devices
    found["off_current_na"] = off * 1e9
    found["off_share_pct"] = off / (off + on) * 100

    # swing bound from the selected data pair at balance, the larger overdrive of the two
    overdrives = []
    for name in (data, data_n):
        vgs, vth = need(values, probe("xa0_a1low", name, "vgs"), probe("xa0_a1low", name, "vth"))
        overdrives.append((vgs - vth, vgs, vth))
    _, vgs, vth = max(overdrives)
    found["balance_vgs_v"] = vgs
    found["balance_vth_v"] = vth
    found["swing_bound_mv"] = figures.swing_bound(vgs, vth) * 1e3

    # chains at both fan-outs and the A0 pins driven alone, in one transient
    step = EDGE / 10
    columns = ["i(vselected)", "i(vunselected)", "i(vsense)", "v(sense)"]
    columns += [f"v({net}{fanout}{side})" for fanout in FANOUTS for net in ("d", "y") for side in ("", "_n")]
    script = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran {step:g} {STOP:g} 0 {step:g}", "wrdata chain.txt " + " ".join(columns)]

    # drop the waveform of an earlier run, so a run that writes none cannot pass on it
    (folder / "chain.txt").unlink(missing_ok=True)
    run(folder, "chain", chain_deck(environment, sizing), "\n".join(script))
    try:
        wave = read_wrdata(folder / "chain.txt", columns)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    last = (PERIODS - 1) * PERIOD

    # delay at each fan-out, both edges in the last period
    for fanout in FANOUTS:
        delays = chain_delays(wave, fanout, last)
        for edge, delay in delays.items():
            found[f"delay_fo{fanout}_{edge}_ps"] = delay * 1e12
        found[f"delay_fo{fanout}_ps"] = sum(delays.values()) / 2 * 1e12

    # A0 capacitance as the charge of a rise and a fall over the input swing
    windows = [(start, start + PERIOD / 2) for start in (last - PERIOD / 4 - EDGE, last + PERIOD / 4 - EDGE)]
    swing_in = sizing["levels"]["input_swing"]
    try:
        for state in ("selected", "unselected"):
            charges = [abs(integral(wave["time"], wave[f"i(v{state})"], *window)) for window in windows]
            found[f"cap_a0_{state}_ff"] = sum(charges) / 2 / swing_in * 1e15

        # Load A0 of a fan-out-of-two load over the same rise and fall, each over the pin's own change.
        switching = []
        for (start, stop), sign in zip(windows, (1, -1)):
            change = np.interp(stop, wave["time"], wave["v(sense)"]) - np.interp(start, wave["time"], wave["v(sense)"])
            if change * sign <= 0:
                raise BenchError(f"capacitance: the sensed A0 pin moves {change * 1e3:.3g} mV from {start:.4g} s, "
                                 f"where it should {'rise' if sign > 0 else 'fall'}")
            switching.append(integral(wave["time"], wave["i(vsense)"], start, stop) / change)
    except MeasureError as error:
        raise BenchError(f"capacitance: {error}") from None
    found["cap_a0_switching_ff"] = sum(switching) / 2 * 1e15

    # Take the peaks of the gate under test at a fan-out of two on the settled levels before each input
    # edge, because each edge kicks the output about 5% past I R through the data pair's gate-drain capacitance.
    settled = np.zeros(len(wave["time"]), dtype=bool)
    for edge in (last + PERIOD / 4, last + 3 * PERIOD / 4, STOP):
        settled |= (wave["time"] >= edge - SETTLED) & (wave["time"] <= edge)
    differential = (wave["v(y2)"] - wave["v(y2_n)"])[settled]
    high_peak, low_peak = figures.peaks(differential)
    swing = figures.swing(differential)
    found["peak_high_mv"] = high_peak * 1e3
    found["peak_low_mv"] = low_peak * 1e3
    found["swing_mv"] = swing * 1e3

    # the rows
    found["swing_ratio"] = figures.swing_ratio(swing, vgs, vth)
    found["eta"] = figures.eta(differential)
    found["gain_min"] = min(found[f"gain_{path}"] for path in PATHS)
    found["tail_margin_mv"] = (vds - vdsat) * 1e3
    return found


def mirror_deck(environment, sizing):
    lines = supplies(environment, sizing["bias"]["reference_current"])
    for state, inputs in MIRROR_STATES.items():
        lines.append(f"vsupply_{state} supply_{state} 0 {{vdd}}")
        lines.append(f"x{state} {inputs} y_{state} yn_{state} vbn supply_{state} VSS {CELL}")
    return "\n".join(lines + [".end", ""])


def bias_figures(environment, sizing):
    """Every figure of the cml_bias bench by name, from the tail current of a mux fed by the bias cell."""
    reference = sizing["bias"]["reference_current"]
    expected = reference * sizing["bias"]["mirror_ratio"]
    print(f"reference {reference * 1e6:.2f} uA, mirror ratio {sizing['bias']['mirror_ratio']}, "
          f"expected tail {expected * 1e6:.2f} uA at {environment['corner']}")

    # the tail current is all that the mux draws from its own supply
    names = [f"i(vsupply_{state})" for state in MIRROR_STATES]
    values = run(Path(environment["dir"]), "mirror", mirror_deck(environment, sizing), "op\nprint v(vbn) " + " ".join(names))
    found = {}
    for state, current in zip(MIRROR_STATES, need(values, *names)):
        found[f"tail_{state}_ua"] = -current * 1e6
        found[f"mirror_{state}_error_pct"] = abs(-current - expected) / expected * 100
    found["mirror_error_pct"] = max(found[f"mirror_{state}_error_pct"] for state in MIRROR_STATES)
    return found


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
