"""gimux_cml_mux2 bench: swing ratio, eta, gain of every path, tail margin"""

import sys
from pathlib import Path

import numpy as np

from gimux.charlib.measure import MeasureError, crossing, integral, read_wrdata
from gimux.mcml import bench, figures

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

PERIOD = 2e-9
EDGE = 50e-12
PERIODS = 3
SETTLED = 100e-12


def gain_deck(environment, sizing):
    lines = bench.supplies(environment, sizing["bias"]["reference_current"])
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


def transient_deck(environment, sizing):
    low = environment["vdd"] - sizing["levels"]["input_swing"]
    high = environment["vdd"]
    points = []
    for period in range(PERIODS):
        start = period * PERIOD
        points += [(start + PERIOD / 4, high), (start + PERIOD / 4 + EDGE, low),
                   (start + 3 * PERIOD / 4, low), (start + 3 * PERIOD / 4 + EDGE, high)]
    wave = " ".join(f"{time:.4g} {value:.4g}" for time, value in [(0, high)] + points)
    wave_n = " ".join(f"{time:.4g} {high + low - value:.4g}" for time, value in [(0, high)] + points)
    lines = bench.supplies(environment, sizing["bias"]["reference_current"])
    lines += [
        f"vdrive pa 0 pwl({wave})",
        f"vdrive_n pa_n 0 pwl({wave_n})",
        "* a like gate drives the mux, and two like gates load it",
        f"xdriver pa pa_n lo hi lo hi d d_n vbn VDD VSS {CELL}",
        f"xdut d d_n lo hi lo hi y y_n vbn VDD VSS {CELL}",
        f"xload0 y y_n lo hi lo hi load0 load0_n vbn VDD VSS {CELL}",
        f"xload1 y y_n lo hi lo hi load1 load1_n vbn VDD VSS {CELL}",
        "* A0 driven alone, with its pair selected and unselected, for its capacitance",
        f"vselected ca 0 pwl({wave})",
        f"vselected_n ca_n 0 pwl({wave_n})",
        f"xselected ca ca_n lo hi lo hi cy cy_n vbn VDD VSS {CELL}",
        f"vunselected cb 0 pwl({wave})",
        f"vunselected_n cb_n 0 pwl({wave_n})",
        f"xunselected cb cb_n lo hi hi lo cz cz_n vbn VDD VSS {CELL}",
    ]
    return "\n".join(lines + [".end", ""])


def main():
    environment = bench.environment()
    sizing = bench.sizing()
    folder = Path(environment["dir"])
    netlist = environment["netlist"]

    # find the devices whose operating point is read
    data = bench.device(netlist, CELL, "A0", "N0")
    data_n = bench.device(netlist, CELL, "A0_N", "N0")
    tail = bench.device(netlist, CELL, "VBN", "VSS")

    # operating points and small-signal gains
    probes = [bench.probe("xa0_a1low", name, parameter) for name in (data, data_n) for parameter in ("vgs", "vth")]
    probes += [bench.probe("xtail", tail, parameter) for parameter in ("vds", "vdss", "ids")]
    probes += [bench.probe("xheld", data_n, "ids"), bench.probe("xheld", data, "ids")]
    script = ["op", "print v(mid) v(mid_n) v(hi) v(lo) v(vbn) v(xtail.t)", "print " + " ".join(probes),
              "ac lin 1 1k 1k"]
    script += [f"let gain_{path} = mag(v(y_{path}) - v(yn_{path}))" for path in PATHS]
    script.append("print " + " ".join(f"gain_{path}" for path in PATHS))
    values = bench.run(folder, "gain", gain_deck(environment, sizing), "\n".join(script))
    mid, mid_n, high, low = bench.need(values, "v(mid)", "v(mid_n)", "v(hi)", "v(lo)")
    print(f"levels: mid {mid:.4f} V and {mid_n:.4f} V, high {high:.4f} V, low {low:.4f} V")

    # least gain over every path
    gains = {}
    for path in PATHS:
        (span,) = bench.need(values, f"gain_{path}")
        gains[path] = figures.gain(span, 1.0)
        print(f"gain_{path} = {gains[path]:.4f}")

    # tail margin with every input at mid-swing
    vds, vdsat, current = bench.need(values, *probes[4:7])
    print(f"tail_vds_mv = {vds * 1e3:.2f}")
    print(f"tail_vdsat_mv = {vdsat * 1e3:.2f}")
    print(f"tail_current_ua = {current * 1e6:.3f}")

    # off device of the held pair against the on device
    off, on = bench.need(values, *probes[7:9])
    print(f"off_current_na = {off * 1e9:.3f}")
    print(f"off_share_pct = {off / (off + on) * 100:.4f}")

    # swing bound from the selected data pair at balance, the larger overdrive of the two
    overdrives = []
    for name in (data, data_n):
        vgs, vth = bench.need(values, bench.probe("xa0_a1low", name, "vgs"), bench.probe("xa0_a1low", name, "vth"))
        overdrives.append((vgs - vth, vgs, vth))
    _, vgs, vth = max(overdrives)
    bound = figures.swing_bound(vgs, vth)
    print(f"balance_vgs_v = {vgs:.4f}")
    print(f"balance_vth_v = {vth:.4f}")
    print(f"swing_bound_mv = {bound * 1e3:.2f}")

    # swing and eta from a mux driven by a like gate
    step = EDGE / 10
    columns = ["v(y)", "v(y_n)", "v(d)", "v(d_n)", "i(vselected)", "i(vunselected)"]
    script = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran {step:g} {PERIODS * PERIOD:g} 0 {step:g}", "wrdata dut.txt " + " ".join(columns)]
    bench.run(folder, "swing", transient_deck(environment, sizing), "\n".join(script))
    try:
        wave = read_wrdata(folder / "dut.txt", columns)
    except MeasureError as error:
        raise bench.BenchError(str(error)) from None
    last = (PERIODS - 1) * PERIOD

    # delay between the zero crossings of the differential input and output, both edges
    input_wave = wave["v(d)"] - wave["v(d_n)"]
    output_wave = wave["v(y)"] - wave["v(y_n)"]
    delays = {}
    try:
        for edge, start in (("fall", last + PERIOD / 4), ("rise", last + 3 * PERIOD / 4)):
            arrival = crossing(wave["time"], input_wave, 0.0, edge, start, start + PERIOD / 2)
            delays[edge] = crossing(wave["time"], output_wave, 0.0, edge, arrival, start + PERIOD / 2) - arrival
    except MeasureError as error:
        raise bench.BenchError(f"delay: {error}") from None
    for edge, delay in delays.items():
        print(f"delay_{edge}_ps = {delay * 1e12:.2f}")
    print(f"delay_ps = {sum(delays.values()) / 2 * 1e12:.2f}")

    # A0 capacitance as the charge of a rise and a fall over the input swing
    swing_in = sizing["levels"]["input_swing"]
    for state in ("selected", "unselected"):
        charges = []
        for start in (last - PERIOD / 4 - EDGE, last + PERIOD / 4 - EDGE):
            try:
                charges.append(abs(integral(wave["time"], wave[f"i(v{state})"], start, start + PERIOD / 2)))
            except MeasureError as error:
                raise bench.BenchError(f"capacitance: {error}") from None
        print(f"cap_a0_{state}_ff = {sum(charges) / 2 / swing_in * 1e15:.3f}")
    # Take the peaks on the settled levels before each input edge, because each edge kicks the
    # output about 5% past I R through the data pair's gate-drain capacitance.
    settled = np.zeros(len(wave["time"]), dtype=bool)
    for edge in (last + PERIOD / 4, last + 3 * PERIOD / 4, PERIODS * PERIOD):
        settled |= (wave["time"] >= edge - SETTLED) & (wave["time"] <= edge)
    differential = output_wave[settled]
    swing = figures.swing(differential)
    high_peak, low_peak = figures.peaks(differential)
    print(f"peak_high_mv = {high_peak * 1e3:.2f}")
    print(f"peak_low_mv = {low_peak * 1e3:.2f}")
    print(f"swing_mv = {swing * 1e3:.2f}")

    # the rows
    print(f"swing_ratio = {figures.swing_ratio(swing, vgs, vth):.4f}")
    print(f"eta = {figures.eta(differential):.4f}")
    print(f"gain_min = {min(gains.values()):.4f}")
    print(f"tail_margin_mv = {(vds - vdsat) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, figures.FigureError) as error:
        sys.exit(f"cml_mux2: {error}")
