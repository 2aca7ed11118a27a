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


def arcs(inputs, outputs, three_states=None):
    """Arcs with their sensitising side states and senses.

    A pin that turns a three-state output on and off gives one arc of kind three_state,
    whose sense is that of the enable (the output's on condition) in the pin.
    """
    three_states = three_states or {}
    found = []
    for output, function in outputs.items():
        off = three_states.get(output, "")
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            sides, senses = [], set()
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
                    sides.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if sides:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append(Arc(pin, output, sense, sides, function, "combinational", off))
            if enable_sides:
                if len(enable_senses) != 1:
                    raise ValueError(f"{pin} turns {output} on at both levels, so its enable is not unate")
                found.append(Arc(pin, output, enable_senses.pop(), enable_sides, function, "three_state", off))
    return found


def when(state):
    """Liberty condition for an input state."""
    return "&".join(name if level else f"!{name}" for name, level in state.items())
