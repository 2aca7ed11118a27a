"""MCML figures, benches and sizing"""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gimux.mcml import bench, figures, fit, schematic, sizing
from gimux.mcml.bench import BenchError
from gimux.mcml.figures import FigureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mcml"
CONFIGURATION = ROOT / "signoff" / "gimux_cml.toml"
CELL = "gimux_cml_mux2"
INPUTS = ("A0", "A0_N", "A1", "A1_N", "S", "S_N")
OUTPUTS = ("Y", "Y_N")
VDD = 1.2

# Input of the A0 pair about balance for the DC gain
STEP = 5e-3

# Pwl of the second delay simulation, with a finer time step than the bench's
CHAIN_PERIOD = 2e-9
CHAIN_EDGE = 50e-12
CHAIN_PERIODS = 3
CHAIN_STEP = 2e-12

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def row(name):
    for spec in tomllib.loads(bench.LIMITS.read_text())["spec"]:
        if spec["name"] == name:
            return spec
    raise KeyError(name)


def square(high, low, periods=3, samples=600):
    """Differential wave that holds +high and then -low for half a period each, with short edges."""
    phase = np.linspace(0.0, periods, samples, endpoint=False) % 1.0
    return np.interp(phase, [0.0, 0.05, 0.5, 0.55, 1.0], [-low, high, high, -low, -low])


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def sizes(result):
    mux = result["mux2"]
    return {"data": mux["data_fingers"], "data_width": mux["data_finger_width"], "select": mux["select_fingers"],
            "tail": mux["tail_fingers"], "tail_length": mux["tail_length"], "load_length": mux["load_length"]}


def model(name, folder):
    """The sizing model of the committed mux at one corner, with the rppd line from ngspice."""
    corner = sizing.corners()[name]
    line = sizing.resistor_lines([corner], folder=folder)[name]
    return sizing.Mux(fit.load()[name], corner, line, sizes(bench.sizing()))


def printed(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = ([-+0-9.eE]+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_bench(script, environment):
    variables = {f"SIGNOFF_{key.upper()}": str(value) for key, value in environment.items()}
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=dict(os.environ, **variables),
                          capture_output=True, text=True, timeout=120)


# Figures on hand-worked and synthetic waveforms

def test_swing_by_hand():
    print("swing ratio of a 0.24 V swing over 0.20 V of overdrive")
    bound = figures.swing_bound(0.65, 0.45)
    ratio = figures.swing_ratio(0.24, 0.65, 0.45)
    print(f"  bound {bound:.4f} V, ratio {ratio:.4f}")
    assert bound == pytest.approx(0.283, abs=5e-4)
    assert ratio == pytest.approx(0.85, abs=5e-3)
    assert ratio < row("cml_mux2_swing")["min"]

    # build outputs that each step 0.24 V, so Y - Y_N spans 0.48 V
    print("the same swing read from a differential square wave of +-0.24 V")
    unit = square(1.0, 1.0)
    output = VDD - 0.24 * (1 - unit) / 2
    output_n = VDD - 0.24 * (1 + unit) / 2
    differential = output - output_n
    assert np.ptp(differential) == pytest.approx(0.48)
    swing = figures.swing(differential)
    print(f"  swing {swing:.4f} V, ratio {swing / bound:.4f}")
    assert swing == pytest.approx(0.24)
    assert swing / bound == pytest.approx(ratio)
    assert swing / bound != pytest.approx(1.70, abs=0.05)


def test_eta_on_known_peaks():
    limit = row("cml_mux2_eta")["min"]

    print("eta of +0.30/-0.20 V in both output orders")
    wave = square(0.30, 0.20)
    assert figures.peaks(wave) == pytest.approx((0.30, 0.20))
    assert figures.eta(wave) == pytest.approx(0.40)
    assert figures.eta(-wave) == pytest.approx(0.40)

    print("eta of +0.30/-0.199 V, just past the row")
    value = figures.eta(square(0.30, 0.199))
    print(f"  eta {value:.5f}")
    assert value == pytest.approx(0.199 / 0.499)
    assert value < limit

    print("eta of equal peaks")
    assert figures.eta(square(0.25, 0.25)) == pytest.approx(0.5)


REFUSED = {
    "no overdrive": lambda: figures.swing_bound(0.45, 0.45),
    "gate below threshold": lambda: figures.swing_bound(0.40, 0.45),
    "NaN gate": lambda: figures.swing_bound(math.nan, 0.45),
    "ratio with no overdrive": lambda: figures.swing_ratio(0.3, 0.40, 0.45),
    "always positive": lambda: figures.swing(np.full(50, 0.1)),
    "always negative": lambda: figures.eta(np.full(50, -0.1)),
    "NaN sample": lambda: figures.swing(np.where(np.arange(60) == 30, math.nan, square(0.3, 0.3, samples=60))),
    "infinite sample": lambda: figures.eta(np.where(np.arange(60) == 30, math.inf, square(0.3, 0.3, samples=60))),
    "two samples": lambda: figures.swing([0.1, -0.1]),
    "two samples after settling": lambda: figures.peaks(square(0.3, 0.3, samples=60), settle=58),
    "zero input span": lambda: figures.gain(0.1, 0.0),
    "NaN input span": lambda: figures.gain(0.1, math.nan),
    "NaN output span": lambda: figures.gain(math.nan, 0.01),
}


@pytest.mark.parametrize("case", list(REFUSED))
def test_figures_refuse(case):
    print(f"refusing {case}")
    with pytest.raises(FigureError) as error:
        REFUSED[case]()
    print(f"  {error.value}")


# Bench helpers

@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(bench.netlist_text())
    return path


def test_device_lookup(netlist):
    print("devices of the committed schematics by gate and source")
    assert bench.device(netlist, CELL, "A0", "N0") == "xmn0"
    assert bench.device(netlist, CELL, "A0_N", "N0") == "xmn1"
    assert bench.device(netlist, CELL, "S_N", "T") == "xmn4"
    assert bench.device(netlist, CELL, "S", "T") == "xmn5"
    assert bench.device(netlist, CELL, "VBN", "VSS") == "xmn6"
    assert bench.device(netlist, CELL, "VBN") == "xmn6"
    assert bench.probe("xdut", "xmn4", "vdss") == "@n.xdut.xmn4.nsg13_lv_nmos[vdss]"

    print("no device on an unknown gate, source or cell")
    with pytest.raises(BenchError):
        bench.device(netlist, CELL, "B")
    with pytest.raises(BenchError):
        bench.device(netlist, CELL, "A0", "N1")
    with pytest.raises(BenchError):
        bench.device(CASES / "no_cells.spice", CELL, "A0")


EXTRACTED = """.subckt gimux_cml_mux2 A0 A0_N A1 A1_N S S_N Y Y_N VBN VDD VSS
X0 n0 A0 Y_N VSS sg13_lv_nmos w=4u l=0.13u
X1 Y_N A0 N0 VSS sg13_lv_nmos w=4u l=0.13u
X2 Y_N VSS Y_N VSS sg13_lv_nmos w=4u l=0.13u
X3 T VBN VSS VSS sg13_lv_nmos w=4u l=1u
X4 VSS VBN T VSS sg13_lv_nmos w=4u l=1u
X5 T VBN VSS VSS sg13_lv_nmos w=4u l=1u
.ends gimux_cml_mux2
"""


def test_device_lookup_extracted(tmp_path):
    print("fingers of an extracted netlist, either diffusion first, inner nets in lower case, dummies left out")
    path = tmp_path / "extracted.spice"
    path.write_text(EXTRACTED)
    assert bench.devices(path, CELL, "A0", "N0") == ["x0", "x1"]
    assert bench.devices(path, CELL, "VBN", "VSS") == ["x3", "x4", "x5"]
    assert bench.device(path, CELL, "VBN", "VSS") == "x3"
    with pytest.raises(BenchError):
        bench.devices(path, CELL, "A0", "T")


def test_environment_refuses(monkeypatch, tmp_path):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")

    print("environment with SIGNOFF_* unset")
    for name in names:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        bench.environment()

    print("environment with a missing header")
    for name in names:
        monkeypatch.setenv(name, str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(BenchError, match="missing"):
        bench.environment()


def test_need():
    print("need with a name that ngspice did not print")
    values = {"v(mid)": 1.0, "gain_a0_a1low": 1.8}
    assert bench.need(values, "V(MID)", "gain_a0_a1low") == [1.0, 1.8]
    with pytest.raises(BenchError, match="v\\(hi\\)"):
        bench.need(values, "v(mid)", "v(hi)")


@pytest.mark.parametrize("script, figure", [("cml_mux2.py", "swing_ratio"), ("cml_bias.py", "mirror_error_pct")])
def test_bench_fails_without_cells(tmp_path, script, figure):
    print(f"{script} on a netlist without the MCML cells")
    environment = bench.schematic_environment("tt", tmp_path)
    environment["netlist"] = CASES / "no_cells.spice"
    result = run_bench(script, environment)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stderr.strip()
    assert figure not in printed(result.stdout)


# Sizing model against ngspice at ss (design review row R2)

@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    """Operating points at ss with the data pair at balance and with the select pair at balance."""
    folder = tmp_path_factory.mktemp("ss")
    environment = bench.schematic_environment("ss", folder / "bench")
    netlist = environment["netlist"]
    selects = {"on": bench.device(netlist, CELL, "S_N", "T"), "off": bench.device(netlist, CELL, "S", "T")}
    sized = bench.sizing()

    # drive each mux from the static levels of the bench
    lines = bench.supplies(environment, sized["bias"]["reference_current"])
    lines.append(f"xdata mid mid lo hi lo hi y_data yn_data vbn VDD VSS {CELL}")
    lines.append(f"xselect hi lo lo hi mid mid y_select yn_select vbn VDD VSS {CELL}")
    probes = [bench.probe(instance, name, parameter) for instance in ("xdata", "xselect")
              for name in selects.values() for parameter in ("vds", "vdss")]
    probes += [bench.probe("xselect", name, parameter) for name in selects.values() for parameter in ("vgs", "vth")]
    script = ["op", "print v(hi) v(lo) v(mid) v(xdata.t) v(xdata.n0) v(xselect.t)", "print " + " ".join(probes)]
    print("ngspice operating point at ss")
    values = bench.run(folder / "bench", "balance", "\n".join(lines + [".end", ""]), "\n".join(script))
    high, low, middle = bench.need(values, "v(hi)", "v(lo)", "v(mid)")
    print(f"  levels: high {high:.4f} V, low {low:.4f} V, balance {middle:.4f} V")

    # solve the model on the same levels
    mux = model("ss", folder / "model")
    data = mux.solve(dict(A0=middle, A0_N=middle, A1=low, A1_N=high, S=low, S_N=high))
    select = mux.solve(dict(A0=high, A0_N=low, A1=low, A1_N=high, S=middle, S_N=middle))
    return {"values": values, "selects": selects, "levels": (high, low, middle), "data": data, "select": select,
            "constants": mux.select}


def select_state(slow, instance, name):
    vds, vdss = bench.need(slow["values"], bench.probe(instance, slow["selects"][name], "vds"),
                           bench.probe(instance, slow["selects"][name], "vdss"))
    return vds, vdss


def model_select(slow, nodes, gate, source):
    """VDS and VGS - Vth of a select device in the model's select form."""
    constants = slow["constants"]
    tail = nodes[0]
    return source - tail, gate - tail - constants["vth0"] - constants["body"] * tail


def test_sizing_tail_node_at_ss(slow):
    simulated = slow["values"]["v(xdata.t)"]
    predicted = slow["data"][0]
    print(f"tail node at data balance: ngspice {simulated * 1e3:.1f} mV, model {predicted * 1e3:.1f} mV")
    assert predicted == pytest.approx(simulated, abs=0.020)


def test_on_select_in_triode_at_ss(slow):
    high, _, _ = slow["levels"]
    vds, vdss = select_state(slow, "xdata", "on")
    print(f"on select device in ngspice: vds {vds * 1e3:.1f} mV, vdss {vdss * 1e3:.1f} mV")
    assert vds < vdss

    vds, overdrive = model_select(slow, slow["data"], high, slow["data"][1])
    print(f"on select device in the model: VDS {vds * 1e3:.1f} mV, VGS - Vth {overdrive * 1e3:.1f} mV")
    assert vds < overdrive


def test_model_select_saturates_at_balance(slow):
    _, _, middle = slow["levels"]
    for name, source in (("on", slow["select"][1]), ("off", slow["select"][2])):
        vds, overdrive = model_select(slow, slow["select"], middle, source)
        print(f"{name} select device at select balance in the model: VDS {vds * 1e3:.1f} mV, "
              f"VGS - Vth {overdrive * 1e3:.1f} mV")
        assert vds > overdrive


@pytest.mark.xfail(strict=True, reason="at ss select balance ngspice puts the select pair at vds 101 mV, "
                                       "below its vdss of 167 mV, so PSP still has it in triode; the sizing "
                                       "model blends to the saturation form there for another reason (its "
                                       "triode threshold lies above the kit's), which the next test checks")
def test_ngspice_select_saturates_at_balance(slow):
    for name in ("on", "off"):
        vds, vdss = select_state(slow, "xselect", name)
        print(f"{name} select device at select balance in ngspice: vds {vds * 1e3:.1f} mV, vdss {vdss * 1e3:.1f} mV")
        assert vds > vdss


def test_select_near_threshold_at_balance(slow):
    _, _, middle = slow["levels"]
    for name, source in (("on", slow["select"][1]), ("off", slow["select"][2])):
        device = slow["selects"][name]
        vgs, vth = bench.need(slow["values"], bench.probe("xselect", device, "vgs"), bench.probe("xselect", device, "vth"))
        _, overdrive = model_select(slow, slow["select"], middle, source)
        print(f"{name} select device at select balance: ngspice VGS - Vth {(vgs - vth) * 1e3:.1f} mV, "
              f"triode form {overdrive * 1e3:.1f} mV")
        assert 0 < vgs - vth < 0.1
        assert overdrive < vgs - vth - 0.02


# Second opinions of the bench figures at tt

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """Both benches at tt on the schematic, an operating point of our own, the model and the load."""
    folder = tmp_path_factory.mktemp("tt")
    environment = bench.schematic_environment("tt", folder / "bench")
    figures_printed = {}
    for script in ("cml_mux2.py", "cml_bias.py"):
        print(f"running {script} at tt")
        result = run_bench(script, environment)
        assert result.returncode == 0, result.stderr
        figures_printed.update(printed(result.stdout))
    sized = bench.sizing()

    # step the A0 pair about balance, and hold and balance two more muxes for their tail nodes
    lines = bench.supplies(environment, sized["bias"]["reference_current"])
    for name, sign in (("up", 1), ("down", -1)):
        lines += [f"va0_{name} a0_{name} mid {sign * STEP:g}",
                  f"va0n_{name} a0n_{name} mid_n {-sign * STEP:g}",
                  f"x{name} a0_{name} a0n_{name} lo hi lo hi y_{name} yn_{name} vbn VDD VSS {CELL}"]
    lines.append(f"xheld hi lo lo hi lo hi y_held yn_held vbn VDD VSS {CELL}")
    lines.append(f"xbalanced mid mid_n mid mid_n mid mid_n y_balanced yn_balanced vbn VDD VSS {CELL}")
    print("operating points at tt")
    values = bench.run(folder / "op", "points", "\n".join(lines + [".end", ""]),
                       "op\nprint v(y_up) v(yn_up) v(y_down) v(yn_down) v(xheld.t) v(xbalanced.t)")

    mux = model("tt", folder / "model")
    return {"printed": figures_printed, "values": values, "sizing": sized, "mux": mux,
            "corner": sizing.corners()["tt"], "folder": folder}


def test_swing_ratio_by_hand(typical):
    values = typical["printed"]
    overdrive = values["balance_vgs_v"] - values["balance_vth_v"]
    bound = math.sqrt(2) * overdrive * 1e3
    print(f"bound by hand {bound:.2f} mV, printed {values['swing_bound_mv']:.2f} mV")
    assert bound == pytest.approx(values["swing_bound_mv"], abs=0.2)

    ratio = values["swing_mv"] / values["swing_bound_mv"]
    print(f"ratio by hand {ratio:.4f}, printed {values['swing_ratio']:.4f}")
    assert ratio == pytest.approx(values["swing_ratio"], rel=5e-4)
    assert values["swing_mv"] == pytest.approx(min(values["peak_high_mv"], values["peak_low_mv"]), abs=0.01)


def test_swing_against_tail_current(typical):
    values = typical["printed"]
    mux = typical["mux"]
    expected = values["tail_current_ua"] * 1e-6 * mux.resistance * 1e3
    print(f"load {mux.resistance:.1f} ohm at tt, I R {expected:.2f} mV, printed swing {values['swing_mv']:.2f} mV "
          f"({values['swing_mv'] / expected - 1:+.1%})")
    assert values["swing_mv"] == pytest.approx(expected, rel=0.05)


def test_gain_against_dc_points(typical):
    values = typical["values"]
    up = values["v(y_up)"] - values["v(yn_up)"]
    down = values["v(y_down)"] - values["v(yn_down)"]
    gain = figures.gain(up - down, 4 * STEP)
    printed_gain = typical["printed"]["gain_a0_a1low"]
    print(f"A0 gain from two operating points {gain:.4f}, bench {printed_gain:.4f}")
    assert gain == pytest.approx(printed_gain, rel=0.03)


def test_tail_margin(typical):
    values = typical["printed"]
    margin = values["tail_vds_mv"] - values["tail_vdsat_mv"]
    print(f"tail margin by hand {margin:.2f} mV, printed {values['tail_margin_mv']:.2f} mV")
    assert margin == pytest.approx(values["tail_margin_mv"], abs=0.02)

    predicted = typical["mux"].tail_margin() * 1e3
    print(f"tail margin of the sizing model {predicted:.2f} mV")
    assert predicted == pytest.approx(values["tail_margin_mv"], abs=25)


def test_a0_capacitance(typical):
    values = typical["printed"]
    caps = fit.load()["tt"]["caps"]
    mux = typical["sizing"]["mux2"]
    width, length = mux["data_width"], mux["length"]
    expected = (caps["cox"] * width * length + (caps["cgso"] + caps["cgdo"]) * width) * 1e15
    selected, unselected = values["cap_a0_selected_ff"], values["cap_a0_unselected_ff"]
    print(f"A0 by hand {expected:.2f} fF, bench {selected:.2f} fF selected and {unselected:.2f} fF unselected")
    assert selected == pytest.approx(expected, rel=0.35)
    assert unselected < selected


def test_switching_capacitance(typical):
    values = typical["printed"]
    caps = fit.load()["tt"]["caps"]
    mux = typical["sizing"]["mux2"]
    width, length = mux["data_width"], mux["length"]
    gate = (caps["cox"] * width * length + caps["cgso"] * width) * 1e15
    switching, selected = values["cap_a0_switching_ff"], values["cap_a0_selected_ff"]
    print(f"A0 gate and overlap by hand {gate:.2f} fF, bench {switching:.2f} fF switching in the chain "
          f"and {selected:.2f} fF selected and driven alone")
    assert gate < switching < 3 * gate

    # the same pin driven alone by a ramp is a second measurement of the selected charge
    print(f"switching in the chain against selected and driven alone: {switching / selected - 1:+.1%}")
    assert switching == pytest.approx(selected, rel=0.15)


def test_power_against_bias_bench(typical):
    values = typical["printed"]
    by_hand = VDD * values["tail_balanced_ua"]
    print(f"power {values['power_uw']:.2f} uW printed, {by_hand:.2f} uW from the bias bench's balanced tail at {VDD} V")
    assert values["power_uw"] == pytest.approx(by_hand, rel=0.01)


def chain_deck(environment, sized):
    """The chain of figure 5.10 at a fan-out of two, written apart from the bench."""
    high = environment["vdd"]
    low = high - sized["levels"]["input_swing"]
    points = [(0.0, high)]
    for period in range(CHAIN_PERIODS):
        fall = period * CHAIN_PERIOD + CHAIN_PERIOD / 4
        rise = fall + CHAIN_PERIOD / 2
        points += [(fall, high), (fall + CHAIN_EDGE, low), (rise, low), (rise + CHAIN_EDGE, high)]
    wave = " ".join(f"{time * 1e12:g}p {level:g}" for time, level in points)
    wave_n = " ".join(f"{time * 1e12:g}p {high + low - level:g}" for time, level in points)

    # static A1 pair low, and S low to select the A0 pair, in every gate
    static = "lo hi lo hi"
    lines = bench.supplies(environment, sized["bias"]["reference_current"])
    lines += [f"vin in 0 pwl({wave})",
              f"vin_n in_n 0 pwl({wave_n})",
              f"xfirst in in_n {static} shaped shaped_n vbn VDD VSS {CELL}",
              f"xsecond shaped shaped_n {static} input input_n vbn VDD VSS {CELL}",
              f"xmeasured input input_n {static} output output_n vbn VDD VSS {CELL}"]
    for load in ("a", "b"):
        lines += [f"xfanout_{load} output output_n {static} fanout_{load} fanout_{load}_n vbn VDD VSS {CELL}",
                  f"xbehind_{load} fanout_{load} fanout_{load}_n {static} behind_{load} behind_{load}_n "
                  f"vbn VDD VSS {CELL}"]
    return "\n".join(lines + [".end", ""])


def test_delay_second_simulation(typical):
    folder = typical["folder"] / "chain"
    environment = bench.schematic_environment("tt", folder)
    stop = CHAIN_PERIODS * CHAIN_PERIOD + CHAIN_PERIOD / 4
    script = [f"tran {CHAIN_STEP:g} {stop:g} 0 {CHAIN_STEP:g}",
              "let differential_in = v(input) - v(input_n)",
              "let differential_out = v(output) - v(output_n)"]
    for edge in ("fall", "rise"):
        script += [f"meas tran in_{edge} when differential_in=0 {edge}={CHAIN_PERIODS}",
                   f"meas tran out_{edge} when differential_out=0 {edge}={CHAIN_PERIODS}"]
    print(f"own chain at a fan-out of two at tt, {CHAIN_STEP * 1e12:g} ps steps, measured by ngspice")
    values = bench.run(folder, "chain", chain_deck(environment, typical["sizing"]), "\n".join(script))

    delays = {}
    for edge in ("fall", "rise"):
        arrival, departure = bench.need(values, f"in_{edge}", f"out_{edge}")
        assert departure > arrival
        delays[edge] = (departure - arrival) * 1e12
        print(f"  {edge}: second simulation {delays[edge]:.2f} ps, bench {typical['printed'][f'delay_fo2_{edge}_ps']:.2f} ps")
    delay = sum(delays.values()) / 2
    printed_delay = typical["printed"]["delay_fo2_ps"]
    print(f"  mean: second simulation {delay:.2f} ps, bench {printed_delay:.2f} ps ({delay / printed_delay - 1:+.2%})")
    assert delay == pytest.approx(printed_delay, rel=0.03)


def test_mirror_error(typical):
    values = typical["printed"]
    bias = typical["sizing"]["bias"]
    expected = bias["reference_current"] * bias["mirror_ratio"]
    errors = {state: abs(values[f"tail_{state}_ua"] * 1e-6 / expected - 1) * 100 for state in ("held", "balanced")}
    for state, error in errors.items():
        print(f"mirror error {state}: by hand {error:.3f}%, printed {values[f'mirror_{state}_error_pct']:.3f}%")
        assert error == pytest.approx(values[f"mirror_{state}_error_pct"], abs=0.002)
    assert max(errors.values()) == pytest.approx(values["mirror_error_pct"], abs=0.002)

    # check the bare devices at the tail nodes of our own operating point
    drains = [typical["values"]["v(xheld.t)"], typical["values"]["v(xbalanced.t)"]]
    mux = typical["sizing"]["mux2"]
    bare = sizing.mirror_errors(typical["corner"], mux["tail_fingers"], mux["tail_length"], drains,
                                folder=typical["folder"] / "mirror")
    for state, drain, error in zip(errors, drains, bare):
        print(f"bare devices {state} at {drain * 1e3:.1f} mV: {error * 100:.3f}%")
        assert error * 100 == pytest.approx(errors[state], abs=2)


# Configuration and committed schematics against the sizing

def test_levels_match_sizing():
    levels = bench.sizing()["levels"]
    cell = next(cell for cell in tomllib.loads(CONFIGURATION.read_text())["cell"] if cell["name"] == CELL)
    assert set(cell["levels"]) == set(INPUTS + OUTPUTS)

    def below(text):
        if text.strip() == "vdd":
            return 0.0
        match = re.fullmatch(r"vdd\s*-\s*([0-9.]+)", text.strip())
        assert match, f"{text!r} is not vdd - X"
        return float(match.group(1))

    print(f"inputs at vdd - {levels['input_swing']} and vdd")
    for pin in INPUTS:
        assert sorted(below(text) for text in cell["levels"][pin]) == pytest.approx([0.0, levels["input_swing"]]), pin

    print(f"outputs at vdd - {levels['output_highest_low']} and vdd - {levels['output_lowest_high']}")
    for pin in OUTPUTS:
        found = [below(text) for text in cell["levels"][pin]]
        assert found == pytest.approx([levels["output_highest_low"], levels["output_lowest_high"]]), pin


def test_fixture_reference_current():
    reference = bench.sizing()["bias"]["reference_current"]
    cells = [cell for cell in tomllib.loads(CONFIGURATION.read_text())["cell"] if "fixture" in cell]
    assert cells
    for cell in cells:
        sources = [line.split() for line in cell["fixture"].splitlines() if line.strip().lower().startswith("i")]
        assert len(sources) == 1, cell["name"]
        current = spice_number(sources[0][3])
        print(f"{cell['name']} fixture: {current * 1e6:.4f} uA against {reference * 1e6:.4f} uA")
        assert current == pytest.approx(reference, rel=1e-4)


def test_schematics_match_sizing(tmp_path):
    print("regenerating the schematics from the committed sizing")
    for path in schematic.write(schematic.load(), tmp_path):
        committed = ROOT / "cdl" / path.name
        print(f"  {committed.relative_to(ROOT)}")
        assert committed.read_text() == path.read_text()
