"""Pin access"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import template
from ..cells import BLOCKS, GENERATORS
from ..tech import GRID, RULES

HERE = Path(__file__).resolve().parent
TECH_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
GRIDS = ("lef", "template")
ROUTER_TYPES = ("OnGrid", "HalfGrid", "Center", "EncOpt", "NearbyGrid")
STEP = round(GRID * 1000)


class AccessError(RuntimeError):
    pass


def nm(value):
    return round(value * 1000)


@dataclass(frozen=True)
class Tracks:
    """Track centres at offset + k pitch, in nm."""

    offset: int
    pitch: int

    def within(self, low, high):
        first = -((self.offset - low) // self.pitch)
        return list(range(self.offset + first * self.pitch, high + 1, self.pitch))

    def holds(self, value):
        return (value - self.offset) % self.pitch == 0

    def symmetric(self, span):
        """True when v -> span - v, a mirrored cell, maps the tracks onto themselves."""
        return (span - 2 * self.offset) % self.pitch == 0


@dataclass(frozen=True)
class TrackGrid:
    name: str
    metal1: Tracks
    metal2: Tracks
    metal3: Tracks

    def describe(self):
        return (f"Metal2 x = {self.metal2.offset / 1000:g} + {self.metal2.pitch / 1000:g} k, "
                f"Metal1 and Metal3 y = {self.metal1.offset / 1000:g} + {self.metal1.pitch / 1000:g} k")


def template_grid():
    horizontal = Tracks(nm(template.m1_track(0)), nm(template.TRACK_PITCH))
    return TrackGrid("template", horizontal, Tracks(nm(template.m2_track(0)), nm(template.SITE_WIDTH)), horizontal)


def tech_lef_path(path=None):
    if path is not None:
        return Path(path)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AccessError("PDK_ROOT is not set, so the technology LEF can't be found")
    return Path(root) / TECH_LEF


DIRECTIONS = {"Metal1": "HORIZONTAL", "Metal2": "VERTICAL", "Metal3": "HORIZONTAL"}


def lef_grid(path):
    """The tracks of Metal1 to Metal3 from the PITCH and OFFSET of the technology LEF's layers."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no technology LEF")
    text = path.read_text()
    tracks = {}
    for layer, direction in DIRECTIONS.items():
        block = re.search(rf"^\s*LAYER\s+{layer}\s*$(.*?)^\s*END\s+{layer}\s*$", text, re.M | re.S)
        if block is None:
            raise AccessError(f"{path}: no LAYER {layer}")
        fields = {key: value.split() for key, value in re.findall(r"^\s*(DIRECTION|PITCH|OFFSET)\s+([^;]*);", block.group(1), re.M)}
        missing = [key for key in ("DIRECTION", "PITCH", "OFFSET") if key not in fields]
        if missing:
            raise AccessError(f"{path}: LAYER {layer} has no {' or '.join(missing)}")
        if fields["DIRECTION"] != [direction]:
            raise AccessError(f"{path}: LAYER {layer} is {' '.join(fields['DIRECTION'])}, the check needs {direction}")

        # a pair of values is x then y, and a horizontal layer's tracks step in y
        values = []
        for key in ("PITCH", "OFFSET"):
            pair = fields[key]
            if len(pair) not in (1, 2):
                raise AccessError(f"{path}: LAYER {layer} {key} has {len(pair)} values")
            try:
                values.append(nm(float(pair[-1] if direction == "HORIZONTAL" else pair[0])))
            except ValueError:
                raise AccessError(f"{path}: LAYER {layer} {key} '{' '.join(pair)}' is not a number") from None
        pitch, offset = values
        if pitch <= 0:
            raise AccessError(f"{path}: LAYER {layer} has PITCH {pitch / 1000:g}")
        tracks[layer.lower()] = Tracks(offset % pitch, pitch)
    return TrackGrid("lef", **tracks)


def grids(names, tech_lef=None):
    made = []
    for name in names:
        if name == "lef":
            made.append(lef_grid(tech_lef_path(tech_lef)))
        elif name == "template":
            made.append(template_grid())
        else:
            raise AccessError(f"no track grid named {name}; the grids are {', '.join(GRIDS)}")
    return made


@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: dict
    obstructions: dict

    def others(self, layer, pin):
        """Every shape on layer but the pin's own."""
        region = kdb.Region()
        region += self.obstructions.get(layer, kdb.Region())
        for name, layers in self.pins.items():
            if name != pin:
                region += layers.get(layer, kdb.Region())
        return region


def read_macro(path, name):
    """The size, pin shapes and obstructions of MACRO name, as KLayout reads the LEF."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no such LEF")
    options = kdb.LoadLayoutOptions()
    config = options.lefdef_config
    config.produce_lef_pins = True
    config.produce_obstructions = True
    config.pin_property_name = "pin"
    layout = kdb.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise AccessError(f"{path}: KLayout can't read it ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise AccessError(f"{path}: no MACRO {name}")

    # Ask for the macro's own END, because KLayout reads a file cut off between two statements without a word.
    if not re.search(rf"^\s*END\s+{re.escape(name)}\s*$", path.read_text(), re.M):
        raise AccessError(f"{path}: MACRO {name} has no END {name}, so the LEF was cut short")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise AccessError(f"{path}: read with a database unit of {layout.dbu} um, not 1 nm")

    # sort the shapes by layer and purpose
    pins, obstructions, outline = {}, {}, None
    for index in layout.layer_indexes():
        layer, _, purpose = layout.get_info(index).name.partition(".")
        for shape in cell.shapes(index).each():
            if layer == "OUTLINE":
                outline = shape.bbox()
            elif purpose == "PIN":
                pins.setdefault(shape.property("pin"), {}).setdefault(layer, kdb.Region()).insert(shape.polygon)
            elif purpose == "OBS":
                obstructions.setdefault(layer, kdb.Region()).insert(shape.polygon)
    # KLayout draws a zero outline for a MACRO without SIZE
    if outline is None or outline.width() <= 0 or outline.height() <= 0:
        raise AccessError(f"{path}: MACRO {name} has no SIZE")
    return Macro(name, outline.width(), outline.height(), pins, obstructions)


@dataclass(frozen=True)
class ViaRule:
    via: str
    layer: str
    landings: tuple
    above: str
    cover: tuple
    space: int
    y_tracks: str
    y_required: bool


def via_rules():
    """Via1 from a Metal1 pin and Via2 from a Metal2 pin, with half sizes in nm."""
    via1, via2 = RULES["V1.a"] / 2, RULES["V2.a"] / 2
    return {
        # Either pair of opposite sides of the landing may take the end caps.
        "Metal1": ViaRule("Via1", "Metal1",
                          ((nm(via1 + RULES["V1.c1"]), nm(via1 + RULES["V1.c"])),
                           (nm(via1 + RULES["V1.c"]), nm(via1 + RULES["V1.c1"]))),
                          "Metal2", (nm(via1 + RULES["M2.c"]), nm(via1 + RULES["M2.c1"])), nm(RULES["M2.b"]),
                          "metal1", False),
        "Metal2": ViaRule("Via2", "Metal2",
                          ((nm(via2 + RULES["V2.c"]), nm(via2 + RULES["V2.c1"])),
                           (nm(via2 + RULES["V2.c1"]), nm(via2 + RULES["V2.c"]))),
                          "Metal3", (nm(via2 + RULES["M3.c1"]), nm(via2 + RULES["M3.c"])), nm(RULES["M3.b"]),
                          "metal3", True),
    }


VIA_RULES = via_rules()


@dataclass(frozen=True)
class AccessPoint:
    pin: str
    layer: str
    via: str
    x: int
    y: int
    low: int
    high: int
    on_track: bool

    def describe(self):
        span = f", y {self.low / 1000:.3f} to {self.high / 1000:.3f}" if self.via == "Via1" else ""
        return f"{self.via} at ({self.x / 1000:.3f}, {self.y / 1000:.3f}){span}"


def covered(region, x, half, low, high):
    """Closed ranges of y from low to high where region covers the whole width from x - half to x + half."""
    strip = kdb.Region(kdb.Box(x - half, low, x + half, high))
    gaps = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in (strip - region).each())
    ranges, start = [], low
    for bottom, top in gaps:
        if bottom >= start:
            ranges.append((start, bottom))
        start = max(start, top)
    if start <= high:
        ranges.append((start, high))
    return ranges


def boxes(region):
    for polygon in region.each():
        if polygon.is_box():
            yield polygon.bbox()
        else:
            yield from (part.bbox() for part in polygon.decompose_trapezoids())


def blocked(obstacles, x, cover, space):
    """Open ranges of via centres y where the metal above, centred at (x, y), comes closer than space to an obstacle."""
    half_x, half_y = cover
    for box in boxes(obstacles):
        gap = max(box.left - (x + half_x), (x - half_x) - box.right, 0)
        if gap >= space:
            continue
        reach = space if gap == 0 else math.ceil(math.sqrt(space ** 2 - gap ** 2))
        yield box.bottom - half_y - reach, box.top + half_y + reach


def subtract(ranges, holes):
    """Closed ranges less open ones."""
    for low, high in holes:
        ranges = [piece for start, end in ranges
                  for piece in ((start, min(end, low)), (max(start, high), end)) if piece[0] <= piece[1]]
    return ranges


def merge(ranges):
    merged = []
    for low, high in sorted(ranges):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def on_grid(ranges):
    """The ranges with their ends moved inwards onto the manufacturing grid."""
    snapped = [(-(-low // STEP) * STEP, high // STEP * STEP) for low, high in ranges]
    return [(low, high) for low, high in snapped if low <= high]


def layer_access(macro, pin, region, rule, grid):
    """Access points of one layer of a pin, one for each range of via centres on each Metal2 track."""
    points = []
    bounds = region.bbox()
    obstacles = macro.others(rule.above, pin)
    cover_x, cover_y = rule.cover
    y_tracks = getattr(grid, rule.y_tracks)
    for x in grid.metal2.within(cover_x, macro.width - cover_x):
        # find the centres whose landing lies inside the pin, in either orientation
        ranges = []
        for half_x, half_y in rule.landings:
            ranges += [(low + half_y, high - half_y) for low, high in covered(region, x, half_x, bounds.bottom, bounds.top)
                       if high - low >= 2 * half_y]

        # drop those where the metal above comes near other shapes or leaves the cell
        ranges = subtract(merge(ranges), blocked(obstacles, x, rule.cover, rule.space))
        ranges = on_grid([(max(low, cover_y), min(high, macro.height - cover_y)) for low, high in ranges])
        for low, high in ranges:
            tracks = y_tracks.within(low, high)
            if rule.y_required:
                points += [AccessPoint(pin, rule.layer, rule.via, x, y, low, high, True) for y in tracks]
            elif tracks:
                middle = (low + high) / 2
                y = min(tracks, key=lambda track: (abs(track - middle), track))
                points.append(AccessPoint(pin, rule.layer, rule.via, x, y, low, high, True))
            else:
                y = low + (high - low) // 2 // STEP * STEP
                points.append(AccessPoint(pin, rule.layer, rule.via, x, y, low, high, False))
    return points


def pin_access(macro, pin, grid):
    """Every access point of a pin on the grid, from its Metal1 by Via1 and from its Metal2 by Via2."""
    layers = macro.pins.get(pin)
    if not layers:
        raise AccessError(f"{macro.name}: no PIN {pin} in its LEF")
    points = []
    for layer in sorted(layers):
        if layer in VIA_RULES:
            points += layer_access(macro, pin, layers[layer].merged(), VIA_RULES[layer], grid)
    return points


def best(points):
    """The access point on a horizontal track with the longest range of via centres, then the leftmost."""
    if not points:
        raise AccessError("no access point to choose from")
    return max(points, key=lambda point: (point.on_track, point.high - point.low, -point.x, -point.y))


def signal_pins(cells=None):
    """The signal pins of each cell, as its generator draws them."""
    pins = {}
    for name in cells or GENERATORS:
        if name not in GENERATORS:
            raise AccessError(f"no cell named {name}")
        pins[name] = [pin.name for pin in GENERATORS[name]().pins if pin.use == "SIGNAL"]
    return pins


def check(lef_folder, track_grids, cells=None):
    """Access points of every signal pin on each grid, and a message for each pin with none."""
    return judge(lef_folder, track_grids, signal_pins(cells))


def judge(lef_folder, track_grids, named_pins):
    """Access points of the named pins of each cell on each grid, and a message for each pin with none."""
    results, faults = {}, []
    for cell, pins in named_pins.items():
        if not pins:
            continue
        macro = read_macro(Path(lef_folder) / f"{cell}.lef", cell)
        for grid in track_grids:
            if not (grid.metal2.symmetric(macro.width) and grid.metal1.symmetric(macro.height)
                    and grid.metal3.symmetric(macro.height)):
                faults.append(f"{cell}: the {grid.name} tracks are not symmetric in the cell, so a mirrored instance meets other tracks")
            for pin in pins:
                points = pin_access(macro, pin, grid)
                results[cell, pin, grid.name] = points
                if not points:
                    faults.append(f"{cell} {pin}: no access point on the {grid.name} tracks ({grid.describe()})")
    return results, faults


def block_pins(blocks=None):
    """The signal and analog pins of each block, and its pairs of true and complement pins, as its generator draws them."""
    pins, pairs = {}, {}
    for name in blocks or BLOCKS:
        if name not in BLOCKS:
            raise AccessError(f"no block named {name}")
        layout = BLOCKS[name]()
        pins[name] = [pin.name for pin in layout.pins if pin.use in ("SIGNAL", "ANALOG")]
        pairs[name] = dict(layout.complements)
        strays = sorted({*pairs[name], *pairs[name].values()} - set(pins[name]))
        if strays:
            raise AccessError(f"{name}: its pairs name {', '.join(strays)}, which are not signal pins")
    return pins, pairs


@dataclass(frozen=True)
class EdgePin:
    """Where a block pin's Metal2 meets the bottom or top edge, x in nm."""

    edge: str
    left: int
    right: int

    @property
    def doubled(self):
        """Twice the centre, which is a whole number of nm for a wire of either parity."""
        return self.left + self.right

    def describe(self):
        return f"x = {self.doubled / 2000:.3f} on the {self.edge} edge"


def edge_pins(macro, pin):
    """Each stretch of the bottom and top edges that the pin's Metal2 meets."""
    metal = macro.pins.get(pin, {}).get("Metal2", kdb.Region()).merged()
    found = []
    for edge, bottom in (("bottom", 0), ("top", macro.height - 1)):
        strip = metal & kdb.Region(kdb.Box(0, bottom, macro.width, bottom + 1))
        boxes = sorted((polygon.bbox() for polygon in strip.each_merged()), key=lambda box: box.left)
        found += [EdgePin(edge, box.left, box.right) for box in boxes]
    return found


def edge_faults(macro, pins, pairs, grid):
    """A message for each pin that meets the edge other than once on a Metal2 track, and for each pair not side by side."""
    faults, places = [], {}
    tracks = grid.metal2
    rule = f"x = {tracks.offset / 1000:g} + {tracks.pitch / 1000:g} k"
    for pin in pins:
        found = edge_pins(macro, pin)
        if not found:
            faults.append(f"{macro.name} {pin}: its Metal2 meets neither the bottom nor the top edge")
        elif len(found) > 1:
            faults.append(f"{macro.name} {pin}: its Metal2 meets the edges {len(found)} times, "
                          f"at {', '.join(place.describe() for place in found)}, not once")
        elif (found[0].doubled - 2 * tracks.offset) % (2 * tracks.pitch):
            faults.append(f"{macro.name} {pin}: its Metal2 at the {found[0].edge} edge is centred at "
                          f"x = {found[0].doubled / 2000:.3f}, off the {grid.name} Metal2 tracks ({rule})")
        else:
            places[pin] = found[0]

    # the halves of a pair meet the same edge on adjacent tracks
    for true, complement in sorted(pairs.items()):
        if true not in places or complement not in places:
            continue
        one, other = places[true], places[complement]
        if one.edge != other.edge:
            faults.append(f"{macro.name} {true} and {complement}: {true} meets the {one.edge} edge and {complement} "
                          f"the {other.edge} edge, so they are not side by side")
        elif abs(one.doubled - other.doubled) != 2 * tracks.pitch:
            faults.append(f"{macro.name} {true} and {complement}: at x = {one.doubled / 2000:.3f} and "
                          f"{other.doubled / 2000:.3f} on the {one.edge} edge, {abs(one.doubled - other.doubled) / 2000:.3f} "
                          f"apart, not on adjacent {grid.name} Metal2 tracks ({tracks.pitch / 1000:g} apart)")
    return faults


def check_blocks(lef_folder, track_grids, blocks=None):
    """Access points of every signal and analog pin of each block on each grid, and a message for each pin with none,
    for each pin off the template's Metal2 tracks at the edge and for each pair not on adjacent tracks."""
    pins, pairs = block_pins(blocks)
    results, faults = judge(lef_folder, track_grids, pins)
    grid = template_grid()
    for name in pins:
        macro = read_macro(Path(lef_folder) / f"{name}.lef", name)
        faults += edge_faults(macro, pins[name], pairs[name], grid)
    return results, faults


@dataclass(frozen=True)
class RouterPoint:
    instance: str
    cell: str
    orient: str
    pin: str
    layer: str
    x: int
    y: int
    low: str
    high: str
    up: bool

    @property
    def on_grid(self):
        """A Via1 up on a Metal2 track, or a Metal2 point on its own track with a Via2 up on a Metal3 track."""
        if self.layer == "Metal1":
            return self.up and self.high == "OnGrid"
        if self.layer == "Metal2":
            return self.up and self.low == "OnGrid" and self.high == "OnGrid"
        return False

    def on_tracks(self, grid):
        """A Via1 up onto a Metal2 track, or a Via2 up where a Metal2 and a Metal3 track cross, by the point's own place."""
        if not self.up:
            return False
        if self.layer == "Metal1":
            return grid.metal2.holds(self.x)
        if self.layer == "Metal2":
            return grid.metal2.holds(self.x) and grid.metal3.holds(self.y)
        return False

    def judged(self, grid):
        # Judge a block's points by place, because the router marks every point on a block pin's centre line OnGrid.
        return self.on_tracks(grid) if self.cell in BLOCKS else self.on_grid

    def describe(self):
        return f"{self.layer} ({self.x / 1000:.3f}, {self.y / 1000:.3f}) {self.low}/{self.high}{' up' if self.up else ''}"


@dataclass
class RouterReport:
    tracks: dict
    instances: dict
    points: list
    empty: list

    def of(self, cells):
        """The same report with only the instances of cells."""
        instances = {name: placed for name, placed in self.instances.items() if placed[0] in cells}
        return RouterReport(self.tracks, instances, [point for point in self.points if point.instance in instances],
                            [(name, pin) for name, pin in self.empty if name in instances])


def read_router_report(path):
    """Tracks, instances and preferred access points, as pin_access_dump.py writes them."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: OpenROAD wrote no report")
    report, count = RouterReport({}, {}, [], []), None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        kind = fields[0] if fields else ""
        try:
            if kind == "tracks" and len(fields) == 6 and fields[2] in ("x", "y"):
                first, pitch = int(fields[3]), int(fields[4])
                report.tracks[fields[1], fields[2]] = Tracks(first % pitch, pitch)
            elif kind == "instance" and len(fields) == 6:
                report.instances[fields[1]] = (fields[2], fields[3], int(fields[4]), int(fields[5]))
            elif (kind == "ap" and len(fields) == 10 and fields[6] in ROUTER_TYPES and fields[7] in ROUTER_TYPES
                  and fields[8] in ("up", "-")):
                cell, orient, _, _ = report.instances[fields[1]]
                report.points.append(RouterPoint(fields[1], cell, orient, fields[2], fields[3], int(fields[4]),
                                                 int(fields[5]), fields[6], fields[7], fields[8] == "up"))
            elif kind == "none" and len(fields) == 3 and fields[1] in report.instances:
                report.empty.append((fields[1], fields[2]))
            elif kind == "end" and len(fields) == 2 and count is None:
                count = int(fields[1])
            else:
                raise ValueError(line)
        except (ValueError, KeyError):
            raise AccessError(f"{path}:{number}: can't read '{line}'") from None
    if count is None:
        raise AccessError(f"{path}: no end line, so the report was cut short")
    if count != len(report.points):
        raise AccessError(f"{path}: the end line counts {count} access points, the report holds {len(report.points)}")
    if not report.instances:
        raise AccessError(f"{path}: no instance")
    return report


def run(command, log, env, timeout=600):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True, env=env, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise AccessError(f"{command[0]} took longer than {timeout} s; its command was {' '.join(map(str, command))}") from None
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-8:])
        raise AccessError(f"{' '.join(map(str, command[:4]))} failed with exit code {result.returncode}, log in {log}:\n{tail}")


def run_openroad(grid, lef_folder, tech_lef, cells, out):
    """One OpenROAD run of pin_access.tcl on the grid, and the report that pin_access_dump.py writes from its database."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise AccessError("openroad is not on PATH, so OpenROAD's pin access can't run")
    folder = Path(out).resolve() / grid.name
    folder.mkdir(parents=True, exist_ok=True)
    database, report = folder / "pin_access.odb", folder / "access_points.txt"
    for stale in (database, report):
        stale.unlink(missing_ok=True)

    # Let make_tracks take the LEF's grid itself, so that the run also checks how the LEF was read here.
    if grid.name == "lef":
        tracks = "lef"
    else:
        tracks = " ".join(f"{value / 1000:g}" for value in (grid.metal2.offset, grid.metal2.pitch, grid.metal1.offset, grid.metal1.pitch))
    env = dict(os.environ, GIMUX_TECH_LEF=str(Path(tech_lef).resolve()), GIMUX_LEF=str(Path(lef_folder).resolve()),
               GIMUX_CELLS=" ".join(cells), GIMUX_TRACKS=tracks, GIMUX_OUT=str(folder))
    run([openroad, "-threads", "1", "-exit", "-no_init", HERE / "pin_access.tcl"], folder / "openroad.log", env)
    run([openroad, "-python", "-exit", HERE / "pin_access_dump.py", database, report], folder / "dump.log", env)
    return read_router_report(report)


def router_faults(report, grid, macros, results):
    """A message for each instance terminal without an access point on the grid, and notes where the two checks differ."""
    faults, notes = [], []

    # check that the run made the grid asked for
    for layer, axis in (("Metal1", "y"), ("Metal2", "x"), ("Metal3", "y")):
        made, wanted = report.tracks.get((layer, axis)), getattr(grid, layer.lower())
        if made is None:
            raise AccessError(f"OpenROAD's run on the {grid.name} grid made no {layer} tracks in {axis}")
        for instance, (cell, _, x, y) in report.instances.items():
            origin = x if axis == "x" else y
            if made.pitch != wanted.pitch or (made.offset - origin - wanted.offset) % wanted.pitch:
                raise AccessError(f"OpenROAD's {layer} tracks start at {made.offset} nm with a pitch of {made.pitch} nm, "
                                  f"which are not the {grid.name} tracks in {instance}")

    # check each OnGrid type against the tracks, and each point against its pin
    terminals = {}
    for point in report.points:
        macro = macros[point.cell]
        checks = {"Metal1": (("low", point.y, grid.metal1), ("high", point.x, grid.metal2)),
                  "Metal2": (("low", point.x, grid.metal2), ("high", point.y, grid.metal3))}.get(point.layer, ())
        for side, value, tracks in checks:
            if point.cell not in BLOCKS and getattr(point, side) == "OnGrid" and not tracks.holds(value):
                raise AccessError(f"{point.instance} {point.pin}: OpenROAD calls {point.describe()} OnGrid off the {grid.name} tracks")
        shapes = macro.pins.get(point.pin, {}).get(point.layer, kdb.Region())
        inside = any(polygon.inside(kdb.Point(point.x, point.y)) for polygon in shapes.each_merged())
        if not inside and "NearbyGrid" not in (point.low, point.high):
            raise AccessError(f"{point.instance} {point.pin}: OpenROAD's access point {point.describe()} is not on the pin")
        terminals.setdefault((point.instance, point.pin), []).append(point)

    # judge each instance terminal and compare it with the project's check
    for instance, (cell, orient, _, _) in sorted(report.instances.items()):
        for pin in sorted({pin for (name, pin) in terminals if name == instance} | {pin for name, pin in report.empty if name == instance}):
            points = terminals.get((instance, pin), [])
            good = [point for point in points if point.judged(grid)]
            if not good and cell in BLOCKS:
                found = ", ".join(point.describe() for point in points[:4]) or "none"
                more = f" and {len(points) - 4} more" if len(points) > 4 else ""
                faults.append(f"{instance} {pin}: OpenROAD has no access point on the {grid.name} tracks (found: {found}{more})")
            elif not good:
                found = ", ".join(point.describe() for point in points) or "none"
                faults.append(f"{instance} {pin}: OpenROAD has no access point on the {grid.name} tracks (preferred: {found})")
            own = results.get((cell, pin, grid.name), [])
            for point in good:
                if not any(mine.layer == point.layer and mine.x == point.x and (mine.via == "Via1" or mine.y == point.y) for mine in own):
                    notes.append(f"{instance} {pin}: OpenROAD's {point.describe()} is not among the project check's points")

    # check that every signal and analog pin of every placed cell was judged
    for instance, (cell, orient, _, _) in report.instances.items():
        for (name, pin, grid_name) in results:
            if name == cell and grid_name == grid.name and (instance, pin) not in terminals and (instance, pin) not in report.empty:
                faults.append(f"{instance} {pin}: missing from OpenROAD's report")
    return faults, notes


def print_points(results):
    """Each pin's access points on each grid."""
    for (cell, pin, grid), points in results.items():
        if points:
            tracks = sorted({point.x for point in points})
            print(f"{cell} {pin} on {grid}: {len(points)} point{'s' * (len(points) > 1)} on Metal2 tracks "
                  f"{', '.join(f'{x / 1000:.2f}' for x in tracks)}; best {best(points).describe()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every signal pin of the row cells, and every signal and analog "
                                                 "pin of the blocks, has an access point on the technology LEF's tracks "
                                                 "and on the template's.")
    parser.add_argument("--lef", default="lef", help="folder of the cell LEF and gimux_site.lef (default: lef)")
    parser.add_argument("--tech-lef", help="the kit's technology LEF (default: under $PDK_ROOT)")
    parser.add_argument("--grid", action="append", choices=GRIDS, help="a track grid to check on (default: both)")
    parser.add_argument("--cell", action="append", help="a row cell or block to check (default: every one)")
    parser.add_argument("--openroad", action="store_true", help="also run OpenROAD's pin access on each grid")
    parser.add_argument("--out", default="build/access", help="folder of the OpenROAD runs (default: build/access)")
    arguments = parser.parse_args(argv)
    start = time.time()
    try:
        track_grids = grids(arguments.grid or GRIDS, arguments.tech_lef)
        results, faults, block_results, block_faults = {}, [], {}, []

        # check the row cells, then the blocks
        names = arguments.cell
        cells = [name for name in names if name not in BLOCKS] if names else None
        blocks = [name for name in names if name in BLOCKS] if names else None
        if cells is None or cells:
            results, faults = check(arguments.lef, track_grids, cells)
            print_points(results)
        if blocks is None or blocks:
            block_results, block_faults = check_blocks(arguments.lef, track_grids, blocks)
            print_points(block_results)
            for block in sorted({cell for cell, _, _ in block_results}):
                pins = {pin for cell, pin, _ in block_results if cell == block}
                found = " and ".join(f"{sum(len(block_results[block, pin, grid.name]) for pin in pins)} on the {grid.name} tracks"
                                     for grid in track_grids)
                print(f"{block}: {len(pins)} pins checked, access points {found}")

        if arguments.openroad:
            row_cells = sorted({cell for cell, _, _ in results})
            block_cells = sorted({cell for cell, _, _ in block_results})
            placed = sorted(row_cells + block_cells)
            macros = {cell: read_macro(Path(arguments.lef) / f"{cell}.lef", cell) for cell in placed}
            tech_lef = tech_lef_path(arguments.tech_lef)
            for grid in track_grids:
                report = run_openroad(grid, arguments.lef, tech_lef, placed, arguments.out)
                if row_cells:
                    part = report.of(row_cells)
                    router, notes = router_faults(part, grid, macros, results)
                    judged = sum(1 for point in part.points if point.on_grid)
                    print(f"OpenROAD on {grid.name}: {len(part.instances)} instances, {len(part.points)} preferred "
                          f"access points, {judged} on the tracks")
                    for note in notes:
                        print(f"note: {note}")
                    faults += router

                # a block has no preferred points, so count every point of its instances
                for block in block_cells:
                    part = report.of([block])
                    router, notes = router_faults(part, grid, macros, block_results)
                    judged = sum(1 for point in part.points if point.judged(grid))
                    print(f"OpenROAD on {grid.name}: {block} in {len(part.instances)} instances, {len(part.points)} "
                          f"access points, {judged} on the tracks")
                    for note in notes:
                        print(f"note: {note}")
                    block_faults += router
    except AccessError as error:
        print(f"access: error: {error}", file=sys.stderr)
        return 1

    # sum up the row cells and the blocks, with the time on the last line
    for fault in faults + block_faults:
        print(f"FAIL {fault}", file=sys.stderr)
    grid_names = " and ".join(grid.name for grid in track_grids)
    summary = []
    if cells is None or cells:
        summary.append(f"access: {len({(cell, pin) for cell, pin, _ in results})} pins on the {grid_names} tracks, "
                       f"{len(faults)} faults")
    if blocks is None or blocks:
        count = len({cell for cell, _, _ in block_results})
        summary.append(f"access: {len({(cell, pin) for cell, pin, _ in block_results})} pins of {count} "
                       f"block{'s' * (count != 1)} on the {grid_names} tracks, {len(block_faults)} faults")
    summary[-1] += f", {time.time() - start:.1f} s"
    print("\n".join(summary))
    return 1 if faults or block_faults else 0


if __name__ == "__main__":
    sys.exit(main())
