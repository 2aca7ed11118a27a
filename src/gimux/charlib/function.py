"""Cell logic for characterisation"""

from dataclasses import dataclass
from functools import lru_cache
from itertools import product

import sympy
from liberty.parser import parse_boolean_function


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    sides: list
    function: str = ""

    def output_edge(self, side, input_edge):
        """Output edge for an input edge under one side state."""
        high = evaluate(self.function, {**side, self.pin: input_edge == "rise"})
        return "rise" if high else "fall"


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


def arcs(inputs, outputs):
    """Combinational arcs with their sensitising side states and senses."""
    found = []
    for output, function in outputs.items():
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            sides, senses = [], set()
            for side in states(others):
                low = evaluate(function, {**side, pin: 0})
                high = evaluate(function, {**side, pin: 1})
                if low != high:
                    sides.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if sides:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append(Arc(pin, output, sense, sides, function))
    return found


def when(state):
    """Liberty condition for an input state."""
    return "&".join(name if level else f"!{name}" for name, level in state.items())
