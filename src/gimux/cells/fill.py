"""gimux_fill_1, gimux_fill_2 and gimux_fill_4"""

from functools import partial

from .. import template
from ..tech import RULES


def build(sites):
    layout = template.new_cell(f"gimux_fill_{sites}", sites)
    layout.footprint = "fill"
    layout.liberty = ["dont_touch : true", "dont_use : true", "is_filler_cell : true"]

    # The side pSD strips of a one-site cell would leave a notch under pSD.b between them,
    # so its NMOS half takes one solid implant.
    gap = layout.width - 2 * template.SIDE_PSD
    if gap < RULES["pSD.b"]:
        layout.rect("pSD", -template.SIDE_PSD, template.PSD_OUTER[0], layout.width + template.SIDE_PSD, template.PSD_INNER[1])
    return layout


def builder(sites):
    return partial(build, sites)
