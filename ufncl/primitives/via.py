"""The li1 to met1 (or met2) via stack, always with two cuts per level."""

from dataclasses import dataclass, field

from ..geometry import rect

ORIENTATIONS = ("upright", "flat")


@dataclass
class Stack:
    top: str
    orientation: str
    x: float
    y: float
    shapes: list = field(default_factory=list)

    def layer(self, name):
        return [shape for shape in self.shapes if shape.layer == name]


def via_stack(rules, x, y, top="met1", orientation="upright", net=""):
    """Two mcons centred on (x, y) in li1 and met1, and two vias to met2 when top is met2. Upright stacks the cuts in y."""
    if top not in ("met1", "met2"):
        raise ValueError(f"a stack tops out on met1 or met2, not {top!r}")
    if orientation not in ORIENTATIONS:
        raise ValueError(f"unknown stack orientation {orientation!r}")
    cut, space = rules.relaxed("ct.1"), rules.relaxed("ct.2")
    step = cut + space
    length = 2 * cut + space
    pad_long = length + 2 * rules.relaxed("m1.5")
    pad_short = cut + 2 * rules.relaxed("m1.4")
    shapes = []

    def box(layer, along, across, offset=0.0):
        if orientation == "upright":
            return rect(layer, x, y + offset, across, along, net)
        return rect(layer, x + offset, y, along, across, net)

    shapes.append(box("li1", length, cut))
    shapes += [box("mcon", cut, cut, offset) for offset in (-step / 2, step / 2)]
    if top == "met2":
        via, via_space = rules.relaxed("via.1a"), rules.relaxed("via.2")
        pitch = max(via + via_space, step)
        outer = pitch / 2 + via / 2
        pad_long = max(pad_long, 2 * (outer + rules.relaxed("via.5a")))
        shapes.append(box("met1", pad_long, pad_short))
        shapes += [box("via", via, via, offset) for offset in (-pitch / 2, pitch / 2)]
        shapes.append(box("met2", 2 * (outer + rules.relaxed("m2.4")), via + 2 * rules.relaxed("m2.5")))
    else:
        shapes.append(box("met1", pad_long, pad_short))
    return Stack(top, orientation, x, y, shapes)
