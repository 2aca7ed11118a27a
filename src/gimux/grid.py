"""Placement grid"""

from dataclasses import dataclass

from . import template
from .devices import require, snap
from .tech import RULES

# A diffusion column sits between two gate columns: half a gate, the contact's space to
# the gate (Cnt.f) and half a contact, so every diffusion column can take contacts.
HALF_PITCH = round(RULES["Gat.a"] / 2 + RULES["Cnt.f"] + RULES["Cnt.a"] / 2, 3)
POLY_PITCH = round(2 * HALF_PITCH, 3)

# nearest column centres to a vertical cell edge
DIFFUSION_EDGE = round(template.DIFFUSION_KEEPOUT + RULES["Cnt.c"] + RULES["Cnt.a"] / 2, 3)
GATE_EDGE = round(template.GATE_KEEPOUT + RULES["Gat.a"] / 2, 3)

# least distance from a gate column to a Metal1 wire centre that passes its contacted pad
PAD_CLEARANCE = round(RULES["Cnt.a"] / 2 + RULES["M1.c1"] + RULES["M1.b"] + RULES["M1.a"] / 2, 3)


@dataclass(frozen=True)
class Grid:
    """Columns across the cell, even ones diffusion and odd ones gate, with the track grids."""

    width: float
    columns: int
    first: float

    def __post_init__(self):
        require(self.columns >= 3 and self.columns % 2 == 1, "grid",
                f"{self.columns} columns: a row starts and ends on a diffusion column")
        last = self.first + (self.columns - 1) * HALF_PITCH
        require(self.first >= DIFFUSION_EDGE - 1e-9, "pSD.d",
                f"first diffusion column at {self.first:.3f} um, the edge strip needs {DIFFUSION_EDGE} um")
        require(last <= self.width - DIFFUSION_EDGE + 1e-9, "pSD.d",
                f"last diffusion column at {last:.3f} um in a cell {self.width:.2f} um wide")

    @classmethod
    def centred(cls, layout, columns):
        span = (columns - 1) * HALF_PITCH
        return cls(layout.width, columns, snap((layout.width - span) / 2))

    @classmethod
    def widest(cls, layout):
        columns = int((layout.width - 2 * DIFFUSION_EDGE) / HALF_PITCH + 1e-6) + 1
        return cls.centred(layout, columns - (1 - columns % 2))

    def column(self, index):
        if not 0 <= index < self.columns:
            raise IndexError(f"column {index} is outside 0..{self.columns - 1}")
        return snap(self.first + index * HALF_PITCH)

    def gate(self, index):
        """Gate column index, counted from the left."""
        return self.column(2 * index + 1)

    def diffusion(self, index):
        """Diffusion column index, counted from the left."""
        return self.column(2 * index)

    @property
    def gates(self):
        return self.columns // 2

    @staticmethod
    def lane(track):
        """Centre of Metal1 lane number track, on the cell's horizontal track grid."""
        if not 0 <= track <= 11:
            raise IndexError(f"Metal1 track {track} is outside the cell's 12")
        return round(template.m1_track(track), 3)

    def m2(self, track):
        """Centre of Metal2 track number track, one per site."""
        if not 0 <= track < round(self.width / template.SITE_WIDTH):
            raise IndexError(f"Metal2 track {track} is outside the cell")
        return round(template.m2_track(track), 3)

    def m2_near(self, x):
        """The Metal2 track nearest to x."""
        track = round((x - template.m2_track(0)) / template.SITE_WIDTH)
        return min(max(track, 0), round(self.width / template.SITE_WIDTH) - 1)

    def m2_beside(self, gate, side):
        """The nearest Metal2 track beside gate column gate where a Metal1 wire clears its pad; side is -1 (left) or 1 (right)."""
        if side not in (-1, 1):
            raise ValueError(f"side must be -1 or 1, not {side}")
        limit = self.gate(gate) + side * PAD_CLEARANCE
        track = self.m2_near(limit)
        if (template.m2_track(track) - limit) * side < -1e-9:
            track += side
        # refuse a track outside the cell
        self.m2(track)
        return track

    @staticmethod
    def along_lane(track, x0, x1, width=None):
        """A rectangle on Metal1 lane track from x0 to x1."""
        half = (width or RULES["M1.a"]) / 2
        y = Grid.lane(track)
        return (min(x0, x1), round(y - half, 3), max(x0, x1), round(y + half, 3))

    def along_track(self, track, y0, y1, width=None):
        """A rectangle on Metal2 track number track from y0 to y1."""
        half = (width or RULES["M2.a"]) / 2
        x = self.m2(track)
        return (round(x - half, 3), min(y0, y1), round(x + half, 3), max(y0, y1))

    @staticmethod
    def along_column(x, y0, y1, width=None):
        """A vertical Metal1 rectangle centred on x, usually a gate or diffusion column, from y0 to y1."""
        half = (width or RULES["M1.a"]) / 2
        return (round(x - half, 3), min(y0, y1), round(x + half, 3), max(y0, y1))
