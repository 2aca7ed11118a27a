"""Ring oscillator netlists"""

from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]

MUX = "gimux_mux2_1"
INVERTER = "gimux_inv_2"
TIE = "gimux_tie"
TAP = "gimux_tap"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Stage:
    """One gate of the ring with its slot: the cells that sit beside it and the net that it drives."""

    index: int
    gate: Instance
    input: str
    output: str
    role: str
    slot: list = field(default_factory=list)

    @property
    def input_net(self):
        return self.gate.pins[self.input]

    @property
    def output_net(self):
        return self.gate.pins[self.output]


@dataclass
class Ring:
    name: str
    ports: list
    stages: list
    dummies: list
    taps: list

    @property
    def interior(self):
        """Stages whose driver and load are both mux stages."""
        return [stage for stage in self.stages if stage.role == "interior"]

    @property
    def nets(self):
        """The stage nets in ring order, each named by the stage that drives it."""
        return [stage.output_net for stage in self.stages]

    def instances(self):
        for stage in self.stages:
            yield stage.gate
            yield from stage.slot
        for slot in self.dummies:
            yield from slot
        yield from self.taps

    def loads(self, net):
        """(instance, cell, pin) of every input on a net."""
        found = []
        for instance in self.instances():
            for pin, name in instance.pins.items():
                if name == net and pin not in ("X", "Y", "LO", "HI", "VDD", "VSS"):
                    found.append((instance.name, instance.cell, pin))
        return found


def mux_slot(index, a0, a1, select, output, prefix="x"):
    """A mux with the tie cell for its static inputs and the inverter that loads its output like the readout."""
    low = f"lo{index}"
    tie = Instance(f"{prefix}t{index}", TIE, {"HI": f"hi{index}", "LO": low, "VDD": "VDD", "VSS": "VSS"})
    pins = {"A0": a0 or low, "A1": a1 or low, "S": select or low, "X": output, "VDD": "VDD", "VSS": "VSS"}
    mux = Instance(f"{prefix}m{index}", MUX, pins)
    dummy = Instance(f"{prefix}d{index}", INVERTER, {"A": output, "Y": f"dy{index}", "VDD": "VDD", "VSS": "VSS"})
    return tie, mux, dummy


def ring_mux2_1(muxes=7):
    """Data ring: mux stages passing A0 with S and A1 tied low, closed by an inverter.

    Stage 0 passes the inverter's output on A1 while EN is high and holds its tied-low A0 while EN is low.
    """
    if muxes < 3 or muxes % 2 == 0:
        raise ValueError(f"a data ring needs an odd count of at least 3 mux stages, not {muxes}")
    stages = []
    closing = f"n{muxes}"
    for index in range(muxes):
        if index == 0:
            tie, mux, dummy = mux_slot(0, None, closing, "EN", "n0")
            stages.append(Stage(0, mux, "A1", "X", "closing", [tie, dummy]))
            continue
        tie, mux, dummy = mux_slot(index, f"n{index - 1}", None, None, f"n{index}")
        role = "closing" if index == muxes - 1 else "interior"
        stages.append(Stage(index, mux, "A0", "X", role, [tie, dummy]))

    # close the ring with the inverter, read out through an inverter on its output
    inverter = Instance(f"xm{muxes}", INVERTER, {"A": f"n{muxes - 1}", "Y": closing, "VDD": "VDD", "VSS": "VSS"})
    readout = Instance("xout", INVERTER, {"A": closing, "Y": "OUT", "VDD": "VDD", "VSS": "VSS"})
    stages.append(Stage(muxes, inverter, "A", "Y", "closing", [readout]))

    dummies = [list(mux_slot(f"dummy{index}", None, None, None, f"dx{index}", prefix="x")) for index in range(4)]
    taps = [Instance(f"xtap{index}", TAP, {"VDD": "VDD", "VSS": "VSS"}) for index in range(4)]
    return Ring("ring_mux2_1", ["EN", "OUT", "VDD", "VSS"], stages, dummies, taps)


STRUCTURES = {"ring_mux2_1": ring_mux2_1}
