"""MCML mux sizing against the RC delay objective"""

import argparse
import math
import resource
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from ..charlib.measure import MeasureError, read_wrdata
from ..spice import KIT, Ngspice, SimulationError, pdk_root, workers
from ..views.delays import rst_table
from . import bench, fit, schematic
from .figures import FigureError

ROOT = Path(__file__).resolve().parents[3]
RESULT = Path(__file__).with_name("sizing.toml")
RUNS = ROOT / "build" / "mcml" / "sizing"

# Design parameters
LENGTH = fit.SWITCH_LENGTH
FINGER = fit.WIDTH
TAIL_CURRENT = 160e-6
REFERENCE_FINGERS = 2
LOAD_WIDTH = 1e-6
STAGES = 5
FANOUT = 2
GAIN_BOUND = 1.1 / math.cos(math.pi / STAGES)
SLOW = "ss"
HEADROOM = "ss_highres"
OBJECTIVE = "tt"

# The alpha-power forms put the data gain up to a fifth above ngspice, so the search holds each
# bound with room to spare, and ngspice on the short list has the last word. The mirror keeps its
# room in ngspice too, for the wiring of the layout.
GAIN_ROOM = 1.25
SWING_ROOM = 1.10
TAIL_ROOM = 0.015
MIRROR_ROOM = 0.9

# The search: data fingers of every fitted width, select and tail fingers of FINGER, every fitted
# tail length, and loads above the 0.5 um that Rppd.a and Rppd.e set for an rppd's width and length
FINGERS = {"data": (1, 6), "select": (1, 6), "tail": (4, 24)}
TAIL_STEP = REFERENCE_FINGERS
LOAD_LENGTH = (1e-6, 20e-6)
GRID = 0.01e-6
SHORT_LIST = 12
DELAY_TIE = 0.005

# The fan-out pin's charge is measured on this mux, once at every corner
REFERENCE = {"data_width": 4e-6, "data": 2, "select": 6, "tail": 12, "tail_length": 2e-6, "load_length": 8e-6}

# Diffusion lengths of the kit's sg13_lv_nmos, outside the fingers and between them, which set the
# drain area of a schematic device
END_DIFFUSION = 0.34e-6
INNER_DIFFUSION = 0.38e-6

# Bias cell
FILTER_WIDTH = 0.5e-6
FILTER_LENGTH = 5e-6
CAPACITOR_WIDTH = 8e-6
CAPACITOR_LENGTH = 2e-6
CAPACITOR_FINGERS = 2

# Smoothing of the overdrive, so the node solver sees no kink at threshold
SMOOTH = 0.005
SOLVES = 400

# A conductance from every inner node to ground, as SPICE's gmin, holds a node whose devices are all off
GMIN = 1e-9

# Width of the blend between the select pair's two forms
REGION_EDGE = 0.01

# Width of the tail's knee, as a share of its saturation voltage
TAIL_KNEE = 0.02

# Frequency of the rppd capacitance reading
PROBE_FREQUENCY = 1e6

# Drain sweep of the bare tail mirror: start, stop and step in V
MIRROR_SWEEP = (0.02, 1.0, 0.002)


class SizingError(Exception):
    pass


def pool_size(jobs, tasks):
    return max(1, min(jobs or workers(), workers(), tasks))


def counted(function, arguments):
    """A pool job's result with the count of ngspice processes it started."""
    before = Ngspice.started
    result = function(*arguments)
    return result, Ngspice.started - before


def in_parallel(function, calls, jobs=None):
    """Results of the function for every tuple of arguments, on a process pool, counting their ngspice processes."""
    found = []
    with ProcessPoolExecutor(max_workers=pool_size(jobs, len(calls))) as pool:
        for result, count in pool.map(counted, [function] * len(calls), calls):
            Ngspice.started += count
            found.append(result)
    return found


# Corners, limits and the load resistor

def corners(limits=fit.LIMITS):
    return {corner["name"]: corner for corner in fit.read_corners(limits)}


def limits(path=fit.LIMITS):
    """Least swing ratio, eta, gain and tail margin and the largest mirror error of the specification."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    names = {"swing_ratio": ("cml_mux2_swing", "min"), "eta": ("cml_mux2_eta", "min"), "gain": ("cml_mux2_gain", "min"),
             "tail_margin_mv": ("cml_mux2_tail_margin", "min"), "mirror_error_pct": ("cml_bias_mirror", "max")}
    found = {}
    for figure, (row, bound) in names.items():
        if row not in rows or bound not in rows[row]:
            raise SizingError(f"{path}: no {bound} in row {row}")
        found[figure] = float(rows[row][bound])
    return found


def resistor_deck(corner, length, ends):
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    return "\n".join([
        f"* rppd w={LOAD_WIDTH:g} l={length:g} at {corner['name']}",
        f".lib {models} res_{corner['res']}",
        f".temp {corner['temp']:g}",
        "vprobe a 0 dc 0.3 ac 1",
        f"xr {ends} 0 rppd w={LOAD_WIDTH:g} l={length:g}",
        ".end", ""])


def resistor_lines(corner_list, folder=RUNS):
    """Resistance and capacitance of one end of the load against its length at each corner, from ngspice.

    The capacitance is read with both ends on the probe, so the resistor carries no current.
    """
    lines = {}
    for corner in corner_list:
        resistance, capacitance = [], []
        with Ngspice(Path(folder) / "rppd" / corner["name"]) as sim:
            for length in (2e-6, 10e-6):
                sim.source("rppd.cir", resistor_deck(corner, length, "a 0"))
                printed = sim.source("rppd.ngs", "*ng_script\n.control\nop\nprint -0.3/i(vprobe)\n.endc\n")
                found = [line.split("=")[1] for line in printed if line.strip().startswith("-0.3/i(vprobe)")]
                if not found:
                    raise SizingError(f"{corner['name']}: ngspice printed no rppd resistance")
                resistance.append(float(found[0]))

                sim.source("rppd_body.cir", resistor_deck(corner, length, "a a"))
                script = (f"*ng_script\n.control\nac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}\n"
                          f"print -imag(i(vprobe))/{2 * math.pi * PROBE_FREQUENCY:.6g}/2\n.endc\n")
                printed = sim.source("rppd_body.ngs", script)
                found = [line.split("=")[1] for line in printed if line.strip().startswith("-imag(i(vprobe))")]
                if not found:
                    raise SizingError(f"{corner['name']}: ngspice printed no rppd capacitance")
                capacitance.append(float(found[0]))
        slope = (resistance[1] - resistance[0]) / 8e-6
        body = (capacitance[1] - capacitance[0]) / 8e-6
        lines[corner["name"]] = {"per_length": slope, "contacts": resistance[0] - slope * 2e-6,
                                 "cap_per_length": body, "cap_heads": capacitance[0] - body * 2e-6}
    return lines


def mirror_deck(corner, counts, length):
    """One reference and one tail for each finger count, every tail drain on the swept source."""
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    lines = [
        f"* tail mirrors of {length:g} m at {corner['name']}",
        f".lib {models} mos_{corner['process']}",
        f".temp {corner['temp']:g}",
        "vdrain drain 0 0",
    ]
    for count in counts:
        lines += [
            f"iref{count} 0 gate{count} {TAIL_CURRENT * REFERENCE_FINGERS / count:g}",
            f"xreference{count} gate{count} gate{count} 0 0 sg13_lv_nmos w={REFERENCE_FINGERS * FINGER:g} l={length:g} "
            f"ng={REFERENCE_FINGERS}",
            f"vprobe{count} drain tail{count} 0",
            f"xtail{count} tail{count} gate{count} 0 0 sg13_lv_nmos w={count * FINGER:g} l={length:g} ng={count}",
        ]
    return "\n".join(lines + [".end", ""])


def mirror_table(corner, length, counts, folder=RUNS):
    """Tail current of the bare mirror of each finger count against its drain voltage, from one DC sweep."""
    folder = Path(folder) / "mirror" / f"{corner['name']}_{round(length * 1e9)}nm"
    columns = [f"i(vprobe{count})" for count in counts]
    with Ngspice(folder) as sim:
        sim.source("mirror.cir", mirror_deck(corner, counts, length))
        (folder / "mirror.txt").unlink(missing_ok=True)
        sim.source("mirror.ngs", "*ng_script\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
                                 f"dc vdrain {MIRROR_SWEEP[0]:g} {MIRROR_SWEEP[1]:g} {MIRROR_SWEEP[2]:g}\n"
                                 f"wrdata mirror.txt {' '.join(columns)}\n.endc\n")
    try:
        wave = read_wrdata(folder / "mirror.txt", columns, scale="v-sweep")
    except MeasureError as error:
        raise SizingError(f"{corner['name']}: {error}") from None
    return wave["v-sweep"], {count: wave[column] for count, column in zip(counts, columns)}


def mirror_error_at(table, count, drains):
    """Tail current against the mirrored reference at each drain voltage, from a mirror table."""
    voltages, currents = table
    if count not in currents:
        raise SizingError(f"no mirror of {count} tail fingers was swept")
    if min(drains) < voltages[0] or max(drains) > voltages[-1]:
        raise SizingError(f"a tail drain of {min(drains):.3f} to {max(drains):.3f} V lies outside the mirror sweep")
    return [abs(float(np.interp(drain, voltages, currents[count])) / TAIL_CURRENT - 1) for drain in drains]


def mirror_errors(corner, fingers, length, drains, folder=RUNS):
    """Tail current against the mirrored reference with the tail drain at each voltage given, from ngspice.

    The reference sits at VDS = VGS, so channel-length modulation sets the error.
    """
    return mirror_error_at(mirror_table(corner, length, [fingers], folder), fingers, drains)


def mirror_tables(corner_list, folder=RUNS, jobs=None):
    """Mirror tables of every searched tail count and length at every corner, in parallel."""
    counts = list(range(FINGERS["tail"][0], FINGERS["tail"][1] + 1, TAIL_STEP))
    keys = [(name, length) for name in corner_list for length in fit.TAIL_LENGTHS]
    tables = in_parallel(mirror_table, [(corner_list[name], length, counts, folder) for name, length in keys], jobs)
    return dict(zip(keys, tables))


# Device currents and capacitances from the fit

def soft(value):
    """Smooth max(value, 0) of a scalar."""
    scaled = value / SMOOTH
    if scaled > 30:
        return value
    return SMOOTH * math.log1p(math.exp(scaled))


def data_current(constants, width, gate, drain, source):
    overdrive = soft(gate - source - constants["vth0"] - constants["body"] * source)
    vds = soft(drain - source)
    return constants["k"] * width / LENGTH * overdrive ** constants["alpha"] * (1 + constants["lam"] * vds)


def select_current(constants, saturated, width, gate, drain, source):
    """Triode form below VDS = VGS - Vth and the data level's saturation form above it, blended at the edge.

    A held select sits deep in triode, where the triode form holds. At select balance the pair
    sits about 50 mV above the kit's threshold, and the triode form's threshold lies about 40 mV
    above the kit's, so that form alone would put the pair at its threshold and double its
    transconductance. The saturation form, fitted from 50 mV above threshold, takes over there.
    """
    overdrive = soft(gate - source - constants["vth0"] - constants["body"] * source)
    vds = soft(drain - source)
    edge = overdrive - soft(overdrive - vds)
    triode = constants["k"] * width / LENGTH * (overdrive + constants["a"] * edge) * edge * (1 + constants["lam"] * edge)
    saturation = data_current(saturated, width, gate, drain, source)
    share = 0.5 * (1 + math.tanh((vds - overdrive) / REGION_EDGE))
    return (1 - share) * triode + share * saturation


def tail_vdsat(constants, width, length, current):
    overdrive = (current * length / (constants["k"] * width)) ** (1 / constants["alpha"])
    return constants["vdsat_offset"] + constants["vdsat_slope"] * overdrive


def drain_junction(caps, width, fingers):
    """Junction capacitance of a drain at the output's bias, with the kit's diffusion of a schematic device."""
    finger = width / fingers
    if fingers % 2:
        inner = (fingers - 1) / 2
        area = finger * (END_DIFFUSION + inner * INNER_DIFFUSION)
        perimeter = 2 * (finger * (inner + 1) + END_DIFFUSION + inner * INNER_DIFFUSION)
    else:
        area = width * INNER_DIFFUSION / 2
        perimeter = (finger + INNER_DIFFUSION) * fingers
    return caps["cj_drain"] * area + caps["cjsw_drain"] * perimeter


# One mux at DC

class Mux:
    """The mux at one corner, its nodes solved from the fitted device currents."""

    def __init__(self, constants, corner, line, sizes, pin_charge=None):
        try:
            self.data = constants[fit.size_name("data_clm", sizes["data_width"])]
            self.tail = constants[fit.size_name("tail", sizes["tail_length"])]
            self.tail_clm = constants[fit.size_name("tail_clm", sizes["tail_length"])]
        except KeyError as error:
            raise SizingError(f"the fit has no table {error} for {sizes}") from None
        self.select = constants["select"]
        self.caps = constants["caps"]
        self.vdd = corner["vdd"]
        self.sizes = sizes
        self.line = line
        self.pin_charge = pin_charge
        self.data_width = sizes["data"] * sizes["data_width"]
        self.select_width = sizes["select"] * FINGER
        self.tail_width = sizes["tail"] * FINGER
        self.resistance = line["per_length"] * sizes["load_length"] + line["contacts"]
        self.current = TAIL_CURRENT
        self.vdsat = tail_vdsat(self.tail, self.tail_width, sizes["tail_length"], TAIL_CURRENT)
        self.guess = None
        self.found_levels = None

    def tail_current(self, tail):
        """The mirrored current, falling off linearly below the tail's saturation voltage."""
        ratio = tail / self.vdsat
        return self.current * (ratio - TAIL_KNEE * np.logaddexp(0.0, (ratio - 1) / TAIL_KNEE).item())

    def branches(self, nodes, inputs):
        tail, source0, source1, out, out_n = nodes
        data, select, width = self.data, self.select, self.data_width
        a0 = data_current(data, width, inputs["A0"], out_n, source0)
        a0_n = data_current(data, width, inputs["A0_N"], out, source0)
        a1 = data_current(data, width, inputs["A1"], out_n, source1)
        a1_n = data_current(data, width, inputs["A1_N"], out, source1)
        s0 = select_current(select, data, self.select_width, inputs["S_N"], source0, tail)
        s1 = select_current(select, data, self.select_width, inputs["S"], source1, tail)
        return a0, a0_n, a1, a1_n, s0, s1

    def residual(self, nodes, inputs):
        a0, a0_n, a1, a1_n, s0, s1 = self.branches(nodes, inputs)
        tail, source0, source1, out, out_n = nodes
        scale = 1 / self.current
        return [
            (s0 + s1 - self.tail_current(tail) - GMIN * tail) * scale,
            (s0 - a0 - a0_n + GMIN * source0) * scale,
            (s1 - a1 - a1_n + GMIN * source1) * scale,
            (out - self.vdd + self.resistance * (a0_n + a1_n)) / self.vdd,
            (out_n - self.vdd + self.resistance * (a0 + a1)) / self.vdd,
        ]

    def solve(self, inputs):
        """Node voltages: Powell's method from the last solution and then a fixed start, else least squares."""
        swing = self.resistance * self.current
        start = np.array([0.25, 0.3, 0.3, self.vdd - swing / 2, self.vdd - swing / 2])
        for guess in ([] if self.guess is None else [self.guess]) + [start]:
            result = optimize.root(self.residual, guess, args=(inputs,), method="hybr",
                                   options={"maxfev": SOLVES, "xtol": 1e-13})
            if np.max(np.abs(result.fun)) < 1e-9:
                self.guess = result.x
                return result.x
        result = optimize.least_squares(self.residual, start, args=(inputs,), xtol=1e-14, ftol=1e-14, gtol=1e-14,
                                        max_nfev=SOLVES)
        if np.max(np.abs(result.fun)) < 1e-9:
            self.guess = result.x
            return result.x
        raise SizingError(f"no DC solution for {inputs} with {self.sizes}")

    def outputs(self, inputs):
        nodes = self.solve(inputs)
        return nodes[3], nodes[4]

    def levels(self):
        """Static high and low from the rails through two like gates, and the balanced level."""
        if self.found_levels is None:
            high, low = self.outputs(dict(A0=self.vdd, A0_N=0.0, A1=self.vdd, A1_N=0.0, S=0.0, S_N=self.vdd))
            high, low = self.outputs(dict(A0=high, A0_N=low, A1=high, A1_N=low, S=low, S_N=high))

            def offset(level):
                out, _ = self.outputs(dict(A0=level, A0_N=level, A1=level, A1_N=level, S=low, S_N=high))
                return out - level

            middle = optimize.brentq(offset, low, self.vdd, xtol=1e-6)
            self.found_levels = (high, low, middle)
        return self.found_levels

    def states(self):
        """Inputs held with A0 selected and high, and every input at mid-swing."""
        high, low, middle = self.levels()
        held = dict(A0=high, A0_N=low, A1=low, A1_N=high, S=low, S_N=high)
        balanced = dict(A0=middle, A0_N=middle, A1=middle, A1_N=middle, S=middle, S_N=middle)
        return held, balanced

    def path_inputs(self, path, high, low, middle, step):
        if path == "data":
            return dict(A0=middle + step / 2, A0_N=middle - step / 2, A1=low, A1_N=high, S=low, S_N=high)
        if path == "select":
            return dict(A0=high, A0_N=low, A1=low, A1_N=high, S=middle + step / 2, S_N=middle - step / 2)
        raise ValueError(path)

    def gain(self, path, step=2e-3):
        high, low, middle = self.levels()
        up = self.outputs(self.path_inputs(path, high, low, middle, step))
        down = self.outputs(self.path_inputs(path, high, low, middle, -step))
        return abs((up[0] - up[1]) - (down[0] - down[1])) / (2 * step)

    def swing(self):
        high, low, _ = self.levels()
        out, out_n = self.outputs(dict(A0=high, A0_N=low, A1=low, A1_N=high, S=low, S_N=high))
        back, back_n = self.outputs(dict(A0=low, A0_N=high, A1=high, A1_N=low, S=low, S_N=high))
        return min(abs(out - out_n), abs(back - back_n))

    def bound(self):
        """sqrt(2) (VGS - Vth) of the selected data pair at balance, with the kit's threshold as a bench reads it."""
        high, low, middle = self.levels()
        inputs = dict(A0=middle, A0_N=middle, A1=low, A1_N=high, S=low, S_N=high)
        source = self.solve(inputs)[1]
        return math.sqrt(2) * (middle - source - self.data["psp_vth0"] - self.data["psp_body"] * source)

    def tail_margin(self):
        _, balanced = self.states()
        return self.solve(balanced)[0] - self.vdsat

    def tail_nodes(self):
        """Tail node with the inputs held and balanced."""
        return [self.solve(inputs)[0] for inputs in self.states()]

    def load_capacitance(self, fanout=FANOUT):
        """Every charge on one output over its swing, as capacitances.

        Each fan-out pin takes the charge that the fit measured per width of data gate, Miller
        included. The gate-drain overlap of the switching pair's device on this output sees its
        gate move against its drain, so it counts twice, and the held pair's once.
        """
        if self.pin_charge is None:
            raise SizingError("the load capacitance needs the fan-out pin's charge")
        width = self.data_width
        pins = fanout * self.pin_charge * width
        overlap = 3 * self.caps["cgdo"] * width
        junctions = 2 * drain_junction(self.caps, width, self.sizes["data"])
        body = self.line["cap_per_length"] * self.sizes["load_length"] + self.line["cap_heads"]
        return {"pins": pins, "overlap": overlap, "junctions": junctions, "body": body,
                "total": pins + overlap + junctions + body}

    def delay(self, fanout=FANOUT):
        return 0.69 * self.resistance * self.load_capacitance(fanout)["total"]


def area(sizes):
    """Gate area of the mux's devices, which breaks ties between sizes of equal delay."""
    return (4 * sizes["data"] * sizes["data_width"] * LENGTH + 2 * sizes["select"] * FINGER * LENGTH
            + sizes["tail"] * FINGER * sizes["tail_length"])


# The search

class Problem:
    def __init__(self, fit_table, corner_list, lines, pin_charges, mirrors, bounds):
        self.fit = fit_table
        self.corners = corner_list
        self.lines = lines
        self.pin_charges = pin_charges
        self.mirrors = mirrors
        self.bounds = bounds

    def least_margin(self):
        return self.bounds["tail_margin_mv"] * 1e-3 + TAIL_ROOM

    def mux(self, name, sizes):
        return Mux(self.fit[name], self.corners[name], self.lines[name], sizes, self.pin_charges.get(name))

    def delay(self, sizes, name=OBJECTIVE, fanout=FANOUT):
        return self.mux(name, sizes).delay(fanout)

    def rising(self, sizes, paths=("data", "select")):
        """Gain at the slow corner on the paths given and the swing ratio at every corner, both with room."""
        try:
            slow = self.mux(SLOW, sizes)
            if any(slow.gain(path) < GAIN_BOUND * GAIN_ROOM for path in paths):
                return False
            for name in self.corners:
                mux = slow if name == SLOW else self.mux(name, sizes)
                if mux.swing() < mux.bound() * self.bounds["swing_ratio"] * SWING_ROOM:
                    return False
        except SizingError:
            return False
        return True

    def holds(self, sizes):
        """Every bound of the search, the cheap ones first."""
        try:
            if self.mux(HEADROOM, sizes).tail_margin() < self.least_margin():
                return False
            if not self.rising(sizes):
                return False
            return self.mirror_error(sizes) <= self.bounds["mirror_error_pct"] / 100 * MIRROR_ROOM
        except SizingError:
            return False

    def mirror_error(self, sizes):
        """Worst mirror error over the corners, by ngspice on the bare devices at the model's tail nodes."""
        worst = 0.0
        for name in self.corners:
            drains = self.mux(name, sizes).tail_nodes()
            worst = max(worst, *mirror_error_at(self.mirrors[(name, sizes["tail_length"])], sizes["tail"], drains))
        return worst

    def shortest_load(self, sizes, paths=("data", "select")):
        """Shortest load on the grid whose gain and swing hold, or None; both grow with the load."""
        low, high = LOAD_LENGTH
        steps = int(round((high - low) / GRID))
        lengths = [round((low + step * GRID) * 1e9) * 1e-9 for step in range(steps + 1)]
        if not self.rising(dict(sizes, load_length=lengths[-1]), paths):
            return None
        first, last = 0, len(lengths) - 1
        while first < last:
            middle = (first + last) // 2
            if self.rising(dict(sizes, load_length=lengths[middle]), paths):
                last = middle
            else:
                first = middle + 1
        return lengths[first]

    def least_tail(self, sizes):
        """Fewest tail fingers that hold every bound at these sizes, or None.

        More fingers lower the tail's saturation voltage, so the margin grows with the count and a
        bisection finds the least; the mirror and the rest are then checked from there up.
        """
        counts = list(range(FINGERS["tail"][0], FINGERS["tail"][1] + 1, TAIL_STEP))

        def margin(count):
            try:
                return self.mux(HEADROOM, dict(sizes, tail=count)).tail_margin() >= self.least_margin()
            except SizingError:
                return False

        if not margin(counts[-1]):
            return None
        first, last = 0, len(counts) - 1
        while first < last:
            middle = (first + last) // 2
            if margin(counts[middle]):
                last = middle
            else:
                first = middle + 1
        return next((count for count in counts[first:] if self.holds(dict(sizes, tail=count))), None)

    def widest(self, data_width, data):
        """Widest select and tail at the shortest tail length, so that only the data pair binds."""
        return {"data_width": data_width, "data": data, "select": FINGERS["select"][1],
                "tail": FINGERS["tail"][1], "tail_length": min(fit.TAIL_LENGTHS)}

    def data_load(self, data_width, data):
        """Shortest load for one data choice, and the delay there, which no select or tail can beat."""
        sizes = self.widest(data_width, data)
        length = self.shortest_load(sizes, paths=("data",))
        if length is None:
            return None, None
        return length, self.delay(dict(sizes, load_length=length))

    def candidates(self, data_width, data, shortest):
        """The smallest sizes of least delay for one data choice at every tail length."""
        best = {}
        for select in range(FINGERS["select"][0], FINGERS["select"][1] + 1):
            sizes = dict(self.widest(data_width, data), select=select)
            length = shortest if self.rising(dict(sizes, load_length=shortest)) else self.shortest_load(sizes)
            if length is None:
                continue
            for tail_length in fit.TAIL_LENGTHS:
                tail = self.least_tail(dict(sizes, tail_length=tail_length, load_length=length))
                if tail is None:
                    continue
                chosen = dict(sizes, tail=tail, tail_length=tail_length, load_length=length)
                key = (round(self.delay(chosen) * 1e12, 3), area(chosen))
                if tail_length not in best or key < best[tail_length][0]:
                    best[tail_length] = (key, chosen)
        return [best[length][1] for length in fit.TAIL_LENGTHS if length in best]


def search(problem, jobs=None):
    """The short list by predicted delay and area.

    Each data choice first gets its shortest load, whose delay bounds every candidate of that choice
    from below. The choices are then searched in the order of that bound, a batch at a time, until
    the short list is full and no choice left can enter it, so the list does not depend on the batch.
    """
    choices = [(width, count) for width in fit.DATA_WIDTHS for count in range(FINGERS["data"][0], FINGERS["data"][1] + 1)]
    count = pool_size(jobs, len(choices))
    with ProcessPoolExecutor(max_workers=count) as pool:
        bounded = []
        for (width, data), (length, delay) in zip(choices, pool.map(problem.data_load, *zip(*choices))):
            if length is None:
                print(f"{data} data fingers of {width * 1e6:g} um: no load meets the data gain and swing", flush=True)
            else:
                print(f"{data} data fingers of {width * 1e6:g} um: load of {length * 1e6:.2f} um at least, "
                      f"{delay * 1e12:.2f} ps at best", flush=True)
                bounded.append((delay, width, data, length))
        bounded.sort()

        found = []
        searched = 0
        while searched < len(bounded):
            if len(found) >= SHORT_LIST and problem.delay(found[SHORT_LIST - 1]) < bounded[searched][0]:
                break
            batch = bounded[searched:searched + count]
            searched += len(batch)
            for result in pool.map(problem.candidates, *list(zip(*batch))[1:]):
                found += result
            found.sort(key=lambda sizes: (round(problem.delay(sizes) * 1e12, 3), area(sizes)))
    print(f"searched {searched} of {len(bounded)} data choices, {len(found)} candidates", flush=True)
    if not found:
        raise SizingError("no choice of fingers and load meets every bound of the search")
    return found[:SHORT_LIST]


# The short list in ngspice

def model_figures(problem, sizes):
    """Predictions of the model at every corner."""
    found = {}
    for name in problem.corners:
        mux = problem.mux(name, sizes)
        high, low, middle = mux.levels()
        load = mux.load_capacitance()
        found[name] = {
            "resistance": mux.resistance, "swing": mux.swing(), "bound": mux.bound(),
            "gain_data": mux.gain("data"), "gain_select": mux.gain("select"),
            "tail_margin": mux.tail_margin(), "middle": middle,
            "mirror_error": max(mirror_error_at(problem.mirrors[(name, sizes["tail_length"])], sizes["tail"],
                                                mux.tail_nodes())),
            "load_pins": load["pins"], "load_overlap": load["overlap"], "load_junctions": load["junctions"],
            "load_body": load["body"], "load": load["total"],
            "delay_fo2": mux.delay(2), "delay_fo3": mux.delay(3),
        }
    return found


def levels(problem, sizes):
    """Declared levels: inputs at the model's largest swing, outputs at the logic margins of the slow corner's."""
    swing_highres = problem.mux(HEADROOM, sizes).swing()
    swing_slow = problem.mux(SLOW, sizes).swing()
    return {
        "input_swing": math.ceil(swing_highres * 100) / 100,
        "output_highest_low": round(0.75 * swing_slow, 2),
        "output_lowest_high": round(0.25 * swing_slow, 2),
    }


def design(problem, sizes):
    """The sizing as the schematics and benches read it."""
    mux = {
        "length": LENGTH, "data_finger_width": sizes["data_width"], "data_width": sizes["data"] * sizes["data_width"],
        "data_fingers": sizes["data"], "select_width": sizes["select"] * FINGER, "select_fingers": sizes["select"],
        "tail_width": sizes["tail"] * FINGER, "tail_fingers": sizes["tail"], "tail_length": sizes["tail_length"],
        "load_width": LOAD_WIDTH, "load_length": sizes["load_length"], "tail_current": TAIL_CURRENT,
    }
    bias = {
        "reference_fingers": REFERENCE_FINGERS, "mirror_ratio": sizes["tail"] / REFERENCE_FINGERS,
        "reference_current": TAIL_CURRENT * REFERENCE_FINGERS / sizes["tail"],
        "filter_width": FILTER_WIDTH, "filter_length": FILTER_LENGTH,
        "capacitor_width": CAPACITOR_WIDTH, "capacitor_length": CAPACITOR_LENGTH, "capacitor_fingers": CAPACITOR_FINGERS,
    }
    return {"mux2": mux, "bias": bias, "levels": levels(problem, sizes)}


def simulate(design_values, corner, folder):
    """Both benches on a design's schematics at one corner."""
    folder = Path(folder).resolve()

    # Write the schematics into this job's own folder, because the other corners of the same
    # design run at the same time.
    cells = folder / corner / "cdl"
    schematic.write(design_values, cells)
    environment = bench.schematic_environment(corner, folder / corner, cells=cells)
    try:
        figures = dict(bench.mux_figures(environment, design_values))
        environment = bench.schematic_environment(corner, folder / f"{corner}_bias", cells=cells)
        figures.update(bench.bias_figures(environment, design_values))
    except (bench.BenchError, FigureError, SimulationError) as error:
        raise SizingError(f"{folder.name} at {corner}: {error}") from None
    return figures


def failures(simulated, bounds):
    """Every bound that the simulated figures miss, as corner, figure and text; empty when all hold."""
    missed = []
    for name, figures in simulated.items():
        checks = [("swing_ratio", ">=", bounds["swing_ratio"]), ("eta", ">=", bounds["eta"]),
                  ("gain_min", ">=", GAIN_BOUND if name == SLOW else bounds["gain"]),
                  ("tail_margin_mv", ">=", bounds["tail_margin_mv"]),
                  ("mirror_error_pct", "<=", bounds["mirror_error_pct"] * MIRROR_ROOM)]
        for figure, sense, bound in checks:
            if figure not in figures or not math.isfinite(figures[figure]):
                missed.append((name, figure, f"{name}: no {figure}"))
                continue
            value = figures[figure]
            if (value < bound) if sense == ">=" else (value > bound):
                missed.append((name, figure, f"{name}: {figure} {value:.4g} against {sense} {bound:.4g}"))
    return missed


def choose(short_list, simulated, bounds):
    """The candidate fastest in ngspice at the objective's corner among those that meet every bound.

    Candidates that differ only in their tail or select run within a few tenths of a picosecond of
    each other, so any within DELAY_TIE of the fastest counts as equal and the least area is kept.
    """
    held = []
    reasons = []
    for index, figures in enumerate(simulated):
        missed = failures(figures, bounds)
        if missed:
            reasons.append(f"candidate {index + 1}: {'; '.join(text for _, _, text in missed)}")
        else:
            held.append((figures[OBJECTIVE][f"delay_fo{FANOUT}_ps"], index))
    if not held:
        raise SizingError("no candidate of the short list meets every bound in ngspice: " + " | ".join(reasons))
    fastest = min(delay for delay, _ in held)
    tied = [(area(short_list[index]), delay, index) for delay, index in held if delay <= fastest * (1 + DELAY_TIE)]
    return min(tied)[2]


def pin_charges(problem, folder=RUNS, jobs=None):
    """Charge over the swing of one fan-out data pin per width of data gate, from the reference mux."""
    values = design(problem, REFERENCE)
    names = list(problem.corners)
    runs = in_parallel(simulate, [(values, name, Path(folder) / "reference") for name in names], jobs)
    found = {}
    for name, figures in zip(names, runs):
        if "cap_a0_switching_ff" not in figures:
            raise SizingError(f"reference mux at {name}: no cap_a0_switching_ff")
        found[name] = figures["cap_a0_switching_ff"] * 1e-15 / (REFERENCE["data"] * REFERENCE["data_width"])
    return found


def simulate_short_list(problem, short_list, folder=RUNS, jobs=None):
    """Both benches at every corner for each candidate, in parallel."""
    designs = [design(problem, sizes) for sizes in short_list]
    calls = [(index, name) for index in range(len(short_list)) for name in problem.corners]
    runs = in_parallel(simulate, [(designs[index], name, Path(folder) / "candidates" / f"candidate_{index + 1}")
                                  for index, name in calls], jobs)
    simulated = [{} for _ in short_list]
    for (index, name), figures in zip(calls, runs):
        simulated[index][name] = figures
    return designs, simulated


def size(problem, bounds, folder=RUNS, jobs=None):
    short_list = search(problem, jobs)
    print(f"short list of {len(short_list)} by the model:", flush=True)
    for index, sizes in enumerate(short_list):
        print(f"  {index + 1}: {describe(sizes)}, predicted {problem.delay(sizes) * 1e12:.2f} ps", flush=True)
    designs, simulated = simulate_short_list(problem, short_list, folder, jobs)
    chosen = choose(short_list, simulated, bounds)
    return problem, short_list, designs, simulated, chosen


def describe(sizes):
    return (f"{sizes['data']} x {sizes['data_width'] * 1e6:g} um data, {sizes['select']} select, "
            f"{sizes['tail']} x {sizes['tail_length'] * 1e6:g} um tail, load {sizes['load_length'] * 1e6:.2f} um")


# The result file

def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return f'"{value}"'
    return f"{value:.5g}" if isinstance(value, float) else str(value)


SIMULATED = ["delay_fo2_ps", "delay_fo3_ps", "gain_min", "tail_margin_mv", "swing_ratio", "eta", "mirror_error_pct",
             "power_uw", "cap_a0_switching_ff", "cap_a0_selected_ff", "cap_a0_unselected_ff"]


def result_text(problem, short_list, designs, simulated, chosen, predicted, bounds):
    values = designs[chosen]
    lines = [
        "# Written by src/gimux/mcml/sizing.py (`make mcml`) from fit.toml, not by hand.",
        "# Sizes in SI units on the layout grid: fingers of the fitted widths, loads on a 10 nm grid.",
        "# Levels are the swings, in V below vdd, that signoff/gimux_cml.toml declares.",
        "",
    ]
    for table in ("mux2", "bias", "levels"):
        lines += [f"[{table}]"] + [f"{key} = {number(value)}" for key, value in values[table].items()] + [""]
    for name in problem.corners:
        line = problem.lines[name]
        lines += [f"[model.{name}]", f"pin_charge_per_width = {number(float(problem.pin_charges[name]))}"]
        lines += [f"rppd_{key} = {number(float(value))}" for key, value in line.items()] + [""]
    for name, figures in predicted.items():
        lines += [f"[predicted.{name}]"] + [f"{key} = {number(float(value))}" for key, value in figures.items()] + [""]
    for name, figures in simulated[chosen].items():
        lines += [f"[simulated.{name}]"] + [f"{key} = {number(float(figures[key]))}" for key in SIMULATED if key in figures] + [""]
    for index, sizes in enumerate(short_list):
        missed = [f"{name}.{figure}" for name, figure, _ in failures(simulated[index], bounds)]
        lines += ["[[candidate]]", f"rank = {index + 1}",
                  f"data_finger_width = {number(sizes['data_width'])}", f"data_fingers = {sizes['data']}",
                  f"select_fingers = {sizes['select']}", f"tail_fingers = {sizes['tail']}",
                  f"tail_length = {number(sizes['tail_length'])}", f"load_length = {number(sizes['load_length'])}",
                  f"gate_area = {number(area(sizes))}",
                  f"predicted_delay_fo2 = {number(problem.delay(sizes))}",
                  f"chosen = {'true' if index == chosen else 'false'}",
                  f"missed = [{', '.join(number(text) for text in missed)}]"]
        for name, figures in simulated[index].items():
            lines += [f"{name} = {{ {', '.join(f'{key} = {number(float(figures[key]))}' for key in SIMULATED if key in figures)} }}"]
        lines.append("")
    return "\n".join(lines)


def set_up(fit_path, folder=RUNS, jobs=None):
    """The problem with its rppd lines, mirror tables and fan-out charges from ngspice."""
    corner_list = corners()
    bounds = limits()
    print(f"sizing at {', '.join(corner_list)}: gain at least {GAIN_BOUND:.4f} at {SLOW}, "
          f"tail margin {bounds['tail_margin_mv']:g} mV at {HEADROOM}", flush=True)
    lines = resistor_lines(corner_list.values(), folder)
    for name, line in lines.items():
        print(f"rppd at {name}: {line['per_length'] * 1e-6:.2f} ohm per um at 1 um wide, {line['contacts']:.1f} ohm "
              f"of contacts, {line['cap_per_length'] * 1e-9:.3f} fF per um and {line['cap_heads'] * 1e15:.3f} fF "
              "at each end", flush=True)
    problem = Problem(fit.load(fit_path), corner_list, lines, {}, mirror_tables(corner_list, folder, jobs), bounds)
    problem.pin_charges = pin_charges(problem, folder, jobs)
    for name, charge in problem.pin_charges.items():
        print(f"fan-out pin at {name}: {charge * 1e9:.3f} fF per um of data gate", flush=True)
    return problem


def check_one(values, fit_path=fit.TABLE, folder=RUNS, jobs=None):
    """Model and ngspice figures of one sizing at every corner, with the bounds it misses."""
    data, data_width, select, tail, tail_length, load = values
    sizes = {"data": int(data), "data_width": data_width * 1e-6, "select": int(select), "tail": int(tail),
             "tail_length": tail_length * 1e-6, "load_length": load * 1e-6}
    problem = set_up(fit_path, folder, jobs)
    _, simulated = simulate_short_list(problem, [sizes], Path(folder) / "check", jobs)
    predicted = model_figures(problem, sizes)
    print(f"{describe(sizes)}:")
    for name, figures in simulated[0].items():
        model = predicted[name]
        print(f"  {name}: delay {figures['delay_fo2_ps']:.1f} ps at a fan-out of two and {figures['delay_fo3_ps']:.1f} ps "
              f"at three (predicted {model['delay_fo2'] * 1e12:.1f} ps), least gain {figures['gain_min']:.3f} "
              f"(model {min(model['gain_data'], model['gain_select']):.3f}), tail margin {figures['tail_margin_mv']:.1f} mV "
              f"(model {model['tail_margin'] * 1e3:.1f} mV), swing ratio {figures['swing_ratio']:.2f}, eta "
              f"{figures['eta']:.3f}, mirror error {figures['mirror_error_pct']:.2f}%")
    missed = failures(simulated[0], problem.bounds)
    print("misses: " + ("; ".join(text for _, _, text in missed) if missed else "none"))


# Tables of the study

def study_tables(result):
    """The short list and the predicted against simulated delays of a sizing result, as reStructuredText."""
    names = list(result["simulated"])
    header = ["Rank", "Data", "Select", "Tail", "Load (um)", "Gate area (um2)", "Predicted (ps)",
              "FO2 tt (ps)", "FO3 tt (ps)", f"Gain at {SLOW}", f"Tail margin at {HEADROOM} (mV)", "Mirror error (%)",
              "Verdict"]
    rows = []
    for entry in result["candidate"]:
        verdict = "chosen" if entry["chosen"] else ("missed " + ", ".join(entry["missed"]) if entry["missed"] else "held")
        rows.append([
            entry["rank"], f"{entry['data_fingers']} x {entry['data_finger_width'] * 1e6:g} um", f"{entry['select_fingers']} x 4 um",
            f"{entry['tail_fingers']} x 4 by {entry['tail_length'] * 1e6:g} um", f"{entry['load_length'] * 1e6:.2f}",
            f"{entry['gate_area'] * 1e12:.1f}", f"{entry['predicted_delay_fo2'] * 1e12:.1f}",
            f"{entry[OBJECTIVE]['delay_fo2_ps']:.1f}", f"{entry[OBJECTIVE]['delay_fo3_ps']:.1f}",
            f"{entry[SLOW]['gain_min']:.2f}", f"{entry[HEADROOM]['tail_margin_mv']:.1f}",
            f"{max(entry[name]['mirror_error_pct'] for name in names):.1f}", verdict])
    short_list = rst_table(header, rows)

    header = ["Corner", "Predicted FO2 (ps)", "Simulated FO2 (ps)", "Error", "Simulated FO3 (ps)", "Power (uW)",
              "PDP (fJ)"]
    rows = []
    for name in names:
        predicted = result["predicted"][name]["delay_fo2"] * 1e12
        simulated = result["simulated"][name]
        rows.append([name, f"{predicted:.1f}", f"{simulated['delay_fo2_ps']:.1f}",
                     f"{predicted / simulated['delay_fo2_ps'] - 1:+.1%}", f"{simulated['delay_fo3_ps']:.1f}",
                     f"{simulated['power_uw']:.1f}", f"{simulated['power_uw'] * simulated['delay_fo2_ps'] * 1e-3:.2f}"])
    delays = rst_table(header, rows)
    return "\n".join(short_list) + "\n\n" + "\n".join(delays) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", default=fit.TABLE)
    parser.add_argument("--out", default=RESULT)
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--jobs", type=int, default=workers())
    parser.add_argument("--tables", action="store_true", help="print the study's tables of the sizing result given by --out")
    parser.add_argument("--simulate", nargs=6, type=float,
                        metavar=("DATA", "DATA_WIDTH_UM", "SELECT", "TAIL", "TAIL_LENGTH_UM", "LOAD_UM"),
                        help="simulate one sizing at every corner and judge it as the short list is judged")
    args = parser.parse_args(argv)
    start = time.time()
    if args.tables:
        print(study_tables(tomllib.loads(Path(args.out).read_text())), end="")
        return
    if args.simulate:
        try:
            check_one(args.simulate, args.fit, args.runs, args.jobs)
        except (SizingError, fit.FitError, SimulationError) as error:
            raise SystemExit(f"sizing: {error}") from None
        return

    try:
        problem = set_up(args.fit, args.runs, args.jobs)
        bounds = problem.bounds
        problem, short_list, designs, simulated, chosen = size(problem, bounds, args.runs, args.jobs)
    except (SizingError, fit.FitError, SimulationError) as error:
        raise SystemExit(f"sizing: {error}") from None

    predicted = model_figures(problem, short_list[chosen])
    Path(args.out).write_text(result_text(problem, short_list, designs, simulated, chosen, predicted, bounds))
    print(f"wrote {args.out}")
    for index, sizes in enumerate(short_list):
        figures = simulated[index]
        missed = failures(figures, bounds)
        print(f"{index + 1}{' (chosen)' if index == chosen else ''}: {describe(sizes)}: predicted "
              f"{problem.delay(sizes) * 1e12:.1f} ps, simulated "
              + ", ".join(f"{name} {figures[name]['delay_fo2_ps']:.1f}" for name in figures)
              + f" ps; {'; '.join(text for _, _, text in missed) if missed else 'every bound holds'}")
    for name, values in predicted.items():
        figures = simulated[chosen][name]
        print(f"{name}: R {values['resistance']:.0f} ohm, load {values['load'] * 1e15:.1f} fF, delay predicted "
              f"{values['delay_fo2'] * 1e12:.1f} ps and simulated {figures['delay_fo2_ps']:.1f} ps at a fan-out of two "
              f"({values['delay_fo2'] * 1e12 / figures['delay_fo2_ps'] - 1:+.1%}), gain {values['gain_data']:.3f} "
              f"data by the model, {figures['gain_min']:.3f} least simulated, tail margin {figures['tail_margin_mv']:.1f} mV, "
              f"mirror error {figures['mirror_error_pct']:.1f}%")
    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime
    print(f"sizing: {time.time() - start:.0f} s wall, {cpu:.0f} s CPU, {Ngspice.started} ngspice processes")


if __name__ == "__main__":
    main()
