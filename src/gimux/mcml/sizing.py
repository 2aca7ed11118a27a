"""MCML mux sizing against the RC delay objective"""

import argparse
import math
from pathlib import Path

import numpy as np
from scipy import optimize

from ..spice import KIT, Ngspice, pdk_root
from . import fit

ROOT = Path(__file__).resolve().parents[3]
RESULT = Path(__file__).with_name("sizing.toml")
RUNS = ROOT / "build" / "mcml" / "sizing"

# Design parameters
LENGTH = fit.SWITCH_LENGTH
FINGER = fit.WIDTH
TAIL_LENGTH = fit.TAIL_LENGTH
TAIL_CURRENT = 160e-6
REFERENCE_FINGERS = 2
LOAD_WIDTH = 1e-6
STAGES = 5
GAIN_BOUND = 1.1 / math.cos(math.pi / STAGES)
TAIL_MARGIN = 0.050
MIRROR_LIMIT = 0.10
SLOW = "ss"
HEADROOM = "ss_highres"
OBJECTIVE = "tt"

# The alpha-power forms put the data gain up to a fifth above ngspice, so the sizing holds
# each bound with room to spare and ngspice on the sized schematic has the last word. The tail
# margin comes within 15 mV of ngspice, and the fitted saturation line within 8.5 mV of PSP's.
GAIN_ROOM = 1.25
SWING_ROOM = 1.10
TAIL_ROOM = 0.015
MIRROR_ROOM = 0.9

# Bounds of the search; the loads stay above the 0.5 um that Rppd.a and Rppd.e set for an rppd's
# width and length, and every gate at Gat.a's 0.13 um or longer
FINGERS = {"data": (1, 6), "select": (1, 6), "tail": (4, 24)}
LOAD_LENGTH = (1e-6, 20e-6)
GRID = 0.01e-6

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


class SizingError(Exception):
    pass


# Corners and the load resistor

def corners(limits=fit.LIMITS):
    return {corner["name"]: corner for corner in fit.read_corners(limits)}


def resistor_deck(corner, length):
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    return "\n".join([
        f"* rppd w={LOAD_WIDTH:g} l={length:g} at {corner['name']}",
        f".lib {models} res_{corner['res']}",
        f".temp {corner['temp']:g}",
        "vprobe a 0 0.3",
        f"xr a 0 0 rppd w={LOAD_WIDTH:g} l={length:g}",
        ".end", ""])


def resistor_lines(corner_list, folder=RUNS):
    """Resistance of the load against its length at each corner, from two ngspice points."""
    lines = {}
    for corner in corner_list:
        values = []
        with Ngspice(Path(folder) / "rppd" / corner["name"]) as sim:
            for length in (2e-6, 10e-6):
                sim.source("rppd.cir", resistor_deck(corner, length))
                printed = sim.source("rppd.ngs", "*ng_script\n.control\nop\nprint -0.3/i(vprobe)\n.endc\n")
                found = [line.split("=")[1] for line in printed if line.strip().startswith("-0.3/i(vprobe)")]
                if not found:
                    raise SizingError(f"{corner['name']}: ngspice printed no rppd resistance")
                values.append(float(found[0]))
        slope = (values[1] - values[0]) / 8e-6
        lines[corner["name"]] = {"per_length": slope, "contacts": values[0] - slope * 2e-6}
    return lines


def mirror_deck(corner, fingers, drains):
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    reference = REFERENCE_FINGERS
    lines = [
        f"* tail mirror of {fingers} fingers at {corner['name']}",
        f".lib {models} mos_{corner['process']}",
        f".temp {corner['temp']:g}",
        f"iref 0 gate {TAIL_CURRENT * reference / fingers:g}",
        f"xreference gate gate 0 0 sg13_lv_nmos w={reference * FINGER:g} l={TAIL_LENGTH:g} ng={reference}",
    ]
    for index, drain in enumerate(drains):
        lines += [f"vdrain{index} drain{index} 0 {drain:.5f}",
                  f"xtail{index} drain{index} gate 0 0 sg13_lv_nmos w={fingers * FINGER:g} l={TAIL_LENGTH:g} ng={fingers}"]
    return "\n".join(lines + [".end", ""])


def mirror_errors(corner, fingers, drains, folder=RUNS):
    """Tail current against the mirrored reference with the tail drain at each voltage given, from ngspice.

    The reference sits at VDS = VGS, so channel-length modulation sets the error, and the alpha-power
    forms miss it by about three points at ff, so the finger count is checked on the devices themselves.
    """
    names = [f"i(vdrain{index})" for index in range(len(drains))]
    with Ngspice(Path(folder) / "mirror" / corner["name"]) as sim:
        sim.source("mirror.cir", mirror_deck(corner, fingers, drains))
        printed = sim.source("mirror.ngs", "*ng_script\n.control\nop\nprint " + " ".join(names) + "\n.endc\n")
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in printed if "=" in line and line.strip().startswith("i(")}
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"{corner['name']}: ngspice printed no {', '.join(missing)}")
    return [abs(-values[name] / TAIL_CURRENT - 1) for name in names]


# Device currents from the fit

def soft(value):
    return SMOOTH * np.logaddexp(0.0, np.asarray(value, dtype=float) / SMOOTH)


def data_current(constants, fingers, gate, drain, source):
    overdrive = soft(gate - source - constants["vth0"] - constants["body"] * source)
    vds = soft(drain - source)
    return constants["k"] * fingers * FINGER / LENGTH * overdrive ** constants["alpha"] * (1 + constants["lam"] * vds)


def select_current(constants, saturated, fingers, gate, drain, source):
    """Triode form below VDS = VGS - Vth and the data level's saturation form above it, blended at the edge.

    A held select sits deep in triode, where the triode form holds. At select balance the pair
    sits about 50 mV above the kit's threshold, and the triode form's threshold lies about 40 mV
    above the kit's, so that form alone would put the pair at its threshold and double its
    transconductance. The saturation form, fitted from 50 mV above threshold, takes over there.
    """
    overdrive = soft(gate - source - constants["vth0"] - constants["body"] * source)
    vds = soft(drain - source)
    edge = overdrive - soft(overdrive - vds)
    triode = constants["k"] * fingers * FINGER / LENGTH * (overdrive + constants["a"] * edge) * edge * (1 + constants["lam"] * edge)
    saturation = data_current(saturated, fingers, gate, drain, source)
    share = 0.5 * (1 + np.tanh((vds - overdrive) / REGION_EDGE))
    return (1 - share) * triode + share * saturation


def tail_vdsat(constants, fingers, current):
    overdrive = (current * TAIL_LENGTH / (constants["k"] * fingers * FINGER)) ** (1 / constants["alpha"])
    return constants["vdsat_offset"] + constants["vdsat_slope"] * overdrive


# One mux at DC

class Mux:
    """The mux at one corner, its nodes solved from the fitted device currents."""

    def __init__(self, constants, corner, resistance, sizes):
        self.constants = constants
        self.vdd = corner["vdd"]
        self.sizes = sizes
        self.resistance = resistance["per_length"] * sizes["load_length"] + resistance["contacts"]
        self.current = TAIL_CURRENT
        self.vdsat = tail_vdsat(constants["tail"], sizes["tail"], TAIL_CURRENT)
        self.guess = None

    def tail_current(self, tail):
        """The mirrored current, falling off linearly below the tail's saturation voltage."""
        ratio = tail / self.vdsat
        return self.current * (ratio - TAIL_KNEE * np.logaddexp(0.0, (ratio - 1) / TAIL_KNEE))

    def branches(self, nodes, inputs):
        tail, source0, source1, out, out_n = nodes
        data, select = self.constants["data_clm"], self.constants["select"]
        fingers = self.sizes
        a0 = data_current(data, fingers["data"], inputs["A0"], out_n, source0)
        a0_n = data_current(data, fingers["data"], inputs["A0_N"], out, source0)
        a1 = data_current(data, fingers["data"], inputs["A1"], out_n, source1)
        a1_n = data_current(data, fingers["data"], inputs["A1_N"], out, source1)
        s0 = select_current(select, data, fingers["select"], inputs["S_N"], source0, tail)
        s1 = select_current(select, data, fingers["select"], inputs["S"], source1, tail)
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
        """Node voltages: Powell's method from the last solution, else least squares from a fixed start."""
        swing = self.resistance * self.current
        start = np.array([0.25, 0.3, 0.3, self.vdd - swing / 2, self.vdd - swing / 2])
        if self.guess is not None:
            result = optimize.root(self.residual, self.guess, args=(inputs,), method="hybr", options={"maxfev": SOLVES})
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
        high, low = self.outputs(dict(A0=self.vdd, A0_N=0.0, A1=self.vdd, A1_N=0.0, S=0.0, S_N=self.vdd))
        high, low = self.outputs(dict(A0=high, A0_N=low, A1=high, A1_N=low, S=low, S_N=high))

        def offset(level):
            out, _ = self.outputs(dict(A0=level, A0_N=level, A1=level, A1_N=level, S=low, S_N=high))
            return out - level

        middle = optimize.brentq(offset, low, self.vdd, xtol=1e-6)
        return high, low, middle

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
        data = self.constants["data_clm"]
        return math.sqrt(2) * (middle - source - data["psp_vth0"] - data["psp_body"] * source)

    def tail_margin(self):
        _, balanced = self.states()
        tail = self.solve(balanced)[0]
        return tail - tail_vdsat(self.constants["tail"], self.sizes["tail"], self.current)

    def mirror_error(self):
        """Tail current against the mirrored reference, held and balanced, the worse of the two.

        The reference finger sits at VDS = VGS and the tail at its node voltage, so channel-length
        modulation sets the error (the thesis, section 5.3.1.1).
        """
        constants = self.constants["tail_clm"]
        fingers = REFERENCE_FINGERS
        reference = self.current * REFERENCE_FINGERS / self.sizes["tail"]

        def excess(vgs):
            return fit.tail_clm(vgs, vgs, constants, fingers * FINGER) - reference

        gate = optimize.brentq(excess, constants["vth"] + 1e-4, 2.0, xtol=1e-7)
        errors = []
        for inputs in self.states():
            tail = self.solve(inputs)[0]
            current = fit.tail_clm(gate, tail, constants, self.sizes["tail"] * FINGER)
            errors.append(abs(current / self.current - 1))
        return max(errors)

    def load_capacitance(self):
        """Fan-out of two data inputs and the two data drains on one output, as in section 5.3.3."""
        caps = self.constants["caps"]
        width = self.sizes["data"] * FINGER
        gate = caps["cox"] * width * LENGTH + caps["cgso"] * width
        drain = caps["cj"] * width * caps["z"] + caps["cjsw"] * (2 * caps["z"] + width)
        return 2 * gate + 2 * drain

    def delay(self):
        return 0.69 * self.resistance * self.load_capacitance()


# The optimisation

def unpack(vector):
    return {"data": vector[0], "select": vector[1], "tail": vector[2], "load_length": vector[3] * 1e-6}


class Problem:
    def __init__(self, fit_table, corner_list, resistances):
        self.fit = fit_table
        self.corners = corner_list
        self.resistances = resistances

    def mux(self, name, sizes):
        return Mux(self.fit[name], self.corners[name], self.resistances[name], sizes)

    def objective(self, vector):
        return self.mux(OBJECTIVE, unpack(vector)).delay() * 1e12

    def constraints(self, vector):
        """Every bound as a value that must not be negative."""
        sizes = unpack(vector)
        slow = self.mux(SLOW, sizes)
        values = [slow.gain("data") / (GAIN_BOUND * GAIN_ROOM) - 1, slow.gain("select") / (GAIN_BOUND * GAIN_ROOM) - 1]
        for name in self.corners:
            mux = self.mux(name, sizes)
            values.append(mux.swing() / (mux.bound() * SWING_ROOM) - 1)
        values.append((self.mux(HEADROOM, sizes).tail_margin() - TAIL_MARGIN - TAIL_ROOM) * 10)
        return np.array(values)

    def safe_constraints(self, vector):
        try:
            return self.constraints(vector)
        except SizingError:
            return np.full(3 + len(self.corners), -1.0)

    def feasible(self, vector):
        return bool(np.all(self.safe_constraints(vector) >= -1e-6))

    def mirrored(self, vector):
        """The tail mirror within its limit at every corner, held and balanced, by ngspice on the devices."""
        sizes = unpack(vector)
        worst = 0.0
        for name, corner in self.corners.items():
            mux = self.mux(name, sizes)
            tails = [mux.solve(inputs)[0] for inputs in mux.states()]
            worst = max(worst, *mirror_errors(corner, sizes["tail"], tails))
        print(f"tail of {sizes['tail']} fingers with {sizes['select']} select: mirror error up to {worst * 100:.1f}%")
        return worst <= MIRROR_LIMIT * MIRROR_ROOM

    def solve(self, start):
        bounds = [FINGERS["data"], FINGERS["select"], FINGERS["tail"], tuple(value * 1e6 for value in LOAD_LENGTH)]
        result = optimize.minimize(self.objective, start, method="SLSQP", bounds=bounds,
                                   constraints=[{"type": "ineq", "fun": self.safe_constraints}],
                                   options={"maxiter": 200, "ftol": 1e-6})
        return result

    def length_for(self, fingers):
        """Shortest load on the grid that meets every bound with the fingers given, or None.

        Gain and swing grow with the load while the tail margin shrinks, so the least length
        that meets the first two is found by bisection, and the tail margin is checked there.
        """
        low, high = LOAD_LENGTH[0] * 1e6, LOAD_LENGTH[1] * 1e6
        candidates = [round(low + step * GRID * 1e6, 2) for step in range(int(round((high - low) / (GRID * 1e6))) + 1)]

        def rising(length):
            return bool(np.all(self.safe_constraints(list(fingers) + [length])[:-1] >= 0))

        if not rising(candidates[-1]):
            return None
        first, last = 0, len(candidates) - 1
        while first < last:
            middle = (first + last) // 2
            if rising(candidates[middle]):
                last = middle
            else:
                first = middle + 1
        return candidates[first] if self.feasible(list(fingers) + [candidates[first]]) else None


def size(fit_table, corner_list, resistances, start=(2.0, 2.0, 8.0, 9.0)):
    problem = Problem(fit_table, corner_list, resistances)
    continuous = problem.solve(np.array(start, dtype=float))
    if not continuous.success:
        raise SizingError(f"the continuous optimisation stopped: {continuous.message}")
    print(f"continuous optimum: {np.round(continuous.x, 3)} ({continuous.message}), "
          f"objective {continuous.fun:.2f} ps")

    # round the data fingers both ways, with the widest select and tail
    widest = (FINGERS["select"][1], FINGERS["tail"][1])
    choices = []
    for data in sorted({max(FINGERS["data"][0], math.floor(continuous.x[0])), min(FINGERS["data"][1], math.ceil(continuous.x[0]))}):
        length = problem.length_for((data,) + widest)
        if length is None:
            print(f"{data} data fingers: no load length meets every bound")
            continue
        delay = problem.objective([data, *widest, length])
        print(f"{data} data fingers: load {length:.2f} um, predicted delay {delay:.2f} ps")
        choices.append((delay, data, length))
    if not choices:
        raise SizingError("no whole number of data fingers meets every bound")
    _, data, length = min(choices)

    # then the least tail and select that keep every bound, which the objective does not see
    tail = next((count for count in range(FINGERS["tail"][0], widest[1] + 1, REFERENCE_FINGERS)
                 if problem.feasible([data, widest[0], count, length]) and problem.mirrored([data, widest[0], count, length])), None)
    if tail is None:
        raise SizingError("no tail finger count meets both the tail margin and the mirror error")
    select = next((count for count in range(FINGERS["select"][0], widest[0] + 1)
                   if problem.feasible([data, count, tail, length]) and problem.mirrored([data, count, tail, length])), None)
    if select is None:
        raise SizingError(f"no select finger count holds every bound with {tail} tail fingers")
    print(f"least fingers that hold: {select} select, {tail} tail")
    return problem, dict(data=data, select=select, tail=tail, load_length=length * 1e-6)


def predictions(problem, sizes):
    found = {}
    for name in problem.corners:
        mux = problem.mux(name, sizes)
        held, balanced = mux.states()
        middle = balanced["A0"]
        tails = [mux.solve(inputs)[0] for inputs in (held, balanced)]
        found[name] = {
            "resistance": mux.resistance, "swing": mux.swing(), "bound": mux.bound(),
            "gain_data": mux.gain("data"), "gain_select": mux.gain("select"),
            "tail_margin": mux.tail_margin(), "mirror_error_fit": mux.mirror_error(),
            "mirror_error_devices": max(mirror_errors(problem.corners[name], sizes["tail"], tails)),
            "middle": middle, "delay": mux.delay(),
        }
    return found


def number(value):
    return f"{value:.5g}" if isinstance(value, float) else str(value)


def result_text(sizes, predicted):
    swing_highres = predicted[HEADROOM]["swing"]
    swing_slow = predicted[SLOW]["swing"]
    levels = {
        "input_swing": math.ceil(swing_highres * 100) / 100,
        "output_highest_low": round(0.75 * swing_slow, 2),
        "output_lowest_high": round(0.25 * swing_slow, 2),
    }
    mux = {
        "length": LENGTH, "data_width": sizes["data"] * FINGER, "data_fingers": sizes["data"],
        "select_width": sizes["select"] * FINGER, "select_fingers": sizes["select"],
        "tail_width": sizes["tail"] * FINGER, "tail_fingers": sizes["tail"], "tail_length": TAIL_LENGTH,
        "load_width": LOAD_WIDTH, "load_length": sizes["load_length"], "tail_current": TAIL_CURRENT,
    }
    bias = {
        "reference_fingers": REFERENCE_FINGERS, "mirror_ratio": sizes["tail"] / REFERENCE_FINGERS,
        "reference_current": TAIL_CURRENT * REFERENCE_FINGERS / sizes["tail"],
        "filter_width": FILTER_WIDTH, "filter_length": FILTER_LENGTH,
        "capacitor_width": CAPACITOR_WIDTH, "capacitor_length": CAPACITOR_LENGTH, "capacitor_fingers": CAPACITOR_FINGERS,
    }
    lines = [
        "# Written by src/gimux/mcml/sizing.py (`make mcml`) from fit.toml, not by hand.",
        "# Sizes in SI units on the layout grid: 4 um fingers, loads on a 10 nm grid.",
        "# Levels are the swings, in V below vdd, that signoff/gimux_cml.toml declares.",
        "",
        "[mux2]",
    ]
    lines += [f"{key} = {number(value)}" for key, value in mux.items()]
    lines += ["", "[bias]"] + [f"{key} = {number(value)}" for key, value in bias.items()]
    lines += ["", "[levels]"] + [f"{key} = {number(value)}" for key, value in levels.items()]
    for name, values in predicted.items():
        lines += ["", f"[predicted.{name}]"] + [f"{key} = {number(float(value))}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", default=fit.TABLE)
    parser.add_argument("--out", default=RESULT)
    args = parser.parse_args(argv)

    corner_list = corners()
    print(f"sizing at {', '.join(corner_list)}: gain at least {GAIN_BOUND:.4f} at {SLOW}, "
          f"tail margin {TAIL_MARGIN * 1e3:.0f} mV at {HEADROOM}")
    resistances = resistor_lines(corner_list.values())
    for name, line in resistances.items():
        print(f"rppd at {name}: {line['per_length'] * 1e-6:.2f} ohm per um at 1 um wide, {line['contacts']:.1f} ohm of contacts")
    problem, sizes = size(fit.load(args.fit), corner_list, resistances)
    predicted = predictions(problem, sizes)
    Path(args.out).write_text(result_text(sizes, predicted))
    print(f"wrote {args.out}")
    for name, values in predicted.items():
        print(f"{name}: R {values['resistance']:.0f} ohm, swing {values['swing'] * 1e3:.1f} mV, "
              f"bound {values['bound'] * 1e3:.1f} mV, gain {values['gain_data']:.3f} data and "
              f"{values['gain_select']:.3f} select, tail margin {values['tail_margin'] * 1e3:.1f} mV, "
              f"mirror error {values['mirror_error_devices'] * 100:.1f}% ({values['mirror_error_fit'] * 100:.1f}% by the fit), "
              f"delay {values['delay'] * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
