"""gimux_tap"""

from .. import template as t
from ..devices import contact_column, metal1

SITES = 2


def build():
    layout = t.new_cell("gimux_tap", SITES)
    layout.footprint = "tap"
    layout.liberty = ["dont_touch : true", "dont_use : true"]
    width = layout.width
    middle = width / 2

    # fill both rings with tie diffusion
    layout.rect("Activ", 0, t.PTAP_OUTER[0], width, t.PTAP_INNER[1])
    layout.rect("pSD", -t.SIDE_PSD, t.PSD_OUTER[0], width + t.SIDE_PSD, t.PSD_INNER[1])
    layout.rect("Activ", 0, t.NTAP_INNER[0], width, t.NTAP_OUTER[1])

    # tie both fills to their rails
    contact_column(layout, middle, 0.40, t.PTAP_INNER[1] - 0.07)
    metal1(layout, middle - 0.13, 0, middle + 0.13, t.PTAP_INNER[1] - 0.02, "VSS")
    contact_column(layout, middle, t.NTAP_INNER[0] + 0.07, t.HEIGHT - 0.40)
    metal1(layout, middle - 0.13, t.NTAP_INNER[0] + 0.02, middle + 0.13, t.HEIGHT, "VDD")
    return layout
