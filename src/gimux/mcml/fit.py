"""sg13_lv_nmos model fit"""

import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ..charlib.measure import MeasureError, read_wrdata
from ..spice import KIT, Ngspice, SimulationError, pdk_root, workers
from ..views.delays import rst_table

COMMAND = "make mcml"
ROOT = Path(__file__).resolve().parents[3]
TABLE = Path(__file__).with_name("fit.toml")
LIMITS = ROOT / "signoff" / "gimux_cml.limits.toml"
RUNS = ROOT / "build" / "mcml" / "fit"

DEVICE = "@n.xm1.nsg13_lv_nmos"
WIDTH = 4e-6
SCALED_WIDTH = 8e-6
SWITCH_LENGTH = 0.13e-6
Z = 0.34e-6
CAP_WIDTHS = (2e-6, 4e-6, 6e-6, 8e-6)
SCALED_VSB = 0.25

# The sizing searches these data finger widths and tail lengths, so each has forms of its own.
# The tail length trades the mirror error (the thesis, section 5.3.1.1) against the tail's headroom.
DATA_WIDTHS = (2e-6, 3e-6, 4e-6)
TAIL_LENGTHS = (1e-6, 1.5e-6, 2e-6)

# Output drains sit about this far below the supply, which sets their junction bias
DRAIN_DROP = 0.2

# The thesis's forms miss the kit's PSP device by up to about a third over these ranges
# (eq. 5.7 worst), so this limit stops a fit that failed, not one that is merely rough.
MAX_ERROR_PCT = 40.0

# The kit's threshold falls as the finger widens, so current scales with W only at a fixed finger width.
SCALING_ERROR_PCT = 1.0

EVALUATIONS = 2000
DIGITS = 5

OPERATING_POINT = ["vth", "vdss", "ids", "gm"]
COLUMNS = ["v(g)", "v(d)", "i(vd)"] + [f"{DEVICE}[{name}]" for name in OPERATING_POINT]
CAPACITANCES = ["cgg", "cgsol", "cgdol", "cjs", "cjd"]
ERRORS = ["rms_error_pct", "max_error_pct", "holdout_rms_error_pct", "holdout_max_error_pct"]


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    """Drain and gate grid at each source-bulk voltage, the gate counted from the probed threshold."""
    name: str
    length: float
    vsb: tuple
    vds: tuple
    overdrive: tuple
    probe_vds: float
    width: float = WIDTH
    fingers: int = 1


def size_name(kind, size):
    return f"{kind}_{round(size * 1e9)}nm"


def data_sweep(width):
    return Sweep(size_name("data", width), SWITCH_LENGTH, (0.15, 0.25, 0.35), (0.25, 0.6, 0.05), (0.05, 0.4, 0.025), 0.4,
                 width=width)


def tail_sweep(length):
    return Sweep(size_name("tail", length), length, (0.0,), (0.2, 0.5, 0.05), (0.05, 0.35, 0.025), 0.3)


SWEEPS = {sweep.name: sweep for sweep in
          [data_sweep(width) for width in DATA_WIDTHS]
          + [Sweep("select", SWITCH_LENGTH, (0.10, 0.20, 0.30), (0.01, 0.15, 0.01), (0.1, 0.45, 0.025), 0.05)]
          + [tail_sweep(length) for length in TAIL_LENGTHS]}
REFERENCE_SWEEP = size_name("data", WIDTH)

# kind of sweep, constants and their starting values
FORMS = {
    "data": ("data", ("k", "vth0", "body", "alpha"), (50e-6, 0.3, 0.1, 1.3)),
    "data_clm": ("data", ("k", "vth0", "body", "alpha", "lam"), (50e-6, 0.3, 0.1, 1.3, 0.1)),
    "select": ("select", ("k", "vth0", "body", "a", "lam"), (200e-6, 0.3, 0.1, 0.5, 0.0)),
    "tail": ("tail", ("k", "vth", "alpha"), (50e-6, 0.3, 1.3)),
    "tail_clm": ("tail", ("k", "vth", "alpha", "lam"), (50e-6, 0.3, 1.3, 0.1)),
}
LEAST = max(len(names) for _, names, _ in FORMS.values())


def form_tables():
    """Each fitted table with its form and sweep: data forms at every finger width, tail forms at every length."""
    tables = {}
    for width in DATA_WIDTHS:
        for form in ("data", "data_clm"):
            tables[size_name(form, width)] = (form, size_name("data", width))
    tables["select"] = ("select", "select")
    for length in TAIL_LENGTHS:
        for form in ("tail", "tail_clm"):
            tables[size_name(form, length)] = (form, size_name("tail", length))
    return tables


TABLES = form_tables()
BOUNDS = {"k": (1e-9, 1.0), "vth0": (-0.5, 1.5), "vth": (-0.5, 1.5), "body": (-1.0, 2.0),
          "alpha": (0.5, 3.0), "lam": (-5.0, 5.0), "a": (-5.0, 5.0)}

THESIS = {
    "data": {"k": 82e-6, "alpha": 1.2},
    "data_clm": {"k": 66.7e-6, "alpha": 1.3, "lam": 0.36},
    "select": {"k": 327e-6, "a": 1.03, "lam": -2.3},
    "tail": {"k": 82.5e-6, "alpha": 1.4},
}
EQUATIONS = {"data": "5.5", "data_clm": "5.6", "select": "5.7", "tail": "5.8", "tail_clm": "5.8, 5.6", "caps": "5.1-5.3"}

FORM_KEYS = {
    "data": ["k", "vth0", "body", "alpha", "width", "length"] + ERRORS,
    "data_clm": ["k", "vth0", "body", "alpha", "lam", "width", "length", "psp_vth0", "psp_body"] + ERRORS,
    "select": ["k", "vth0", "body", "a", "lam", "width", "length"] + ERRORS,
    "tail": ["k", "vth", "alpha", "width", "length", "vdsat_offset", "vdsat_slope", "vdsat_max_error_mv"] + ERRORS,
    "tail_clm": ["k", "vth", "alpha", "lam", "width", "length"] + ERRORS,
}
KEYS = {table: FORM_KEYS[form] for table, (form, _) in TABLES.items()}
KEYS["caps"] = ["cox", "cgso", "cgdo", "cj", "cjsw", "cj_drain", "cjsw_drain", "drain_bias", "z", "length"] + ERRORS
KEYS["scaling"] = ["finger_width", "width", "fingers", "rms_error_pct", "max_error_pct",
                   "single_finger_rms_error_pct", "single_finger_max_error_pct"]

# rows of the printed comparison
FIT_ERRORS = ["max_error_pct", "holdout_max_error_pct"]
SHOWN_KEYS = {
    "data": ["k", "alpha", "vth0", "body"] + FIT_ERRORS,
    "data_clm": ["k", "alpha", "lam", "vth0", "body"] + FIT_ERRORS,
    "select": ["k", "a", "lam", "vth0", "body"] + FIT_ERRORS,
    "tail": ["k", "alpha", "vth", "vdsat_offset", "vdsat_slope"] + FIT_ERRORS,
    "tail_clm": ["k", "alpha", "vth", "lam"] + FIT_ERRORS,
}
SHOWN = {table: SHOWN_KEYS[form] for table, (form, _) in TABLES.items()}
SHOWN["caps"] = ["cox", "cgso", "cgdo", "cj", "cjsw", "cj_drain", "cjsw_drain"] + FIT_ERRORS


# Models

def overdrive(vgs, vsb, constants):
    return np.asarray(vgs, dtype=float) - constants["vth0"] - constants["body"] * np.asarray(vsb, dtype=float)


def saturation(vgs, vsb, constants, w, l):
    return constants["k"] * w / l * np.maximum(overdrive(vgs, vsb, constants), 0.0) ** constants["alpha"]


def saturation_clm(vgs, vds, vsb, constants, w, l):
    return saturation(vgs, vsb, constants, w, l) * (1 + constants["lam"] * np.asarray(vds, dtype=float))


def triode(vgs, vds, vsb, constants, w, l):
    vds = np.asarray(vds, dtype=float)
    return constants["k"] * w / l * (overdrive(vgs, vsb, constants) + constants["a"] * vds) * vds * (1 + constants["lam"] * vds)


def tail(vgs, constants, w):
    on = np.maximum(np.asarray(vgs, dtype=float) - constants["vth"], 0.0)
    return constants["k"] * w / constants["length"] * on ** constants["alpha"]


def tail_clm(vgs, vds, constants, w):
    return tail(vgs, constants, w) * (1 + constants["lam"] * np.asarray(vds, dtype=float))


def current(form, points, constants, width, length):
    if form == "data":
        return saturation(points["vgs"], points["vsb"], constants, width, length)
    if form == "data_clm":
        return saturation_clm(points["vgs"], points["vds"], points["vsb"], constants, width, length)
    if form == "select":
        return triode(points["vgs"], points["vds"], points["vsb"], constants, width, length)
    if form == "tail":
        return tail(points["vgs"], dict(constants, length=length), width)
    if form == "tail_clm":
        return tail_clm(points["vgs"], points["vds"], dict(constants, length=length), width)
    raise FitError(f"no form {form!r}")


# Sweep files

def read_sweep(path, columns=COLUMNS, least=1):
    """Columns of one wrdata file of a DC sweep, with its v-sweep scale and a header line."""
    try:
        data = read_wrdata(path, columns, scale="v-sweep")
    except MeasureError as error:
        raise FitError(str(error)) from None
    points = len(data["v-sweep"])
    if points < least:
        raise FitError(f"{path}: {points} points, fewer than the {least} the fit needs")
    return {name: data[name] for name in columns}


def count(start, stop, step):
    return int(round((stop - start) / step)) + 1


def checkerboard(rows, columns):
    """Every other point of a grid, alternating from row to row."""
    index = np.arange(rows * columns)
    return (index // columns + index % columns) % 2 == 0


# ngspice runs

def deck(corner, width, length, fingers=1):
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return "\n".join([
        f"* sg13_lv_nmos w={width:g} l={length:g} ng={fingers} at {corner['name']}",
        f".lib {models} mos_{corner['process']}",
        f".temp {corner['temp']:g}",
        f"xm1 d g s b sg13_lv_nmos w={width:g} l={length:g} ng={fingers}",
        "vd d 0 0",
        "vg g 0 0",
        "vs s 0 0",
        "vb b 0 0",
        ".end",
        "",
    ])


def operating_point(sim, tag, levels, names):
    """Set the sources, run an op and read the named values of the device."""
    script = ["*ng_script", ".control"]
    script += [f"alter {source} dc = {value:.6g}" for source, value in levels.items()]
    script += ["op"] + [f"print {DEVICE}[{name}]" for name in names] + [".endc", ""]
    printed = sim.source(f"{tag}.ngs", "\n".join(script))
    values = {}
    for line in printed:
        match = re.search(rf"{re.escape(DEVICE)}\[(\w+)\]\s*=\s*(\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise FitError(f"{sim.folder / tag}.ngs: no value for {missing}")
    return values


def sweep_script(tag, vsb, vds, vgs):
    return "\n".join([
        "*ng_script", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"save {' '.join(COLUMNS)}",
        f"alter vb dc = {-vsb:.4f}",
        f"dc vd {vds[0]:.4f} {vds[1]:.4f} {vds[2]:.4f} vg {vgs[0]:.4f} {vgs[1]:.4f} {vgs[2]:.4f}",
        f"wrdata {tag}.txt {' '.join(COLUMNS)}",
        ".endc", "",
    ])


def measure(sim, corner, sweep, thresholds=None):
    """Run a sweep at each source-bulk voltage and gather its points, the used ones marked."""
    sim.source(f"{sweep.name}.cir", deck(corner, sweep.width, sweep.length, sweep.fingers))
    vds_count = count(*sweep.vds)
    vgs_count = count(*sweep.overdrive)
    points = {name: [] for name in ("vgs", "vds", "vsb", "ids", "vth", "vdss", "gm", "used")}
    probed = []

    for index, vsb in enumerate(sweep.vsb):
        tag = f"{sweep.name}_{index}"

        # gate range from the threshold at this bias
        if thresholds is None:
            levels = {"vd": sweep.probe_vds, "vg": corner["vdd"], "vb": -vsb}
            threshold = operating_point(sim, f"{tag}_vth", levels, ["vth"])["vth"]
        else:
            threshold = thresholds[index]
        probed.append(threshold)
        start = round(threshold + sweep.overdrive[0], 3)
        vgs = (start, start + (vgs_count - 1) * sweep.overdrive[2], sweep.overdrive[2])

        # sweep and read back
        path = sim.folder / f"{tag}.txt"
        path.unlink(missing_ok=True)
        sim.source(f"{tag}.ngs", sweep_script(tag, vsb, sweep.vds, vgs))
        columns = read_sweep(path, least=LEAST)
        if len(columns["v(d)"]) != vds_count * vgs_count:
            raise FitError(f"{path}: {len(columns['v(d)'])} points, expected {vds_count} by {vgs_count}")
        expected = sweep.vds[0] + (np.arange(vds_count * vgs_count) % vds_count) * sweep.vds[2]
        if np.max(np.abs(columns["v(d)"] - expected)) > 1e-6:
            raise FitError(f"{path}: drain voltages are not the planned grid")

        points["vgs"].append(columns["v(g)"])
        points["vds"].append(columns["v(d)"])
        points["vsb"].append(np.full(len(columns["v(d)"]), vsb))
        points["ids"].append(-columns["i(vd)"])
        for name in ("vth", "vdss", "gm"):
            points[name].append(columns[f"{DEVICE}[{name}]"])
        points["used"].append(checkerboard(vgs_count, vds_count))

    gathered = {name: np.concatenate(values) for name, values in points.items()}
    gathered["threshold"] = probed
    return gathered


def capacitances(sim, corner):
    """Operating-point capacitances at each width in strong inversion, every terminal but the gate at zero.

    The drain junction is read a second time with the device off and its drain where an output sits.
    """
    values = []
    for index, width in enumerate(CAP_WIDTHS):
        sim.source(f"caps_{index}.cir", deck(corner, width, SWITCH_LENGTH))
        values.append(operating_point(sim, f"caps_{index}", {"vg": corner["vdd"], "vd": 0.0, "vb": 0.0}, CAPACITANCES))
        drain = operating_point(sim, f"caps_{index}_drain", {"vg": 0.0, "vd": corner["vdd"] - DRAIN_DROP, "vb": 0.0}, ["cjd"])
        values[-1]["cjd_drain"] = drain["cjd"]
    found = {name: np.array([value[name] for value in values]) for name in CAPACITANCES + ["cjd_drain"]}
    found["drain_bias"] = corner["vdd"] - DRAIN_DROP
    return found


# Fits

def spread(model, measured):
    """RMS and largest relative error in percent."""
    if np.any(measured <= 0):
        raise FitError("a measured value is not positive")
    relative = 100 * np.abs(model / measured - 1)
    return float(np.sqrt(np.mean(relative ** 2))), float(np.max(relative))


def fit_current(form, points, width, length, label=""):
    """Fit one current form on the used points and report the errors on both halves."""
    _, names, start = FORMS[form]
    measured = np.asarray(points["ids"], dtype=float)
    used = np.asarray(points["used"] if "used" in points else np.arange(len(measured)) % 2 == 0, dtype=bool)
    if used.sum() < len(names):
        raise FitError(f"{label}{form}: {used.sum()} points, fewer than its {len(names)} constants")
    if not np.any(~used):
        raise FitError(f"{label}{form}: no point is held out")
    if np.any(measured <= 0):
        raise FitError(f"{label}{form}: a measured current is not positive")
    subset = {key: np.asarray(points[key], dtype=float)[used] for key in ("vgs", "vds", "vsb")}

    def residual(vector):
        return current(form, subset, dict(zip(names, vector)), width, length) / measured[used] - 1

    # scale each constant by its start so that k and the voltages take like steps
    lower, upper = zip(*(BOUNDS[name] for name in names))
    scale = np.where(np.array(start) == 0, 0.1, np.abs(start))
    result = least_squares(residual, start, bounds=(lower, upper), x_scale=scale, max_nfev=EVALUATIONS)
    if not result.success:
        raise FitError(f"{label}{form}: least squares stopped, {result.message}")
    constants = {name: float(value) for name, value in zip(names, result.x)}

    everything = {key: np.asarray(points[key], dtype=float) for key in ("vgs", "vds", "vsb")}
    model = current(form, everything, constants, width, length)
    constants.update(zip(ERRORS, spread(model[used], measured[used]) + spread(model[~used], measured[~used])))
    if constants["max_error_pct"] > MAX_ERROR_PCT:
        raise FitError(f"{label}{form}: largest error {constants['max_error_pct']:.1f}% on the fitted points, over {MAX_ERROR_PCT:g}%")
    return constants


def fit_vdsat(points, constants):
    """PSP saturation voltage of the tail as a straight line in its fitted overdrive."""
    on = np.asarray(points["vgs"]) - constants["vth"]
    vdss = np.asarray(points["vdss"])
    slope, offset = np.polyfit(on, vdss, 1)
    error = np.max(np.abs(offset + slope * on - vdss))
    return {"vdsat_offset": float(offset), "vdsat_slope": float(slope), "vdsat_max_error_mv": 1000 * float(error)}


def fit_caps(widths, values, length=SWITCH_LENGTH):
    """Per-area and per-width capacitances from every other width, junctions split with as = w z1, ps = 2 (w + z1)."""
    widths = np.asarray(widths, dtype=float)
    used = np.arange(len(widths)) % 2 == 0

    def through_zero(measured, scale):
        return float(np.sum(measured[used] * scale[used]) / np.sum(scale[used] ** 2))

    # cgg over the drawn W L at 0.13 um is about half its value at 1 um, because the
    # effective channel is much shorter than drawn, so cox holds only at this length
    constants = {
        "cox": through_zero(values["cgg"], widths * length),
        "cgso": through_zero(values["cgsol"], widths),
        "cgdo": through_zero(values["cgdol"], widths),
    }
    rows = np.column_stack([widths * Z, 2 * (widths + Z)])
    junction = np.linalg.lstsq(np.vstack([rows[used], rows[used]]),
                               np.concatenate([values["cjs"][used], values["cjd"][used]]), rcond=None)[0]
    constants.update(cj=float(junction[0]), cjsw=float(junction[1]), z=Z, length=length)
    if "cjd_drain" in values:
        drain = np.linalg.lstsq(rows[used], values["cjd_drain"][used], rcond=None)[0]
        constants.update(cj_drain=float(drain[0]), cjsw_drain=float(drain[1]), drain_bias=float(values["drain_bias"]))

    model = caps_model(constants, widths, length)
    names = [name for name in CAPACITANCES + ["cjd_drain"] if name in model and name in values]
    measured = np.concatenate([values[name] for name in names])
    predicted = np.concatenate([model[name] for name in names])
    mask = np.tile(used, len(names))
    constants.update(zip(ERRORS, spread(predicted[mask], measured[mask]) + spread(predicted[~mask], measured[~mask])))
    if constants["max_error_pct"] > MAX_ERROR_PCT:
        raise FitError(f"caps: largest error {constants['max_error_pct']:.1f}% on the fitted widths, over {MAX_ERROR_PCT:g}%")
    return constants


def caps_model(constants, widths, length):
    junction = constants["cj"] * widths * constants["z"] + constants["cjsw"] * 2 * (widths + constants["z"])
    model = {"cgg": constants["cox"] * widths * length, "cgsol": constants["cgso"] * widths,
             "cgdol": constants["cgdo"] * widths, "cjs": junction, "cjd": junction}
    if "cj_drain" in constants:
        model["cjd_drain"] = constants["cj_drain"] * widths * constants["z"] + constants["cjsw_drain"] * 2 * (widths + constants["z"])
    return model


def width_error(reference, scaled):
    """RMS and largest error in percent of the current per width against the reference sweep."""
    if len(scaled["ids"]) != len(reference["ids"]) or np.max(np.abs(scaled["vgs"] - reference["vgs"])) > 1e-6:
        raise FitError("the width check did not repeat the bias points of the data sweep")
    return spread(scaled["ids"] * reference["width"] / scaled["width"], reference["ids"])


def fit_corner(corner, folder):
    """Sweep and fit every form at one corner in one ngspice process."""
    start = time.time()
    label = f"{corner['name']}: "
    data = SWEEPS[REFERENCE_SWEEP]
    index = data.vsb.index(SCALED_VSB)
    fingered = replace(data, name="fingered", vsb=(SCALED_VSB,), width=SCALED_WIDTH, fingers=round(SCALED_WIDTH / data.width))
    single = replace(fingered, name="single", fingers=1)

    # sweeps, width checks and capacitances
    with Ngspice(folder) as sim:
        measured = {name: measure(sim, corner, sweep) for name, sweep in SWEEPS.items()}
        threshold = [measured[REFERENCE_SWEEP]["threshold"][index]]
        scaled = {sweep.name: dict(measure(sim, corner, sweep, threshold), width=sweep.width) for sweep in (fingered, single)}
        values = capacitances(sim, corner)

    # current forms
    results = {}
    for table, (form, name) in TABLES.items():
        sweep = SWEEPS[name]
        results[table] = fit_current(form, measured[name], sweep.width, sweep.length, f"{label}{table} ")
        results[table].update(width=sweep.width, length=sweep.length)
        if form == "tail":
            results[table].update(fit_vdsat(measured[name], results[table]))

        # the kit's own threshold of the data level, which the swing bound of a bench reads
        if form == "data_clm":
            slope, intercept = np.polyfit(measured[name]["vsb"], measured[name]["vth"], 1)
            results[table].update(psp_vth0=float(intercept), psp_body=float(slope))

    # scaling with W
    at = measured[REFERENCE_SWEEP]["vsb"] == SCALED_VSB
    reference = {"vgs": measured[REFERENCE_SWEEP]["vgs"][at], "ids": measured[REFERENCE_SWEEP]["ids"][at], "width": data.width}
    rms, largest = width_error(reference, scaled["fingered"])
    single_rms, single_largest = width_error(reference, scaled["single"])
    results["scaling"] = {"finger_width": data.width, "width": SCALED_WIDTH, "fingers": fingered.fingers,
                          "rms_error_pct": rms, "max_error_pct": largest,
                          "single_finger_rms_error_pct": single_rms, "single_finger_max_error_pct": single_largest}
    if largest > SCALING_ERROR_PCT:
        raise FitError(f"{label}{fingered.fingers} fingers of {data.width:g} m carry {largest:.1f}% off the W/L scaling")

    results["caps"] = fit_caps(CAP_WIDTHS, values)
    results["report"] = {
        "seconds": time.time() - start,
        "thresholds": {name: points["threshold"] for name, points in measured.items()},
        "vdss": {name: (float(np.min(points["vdss"])), float(np.max(points["vdss"])))
                 for name, points in measured.items() if name.startswith("tail")},
    }
    return results


# Table

def read_corners(limits=LIMITS):
    """Corners of the limits file, each with its rppd corner (typ where none is named)."""
    limits = Path(limits)
    if not limits.is_file():
        raise FitError(f"{limits}: no limits file")
    found = [dict({key: corner[key] for key in ("name", "process", "vdd", "temp")}, res=corner.get("res", "typ"))
             for corner in tomllib.loads(limits.read_text()).get("corner", [])]
    if not found:
        raise FitError(f"{limits}: no [[corner]]")
    return found


def number(key, value):
    if isinstance(value, int):
        return str(value)

    # errors to a thousandth, so that a perfect check prints as zero and not as rounding noise
    if key.endswith(("_pct", "_mv")):
        return repr(round(float(value), 3) + 0.0)
    return repr(float(f"{value:.{DIGITS}g}"))


def table_text(corners, results):
    lines = [f"# Written by src/gimux/mcml/fit.py (`{COMMAND}`), not by hand.",
             "# sg13_lv_nmos constants in SI units for drawn W and L. The current forms hold for",
             f"# fingers {WIDTH * 1e6:g} um wide, because the kit's threshold depends on the finger width.", ""]
    for corner in corners:
        name = corner["name"]
        lines += [f"[{name}]", f'process = "{corner["process"]}"', f"vdd = {corner['vdd']!r}", f"temp = {corner['temp']!r}", ""]
        for table, keys in KEYS.items():
            lines.append(f"[{name}.{table}]")
            lines += [f"{key} = {number(key, results[name][table][key])}" for key in keys]
            lines.append("")
    return "\n".join(lines)


def load(path=None, limits=LIMITS):
    """The fit table, with every corner of the limits file and every key of each form."""
    path = Path(path) if path else TABLE
    if not path.is_file():
        raise FitError(f"{path}: no fit table (run {COMMAND})")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: {error}") from None
    for corner in read_corners(limits):
        name = corner["name"]
        if name not in data:
            raise FitError(f"{path}: no corner {name}")
        for table, keys in KEYS.items():
            values = data[name].get(table)
            if not isinstance(values, dict):
                raise FitError(f"{path}: no [{name}.{table}]")
            for key in keys:
                value = values.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise FitError(f"{path}: [{name}.{table}] has no number {key}")
    return data


def thesis_table():
    """The thesis's 0.18 um constants, eqs. 5.5 to 5.8."""
    return {form: dict(values) for form, values in THESIS.items()}


def format_table(fit):
    """reStructuredText table of the fitted constants at each corner beside the thesis."""
    corners = [name for name, value in fit.items() if isinstance(value, dict) and "select" in value]
    thesis = thesis_table()
    header = ["Table", "Eq.", "Constant", "Thesis 0.18 um"] + corners
    rows = []
    for table, keys in SHOWN.items():
        form = TABLES[table][0] if table in TABLES else table
        for key in keys:
            reference = thesis.get(form, {}).get(key)
            cells = [table, EQUATIONS[form], key, "" if reference is None else f"{reference:.4g}"]
            rows.append(cells + [f"{fit[name][table][key]:.4g}" for name in corners])
    return "\n".join(rst_table(header, rows))


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gimux.mcml.fit")
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--jobs", type=int, default=workers())
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--runs", default=str(RUNS))
    options = parser.parse_args(argv)
    start = time.time()

    try:
        corners = read_corners(options.limits)
        count = max(1, min(options.jobs, workers(), len(corners)))
        print(f"fitting sg13_lv_nmos at {len(corners)} corners: {len(corners)} ngspice processes on {count} workers", flush=True)
        results = {}
        with ProcessPoolExecutor(max_workers=count) as pool:
            futures = {corner["name"]: pool.submit(fit_corner, corner, Path(options.runs) / corner["name"]) for corner in corners}
            for name, future in futures.items():
                results[name] = future.result()
                report = results[name]["report"]
                thresholds = ", ".join(f"{form} {' '.join(f'{value:.3f}' for value in values)}"
                                       for form, values in report["thresholds"].items())
                print(f"{name}: swept and fitted in {report['seconds']:.1f} s, PSP vth {thresholds} V", flush=True)

        out = Path(options.out)
        out.write_text(table_text(corners, results))
        print(f"wrote {out}")
        print(format_table(load(out, options.limits)))
        for name, result in results.items():
            for sweep, (low, high) in result["report"]["vdss"].items():
                tail_fit = result[sweep]
                print(f"{name}: {sweep} PSP vdss {low:.3f} to {high:.3f} V, vdsat = {tail_fit['vdsat_offset']:.4f} + "
                      f"{tail_fit['vdsat_slope']:.4f} (vgs - vth) within {tail_fit['vdsat_max_error_mv']:.1f} mV")
            scaling = result["scaling"]
            print(f"{name}: {scaling['width']:g} m on {scaling['fingers']} fingers {scaling['max_error_pct']:.2f}% off W/L, "
                  f"on one finger {scaling['single_finger_max_error_pct']:.1f}%")
    except (FitError, SimulationError) as error:
        raise SystemExit(f"fit: {error}") from None
    print(f"fit: {len(corners)} corners in {time.time() - start:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
