"""Cell generators"""

from . import mux2_1, tap

GENERATORS = {"gimux_tap": tap.build, "gimux_mux2_1": mux2_1.build}
