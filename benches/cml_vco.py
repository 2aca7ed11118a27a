"""MCML VCO start-up and period on the schematics"""

import argparse
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from gimux.charlib.measure import MeasureError, complete
from gimux.mcml import bench, vco
from gimux.spice import SimulationError, workers

CELL = "gimux_cml_mux2"
STAGES = 5
CORNERS = ("ss", "ss_highres")
FOLDER = bench.ROOT / "build" / "mcml" / "vco"
OUT = bench.ROOT / "build" / "mcml" / "vco.txt"

# Select pair (S, S_N) of the interpolating muxes at each control point, and of the delay muxes in each mode
CONTROL = {"fast": "lo hi", "slow": "hi lo", "even": "mid mid"}
MODE = {"vco": "lo hi", "measure": "hi lo"}
RUNS = (("vco", "fast"), ("vco", "slow"), ("vco", "even"), ("measure", "fast"))

# The operating point of a ring is its balanced state, so stage 0 is kicked to let it go.
KICK_CURRENT = 2e-6
KICK_START = 20e-12
KICK_WIDTH = 10e-12
KICK = f"{KICK_CURRENT * 1e6:g} uA for {KICK_WIDTH * 1e12:g} ps from Y_N into Y of stage 0 at {KICK_START * 1e12:g} ps"

# Long enough for the start-up limit at a period of up to 1.5 ns
STOP = 30e-9
MAX_STEP = 3e-12


def deck(environment, sizing, mode, control):
    lines = bench.supplies(environment, sizing["bias"]["reference_current"])
    for stage in range(STAGES):
        previous = (stage - 1) % STAGES
        ring = f"y_n{previous} y{previous}"
        lines.append(f"* stage {stage}, both paths crossed from stage {previous}")
        lines.append(f"xd{stage} {ring} hi lo {MODE[mode]} d{stage} d_n{stage} vbn VDD VSS {CELL}")
        lines.append(f"xi{stage} {ring} d{stage} d_n{stage} {CONTROL[control]} y{stage} y_n{stage} vbn VDD VSS {CELL}")
    lines.append("* kick out of balance, about 1 mV")
    lines.append(f"ikick y_n0 y0 pulse(0 {KICK_CURRENT:g} {KICK_START:g} 1p 1p {KICK_WIDTH:g} 1)")
    return "\n".join(lines + [".end", ""])


def script():
    return "\n".join([
        "op",
        "print v(hi) v(lo) v(mid) v(mid_n) v(y0) v(y_n0)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran 1p {STOP:g} 0 {MAX_STEP:g}",
        "let ring = v(y0) - v(y_n0)",
        "wrdata ring.txt ring",
    ])


def simulate(corner, mode, control):
    """One transient in its own folder, with the CPU time that ngspice spent on it."""
    name = f"{corner}_{mode}_{control}"
    folder = FOLDER / name
    start = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        environment = bench.schematic_environment(corner, folder)
        sizing = bench.sizing()

        # drop the waveform of an earlier run, so a run that writes none cannot pass on it
        (folder / "ring.txt").unlink(missing_ok=True)
        values = bench.run(folder, "vco", deck(environment, sizing, mode, control), script())
        high, low, middle, ring, ring_n = bench.need(values, "v(hi)", "v(lo)", "v(mid)", "v(y0)", "v(y_n0)")

        # read the stage 0 differential
        times, differential = vco.read_ring(folder / "ring.txt")
        complete(times, STOP)
        found = vco.startup(times, differential, KICK_START, high - low)
    except (bench.BenchError, MeasureError, SimulationError) as error:
        raise bench.BenchError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime
    return dict(found, name=name, corner=corner, mode=mode, control=control, high=high, low=low, middle=middle,
                rest=ring - ring_n, cpu=cpu, wall=time.monotonic() - start)


def level_problems(corner, high, low, middle, sizing):
    """A level source with no differential would make every ring pass, because half of it is the start-up threshold."""
    predicted = sizing.get("predicted", {}).get(corner, {}).get("swing")
    if predicted is None:
        raise bench.BenchError(f"{bench.SIZING}: no predicted swing at {corner}")
    problems = []
    if high - low < predicted / 2:
        problems.append(f"level source differential {(high - low) * 1e3:.1f} mV is below half the predicted swing "
                        f"of {predicted * 1e3:.1f} mV")
    if not low < middle < high:
        problems.append(f"mid {middle:.4f} V lies outside lo {low:.4f} V and hi {high:.4f} V")
    return problems


def scaled(value, factor):
    return None if value is None else value * factor


def table(results, errors, corners, sizing):
    """Rows of the table, and the failures found in it."""
    lines = [f"Kick: {KICK}.",
             f"Start-up: the stage 0 differential peak reaches half the level source differential within {vco.LIMIT} "
             f"periods of the kick, and the amplitude over the last quarter of the {STOP * 1e9:g} ns run "
             "is still that large.",
             f"period_ps is the mean of the last {vco.PERIODS} periods of the stage 0 differential, and amplitude_mv "
             "half its peak-to-peak over the last quarter of the run.",
             "op_mv is the stage 0 differential at the operating point, where each run starts, and grown_ns the time "
             "from the kick to half the swing.", ""]
    failures = []

    # report the level source once per corner
    for corner in corners:
        found = [result for result in results.values() if result["corner"] == corner]
        if not found:
            lines.append(f"{corner}: no run gave an operating point")
            continue
        high, low, middle = found[0]["high"], found[0]["low"], found[0]["middle"]
        lines.append(f"{corner}: level source hi {high:.4f} V, lo {low:.4f} V, "
                     f"differential {(high - low) * 1e3:.1f} mV, mid {middle:.4f} V")
        failures += [f"{corner}: {problem}" for problem in level_problems(corner, high, low, middle, sizing)]
    lines.append("")

    # add one row per run
    header = ("corner", "mode", "control", "period_ps", "amplitude_mv", "op_mv", "grown_ns", "periods", "start-up")
    lines.append(f"{header[0]:<11} {header[1]:<8} {header[2]:<8} " + " ".join(f"{name:>12}" for name in header[3:8])
                 + f"  {header[8]}")
    for corner in corners:
        for mode, control in RUNS:
            name = f"{corner}_{mode}_{control}"
            lead = f"{corner:<11} {mode:<8} {control:<8} "
            if name in errors:
                lines.append(lead + f"error: {errors[name]}")
                failures.append(f"{name}: {errors[name]}")
                continue
            result = results[name]
            grown = None if result["grown"] is None else result["grown"] - KICK_START
            cells = [scaled(result["period"], 1e12), result["amplitude"] * 1e3, result["rest"] * 1e3,
                     scaled(grown, 1e9), result["periods"]]
            lines.append(lead + " ".join(f"{'-':>12}" if cell is None else f"{cell:>12.2f}" for cell in cells)
                         + f"  {result['verdict']}")
            if not result["started"]:
                failures.append(f"{name}: did not start")
    return lines, failures


def main():
    parser = argparse.ArgumentParser(description="Start-up and period of the MCML VCO on the schematics")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=workers())
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    for corner in arguments.corners:
        bench.corner(corner)
    sizing = bench.sizing()
    jobs = min(arguments.jobs, workers(), len(arguments.corners) * len(RUNS))
    runs = [(corner, mode, control) for corner in arguments.corners for mode, control in RUNS]
    print(f"vco: {len(runs)} transients of {STOP * 1e9:g} ns on {jobs} workers, kick {KICK}", flush=True)

    # run every transient on the pool
    start = time.monotonic()
    results, errors = {}, {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, *run): "_".join(run) for run in runs}
        for done, future in enumerate(as_completed(futures), 1):
            name = futures[future]
            try:
                result = future.result()
            except bench.BenchError as error:
                errors[name] = str(error)
                print(f"[{done}/{len(runs)}] {name}: error: {error}", flush=True)
                continue
            results[name] = result
            print(f"[{done}/{len(runs)}] {name}: {result['verdict']}, {result['cpu']:.1f} s CPU, "
                  f"{result['wall']:.1f} s", flush=True)
    wall = time.monotonic() - start
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(usage.ru_utime + usage.ru_stime for usage in used)

    # print the table and keep it
    lines, failures = table(results, errors, arguments.corners, sizing)
    lines += ["", f"{len(runs)} runs, {wall:.1f} s wall, {cpu:.1f} s CPU "
                  f"({sum(result['cpu'] for result in results.values()):.1f} s in ngspice)"]
    print()
    print("\n".join(lines))
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(lines) + "\n")
    print(f"table in {arguments.out}")
    if failures:
        print("\n".join(f"FAIL {failure}" for failure in failures))
        sys.exit(f"cml_vco: {len(failures)} failures")


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        sys.exit(f"cml_vco: {error}")
