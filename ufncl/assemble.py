"""A cell source to shapes: rows placed, devices drawn and the channel wired, then the whole cell checked."""

from dataclasses import dataclass, field

from .devices import RAILS, DrawingError, draw, frame, implants
from .geometry import Rect, merged_faults, snap
from .placer import PlacementError, place
from .primitives.tap import tap as draw_tap
from .wiring import Wiring, WiringError

FINAL = (("li1", "li.3"), ("met1", "m1.2"), ("mcon", "ct.2"), ("licon", "licon.2"))


class AssemblyError(ValueError):
    pass


@dataclass
class Layout:
    cell: str
    width: float
    height: float
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    diff_area: dict = field(default_factory=dict)

    def layer(self, name):
        return [shape for shape in self.shapes if shape.layer == name]


def check_all(cell, shapes, rules):
    """Each net's shapes merged, then every spacing of the cell held to the rule table."""
    faults = []
    for layer, rule in FINAL:
        faults += merged_faults(shapes, layer, rules.relaxed(rule))
    if faults:
        lines = [f"{text} near ({a.x0:.3f}, {a.y0:.3f})" for a, _, text in faults[:6]]
        raise AssemblyError(f"{cell}: the wiring breaks the rule table: " + "; ".join(lines))


def build(source, rules):
    if source.devices:
        return _logic(source, rules)
    # A cell without devices is as wide as its sites.
    if source.sites < 1:
        held = "a tap cell" if source.taps else "a source with neither devices nor taps"
        raise AssemblyError(f"{source.cell}: {held} needs sites of at least 1, not {source.sites}")
    if source.taps:
        return _tap_cell(source, rules)
    return _spacer(source, rules)


def _logic(source, rules):
    t = rules.template
    try:
        placement = place(source, t)
        drawn = draw(source, placement, rules)
        wired = Wiring(source, placement, drawn, rules).run()
    except (PlacementError, DrawingError, WiringError) as error:
        raise AssemblyError(str(error)) from error
    layout = Layout(source.cell, placement.width, t.height, wired.shapes, drawn.labels + wired.labels, wired.pins,
                    diff_area=drawn.diff_area)
    check_all(source.cell, layout.shapes, rules)
    width = placement.width
    layout.figures = {"sites": round(width / t.site_width), "width_um": width, "area_um2": round(width * t.height, 4),
                      "transistors": len(source.devices)} | wired.figures
    return layout


def _bare(source, rules):
    """Rails, wells and pins of a cell without devices, as wide as its sites."""
    t = rules.template
    width = snap(source.sites * t.site_width)
    drawn = frame(rules, width, gates=False)
    layout = Layout(source.cell, width, t.height, drawn.shapes, drawn.labels)
    layout.pins = {net: [shape for shape in shapes if shape.layer == "met1"] for net, shapes in drawn.rails.items()}
    layout.figures = {"sites": source.sites, "width_um": width, "area_um2": round(width * t.height, 4), "transistors": 0}
    return layout


def _spacer(source, rules):
    # The row cells' strips run on through the spacer with the same edges. It draws no npc. The kit's licon.18
    # wants a poly contact inside every npc, and one site between two row cells' npc is wider than npc.2.
    layout = _bare(source, rules)
    layout.shapes += implants(rules, layout.width)
    check_all(source.cell, layout.shapes, rules)
    return layout


def _tap_cell(source, rules):
    t = rules.template
    layout = _bare(source, rules)
    width = layout.width
    # Each edge keeps the row cells' implant in a band as wide as the implant rule, as the kit's tap cell does, and
    # the tap's own implant lies inside it. Otherwise two taps in neighbouring rows meet corner to corner.
    low, high = rules.relaxed("nsdm.2"), snap(t.height - rules.relaxed("psdm.2"))
    layout.shapes.append(Rect("nsdm", 0.0, 0.0, width, low))
    layout.shapes.append(Rect("psdm", 0.0, low, width, t.nsdm_top))
    layout.shapes.append(Rect("nsdm", 0.0, t.psdm_bottom, width, high))
    layout.shapes.append(Rect("psdm", 0.0, high, width, t.height))
    # The row cells' hvntm strip runs on through the tap, or a tap beside a cell in the next row leaves a notch.
    layout.shapes.append(Rect("hvntm", 0.0, 0.0, width, t.hvntm_top))
    end = rules.relaxed("licon.5a")
    length = snap(2 * rules.relaxed("licon.1") + rules.relaxed("licon.2") + 2 * end)
    x = snap((width - length) / 2)
    height = rules.relaxed("licon.1") + 2 * rules.relaxed("licon.7")
    for entry in source.taps:
        if entry.get("type") not in ("ptap", "ntap") or entry.get("net") not in RAILS:
            raise AssemblyError(f"{source.cell}: a tap needs type ptap or ntap and net VGND or VPWR")
        if entry["type"] == "ptap":
            y = snap(low + rules.relaxed("nsd.5a"))
        else:
            y = snap(high - rules.relaxed("nsd.5a") - height)
        drawn_tap = draw_tap(rules, entry["type"], x, y, length, net=entry["net"], implant=False)
        layout.shapes += drawn_tap.shapes
        strip = drawn_tap.shapes[-1]
        y0, y1 = (0.0, strip.y1) if entry["net"] == "VGND" else (strip.y0, t.height)
        layout.shapes.append(Rect("li1", strip.x0, y0, strip.x1, y1, entry["net"]))
    check_all(source.cell, layout.shapes, rules)
    return layout
