"""Fingered thick-oxide FET, its S/D contact columns and gate contacts."""

import math
from dataclasses import dataclass, field

from ..geometry import Rect, snap

MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}


@dataclass
class Fet:
    kind: str
    w: float
    l: float
    fingers: int
    pitch: float
    gates: list
    sd: list
    contacts: list
    shapes: list = field(default_factory=list)

    @property
    def model(self):
        return MODELS[self.kind]


def contacted_pitch(rules, l):
    pitch = l + 2 * rules.relaxed("licon.11") + rules.relaxed("licon.1")
    return snap(math.ceil(pitch / 0.005 - 1e-6) * 0.005)


def contact_count(rules, low, high):
    size, space = rules.relaxed("licon.1"), rules.relaxed("licon.2")
    return max(0, int((high - low + space + 1e-6) // (size + space)))


def contact_column(rules, x, low, high, count=None, net=""):
    """Contacts centred on x between low and high, with their li1 strip. As many as fit unless count is given."""
    size, space, lip = rules.relaxed("licon.1"), rules.relaxed("licon.2"), rules.relaxed("li.5")
    room = contact_count(rules, low, high)
    count = room if count is None else count
    if count < 1 or count > room:
        raise ValueError(f"{count} contacts do not fit between y = {low:.3f} and {high:.3f} (room for {room})")
    span = count * size + (count - 1) * space
    start = snap((low + high - span) / 2)
    cuts = [Rect("licon", snap(x - size / 2), snap(start + i * (size + space)), snap(x + size / 2), snap(start + i * (size + space) + size), net)
            for i in range(count)]
    strip = Rect("li1", snap(x - size / 2), snap(cuts[0].y0 - lip), snap(x + size / 2), snap(cuts[-1].y1 + lip), net)
    return cuts, strip


def gate_contact(rules, x, y, net=""):
    """A poly contact whose cut starts at y, with its li1 pad. The gate poly must already cover it with licon.8."""
    size, lip = rules.relaxed("licon.1"), rules.relaxed("li.5")
    cut = Rect("licon", snap(x - size / 2), snap(y), snap(x + size / 2), snap(y + size), net)
    pad = Rect("li1", cut.x0, snap(y - lip), cut.x1, snap(y + size + lip), net)
    return [cut, pad]


def fet(rules, kind, w, l=0.5, fingers=1, contacts=None, x=0.0, y=0.0, pitch=None, gate_side="bottom",
        gate_net="G", sd_nets=None, implants=True):
    """One FET of the given fingers, its left S/D column at x and its diffusion bottom at y."""
    if kind not in MODELS:
        raise ValueError(f"unknown FET type {kind!r}")
    if w + 1e-9 < rules.relaxed("diff/tap.14"):
        raise ValueError(f"W = {w} is under the least width {rules.relaxed('diff/tap.14')}")
    if l + 1e-9 < rules.relaxed("poly.13"):
        raise ValueError(f"L = {l} is under the least thick-oxide length {rules.relaxed('poly.13')}")
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    if gate_side not in ("top", "bottom"):
        raise ValueError(f"gate contact side must be top or bottom, not {gate_side!r}")
    least = contacted_pitch(rules, l)
    pitch = least if pitch is None else pitch
    if pitch + 1e-9 < least:
        raise ValueError(f"pitch {pitch} is under the contacted pitch {least} for L = {l}")
    sd_nets = sd_nets or ["S" if i % 2 == 0 else "D" for i in range(fingers + 1)]
    if len(sd_nets) != fingers + 1:
        raise ValueError("sd_nets needs one net for each S/D column")
    half = rules.relaxed("licon.1") / 2
    enclose = rules.relaxed("licon.5a")
    sd = [snap(x + i * pitch) for i in range(fingers + 1)]
    gates = [snap(x + (i + 0.5) * pitch) for i in range(fingers)]
    edge = max(half + enclose, rules.relaxed("poly.7") - (pitch / 2 - l / 2))
    shapes = [Rect("diff", snap(sd[0] - edge), snap(y), snap(sd[-1] + edge), snap(y + w))]
    cap = rules.relaxed("poly.8")
    low, high = y + rules.relaxed("licon.5c"), y + w - rules.relaxed("licon.5c")
    counts = []
    for column, net in zip(sd, sd_nets):
        cuts, strip = contact_column(rules, column, low, high, contacts, net)
        shapes += cuts + [strip]
        counts.append(len(cuts))
    size = rules.relaxed("licon.1")
    reach = rules.relaxed("licon.14") if kind == "nfet" else rules.relaxed("licon.9")
    if gate_side == "bottom":
        cut_y = y - reach - size
        poly_y0, poly_y1 = cut_y - rules.relaxed("licon.8"), y + w + cap
    else:
        cut_y = y + w + reach
        poly_y0, poly_y1 = y - cap, cut_y + size + rules.relaxed("licon.8")
    npc = rules.relaxed("npc.4")
    for gate in gates:
        shapes.append(Rect("poly", snap(gate - l / 2), snap(poly_y0), snap(gate + l / 2), snap(poly_y1), gate_net))
        shapes += gate_contact(rules, gate, cut_y, gate_net)
    shapes.append(Rect("npc", snap(gates[0] - half - npc), snap(cut_y - npc), snap(gates[-1] + half + npc), snap(cut_y + size + npc)))
    if implants:
        margin = rules.relaxed("nsd.5a")
        diff = shapes[0]
        implant = "nsdm" if kind == "nfet" else "psdm"
        shapes.append(Rect(implant, snap(diff.x0 - margin), snap(diff.y0 - margin), snap(diff.x1 + margin), snap(diff.y1 + margin)))
        if kind == "nfet":
            tip = rules.relaxed("hvntm.3")
            shapes.append(Rect("hvntm", snap(diff.x0 - tip), snap(diff.y0 - tip), snap(diff.x1 + tip), snap(diff.y1 + tip)))
    return Fet(kind, w, l, fingers, pitch, gates, sd, counts, shapes)
