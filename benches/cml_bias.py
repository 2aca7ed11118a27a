"""gimux_cml_bias bench: mirror error of a mux tail fed by the bias cell"""

import sys
from pathlib import Path

from gimux.mcml import bench

CELL = "gimux_cml_mux2"

# Input states of the measured mux: held levels, and every input at mid-swing
STATES = {
    "held": "hi lo lo hi lo hi",
    "balanced": "mid mid_n mid mid_n mid mid_n",
}


def deck(environment, sizing):
    lines = bench.supplies(environment, sizing["bias"]["reference_current"])
    for state, inputs in STATES.items():
        lines.append(f"vsupply_{state} supply_{state} 0 {{vdd}}")
        lines.append(f"x{state} {inputs} y_{state} yn_{state} vbn supply_{state} VSS {CELL}")
    return "\n".join(lines + [".end", ""])


def main():
    environment = bench.environment()
    sizing = bench.sizing()
    reference = sizing["bias"]["reference_current"]
    expected = reference * sizing["bias"]["mirror_ratio"]
    print(f"reference {reference * 1e6:.2f} uA, mirror ratio {sizing['bias']['mirror_ratio']}, "
          f"expected tail {expected * 1e6:.2f} uA")

    # the tail current is all that the mux draws from its own supply
    names = [f"i(vsupply_{state})" for state in STATES]
    values = bench.run(Path(environment["dir"]), "mirror", deck(environment, sizing), "op\nprint v(vbn) " + " ".join(names))
    errors = []
    for state, current in zip(STATES, bench.need(values, *names)):
        tail = -current
        errors.append(abs(tail - expected) / expected * 100)
        print(f"tail_{state}_ua = {tail * 1e6:.3f}")
        print(f"mirror_{state}_error_pct = {errors[-1]:.3f}")
    print(f"mirror_error_pct = {max(errors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        sys.exit(f"cml_bias: {error}")
