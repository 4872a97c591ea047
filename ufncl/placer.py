"""Rows of a cell source laid out as columns of S/D and gate slots."""

from dataclasses import dataclass, field

from .geometry import snap

SIDES = ("bottom", "top")


class PlacementError(ValueError):
    pass


@dataclass
class Column:
    index: int
    x: float
    kind: str
    # Per side, the net of the S/D or gate slot, or None for no slot
    nets: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)

    @property
    def gate(self):
        return next((net for net in self.nets.values() if net), None) if self.kind == "gate" else None


@dataclass
class Placement:
    cell: str
    columns: list
    width: float

    def uses(self):
        """Each net's (column, kind, side) slots, in column order."""
        found = {}
        for column in self.columns:
            for side in SIDES:
                net = column.nets.get(side)
                if net:
                    found.setdefault(net, []).append((column.index, column.kind, side))
        return found


def slot_x(template, index):
    return snap(template.vertical_offset + template.vertical_pitch * (index + 1))


def place(source, template):
    """Columns of both rows in the order of the hints, with shared diffusion and flip marks applied."""
    rows = {"bottom": orient(source, source.n_row), "top": orient(source, source.p_row)}
    count = max(len(rows["bottom"]), len(rows["top"]))
    columns = []
    for index in range(count):
        slots = {side: rows[side][index] if index < len(rows[side]) else None for side in SIDES}
        kinds = {slot["kind"] for slot in slots.values() if slot}
        if len(kinds) > 1:
            raise PlacementError(f"{source.cell}: column {index} mixes a gate and an S/D column")
        kind = kinds.pop() if kinds else "empty"
        nets = {side: slot["net"] if slot else None for side, slot in slots.items()}
        if kind == "gate" and len({net for net in nets.values() if net}) > 1:
            raise PlacementError(f"{source.cell}: column {index} holds gates of {nets['bottom']} and {nets['top']}; "
                                 "change the placement so that each column has one gate net")
        devices = {side: slot.get("device") for side, slot in slots.items() if slot and slot.get("device")}
        columns.append(Column(index, slot_x(template, index), kind, nets, devices))
    width = snap(slot_x(template, count - 1) + template.vertical_offset + template.vertical_pitch)
    return Placement(source.cell, columns, width)


def orient(source, row):
    """The S/D and gate slots of one row, left to right. A break leaves one empty slot."""
    strips, current = [], []
    for index, name in enumerate(row):
        if name == "|":
            if not current or index == len(row) - 1:
                raise PlacementError(f"{source.cell}: a diffusion break must stand between two devices")
            strips.append(current)
            current = []
        else:
            current.append(source.devices[name])
    if current:
        strips.append(current)
    flipped = set(source.flip)
    slots = []
    for number, strip in enumerate(strips):
        if number:
            slots.append(None)
        chain = _chain(strip)
        names = " ".join(device.name for device in strip)
        if chain is None:
            # The longest run from the left that still chains names the pair where it breaks.
            length = max(k for k in range(1, len(strip)) if _chain(strip[:k]) is not None)
            before, after = strip[length - 1].name, strip[length].name
            raise PlacementError(f"{source.cell}: {before} and {after} share no S/D net after {names.split(' ' + after)[0]}; "
                                 f"add a break between them or change the order")
        marked = [index for index, device in enumerate(strip) if device.name in flipped]
        if marked:
            # A flip mark exchanges the sides that the device gets without it.
            fixed = {index: chain[index][::-1] for index in marked}
            chain = _chain(strip, fixed)
            if chain is None:
                devices = " ".join(strip[index].name for index in marked)
                raise PlacementError(f"{source.cell}: flipping {devices} leaves {names} sharing no S/D nets; "
                                     "move the device or add a break")
        for device, (left, right) in zip(strip, chain):
            if not slots or slots[-1] is None:
                slots.append({"kind": "sd", "net": left})
            slots.append({"kind": "gate", "net": device.gate, "device": device})
            slots.append({"kind": "sd", "net": right})
    return slots


def _chain(strip, fixed=None):
    """(left, right) nets of each device so that neighbours share their S/D, or None."""
    fixed = fixed or {}

    def extend(index, previous):
        if index == len(strip):
            return []
        device = strip[index]
        options = [fixed[index]] if index in fixed else [(device.source, device.drain), (device.drain, device.source)]
        for left, right in options:
            if previous is not None and left != previous:
                continue
            rest = extend(index + 1, right)
            if rest is not None:
                return [(left, right)] + rest
        return None

    return extend(0, None)
