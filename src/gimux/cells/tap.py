"""gimux_tap"""

from .. import template
from ..devices import contact_column, metal1

SITES = 2


def build():
    layout = template.new_cell("gimux_tap", SITES)
    layout.footprint = "tap"
    layout.liberty = ["dont_touch : true", "dont_use : true"]
    width = layout.width
    middle = width / 2

    # fill both rings with tie diffusion
    layout.rect("Activ", 0, template.PTAP_OUTER[0], width, template.PTAP_INNER[1])
    layout.rect("pSD", -template.SIDE_PSD, template.PSD_OUTER[0], width + template.SIDE_PSD, template.PSD_INNER[1])
    layout.rect("Activ", 0, template.NTAP_INNER[0], width, template.NTAP_OUTER[1])

    # tie both fills to their rails
    contact_column(layout, middle, 0.40, template.PTAP_INNER[1] - 0.07)
    metal1(layout, middle - 0.13, 0, middle + 0.13, template.PTAP_INNER[1] - 0.02, "VSS")
    contact_column(layout, middle, template.NTAP_INNER[0] + 0.07, template.HEIGHT - 0.40)
    metal1(layout, middle - 0.13, template.NTAP_INNER[0] + 0.02, middle + 0.13, template.HEIGHT, "VDD")
    return layout
