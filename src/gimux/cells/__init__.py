"""Cell generators"""

from . import cml_bias, cml_mux2, fill, inv_2, mux2_1, tap, tbuf_8, tie

GENERATORS = {
    "gimux_tap": tap.build,
    "gimux_mux2_1": mux2_1.build,
    "gimux_tbuf_8": tbuf_8.build,
    "gimux_inv_2": inv_2.build,
    "gimux_tie": tie.build,
    "gimux_fill_1": fill.builder(1),
    "gimux_fill_2": fill.builder(2),
    "gimux_fill_4": fill.builder(4),
}

# MCML blocks, with outlines of whole rows and no site
BLOCKS = {
    "gimux_cml_mux2": cml_mux2.build,
    "gimux_cml_bias": cml_bias.build,
}
