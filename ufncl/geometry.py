"""Rectangles on kit layers, and the spacing check that the router runs on its own result."""

from dataclasses import dataclass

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
    if touches(a, b):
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
