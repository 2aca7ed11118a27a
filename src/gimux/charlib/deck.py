"""ngspice decks and scripts for one arc at one corner"""

import re
from pathlib import Path

from ..spice import KIT, pdk_root


def subckt_ports(netlist, cell):
    """Port order of the cell's .subckt line, with continuation lines."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*(?:\n\+.*)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ValueError(f"{netlist}: no .subckt {cell}")
    return match.group(1).replace("\n+", " ").split()


def source_name(pin):
    return f"v{pin.lower()}"


# A three-state output is held at a level by a switch until this time, then left to the cell.
PRECHARGE_END = 10e-12
RELEASE = f"0 1 {PRECHARGE_END:g} 1 {PRECHARGE_END + 1e-12:g} 0"


def circuit(cell, netlist, corner, inputs, output, precharge=False):
    """The cell, its supplies, a source on every input and a load on the output.

    With precharge, a switch holds the output at the level of vprecharge from the operating
    point until PRECHARGE_END, so that an output turned on later starts at a known rail.
    """
    ports = subckt_ports(netlist, cell)
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    lines = [
        f"* {cell} at {corner['name']}",
        f".lib {models} mos_{corner['process']}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner['temp']:g}",
        ".option noinit",
        f"xdut {' '.join(ports)} {cell}",
        f"vvdd VDD 0 {corner['vdd']:g}",
        "vvss VSS 0 0",
    ]
    lines += [f"{source_name(pin)} {pin} 0 pwl(0 0 1 0)" for pin in inputs]
    if output:
        lines.append(f"cload {output} 0 1e-15")
    if precharge:
        lines += [
            "vprecharge precharge 0 pwl(0 0 1 0)",
            f"vhold hold 0 pwl({RELEASE})",
            f"sprecharge {output} precharge hold 0 precharge_switch",
            ".model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15",
        ]
    return "\n".join(lines + [".end", ""])


def level(name, value):
    """Set a source that holds one level."""
    return f"alter @{name}[pwl] = [ 0 {value:g} 1 {value:g} ]"


def release():
    """Open the precharge switch at PRECHARGE_END."""
    return f"alter @vhold[pwl] = [ {RELEASE} ]"


def compose(name, values):
    # ngspice makes a scalar of a single value and then refuses to index it, so one value is written twice
    values = list(values) * 2 if len(values) == 1 else values
    return f"compose {name} values " + " ".join(f"{value:.6e}" for value in values)


def sweep_columns(pin, output):
    """Vectors that a sweep writes for each point, ahead of any probes."""
    return [f"v({pin})", f"v({output})", "i(vvdd)", "i(vvss)", f"i({source_name(pin)})"]


def pin_level(name, value, vdd, levels=None):
    """Voltage of an input at logic value 0 or 1, from its (low, high) levels or the rails."""
    low, high = (levels or {}).get(name, (0.0, vdd))
    return high if value else low


def source_levels(inputs, vdd, state, levels=None, complements=None):
    """Voltage of each input source in one state, a complement pin opposite to its true pin."""
    found = {}
    for name in inputs:
        found[source_name(name)] = pin_level(name, state[name], vdd, levels)
        if complements and name in complements:
            found[source_name(complements[name])] = pin_level(complements[name], not state[name], vdd, levels)
    return found


def sweep(tag, pin, output, side, vdd, points, precharge=None, switch=False, probes=(), levels=None, complements=None, extra=(),
          loads=("cload",), apart=False):
    """A .control loop over points, each an input rise then fall in one transient.

    Each point is a dict with edge (start of the rise), ramp, half (time from one
    edge start to the next), load and step; waveforms go to TAG_K.txt. Where the
    circuit has a precharge switch, a precharge level starts the output there, and
    without one the switch stays open. Inputs move between their levels, the rails
    where none are given, and a complement pin moves as the mirror image of its pin.
    Every capacitor in loads takes the point's load. Apart, the rise and the fall
    each start a transient of their own at edge from the operating point, and go to
    TAG_K_rise.txt and TAG_K_fall.txt.
    """
    source = source_name(pin)
    low, high = pin_level(pin, 0, vdd, levels), pin_level(pin, 1, vdd, levels)
    lines = ["*ng_script", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    lines += [level(name, value) for name, value in source_levels(list(side), vdd, side, levels, complements).items()]
    if switch and precharge is not None:
        lines += [level("vprecharge", precharge), release()]
    elif switch:
        lines.append(level("vhold", 0))
    elif precharge is not None:
        raise ValueError("a precharge level needs the circuit's precharge switch")
    lines += [
        compose("rise_start", [point["edge"] for point in points]),
        compose("rise_end", [point["edge"] + point["ramp"] for point in points]),
        compose("fall_start", [point["edge"] + point["half"] for point in points]),
        compose("fall_end", [point["edge"] + point["half"] + point["ramp"] for point in points]),
        # ngspice can abort on a vanishing last step, so the run goes one maximum step past the window
        compose("stop_time", [point["edge"] + 2 * point["half"] + point["step"] for point in points]),
        compose("load_value", [point["load"] for point in points]),
        compose("max_step", [point["step"] for point in points]),
        "let point = 0",
        f"while point < {len(points)}",
        "  let t1 = rise_start[point]",
        "  let t2 = rise_end[point]",
        "  let t3 = fall_start[point]",
        "  let t4 = fall_end[point]",
        "  let tend = stop_time[point]",
        "  let cval = load_value[point]",
        "  let tmax = max_step[point]",
    ]
    mirror = complements.get(pin) if complements else None
    mirror_low, mirror_high = (pin_level(mirror, 0, vdd, levels), pin_level(mirror, 1, vdd, levels)) if mirror else (None, None)
    columns = " ".join(sweep_columns(pin, output) + list(extra)) + "".join(f" v(xdut.{net.lower()})" for net in probes)
    if not apart:
        lines.append(f"  alter @{source}[pwl] = [ 0 {low:g} $&t1 {low:g} $&t2 {high:g} $&t3 {high:g} $&t4 {low:g} ]")
        if mirror:
            lines.append(f"  alter @{source_name(mirror)}[pwl] = [ 0 {mirror_high:g} $&t1 {mirror_high:g} $&t2 {mirror_low:g} "
                         f"$&t3 {mirror_low:g} $&t4 {mirror_high:g} ]")
        lines += [f"  alter {name} $&cval" for name in loads]
        lines += ["  tran $&tmax $&tend 0 $&tmax", f"  wrdata {tag}_{{$&point}}.txt {columns}", "  destroy all"]
    else:
        # each edge runs from the operating point to the end of its own window
        lines += [f"  alter {name} $&cval" for name in loads]
        lines.append("  let tedge = t3 + tmax")
        for edge, start, end in (("rise", low, high), ("fall", high, low)):
            lines.append(f"  alter @{source}[pwl] = [ 0 {start:g} $&t1 {start:g} $&t2 {end:g} ]")
            if mirror:
                mirror_start, mirror_end = (mirror_high, mirror_low) if edge == "rise" else (mirror_low, mirror_high)
                lines.append(f"  alter @{source_name(mirror)}[pwl] = [ 0 {mirror_start:g} $&t1 {mirror_start:g} $&t2 {mirror_end:g} ]")
            lines += ["  tran $&tmax $&tedge 0 $&tmax", f"  wrdata {tag}_{{$&point}}_{edge}.txt {columns}", "  destroy all"]
    lines += [
        "  let point = point + 1",
        "end",
        ".endc",
        "",
    ]
    return "\n".join(lines)


def output_charge(tag, output, side, vdd, edge, ramp, half, step):
    """One transient that drives an output through the closed precharge switch, up from edge, then down."""
    stop = edge + 2 * half + step
    return "\n".join([
        "*ng_script", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        *[level(source_name(name), vdd * value) for name, value in side.items()],
        level("vhold", 1),
        "alter cload 1e-21",
        f"alter @vprecharge[pwl] = [ 0 0 {edge:g} 0 {edge + ramp:g} {vdd:g} {edge + half:g} {vdd:g} {edge + half + ramp:g} 0 ]",
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"wrdata {tag}.txt v({output}) i(vprecharge)",
        "destroy all",
        ".endc",
        "",
    ])


def leakage(inputs, vdd, states, off=None, levels=None, complements=None):
    """An operating point for every state, with the current of every source on one tagged line.

    Where off is given, the precharge switch holds the output low in each state that turns
    it off, and is open in the others.
    """
    sources = ["vvdd"] + (list(source_levels(inputs, vdd, states[0], levels, complements)) if states else [])
    lines = ["*ng_script", ".control"]
    if off is not None:
        lines.append(level("vprecharge", 0))
    for number, state in enumerate(states):
        lines += [level(name, value) for name, value in source_levels(inputs, vdd, state, levels, complements).items()]
        if off is not None:
            lines.append(level("vhold", 1 if off(state) else 0))
        lines.append("op")
        lines += [f"let current{index} = {source}#branch" for index, source in enumerate(sources)]
        lines.append(f"echo @@leakage {number} " + " ".join(f"$&current{index}" for index in range(len(sources))))
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ""])


def leakage_power(lines, inputs, vdd, states, levels=None, complements=None):
    """Power that all sources deliver in each state, from the tagged lines."""
    found = {}
    count = 1 + len(inputs) + len([name for name in inputs if complements and name in complements])
    for line in lines:
        fields = line.split()
        if fields[:1] == ["@@leakage"]:
            if len(fields) != 2 + count:
                raise ValueError(f"leakage line {line.strip()!r} has {len(fields) - 2} currents, expected {count}")
            currents = [float(field) for field in fields[2:]]
            voltages = [vdd] + list(source_levels(inputs, vdd, states[int(fields[1])], levels, complements).values())
            # a source's branch current flows into its positive node, so delivered power is -V I
            found[int(fields[1])] = -sum(voltage * current for voltage, current in zip(voltages, currents))
    if sorted(found) != list(range(len(states))):
        raise ValueError(f"leakage lines for states {sorted(found)}, expected 0 to {len(states) - 1}")
    return [found[number] for number in range(len(states))]
