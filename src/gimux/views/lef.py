"""LEF abstracts"""

from .. import template as t

def site():
    return (f"VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"SITE GimuxSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {t.SITE_WIDTH:g} BY {t.HEIGHT:g} ;\nEND GimuxSite\n\nEND LIBRARY\n")


def layer_block(shapes, indent):
    """LAYER and RECT lines; the kit's LEF names the metals as its GDS layers do."""
    text = ""
    for layer in ("Metal1", "Metal2"):
        rects = [rect for shape_layer, rect in shapes if shape_layer == layer]
        if rects:
            text += f"{indent}LAYER {layer} ;\n"
            text += "".join(f"{indent}  RECT " + " ".join(f"{value:.3f}" for value in rect) + " ;\n" for rect in rects)
    return text


CLASSES = {"fill": "CORE SPACER"}


def macro(layout):
    pins = {pin.name: pin for pin in layout.pins}
    text = (f"VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"MACRO {layout.name}\n  CLASS {CLASSES.get(layout.footprint, 'CORE')} ;\n  ORIGIN 0 0 ;\n  FOREIGN {layout.name} 0 0 ;\n"
            f"  SIZE {layout.width:g} BY {t.HEIGHT:g} ;\n  SYMMETRY X Y ;\n  SITE GimuxSite ;\n")

    # pins with every shape of their net
    for name in sorted(pins, key=lambda name: (name in ("VDD", "VSS"), name)):
        pin = pins[name]
        shapes = [(layer, rect) for layer, rect, net in layout.metal if net == name]
        direction = f"{pin.direction} TRISTATE" if pin.three_state else pin.direction
        text += (f"  PIN {name}\n    DIRECTION {direction} ;\n    USE {pin.use} ;\n"
                 + ("    SHAPE ABUTMENT ;\n" if pin.use in ("POWER", "GROUND") else "")
                 + "    PORT\n" + layer_block(shapes, "      ") + "    END\n" + f"  END {name}\n")

    # inner nets as obstructions
    inner = [(layer, rect) for layer, rect, net in layout.metal if net not in pins]
    if inner:
        text += "  OBS\n" + layer_block(inner, "    ") + "  END\n"
    return text + f"END {layout.name}\n\nEND LIBRARY\n"
