"""Cell logic for characterisation"""

from dataclasses import dataclass
from functools import lru_cache
from itertools import product

import sympy
from liberty.parser import parse_boolean_function


OPPOSITE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    sides: list
    function: str = ""
    kind: str = "combinational"
    three_state: str = ""
    condition: dict = None

    def output_edge(self, side, input_edge):
        """Output edge for an input edge under one side state, or None where the edge turns the output off."""
        state = {**side, self.pin: input_edge == "rise"}
        if self.three_state and evaluate(self.three_state, state):
            return None
        return "rise" if evaluate(self.function, state) else "fall"

    @property
    def enabling_edge(self):
        """Input edge that turns a three-state output on."""
        if self.kind != "three_state":
            raise ValueError(f"{self.pin} to {self.output} is not a three-state arc")
        return "rise" if self.sense == "positive_unate" else "fall"


@lru_cache
def parse(function):
    return parse_boolean_function(function)


def evaluate(function, state):
    expression = parse(function)
    missing = {symbol.name for symbol in expression.free_symbols} - set(state)
    if missing:
        raise ValueError(f"function {function!r} names pins with no value: {sorted(missing)}")
    value = expression.subs({sympy.Symbol(name): bool(level) for name, level in state.items()})
    if value not in (sympy.true, sympy.false):
        raise ValueError(f"function {function!r} does not reduce to a constant in state {state}")
    return bool(value)


def states(inputs):
    """Every input state, first input as the most significant bit."""
    return [dict(zip(inputs, levels)) for levels in product((0, 1), repeat=len(inputs))]


def cubes(members, names):
    """Cover a set of states with cubes, each grown from one state by dropping every literal it can.

    A cube is a dict of the names it keeps, and holds only states that are members. Each state
    goes to the first cube that holds it.
    """
    members = [dict(state) for state in members]
    keys = {tuple(sorted(state.items())) for state in members}
    covered = []
    for state in members:
        if any(all(state[name] == level for name, level in cube.items()) for cube, _ in covered):
            continue
        cube = dict(state)
        for name in names:
            trial = {key: level for key, level in cube.items() if key != name}
            free = [key for key in names if key not in trial]
            inside = [{**trial, **dict(zip(free, levels))} for levels in product((0, 1), repeat=len(free))]
            if all(tuple(sorted(member.items())) in keys for member in inside):
                cube = trial
        held = [member for member in members if all(member[name] == level for name, level in cube.items())]
        covered.append((cube, held))
    return covered


def arcs(inputs, outputs, three_states=None):
    """Arcs with their sensitising side states and senses.

    A pin that turns a three-state output on and off gives one arc of kind three_state,
    whose sense is that of the enable (the output's on condition) in the pin. A pin whose
    sense depends on the side inputs, such as a mux select, gives one conditional arc for
    each cube of side states with one sense, and the Liberty writer adds their default.
    """
    three_states = three_states or {}
    found = []
    for output, function in outputs.items():
        off = three_states.get(output, "")
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            sides = {"positive_unate": [], "negative_unate": []}
            enable_sides, enable_senses = [], set()
            for side in states(others):
                low_state, high_state = {**side, pin: 0}, {**side, pin: 1}
                low_off = bool(off) and evaluate(off, low_state)
                high_off = bool(off) and evaluate(off, high_state)
                if low_off and high_off:
                    continue
                if low_off != high_off:
                    enable_sides.append(side)
                    enable_senses.add("positive_unate" if low_off else "negative_unate")
                    continue
                low, high = evaluate(function, low_state), evaluate(function, high_state)
                if low != high:
                    sides["positive_unate" if high else "negative_unate"].append(side)
            senses = [sense for sense, members in sides.items() if members]
            if len(senses) == 1:
                found.append(Arc(pin, output, senses[0], sides[senses[0]], function, "combinational", off))
            elif senses:
                conditional = [(cube, held, sense) for sense in senses for cube, held in cubes(sides[sense], others)]
                for cube, held, sense in sorted(conditional, key=lambda item: [item[0].get(name, 2) for name in others]):
                    found.append(Arc(pin, output, sense, held, function, "combinational", off, cube))
            if enable_sides:
                if len(enable_senses) != 1:
                    raise ValueError(f"{pin} turns {output} on at both levels, so its enable is not unate")
                found.append(Arc(pin, output, enable_senses.pop(), enable_sides, function, "three_state", off))
    return found


def passive(inputs, outputs, three_states=None):
    """Side states of each input in which toggling it moves no output, as cubes with their states."""
    three_states = three_states or {}
    found = {}
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        quiet = []
        for side in states(others):
            low_state, high_state = {**side, pin: 0}, {**side, pin: 1}
            moves = False
            for output, function in outputs.items():
                off = three_states.get(output, "")
                low_off = bool(off) and evaluate(off, low_state)
                high_off = bool(off) and evaluate(off, high_state)
                if low_off and high_off:
                    continue
                if low_off != high_off or evaluate(function, low_state) != evaluate(function, high_state):
                    moves = True
            if not moves:
                quiet.append(side)
        if quiet:
            found[pin] = cubes(quiet, others)
    return found


def when(state):
    """Liberty condition for an input state."""
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def sdf_cond(state):
    """SDF condition for an input state, as Verilog compares it."""
    return " && ".join(f"{name} == 1'b{level:d}" for name, level in state.items())
