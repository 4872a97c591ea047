"""Placer and channel wiring of a row cell, from its source to shapes."""

from dataclasses import dataclass, field

from .geometry import Rect, pair_fault, rect, snap, spacing_faults
from .primitives.fet import contact_column, gate_contact
from .primitives.tap import tap as draw_tap
from .primitives.via import via_stack
from .router.channel import RoutingError, Terminal, route

RAILS = {"VGND": "bottom", "VPWR": "top"}
# An upright pad shifted by 0.185 um blocks only the track on that side.
SHIFTS = (0.185, -0.185, 0.24, -0.24, 0.14, -0.14, 0.0)
OFFSETS = (0.0, 0.18, -0.18)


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

    def layer(self, name):
        return [shape for shape in self.shapes if shape.layer == name]


# Rows and slots

def orient(source, row):
    """The S/D and gate slots of one row, left to right. A break leaves one empty slot."""
    strips, current = [], []
    for index, name in enumerate(row):
        if name == "|":
            if not current or index == len(row) - 1:
                raise AssemblyError(f"{source.cell}: a diffusion break must stand between two devices")
            strips.append(current)
            current = []
        else:
            current.append(source.devices[name])
    if current:
        strips.append(current)
    slots = []
    for number, strip in enumerate(strips):
        if number:
            slots.append(None)
        chain = _chain(strip)
        if chain is None:
            names = " ".join(device.name for device in strip)
            raise AssemblyError(f"{source.cell}: {names} share no S/D nets in this order; add a break")
        for device, (left, right) in zip(strip, chain):
            if not slots or slots[-1] is None:
                slots.append({"kind": "sd", "net": left})
            slots.append({"kind": "gate", "net": device.gate, "device": device})
            slots.append({"kind": "sd", "net": right})
    return slots


def _chain(strip):
    """(left, right) nets of each device so that neighbours share their S/D, or None."""
    def extend(index, previous):
        if index == len(strip):
            return []
        device = strip[index]
        for left, right in ((device.source, device.drain), (device.drain, device.source)):
            if previous is not None and left != previous:
                continue
            rest = extend(index + 1, right)
            if rest is not None:
                return [(left, right)] + rest
        return None

    return extend(0, None)


def slot_x(template, index):
    return snap(template.vertical_offset + template.vertical_pitch * (index + 1))


# Geometry checks

def clashes(candidate, shapes, rules):
    """Whether a new shape breaks a spacing rule against the shapes already drawn."""
    space = {"li1": rules.relaxed("li.3"), "met1": rules.relaxed("m1.2"), "mcon": rules.relaxed("ct.2"), "met2": rules.relaxed("m2.2")}
    limit = space.get(candidate.layer)
    if limit is None:
        return False
    # Shapes of one net are taken as joined here; check_all judges the whole cell afterwards.
    return any(pair_fault(candidate, shape, limit) for shape in shapes
               if shape.layer == candidate.layer and shape.net != candidate.net)


def check_all(cell, shapes, rules):
    faults = []
    for layer, rule in (("li1", "li.3"), ("met1", "m1.2"), ("mcon", "ct.2"), ("licon", "licon.2")):
        faults += spacing_faults(shapes, layer, rules.kit(rule))
    if faults:
        lines = [f"{text} near ({a.x0:.3f}, {a.y0:.3f})" for a, _, text in faults[:6]]
        raise AssemblyError(f"{cell}: the wiring breaks the rule table: " + "; ".join(lines))


# The cell

def build(source, rules):
    if source.devices:
        return _logic(source, rules)
    if source.taps:
        return _tap_cell(source, rules)
    raise AssemblyError(f"{source.cell}: the source holds neither devices nor taps")


def _frame(layout, rules, gates):
    t = rules.template
    width, height = layout.width, layout.height
    half = t.rail_width / 2
    for net, y in (("VGND", 0.0), ("VPWR", height)):
        for layer in ("li1", "met1"):
            layout.shapes.append(Rect(layer, 0.0, snap(y - half), width, snap(y + half), net))
        layout.labels.append((net, "met1", snap(width / 2), y))
        cut = rules.relaxed("ct.1")
        for j in range(round(width / t.vertical_pitch)):
            layout.shapes.append(rect("mcon", t.vertical_offset + j * t.vertical_pitch, y, cut, cut, net))
        layout.pins.setdefault(net, []).extend([Rect("met1", 0.0, snap(y - half), width, snap(y + half), net),
                                                Rect("li1", 0.0, snap(y - half), width, snap(y + half), net)])
    layout.shapes.append(Rect("nwell", 0.0, t.nwell_edge, width, t.nwell_top, "VPB"))
    layout.shapes.append(Rect("hvi", 0.0, 0.0, width, t.nwell_top))
    layout.shapes.append(Rect("boundary", 0.0, 0.0, width, height))
    layout.labels.append(("VPB", "nwell", t.vertical_offset, snap(t.nwell_edge + 0.4)))
    layout.labels.append(("VNB", "substrate", t.vertical_offset, snap((t.n_row_top + t.nwell_edge) / 2)))
    if gates:
        layout.shapes.append(Rect("npc", 0.0, t.npc_bottom, width, t.npc_top))


def _logic(source, rules):
    t = rules.template
    rows = {"bottom": orient(source, source.n_row), "top": orient(source, source.p_row)}
    count = max(len(rows["bottom"]), len(rows["top"]))
    width = snap(slot_x(t, count - 1) + t.vertical_offset + t.vertical_pitch)
    layout = Layout(source.cell, width, t.height)

    # Gate columns
    gates = {}
    for side, slots in rows.items():
        for index, slot in enumerate(slots):
            if slot and slot["kind"] == "gate":
                if index in gates and gates[index]["net"] != slot["net"]:
                    raise AssemblyError(f"{source.cell}: column {index} holds gates of {gates[index]['net']} and {slot['net']}; "
                                        "change the placement so that each column has one gate net")
                gates.setdefault(index, {"net": slot["net"], "sides": set()})["sides"].add(side)
    for side, slots in rows.items():
        for index, slot in enumerate(slots):
            if slot and slot["kind"] == "sd" and index in gates:
                raise AssemblyError(f"{source.cell}: column {index} mixes a gate and an S/D column")

    _frame(layout, rules, gates)
    layout.shapes.append(Rect("nsdm", 0.0, 0.0, width, t.nsdm_top))
    layout.shapes.append(Rect("hvntm", 0.0, 0.0, width, t.hvntm_top))
    layout.shapes.append(Rect("psdm", 0.0, t.psdm_bottom, width, t.height))

    # Nets that need a contact
    uses = {}
    for side, slots in rows.items():
        for index, slot in enumerate(slots):
            if slot:
                uses.setdefault(slot["net"], []).append((index, slot["kind"], side))
    ports = set(source.ports)

    def contacted(net):
        return net in ports or len(uses[net]) > 1

    # Diffusion, contacts and S/D li1
    strips = {}
    windows = {"bottom": (t.rail_width / 2 + rules.relaxed("li.3") + rules.relaxed("li.5"), t.n_row_top - rules.relaxed("licon.5c")),
               "top": (t.p_row_bottom + rules.relaxed("licon.5c"), t.height - t.rail_width / 2 - rules.relaxed("li.3") - rules.relaxed("li.5"))}
    rowspan = {"bottom": (t.n_row_bottom, t.n_row_top), "top": (t.p_row_bottom, t.p_row_top)}
    edge = rules.relaxed("licon.1") / 2 + rules.relaxed("licon.5a")
    for side, slots in rows.items():
        low, high = rowspan[side]
        run = []
        for index, slot in enumerate(slots + [None]):
            if slot:
                run.append(index)
                continue
            if run:
                layout.shapes.append(Rect("diff", snap(slot_x(t, run[0]) - edge), low, snap(slot_x(t, run[-1]) + edge), high))
            run = []
        for index, slot in enumerate(slots):
            if not slot or slot["kind"] != "sd" or not contacted(slot["net"]):
                continue
            x, net = slot_x(t, index), slot["net"]
            cuts, strip = contact_column(rules, x, *windows[side], net=net)
            layout.shapes += cuts + [strip]
            strips[(index, side)] = strip
            if RAILS.get(net) == side:
                y0, y1 = (0.0, strip.y1) if side == "bottom" else (strip.y0, t.height)
                layout.shapes.append(Rect("li1", strip.x0, y0, strip.x1, y1, net))
            elif net in RAILS or net in ("VNB", "VPB"):
                raise AssemblyError(f"{source.cell}: {net} is on an S/D of the wrong row")

    # Gates
    cap, size = rules.relaxed("poly.8"), rules.relaxed("licon.1")
    band = t.gate_band_bottom
    pads = {}
    for index, gate in gates.items():
        x, net = slot_x(t, index), gate["net"]
        length = max(source.devices[slot["device"].name].l for side in gate["sides"] for slot in [rows[side][index]])
        bottom = t.n_row_bottom - cap if "bottom" in gate["sides"] else band - rules.relaxed("licon.8")
        top = t.p_row_top + cap if "top" in gate["sides"] else band + size + rules.relaxed("licon.8")
        layout.shapes.append(Rect("poly", snap(x - length / 2), snap(bottom), snap(x + length / 2), snap(top), net))
        contact = gate_contact(rules, x, band, net)
        layout.shapes += contact
        pads[index] = contact[1]

    # Terminals
    terminals, straight = [], set()
    for (index, side), strip in strips.items():
        net = rows[side][index]["net"]
        if net in RAILS:
            continue
        terminals.append(Terminal(net, index, side))
    for index, gate in gates.items():
        terminals.append(Terminal(gate["net"], index, "middle"))
    for index in {index for index, _ in strips}:
        if (index, "bottom") in strips and (index, "top") in strips:
            lower, upper = strips[(index, "bottom")], strips[(index, "top")]
            if lower.net == upper.net and lower.net not in RAILS:
                layout.shapes.append(Rect("li1", lower.x0, lower.y1 - 0.01, lower.x1, upper.y0 + 0.01, lower.net))
                straight.add((lower.net, index))

    by_net = {}
    for terminal in terminals:
        by_net.setdefault(terminal.net, []).append(terminal)
    sides = {net: {terminal.side for terminal in found} for net, found in by_net.items()}
    allowed = {}
    for net, found in sides.items():
        if found == {"bottom"}:
            allowed[net] = list(t.n_row_tracks)
        elif found == {"top"}:
            allowed[net] = list(t.p_row_tracks)
        else:
            allowed[net] = list(t.gap_tracks)

    spans = {}
    for net, found in by_net.items():
        if allowed[net] != list(t.gap_tracks):
            columns = [terminal.column for terminal in found]
            spans[net] = (min(columns), max(columns), "bottom" if allowed[net] == list(t.n_row_tracks) else "top")

    _pins(source, rules, layout, by_net, pads, straight, spans, strips)

    # Channel
    chosen = {}
    busy = {column for net, column in straight} | set(gates)
    busy |= {terminal.column for terminal in terminals if terminal.side != "middle" and allowed[terminal.net] == list(t.gap_tracks)}

    def source_of(terminal):
        if terminal.side == "middle":
            return pads[terminal.column]
        return strips[(terminal.column, terminal.side)]

    def realise(segment, placed_shapes, placed):
        """The shapes of one trunk piece and the li1 of its dogleg joints, or None when it does not fit."""
        y = t.track_y(segment.track)
        found = [terminal for terminal in by_net[segment.net] if segment.left <= terminal.column <= segment.right]
        own = {terminal.column for terminal in by_net[segment.net]}
        # A dogleg joint lies in a free column at an end of the piece.
        joints = {column for column in (segment.left, segment.right) if column not in own}
        columns = sorted({terminal.column for terminal in found} | joints)
        drawn, joined = [], {}
        trunk = Rect("met1", snap(slot_x(t, columns[0]) - 0.07), snap(y - rules.relaxed("m1.1") / 2),
                     snap(slot_x(t, columns[-1]) + 0.07), snap(y + rules.relaxed("m1.1") / 2), segment.net)
        if clashes(trunk, placed_shapes, rules):
            return None, {}
        drawn.append(trunk)
        in_row = segment.track not in t.gap_tracks
        for column in columns:
            here = [terminal for terminal in found if terminal.column == column]
            x = slot_x(t, column)
            if (segment.net, column) in straight:
                anchors = [strips[(column, "bottom")]]
            elif column in joints:
                anchors = [joint_li[(other, column)] for other in placed
                           if other.net == segment.net and (other, column) in joint_li]
            else:
                anchors = [source_of(terminal) for terminal in here]
            done = False
            upright = [("upright", 0.0, shift) for shift in SHIFTS]
            flat = [("flat", offset, 0.0) for offset in OFFSETS
                    if in_row or all(neighbour not in busy for neighbour in (column - 1, column + 1)
                                     if (neighbour - column) * offset >= 0)]
            # Upward first, since the tracks above are already filled and checked, then flat, then downward.
            options = flat + upright if in_row else upright[:1] + flat + upright[1:]
            for orientation, offset, shift in options:
                stack = via_stack(rules, snap(x + offset), snap(y + shift), "met1", orientation, segment.net)
                wires = []
                li = stack.layer("li1")[0]
                for anchor in anchors:
                    if (segment.net, column) in straight and li.y0 >= anchor.y0 and li.y1 <= strips[(column, "top")].y1:
                        continue
                    low, high = min(anchor.y0, li.y0), max(anchor.y1, li.y1)
                    wires.append(Rect("li1", anchor.x0, snap(low), anchor.x1, snap(high), segment.net))
                pieces = stack.shapes + wires
                if any(clashes(piece, placed_shapes + drawn, rules) for piece in pieces):
                    continue
                drawn += pieces
                if column in joints:
                    joined[(segment, column)] = li
                done = True
                break
            if not done:
                return None, {}
        return drawn, joined

    joint_li = {}

    def fits(segment, placed):
        shapes = list(layout.shapes)
        for other in placed:
            shapes += chosen[other]
        drawn, joined = realise(segment, shapes, placed)
        if drawn is None:
            return False
        chosen[segment] = drawn
        joint_li.update(joined)
        return True

    tracks = sorted(set(t.gap_tracks) | set(t.n_row_tracks) | set(t.p_row_tracks), reverse=True)
    # A net within one column is wired already, by its straight branch or its gate pad.
    wired = {net for net, found in by_net.items() if len({terminal.column for terminal in found}) > 1}
    try:
        segments = route(source.cell, [terminal for terminal in terminals if terminal.net in wired], tracks,
                         allowed={net: allowed[net] for net in wired}, fits=fits,
                         busy={index for index, _ in strips} | set(gates))
    except RoutingError as error:
        raise AssemblyError(str(error)) from error
    pieces = {}
    for segment in segments:
        pieces.setdefault(segment.net, []).append(segment)
    for segment in segments:
        layout.shapes += chosen[segment]
    check_all(source.cell, layout.shapes, rules)
    strip_access(layout)

    devices = len(source.devices)
    used = sorted({segment.track for segment in segments})
    density = 0
    for column in range(count):
        density = max(density, sum(1 for segment in segments if segment.track in t.gap_tracks and segment.left <= column <= segment.right))
    layout.figures |= {"sites": round(width / t.site_width), "width_um": width, "area_um2": round(width * t.height, 4),
                      "transistors": devices, "tracks": used, "gap_density": density,
                      "gap_tracks_used": len([k for k in used if k in t.gap_tracks]),
                      "doglegs": sorted(net for net, found in pieces.items() if len(found) > 1)}
    return layout


def _pins(source, rules, layout, by_net, pads, straight, spans, strips):
    """Pin stripes on li1, each with two met1 access points kept free of cell met1."""
    t = rules.template
    access = rules.relaxed("ct.1") + 2 * rules.relaxed("m1.5"), rules.relaxed("ct.1") + 2 * rules.relaxed("m1.4")

    def crossed(column, side):
        return any(low <= column <= high for low, high, where in spans.values() if where == side)

    low_end = t.rail_width / 2 + rules.relaxed("li.3")
    high_end = t.height - t.rail_width / 2 - rules.relaxed("li.3")
    for net in source.inputs + source.outputs:
        found = by_net.get(net, [])
        placed = False
        if net in source.outputs:
            columns = sorted(column for name, column in straight if name == net)
            choices = [(column, side) for column in columns for side in ("bottom", "top")]
            choices += sorted((terminal.column, terminal.side) for terminal in found
                              if terminal.side != "middle" and terminal.column not in columns)
        else:
            columns = sorted({terminal.column for terminal in found if terminal.side == "middle"})
            choices = [(column, side) for side in ("bottom", "top") for column in columns]
        for column, side in choices:
            if crossed(column, side):
                continue
            x = slot_x(t, column)
            tracks = t.n_row_tracks if side == "bottom" else t.p_row_tracks
            if net in source.outputs and (net, column) in straight:
                lower, upper = strips[(column, "bottom")], strips[(column, "top")]
                stripe = Rect("li1", lower.x0, lower.y0, lower.x1, upper.y1, net)
                shapes = [shape for shape in layout.shapes if shape.layer == "li1" and shape.net == net and shape.x0 <= x <= shape.x1]
            elif net in source.outputs:
                stripe = strips[(column, side)]
                shapes = [stripe]
            else:
                pad = pads[column]
                y0, y1 = (snap(low_end), pad.y1) if side == "bottom" else (pad.y0, snap(high_end))
                stripe = Rect("li1", pad.x0, y0, pad.x1, y1, net)
                shapes = [stripe]
            points = [k for k in tracks if stripe.y0 + 0.085 <= t.track_y(k) <= stripe.y1 - 0.085][:2]
            if len(points) < 2:
                continue
            keep = [rect("met1", x, t.track_y(k), access[0], access[1], net) for k in points]
            if any(clashes(box, layout.shapes, rules) for box in keep) or clashes(stripe, layout.shapes, rules):
                continue
            if net not in source.outputs:
                layout.shapes.append(stripe)
            # The access boxes are kept out of cell met1 while routing, then dropped.
            layout.shapes += [Rect("met1", box.x0, box.y0, box.x1, box.y1, f"{net}@access") for box in keep]
            layout.pins[net] = shapes
            layout.labels.append((net, "li1", x, t.track_y(points[0])))
            layout.figures.setdefault("access", {})[net] = [(x, t.track_y(k)) for k in points]
            placed = True
            break
        if not placed:
            raise AssemblyError(f"{source.cell}: pin {net} has no column with two free met1 access points; change the placement hints")


def strip_access(layout):
    layout.shapes = [shape for shape in layout.shapes if not shape.net.endswith("@access")]


def _tap_cell(source, rules):
    t = rules.template
    width = snap(source.sites * t.site_width)
    layout = Layout(source.cell, width, t.height)
    _frame(layout, rules, gates=False)
    layout.shapes.append(Rect("psdm", 0.0, 0.0, width, t.nsdm_top))
    layout.shapes.append(Rect("nsdm", 0.0, t.psdm_bottom, width, t.height))
    end = rules.relaxed("licon.5a")
    length = snap(2 * rules.relaxed("licon.1") + rules.relaxed("licon.2") + 2 * end)
    x = snap((width - length) / 2)
    height = rules.relaxed("licon.1") + 2 * rules.relaxed("licon.7")
    for entry in source.taps:
        if entry.get("type") not in ("ptap", "ntap") or entry.get("net") not in RAILS:
            raise AssemblyError(f"{source.cell}: a tap needs type ptap or ntap and net VGND or VPWR")
        if entry["type"] == "ptap":
            y = snap(t.rail_width / 2 + rules.relaxed("li.3") + rules.relaxed("li.5") - rules.relaxed("licon.7"))
        else:
            y = snap(t.height - t.rail_width / 2 - rules.relaxed("li.3") - height)
        drawn = draw_tap(rules, entry["type"], x, y, length, net=entry["net"], implant=False)
        layout.shapes += drawn.shapes
        strip = drawn.shapes[-1]
        y0, y1 = (0.0, strip.y1) if entry["net"] == "VGND" else (strip.y0, t.height)
        layout.shapes.append(Rect("li1", strip.x0, y0, strip.x1, y1, entry["net"]))
    check_all(source.cell, layout.shapes, rules)
    layout.figures = {"sites": source.sites, "width_um": width, "area_um2": round(width * t.height, 4), "transistors": 0}
    return layout
