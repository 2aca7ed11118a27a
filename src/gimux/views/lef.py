"""LEF abstracts"""

import math

from .. import template


class DeviceRecordError(ValueError):
    pass


def site():
    return (f"VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"SITE GimuxSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {template.SITE_WIDTH:g} BY {template.HEIGHT:g} ;\nEND GimuxSite\n\nEND LIBRARY\n")


def layer_block(shapes, indent):
    """LAYER and RECT lines; the kit's LEF names the metals as its GDS layers do."""
    text = ""
    for layer in ("Metal1", "Metal2", "Metal3"):
        rects = [rect for shape_layer, rect in shapes if shape_layer == layer]
        if rects:
            text += f"{indent}LAYER {layer} ;\n"
            text += "".join(f"{indent}  RECT " + " ".join(f"{value:.3f}" for value in rect) + " ;\n" for rect in rects)
    return text


CLASSES = {"fill": "CORE SPACER"}


def check_record(layout):
    """Refuse a device record that is missing or does not hang together."""
    name = layout.name

    def refuse(message):
        raise DeviceRecordError(f"{name}: {message}")

    def number(value):
        return isinstance(value, (int, float)) and math.isfinite(value)

    if (layout.signal_pins("INPUT") or layout.signal_pins("OUTPUT")) and not layout.transistors:
        refuse("signal pins but no recorded devices")

    # diffusion regions
    for region in layout.diffusions:
        if not isinstance(region, template.Diffusion):
            refuse(f"{region!r} is not a diffusion region")
        if region.kind not in ("nmos", "pmos") or not isinstance(region.net, str) or not region.net:
            refuse(f"diffusion region {region} has no kind or net")
        if not all(number(value) for value in (region.x0, region.x1, region.y0, region.y1)):
            refuse(f"diffusion region {region} has a coordinate that is not a number")
        if region.x1 <= region.x0 or region.y1 <= region.y0:
            refuse(f"diffusion region on {region.net} has no area")

    # fingers and the regions either side of them
    for device in layout.transistors:
        if not isinstance(device, template.Transistor):
            refuse(f"{device!r} is not a transistor")
        if device.kind not in ("nmos", "pmos") or not isinstance(device.gate, str) or not device.gate:
            refuse(f"transistor {device} has no kind or gate net")
        if not (number(device.width) and number(device.length)) or device.width <= 0 or device.length <= 0:
            refuse(f"transistor on {device.gate} has width {device.width} and length {device.length}")
        if device.left not in layout.diffusions or device.right not in layout.diffusions:
            refuse(f"transistor on {device.gate} lies beside a diffusion region that is not recorded")
        if {device.left.kind, device.right.kind} != {device.kind}:
            refuse(f"{device.kind} on {device.gate} lies beside diffusion of another kind")
        if not math.isclose(device.right.x0 - device.left.x1, device.length, abs_tol=1e-6):
            refuse(f"transistor on {device.gate} is {device.length} um long, its diffusions are "
                   f"{device.right.x0 - device.left.x1:.4f} um apart")
        if not math.isclose(device.left.y1 - device.left.y0, device.width, abs_tol=1e-6) \
                or not math.isclose(device.right.y1 - device.right.y0, device.width, abs_tol=1e-6):
            refuse(f"transistor on {device.gate} is {device.width} um wide, unlike its diffusions")


def antenna_areas(layout):
    """Gate area on each input pin and drain diffusion area on each output pin, in um2.

    An analog pin gets whichever of the two it reaches, and must reach one.
    """
    check_record(layout)
    gate_areas, diffusion_areas = {}, {}
    for pin in layout.signal_pins("INPUT"):
        area = sum(device.width * device.length for device in layout.transistors if device.gate == pin.name)
        if area <= 0:
            raise DeviceRecordError(f"{layout.name}: input {pin.name} reaches no recorded gate")
        gate_areas[pin.name] = area
    for pin in layout.signal_pins("OUTPUT"):
        area = sum(region.area for region in layout.diffusions if region.net == pin.name)
        if area <= 0:
            raise DeviceRecordError(f"{layout.name}: output {pin.name} reaches no recorded diffusion")
        diffusion_areas[pin.name] = area
    for pin in (pin for pin in layout.pins if pin.use == "ANALOG"):
        gate = sum(device.width * device.length for device in layout.transistors if device.gate == pin.name)
        diffusion = sum(region.area for region in layout.diffusions if region.net == pin.name)
        if gate <= 0 and diffusion <= 0:
            raise DeviceRecordError(f"{layout.name}: analog pin {pin.name} reaches no recorded gate or diffusion")
        if gate > 0:
            gate_areas[pin.name] = gate
        if diffusion > 0:
            diffusion_areas[pin.name] = diffusion
    return gate_areas, diffusion_areas


def area_text(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def macro(layout):
    pins = {pin.name: pin for pin in layout.pins}
    gate_areas, diffusion_areas = antenna_areas(layout)
    # A block stands on no site.
    kind = "BLOCK" if layout.block else CLASSES.get(layout.footprint, "CORE")
    site = "" if layout.block else "  SITE GimuxSite ;\n"
    text = (f"VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"MACRO {layout.name}\n  CLASS {kind} ;\n  ORIGIN 0 0 ;\n  FOREIGN {layout.name} 0 0 ;\n"
            f"  SIZE {layout.width:g} BY {layout.height:g} ;\n  SYMMETRY X Y ;\n{site}")

    # pins with every shape of their net
    for name in sorted(pins, key=lambda name: (name in ("VDD", "VSS"), name)):
        pin = pins[name]
        shapes = [(layer, rect) for layer, rect, net in layout.metal if net == name]
        direction = f"{pin.direction} TRISTATE" if pin.three_state else pin.direction
        # antenna areas in the kit's form and order
        antenna = ""
        if name in diffusion_areas:
            antenna += f"    ANTENNADIFFAREA {area_text(diffusion_areas[name])} LAYER Metal1 ;\n"
        if name in gate_areas:
            antenna += f"    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA {area_text(gate_areas[name])} LAYER Metal1 ;\n"
        text += (f"  PIN {name}\n    DIRECTION {direction} ;\n    USE {pin.use} ;\n" + antenna
                 + ("    SHAPE ABUTMENT ;\n" if pin.use in ("POWER", "GROUND") else "")
                 + "    PORT\n" + layer_block(shapes, "      ") + "    END\n" + f"  END {name}\n")

    # inner nets as obstructions
    inner = [(layer, rect) for layer, rect, net in layout.metal if net not in pins]
    if inner:
        text += "  OBS\n" + layer_block(inner, "    ") + "  END\n"
    return text + f"END {layout.name}\n\nEND LIBRARY\n"
