"""Rectangles on kit layers, and the spacing check that the router runs on its own result."""

from dataclasses import dataclass

import gdstk

# GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "npc": (95, 20),
    "boundary": (235, 4),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "nwell": (64, 5), "substrate": (64, 59)}
PINS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "nwell": (64, 16), "substrate": (122, 16)}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise ValueError(f"unknown layer {self.layer}")
        if not (self.x1 > self.x0 and self.y1 > self.y0):
            raise ValueError(f"empty rectangle on {self.layer}: ({self.x0}, {self.y0}) to ({self.x1}, {self.y1})")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx=0.0, dy=0.0):
        return Rect(self.layer, snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy), self.net)

    def mirrored_x(self, axis):
        return Rect(self.layer, snap(2 * axis - self.x1), self.y0, snap(2 * axis - self.x0), self.y1, self.net)

    def with_net(self, net):
        return Rect(self.layer, self.x0, self.y0, self.x1, self.y1, net)

    def snapped(self):
        return Rect(self.layer, snap(self.x0), snap(self.y0), snap(self.x1), snap(self.y1), self.net)


def rect(layer, cx, cy, width, height, net=""):
    """A rectangle of the given size centred on (cx, cy)."""
    return Rect(layer, snap(cx - width / 2), snap(cy - height / 2), snap(cx + width / 2), snap(cy + height / 2), net)


def gap(a, b):
    """Euclidean distance between two rectangles; zero when they touch or overlap."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0.0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0.0)
    return (dx * dx + dy * dy) ** 0.5


def touches(a, b):
    return a.x0 <= b.x1 + 1e-9 and b.x0 <= a.x1 + 1e-9 and a.y0 <= b.y1 + 1e-9 and b.y0 <= a.y1 + 1e-9


def pair_fault(a, b, space):
    """Why two shapes of one layer break its spacing, or None."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1)
    dy = max(a.y0 - b.y1, b.y0 - a.y1)
    if dx >= space - 1e-6 or dy >= space - 1e-6:
        return None
    if dx <= 1e-9 and dy <= 1e-9:
        if a.net and b.net and a.net != b.net:
            return f"{a.layer} of {a.net} touches {b.net}"
        return None
    if gap(a, b) < space - 1e-6:
        return f"{a.layer} of {a.net or 'a shape'} and {b.net or 'a shape'} are {gap(a, b):.3f} apart, under {space}"
    return None


def spacing_faults(shapes, layer, space):
    """Pairs on one layer that are closer than space, or that touch while on different nets."""
    mine = [shape for shape in shapes if shape.layer == layer]
    return [(a, b, text) for i, a in enumerate(mine) for b in mine[i + 1:] if (text := pair_fault(a, b, space))]


def _between(a, b):
    """The rectangle that spans the gap between two shapes that do not touch."""
    x0, x1 = (max(a.x0, b.x0), min(a.x1, b.x1)) if a.x0 < b.x1 and b.x0 < a.x1 else (min(a.x1, b.x1), max(a.x0, b.x0))
    y0, y1 = (max(a.y0, b.y0), min(a.y1, b.y1)) if a.y0 < b.y1 and b.y0 < a.y1 else (min(a.y1, b.y1), max(a.y0, b.y0))
    return x0, y0, x1, y1


def merged_faults(shapes, layer, space):
    """Spacing faults on one layer with the shapes of each net merged first.

    Two shapes of one net that are close count only where the merged shape
    leaves the gap between them open, which is a notch.
    """
    mine = [shape for shape in shapes if shape.layer == layer]
    parent = list(range(len(mine)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(mine):
        for j in range(i + 1, len(mine)):
            b = mine[j]
            if a.net == b.net and touches(a, b):
                parent[root(i)] = root(j)
    groups = {}
    for i, shape in enumerate(mine):
        groups.setdefault(root(i), []).append(shape)
    faults = []
    for i, a in enumerate(mine):
        for j in range(i + 1, len(mine)):
            b = mine[j]
            text = pair_fault(a, b, space)
            if not text:
                continue
            if a.net and a.net == b.net and root(i) == root(j):
                x0, y0, x1, y1 = _between(a, b)
                if x1 - x0 < 1e-9 or y1 - y0 < 1e-9:
                    continue
                gap_box = gdstk.rectangle((x0, y0), (x1, y1))
                group = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in groups[root(i)]]
                if not gdstk.boolean(gap_box, group, "not", precision=1e-4):
                    continue
                text = f"{layer} of {a.net} leaves a notch {gap(a, b):.3f} wide, under {space}"
            faults.append((a, b, text))
    return faults
