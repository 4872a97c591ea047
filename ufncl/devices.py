"""Rails, wells, implants, diffusion, contacts and gates of a placed row cell."""

from dataclasses import dataclass, field

from .geometry import Rect, rect, snap
from .primitives.fet import contact_column, gate_contact

RAILS = {"VGND": "bottom", "VPWR": "top"}
WELLS = ("VNB", "VPB")


class DrawingError(ValueError):
    pass


@dataclass
class Drawn:
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    # li1 of each contacted S/D, by (column, side), and of each gate contact, by column
    strips: dict = field(default_factory=dict)
    pads: dict = field(default_factory=dict)
    rails: dict = field(default_factory=dict)
    # S/D diffusion area of each net, in um2, for the LEF antenna figures
    diff_area: dict = field(default_factory=dict)


def frame(rules, width, gates):
    """Rails with their mcons, n-well, hvi and boundary of a cell of the given width."""
    t = rules.template
    drawn = Drawn()
    half = t.rail_width / 2
    for net, y in (("VGND", 0.0), ("VPWR", t.height)):
        for layer in ("li1", "met1"):
            shape = Rect(layer, 0.0, snap(y - half), width, snap(y + half), net)
            drawn.shapes.append(shape)
            drawn.rails.setdefault(net, []).append(shape)
        drawn.labels.append((net, "met1", snap(width / 2), y))
        cut = rules.relaxed("ct.1")
        for j in range(round(width / t.vertical_pitch)):
            drawn.shapes.append(rect("mcon", t.vertical_offset + j * t.vertical_pitch, y, cut, cut, net))
    drawn.shapes.append(Rect("nwell", 0.0, t.nwell_edge, width, t.nwell_top, "VPB"))
    drawn.shapes.append(Rect("hvi", 0.0, 0.0, width, t.nwell_top))
    drawn.shapes.append(Rect("boundary", 0.0, 0.0, width, t.height))
    drawn.labels.append(("VPB", "nwell", t.vertical_offset, snap(t.nwell_edge + 0.4)))
    drawn.labels.append(("VNB", "substrate", t.vertical_offset, snap((t.n_row_top + t.nwell_edge) / 2)))
    if gates:
        drawn.shapes.append(Rect("npc", 0.0, t.npc_bottom, width, t.npc_top))
    return drawn


def implants(rules, width):
    """The row cells' implant and hvntm strips, each the whole width of the cell."""
    t = rules.template
    return [Rect("nsdm", 0.0, 0.0, width, t.nsdm_top), Rect("hvntm", 0.0, 0.0, width, t.hvntm_top),
            Rect("psdm", 0.0, t.psdm_bottom, width, t.height)]


def check_sizes(source, rules):
    """Each device at the one W of its row and the one L that the gate pitch was chosen for, or an error naming it."""
    t = rules.template
    widths = {"nfet": ("N", t.n_row_width), "pfet": ("P", t.p_row_width)}
    length = rules.relaxed("poly.13")
    for device in source.devices.values():
        row, width = widths[device.kind]
        if abs(device.w - width) > 1e-6:
            raise DrawingError(f"{source.cell}: {device.name} has W = {device.w:g} um, but the {row} row draws every "
                               f"device at W = {width:g} um; give it W = {width:g}, or list a wider device as parallel devices")
        if abs(device.l - length) > 1e-6:
            raise DrawingError(f"{source.cell}: {device.name} has L = {device.l:g} um, but the gate pitch holds "
                               f"L = {length:g} um only")


def draw(source, placement, rules):
    """Every shape of the devices of a placed cell, and the li1 that the wiring starts from."""
    t = rules.template
    check_sizes(source, rules)
    # Every device has this L once its sizes pass, so the poly and the S/D areas take it from one place.
    length = rules.relaxed("poly.13")
    width = placement.width
    gates = [column for column in placement.columns if column.kind == "gate"]
    drawn = frame(rules, width, bool(gates))
    drawn.shapes += implants(rules, width)

    uses = placement.uses()
    ports = set(source.ports)

    def contacted(net):
        return net in ports or len(uses[net]) > 1

    # Diffusion runs
    rowspan = {"bottom": (t.n_row_bottom, t.n_row_top), "top": (t.p_row_bottom, t.p_row_top)}
    edge = rules.relaxed("licon.1") / 2 + rules.relaxed("licon.5a")
    for side, (low, high) in rowspan.items():
        run = []
        for column in placement.columns + [None]:
            if column is not None and column.nets.get(side):
                run.append(column)
                continue
            if run:
                diffusion = Rect("diff", snap(run[0].x - edge), low, snap(run[-1].x + edge), high)
                drawn.shapes.append(diffusion)
                _sd_areas(drawn.diff_area, run, side, diffusion, length)
            run = []

    # S/D contacts, clear of the rail li1 at the row's outer edge
    windows = {"bottom": (t.rail_width / 2 + rules.relaxed("li.3") + rules.relaxed("li.5"), t.n_row_top - rules.relaxed("licon.5c")),
               "top": (t.p_row_bottom + rules.relaxed("licon.5c"), t.height - t.rail_width / 2 - rules.relaxed("li.3") - rules.relaxed("li.5"))}
    for column in placement.columns:
        if column.kind != "sd":
            continue
        for side in ("bottom", "top"):
            net = column.nets.get(side)
            if not net or not contacted(net):
                continue
            cuts, strip = contact_column(rules, column.x, *windows[side], net=net)
            drawn.shapes += cuts + [strip]
            drawn.strips[(column.index, side)] = strip
            if RAILS.get(net) == side:
                y0, y1 = (0.0, strip.y1) if side == "bottom" else (strip.y0, t.height)
                drawn.shapes.append(Rect("li1", strip.x0, y0, strip.x1, y1, net))
            elif net in RAILS or net in WELLS:
                raise DrawingError(f"{source.cell}: {net} is on an S/D of the wrong row")

    # Gate poly over both rows, with one contact in the gate band
    cap = rules.relaxed("poly.8")
    band = t.gate_band_bottom
    for column in gates:
        net = column.gate
        sides = set(column.devices)
        bottom = t.n_row_bottom - cap if "bottom" in sides else band - rules.relaxed("licon.8")
        top = t.p_row_top + cap if "top" in sides else band + rules.relaxed("licon.1") + rules.relaxed("licon.8")
        drawn.shapes.append(Rect("poly", snap(column.x - length / 2), snap(bottom), snap(column.x + length / 2), snap(top), net))
        contact = gate_contact(rules, column.x, band, net)
        drawn.shapes += contact
        drawn.pads[column.index] = contact[1]
    return drawn


def _sd_areas(areas, run, side, diffusion, length):
    """Adds the diffusion of each S/D slot of one run, between the gate edges or the run's ends, to its net."""
    for position, column in enumerate(run):
        if column.kind != "sd":
            continue
        left = run[position - 1].x + length / 2 if position > 0 else diffusion.x0
        right = run[position + 1].x - length / 2 if position + 1 < len(run) else diffusion.x1
        net = column.nets[side]
        areas[net] = round(areas.get(net, 0.0) + (right - left) * diffusion.height, 6)
