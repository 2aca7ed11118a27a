"""Cell generators"""

from . import mux2_1, tap, tbuf_8

GENERATORS = {"gimux_tap": tap.build, "gimux_mux2_1": mux2_1.build, "gimux_tbuf_8": tbuf_8.build}
