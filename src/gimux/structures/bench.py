"""Ring bench"""

import math
import os
import resource
import tomllib
from pathlib import Path

from ..spice import Ngspice, SimulationError
from ..views.delays import LibertyError, read_liberty
from . import figures, liberty_sum
from .figures import EDGES, RingError
from .ring import ROOT

LIMITS = ROOT / "signoff" / "structures.limits.toml"
CELLS = ROOT / "build" / "extracted"
INSTANCE = "xring"
SETTLE = 2
MEASURE = 6
MAX_STEP = 2e-12
MISSES = 3

# The run covers the settling and measured cycles at the Liberty period with room for a ring this
# much slower; a slower ring runs out of cycles and fails, which a period error past 30% does anyway.
SLACK = 1.3

# A CMOS ring holds no resistor, so the high-resistance corner is the ss corner for it and takes
# the ss Liberty, which has the same supply and temperature.
LIBERTY_CORNERS = {"ss_highres": "ss"}


class BenchError(Exception):
    pass


def environment():
    """The corner and files that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    bench = {name.removeprefix("SIGNOFF_").lower(): os.environ[name] for name in names}
    try:
        bench["vdd"], bench["temp"] = float(bench["vdd"]), float(bench["temp"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {bench['vdd']!r} or SIGNOFF_TEMP {bench['temp']!r} is not a number") from None
    for name in ("header", "netlist"):
        if not Path(bench[name]).is_file():
            raise BenchError(f"{bench[name]}: missing")
    return bench


def period_limit(name, limits=LIMITS):
    """The locked max of a ring's period error row."""
    path = Path(limits)
    if not path.is_file():
        raise BenchError(f"{path}: no limits file")
    figure = f"{name}.period_error_pct"
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("figure") == figure]
    if len(rows) != 1 or "max" not in rows[0]:
        raise BenchError(f"{path}: {len(rows)} rows with a max on {figure}, expected one")
    return float(rows[0]["max"])


def liberty(corner, vdd, temp, folder=ROOT / "lib"):
    """The row cells' Liberty of a corner, which must be at the bench's supply and temperature."""
    name = LIBERTY_CORNERS.get(corner, corner)
    try:
        found = read_liberty(Path(folder) / f"gimux_{name}.lib", name)
        voltage, temperature = found.nominal()
    except LibertyError as error:
        raise BenchError(str(error)) from None
    if abs(voltage - vdd) > 1e-6 or abs(temperature - temp) > 1e-6:
        raise BenchError(f"{found.path} is at {voltage:g} V and {temperature:g} C, the bench at {vdd:g} V and {temp:g} C")
    return found


def wiring(ring, netlist, cells=CELLS):
    """Flat and routing capacitance of every stage net in farads, or None for a netlist without capacitors."""
    flat_caps = figures.capacitors(netlist, ring.name)
    if not flat_caps:
        return None
    own = figures.CellCapacitance(cells)
    found = {}
    for stage in ring.stages:
        net = stage.output_net
        flat = figures.net_capacitance(flat_caps, net, f"{netlist} ({ring.name})")
        pins = [own.pin(stage.gate.cell, stage.output)] + [own.pin(cell, pin) for _, cell, pin in ring.loads(net)]
        found[net] = (flat, figures.routing_capacitance(flat, net, pins))
    return found


def deck(ring, bench):
    """The ring with EN high, started from the closing group with one edge launched at stage 0."""
    closing = ring.stages[-1]
    vdd = bench["vdd"]
    start = {closing.input_net: 0.0, closing.output_net: vdd, ring.stages[0].output_net: 0.0}
    conditions = " ".join(f"v({INSTANCE}.{net})={level:g}" for net, level in start.items())
    return "\n".join([
        f"* {ring.name} bench at {bench['corner']}",
        f".include {bench['header']}",
        f".include {bench['netlist']}",
        f"vvdd VDD 0 {vdd:g}",
        "vvss VSS 0 0",
        f"ven EN 0 {vdd:g}",
        f"{INSTANCE} {' '.join(ring.ports)} {ring.name}",
        "* the inverter's input low and output high hold stage 0 low against its A1",
        f".ic {conditions}",
        ".end",
        "",
    ])


def simulate(ring, bench, stop):
    """One transient of the ring; returns the waveform and the CPU seconds of ngspice."""
    folder = Path(bench["dir"])
    columns = [f"v({INSTANCE}.{net})" for net in ring.nets]
    script = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran {MAX_STEP / 2:g} {round(stop * 1e12)}p 0 {MAX_STEP:g}", f"wrdata ring.txt {' '.join(columns)}"]

    # drop the waveform of an earlier run, so a run that writes none cannot pass on it
    (folder / "ring.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with Ngspice(folder) as sim:
            sim.source("ring.cir", deck(ring, bench))
            sim.source("ring.ngs", "*ng_script\n.control\n" + "\n".join(script) + "\n.endc\n")
    except SimulationError as error:
        raise BenchError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    try:
        wave = figures.read_transient(folder / "ring.txt", columns, stop)
    except RingError as error:
        raise BenchError(str(error)) from None
    return wave, dict(zip(ring.nets, columns)), cpu


def transient_figures(ring, wave, columns, vdd, inverting):
    """Period and every stage's rise and fall delay from the stage nets' mid-supply crossings."""
    found = figures.net_crossings(wave, columns, vdd / 2)
    reference = ring.interior[0].output_net
    bounds = figures.cycles(found[reference], reference, SETTLE, MEASURE)
    figures.check_cycles(found, bounds)
    stages = [(stage.index, stage.input_net, stage.output_net, inverting[stage.index]) for stage in ring.stages]
    return figures.period(bounds), figures.stage_delays(stages, found, bounds)


def misses(timings, delays, count=MISSES):
    """The stage edges whose simulated delay differs most from Liberty's."""
    rows = [(delays[timing.stage.index][edge] - timing.delay[edge], timing, edge) for timing in timings for edge in EDGES]
    rows.sort(key=lambda row: -abs(row[0]))
    return [f"miss: stage {timing.stage.index} ({timing.stage.instance}) {edge} "
            f"{delays[timing.stage.index][edge] * 1e12:.1f} ps against {timing.delay[edge] * 1e12:.1f} ps in Liberty, "
            f"{difference * 1e12:+.1f} ps" for difference, timing, edge in rows[:count]]


def ring_figures(ring, bench, limits=LIMITS, cells=CELLS, log=print):
    """Every figure of a ring's bench by name, in the order that the bench prints them."""
    try:
        library = liberty(bench["corner"], bench["vdd"], bench["temp"])
        if library.corner != bench["corner"]:
            log(f"{bench['corner']}: no Liberty of its own for a CMOS ring, so the sum takes {library.path.name}")
        wires = wiring(ring, bench["netlist"], cells)
        if wires is None:
            log(f"{bench['netlist']}: no capacitor, so the sum takes no routing capacitance and no wire figure is made")
        routing = {net: wires[net][1] if wires else 0.0 for net in ring.nets}
        stages = liberty_sum.ring_stages(ring, library, routing, {"EN": True})
        timings, liberty_period = liberty_sum.ring_sum(library, stages)
    except (LibertyError, RingError) as error:
        raise BenchError(str(error)) from None
    log(f"Liberty period {liberty_period * 1e12:.1f} ps at {bench['corner']}")

    # Simulate the ring to a whole picosecond, so that the deck states the stop time exactly.
    stop = math.ceil((SETTLE + MEASURE + 1) * liberty_period * SLACK * 1e12) * 1e-12
    log(f"transient of {stop * 1e9:.3g} ns, maximum step {MAX_STEP * 1e12:g} ps")
    wave, columns, cpu = simulate(ring, bench, stop)
    log(f"ngspice CPU time {cpu:.1f} s")
    inverting = {timing.stage.index: timing.inverting for timing in timings}
    try:
        period, delays = transient_figures(ring, wave, columns, bench["vdd"], inverting)
        interior = [stage.index for stage in ring.interior]
        spreads = figures.delay_spread(delays, interior)
        if wires:
            wire_spread = figures.spread((wires[stage.output_net][0] for stage in ring.interior), "wire capacitance spread")
    except RingError as error:
        raise BenchError(str(error)) from None

    # collect the rows and their parts
    error = (period - liberty_period) / liberty_period * 100
    found = {
        "period_error_pct": abs(error),
        "period_error_signed_pct": error,
        "period_ps": period * 1e12,
        "liberty_period_ps": liberty_period * 1e12,
        "stage_delay_spread_pct": spreads["worst"],
        "stage_delay_spread_rise_pct": spreads["rise"],
        "stage_delay_spread_fall_pct": spreads["fall"],
    }
    if wires:
        found["wire_cap_spread_pct"] = wire_spread

    # add every stage beside Liberty, and every stage net's capacitance
    for timing in timings:
        index = timing.stage.index
        for edge in EDGES:
            found[f"stage{index}_{edge}_ps"] = delays[index][edge] * 1e12
            found[f"stage{index}_{edge}_liberty_ps"] = timing.delay[edge] * 1e12
    for net in ring.nets:
        if wires:
            found[f"{net}_cap_ff"] = wires[net][0] * 1e15
        found[f"{net}_routing_cap_ff"] = routing[net] * 1e15

    limit = period_limit(ring.name, limits)
    if abs(error) > limit:
        log(f"period error {error:+.2f}% is past the {limit:g}% limit; the stages that differ most:")
        for line in misses(timings, delays):
            log(line)
    return found
