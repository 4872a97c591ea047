"""Substrate and n-well taps."""

from dataclasses import dataclass, field

from ..geometry import Rect, snap
from .fet import contact_count


@dataclass
class Tap:
    kind: str
    length: float
    contacts: int
    shapes: list = field(default_factory=list)


def tap(rules, kind, x, y, length, contacts=None, net="", implant=True):
    """A tap strip of the given length from (x, y), with a row of contacts along it and their li1."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown tap type {kind!r}")
    size, space = rules.relaxed("licon.1"), rules.relaxed("licon.2")
    side, end, lip = rules.relaxed("licon.7"), rules.relaxed("licon.5a"), rules.relaxed("li.5")
    height = snap(size + 2 * side)
    if length + 1e-9 < rules.relaxed("diff/tap.1"):
        raise ValueError(f"tap length {length} is under {rules.relaxed('diff/tap.1')}")
    room = contact_count(rules, x + end, x + length - end)
    count = room if contacts is None else contacts
    if count < 1 or count > room:
        raise ValueError(f"{count} contacts do not fit in a tap {length} long (room for {room})")
    span = count * size + (count - 1) * space
    start = x + (length - span) / 2
    cuts = [Rect("licon", snap(start + i * (size + space)), snap(y + side), snap(start + i * (size + space) + size), snap(y + side + size), net)
            for i in range(count)]
    shapes = [Rect("tap", snap(x), snap(y), snap(x + length), snap(y + height), net)] + cuts
    shapes.append(Rect("li1", snap(cuts[0].x0 - lip), cuts[0].y0, snap(cuts[-1].x1 + lip), cuts[0].y1, net))
    if implant:
        margin = rules.relaxed("nsd.5a")
        shapes.append(Rect("psdm" if kind == "ptap" else "nsdm", snap(x - margin), snap(y - margin), snap(x + length + margin), snap(y + height + margin)))
    return Tap(kind, length, count, shapes)
