"""Antenna check of the routed block"""

import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPTS = ROOT / "flow" / "antenna"
TIMEOUT = 600

NET = re.compile(r"^Net: (\S+)$")
PIN = re.compile(r"^  Pin:   (\S+)/(\S+) \((\S+)\)$")
LAYER = re.compile(r"^    Layer: (\S+)$")
RATIO = re.compile(r"^      (Partial|Cumulative) area ratio: +(?P<value>-?[\d.]+|inf|nan)$")
REQUIRED = re.compile(r"^      Required ratio: +(?P<value>-?[\d.]+|inf|nan) \(([A-Za-z ]+)\) ?(\(VIOLATED\))?$")
FOUND = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.")
INPUTS = re.compile(r"^antenna inputs with gate area: (\d+)$", re.M)
AREAS = re.compile(r"^pin (\S+) (\S+) (\S+) (\S+) (\S+)$")


class AntennaError(Exception):
    pass


@dataclass
class CheckResult:
    nets: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    net_violations: int = 0
    pin_violations: int = 0
    inputs: int = 0


def parse_report(report, log):
    """Gate pins of check_antennas' verbose report, with the violation counts of its log."""
    result = CheckResult()
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        net = NET.match(line)
        if net:
            result.nets.append(net.group(1))
            continue
        if not result.nets:
            raise AntennaError(f"report line {number} comes before any net: {line!r}")
        pin = PIN.match(line)
        if pin:
            result.gates.append((result.nets[-1], f"{pin.group(1)}/{pin.group(2)}", pin.group(3)))
            continue
        if not result.gates or result.gates[-1][0] != result.nets[-1]:
            raise AntennaError(f"report line {number} comes before any pin of net {result.nets[-1]}: {line!r}")
        ratio = RATIO.match(line) or REQUIRED.match(line)
        if ratio and not math.isfinite(float(ratio["value"])):
            raise AntennaError(f"report line {number} has a ratio that is not a number: {line!r}")
        if not (ratio or LAYER.match(line)):
            raise AntennaError(f"report line {number} is not in check_antennas' format: {line!r}")
    if not result.nets:
        raise AntennaError("the report names no net")

    # violation counts, each exactly once
    counts = {}
    for code, count, kind in FOUND.findall(log):
        if kind in counts:
            raise AntennaError(f"the log gives the {kind} violations twice")
        counts[kind] = int(count)
    for kind in ("net", "pin"):
        if kind not in counts:
            raise AntennaError(f"the log gives no count of {kind} violations")
    result.net_violations, result.pin_violations = counts["net"], counts["pin"]

    inputs = INPUTS.findall(log)
    if len(inputs) != 1:
        raise AntennaError("the log gives no single count of inputs with gate area")
    result.inputs = int(inputs[0])
    return result


def run(command, folder, name, sentinel):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise AntennaError(f"{command[0]} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise AntennaError(f"{name} took over {TIMEOUT} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise AntennaError(f"{name} failed with code {done.returncode}, see {folder / name}.log:\n{log[-2000:]}")
    if sentinel not in done.stdout:
        raise AntennaError(f"{name} stopped before its end, see {folder / name}.log")
    return log


def check_block(database, folder):
    """Run check_antennas on a routed database in an OpenROAD process of its own."""
    database, folder = Path(database).resolve(), Path(folder).resolve()
    if not database.is_file():
        raise AntennaError(f"{database}: no routed database (run make block)")
    report = folder / "antenna.rpt"
    folder.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)

    # Point the script at its inputs through a wrapper, because openroad takes no script arguments.
    wrapper = folder / "antenna_check.tcl"
    wrapper.write_text(f"set db {{{database}}}\nset report {{{report}}}\nsource {{{SCRIPTS / 'check.tcl'}}}\n")
    log = run(["openroad", "-threads", "1", "-exit", "-no_init", str(wrapper)], folder, "antenna_check",
              "antenna check done")
    if not report.is_file():
        raise AntennaError(f"{report}: check_antennas wrote no report")
    return parse_report(report.read_text(), log)


def parse_lef_areas(text):
    """{(cell, pin): (direction, gate area, diffusion area)} from the output of lef_areas.py."""
    areas = {}
    for line in text.splitlines():
        if not line.startswith("pin "):
            continue
        match = AREAS.match(line)
        if not match:
            raise AntennaError(f"unparsed pin line: {line!r}")
        cell, pin, direction, gate, diffusion = match.groups()
        try:
            gate, diffusion = float(gate), float(diffusion)
        except ValueError as error:
            raise AntennaError(f"area that is not a number: {line!r}") from error
        if not (math.isfinite(gate) and math.isfinite(diffusion)):
            raise AntennaError(f"area that is not a number: {line!r}")
        if (cell, pin) in areas:
            raise AntennaError(f"pin {cell}/{pin} is given twice")
        areas[cell, pin] = (direction, gate, diffusion)
    if not areas:
        raise AntennaError("OpenROAD gave no pin")
    return areas


def read_lef_areas(lefs, folder):
    """Antenna areas of every pin of the given LEF files, as OpenROAD reads them."""
    log = run(["openroad", "-python", "-exit", "-no_init", str(SCRIPTS / "lef_areas.py"), *map(str, lefs)],
              Path(folder).resolve(), "lef_areas", "lef areas done")
    if "[ERROR" in log:
        raise AntennaError(f"OpenROAD refused a LEF file: {log[-2000:]}")
    return parse_lef_areas(log)


def problems(result):
    """What keeps a check result from passing; an empty list passes."""
    found = []
    if not result.gates:
        found.append("check_antennas found no gate on any net")
    if len(result.gates) != result.inputs:
        found.append(f"check_antennas saw {len(result.gates)} gate pins of {result.inputs} inputs with gate area")
    if result.net_violations or result.pin_violations:
        found.append(f"{result.net_violations} net and {result.pin_violations} pin violations")
    return found


def main(database="build/block/gimux_block.odb", folder="build/antenna"):
    print(f"checking antennas of {database}")
    result = check_block(database, Path(folder))
    print(f"{len(result.nets)} nets, {len(result.gates)} gate pins, {result.inputs} inputs with gate area")
    print(f"{result.net_violations} net violations, {result.pin_violations} pin violations")
    for problem in problems(result):
        print(f"failed: {problem}")
    return 1 if problems(result) else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
