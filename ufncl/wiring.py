"""Channel wiring of a placed row cell: track windows, stacks, trunks and pin landing places."""

from dataclasses import dataclass, field
from itertools import product

from .devices import RAILS
from .geometry import Rect, merged_faults, pair_fault, rect, snap
from .primitives.via import via_stack
from .router.channel import RoutingError, Terminal, densest, route

SPACING = {"li1": "li.3", "met1": "m1.2", "mcon": "ct.2"}
ACCESS = "@access"


class WiringError(ValueError):
    pass


class Obstacles:
    """Shapes by layer, for the spacing test of a new shape against other nets."""

    def __init__(self, rules, shapes=()):
        self.space = {layer: rules.relaxed(rule) for layer, rule in SPACING.items()}
        self.by_layer = {layer: [] for layer in SPACING}
        self.add(shapes)

    def add(self, shapes):
        for shape in shapes:
            if shape.layer in self.by_layer:
                self.by_layer[shape.layer].append(shape)

    def blocker(self, candidate, extra=()):
        """The first shape of another net that the candidate comes too close to, or None."""
        limit = self.space.get(candidate.layer)
        if limit is None:
            return None
        for group in (self.by_layer[candidate.layer], extra):
            for shape in group:
                if shape.layer == candidate.layer and shape.net != candidate.net and pair_fault(candidate, shape, limit):
                    return shape
        return None


def describe(shape, near=None):
    """A blocking shape in the words of an error message, placed at its point nearest the refused shape."""
    x, y = (shape.x0 + shape.x1) / 2, (shape.y0 + shape.y1) / 2
    if near is not None:
        x = min(max((near.x0 + near.x1) / 2, shape.x0), shape.x1)
        y = min(max((near.y0 + near.y1) / 2, shape.y0), shape.y1)
    x, y = snap(x), snap(y)
    if shape.net.endswith(ACCESS):
        return f"the {shape.layer} access place of pin {shape.net[:-len(ACCESS)]} at ({x:.3f}, {y:.3f})"
    return f"{shape.layer} of {shape.net or 'no net'} at ({x:.3f}, {y:.3f})"


@dataclass
class Result:
    shapes: list
    segments: list
    pins: dict
    labels: list
    figures: dict = field(default_factory=dict)


class Wiring:
    """Wires the S/D strips and gate pads of a drawn cell in one channel over the tracks between the rails."""

    def __init__(self, source, placement, drawn, rules):
        t = rules.template
        self.source, self.rules, self.template = source, rules, t
        self.cell = source.cell
        self.columns = placement.columns
        self.tracks = sorted(set(t.n_row_tracks) | set(t.gap_tracks) | set(t.p_row_tracks), reverse=True)
        self.shift = snap(t.met1_pitch / 2)
        self.flat_offset = snap((t.stack_li1_length - rules.relaxed("li.1")) / 2)
        self.trunk_width = rules.relaxed("m1.1")
        # An mcon with its met1 pad, where the block router lands on li1
        self.cut = rules.relaxed("ct.1")
        self.mcon_box = (self.cut + 2 * rules.relaxed("m1.5"), self.cut + 2 * rules.relaxed("m1.4"))
        self.shapes = list(drawn.shapes)
        self.strips, self.pads = drawn.strips, drawn.pads
        self.anchors, self.roles = {}, {}
        self.cache = {}
        self.local = {}
        self._terminals()
        self.obstacles = Obstacles(rules, self.shapes)

    # Terminals and what a stack joins in each column

    def _terminals(self):
        self.terminals = []
        for (index, side), strip in sorted(self.strips.items()):
            if strip.net in RAILS:
                continue
            self.terminals.append(Terminal(strip.net, index, side))
            self.anchors[(strip.net, index)] = [strip]
            self.roles.setdefault((strip.net, index), set()).add(side)
        for index, pad in sorted(self.pads.items()):
            self.terminals.append(Terminal(pad.net, index, "middle"))
            self.anchors[(pad.net, index)] = [pad]
            self.roles[(pad.net, index)] = {"middle"}
        # Both rows of one net in a column are joined straight through the gap.
        for (net, index), sides in self.roles.items():
            if sides == {"bottom", "top"}:
                lower, upper = self.strips[(index, "bottom")], self.strips[(index, "top")]
                straight = Rect("li1", lower.x0, lower.y0, lower.x1, upper.y1, net)
                self.shapes.append(straight)
                self.anchors[(net, index)] = [straight]
        self.columns_of = {}
        for terminal in self.terminals:
            self.columns_of.setdefault(terminal.net, set()).add(terminal.column)

    def role(self, net, column):
        sides = self.roles[(net, column)]
        return "straight" if len(sides) > 1 else next(iter(sides))

    def free(self, index, taken=()):
        """Whether a flat stack may reach into this column: it is empty or beyond the cell, and holds no joint."""
        return index not in taken and (index < 0 or index >= len(self.columns) or self.columns[index].kind == "empty")

    def roomy(self, column):
        """Whether a stack in this column may lie flat."""
        return self.free(column - 1) or self.free(column + 1)

    # Stacks

    def forms(self, column, track, role, taken=()):
        """Stack forms to try in a column, as (orientation, x offset, y shift).

        A flat stack reaches into an empty neighbour column, unless a stack
        of the trunks in play (a dogleg joint) is taken there.
        """
        up, down = ("upright", 0.0, self.shift), ("upright", 0.0, -self.shift)
        if role == "bottom" or role == "joint" or role == "straight":
            order = [down, up]
        elif role == "top":
            order = [up, down]
        else:
            pad = self.pads[column]
            order = [down, up] if self.template.track_y(track) > (pad.y0 + pad.y1) / 2 else [up, down]
        flat = []
        left, right = self.free(column - 1, taken), self.free(column + 1, taken)
        if left and right:
            flat.append(("flat", 0.0, 0.0))
        if right:
            flat.append(("flat", self.flat_offset, 0.0))
        if left:
            flat.append(("flat", -self.flat_offset, 0.0))
        # A flat stack covers one track only, so it comes first where it may lie.
        return flat + order

    def stack(self, net, column, track, form, anchors):
        """The shapes of one stack with the li1 that joins it to its anchors, and the stack's li1."""
        orientation, offset, shift = form
        x = self.columns[column].x
        drawn = via_stack(self.rules, snap(x + offset), snap(self.template.track_y(track) + shift), "met1", orientation, net)
        li = drawn.layer("li1")[0]
        wires = []
        for anchor in anchors:
            if anchor.y0 <= li.y0 and li.y1 <= anchor.y1:
                continue
            wires.append(Rect("li1", anchor.x0, snap(min(anchor.y0, li.y0)), anchor.x1, snap(max(anchor.y1, li.y1)), net))
        return drawn.shapes + wires, li

    def window(self, net, column):
        """Tracks that a stack of this terminal reaches clear of the other nets' shapes."""
        role = self.role(net, column)
        anchors = self.anchors[(net, column)]
        reach = set()
        for track in self.tracks:
            for form in self.forms(column, track, role):
                pieces, _ = self.stack(net, column, track, form, anchors)
                if not any(self.obstacles.blocker(piece) for piece in pieces):
                    reach.add(track)
                    break
        return reach

    # Trunks and the stacks of each column

    def trunk(self, segment):
        half = self.trunk_width / 2
        y = self.template.track_y(segment.track)
        return Rect("met1", snap(self.columns[segment.left].x - half), snap(y - half),
                    snap(self.columns[segment.right].x + half), snap(y + half), segment.net)

    def stacks_in(self, column, segments):
        """The stacks that a set of trunk pieces needs in one column, as (segment, role)."""
        found = []
        for segment in segments:
            if not segment.left <= column <= segment.right:
                continue
            own = self.columns_of[segment.net]
            if column in own:
                found.append((segment, self.role(segment.net, column)))
            elif column in (segment.left, segment.right):
                found.append((segment, "joint"))
        return sorted(found, key=lambda item: (item[1] == "joint", item[0].track, item[0].net))

    def solve(self, column, segments, trunks, beside):
        """Forms for every stack of one column that clear each other, the trunks and the static shapes.

        Stacks of different columns meet only through flat stacks, whose
        neighbours' shapes come in as beside. Returns the shapes of each stack,
        or the segment and refusal of the preferred forms.
        """
        stacks = self.stacks_in(column, segments)
        if not stacks:
            return {}
        x = self.columns[column].x
        if column not in self.local:
            self.local[column] = Obstacles(self.rules, [shape for shape in self.shapes if shape.x0 < x + 1.5 and shape.x1 > x - 1.5])
        static = self.local[column]
        near = [shape for shape in trunks + beside if shape.x0 < x + 1.0 and shape.x1 > x - 1.0]
        taken = {index for index in (column - 1, column + 1) if self.stacks_in(index, segments)}
        options = [self.forms(column, segment.track, role, taken) for segment, role in stacks]
        refusal = None
        for combination in product(*options):
            drawn, lis, blocker = {}, {}, None
            for (segment, role), form in zip(stacks, combination):
                if role == "joint":
                    anchors = [li for (other, _), li in lis.items() if other.net == segment.net]
                else:
                    anchors = self.anchors[(segment.net, column)]
                pieces, li = self.stack(segment.net, column, segment.track, form, anchors)
                placed = [shape for shapes in drawn.values() for shape in shapes]
                blocker, piece = next(((found, piece) for piece in pieces
                                       if (found := static.blocker(piece, near + placed))), (None, None))
                if blocker is not None:
                    refusal = refusal or (segment, blocker, piece)
                    break
                drawn[(segment, column)] = pieces
                lis[(segment, column)] = li
            if blocker is None and (notch := self._notch(drawn, near)):
                blocker = notch
                refusal = refusal or (stacks[0][0], notch, None)
            if blocker is None:
                return drawn
        segment, blocker, piece = refusal
        return segment, f"the stack of {segment.net} in column {column} meets {describe(blocker, piece)}"

    def _notch(self, drawn, near):
        """A shape of the same net that the new stacks leave a notch against once merged, or None."""
        pieces = [shape for shapes in drawn.values() for shape in shapes]
        nets = {shape.net for shape in pieces}
        x0, x1 = min(shape.x0 for shape in pieces) - 1.0, max(shape.x1 for shape in pieces) + 1.0
        local = pieces + [shape for shape in self.shapes + near
                          if shape.net in nets and shape.x1 > x0 and shape.x0 < x1 and shape.layer in SPACING]
        new = {id(shape) for shape in pieces}
        for layer in SPACING:
            for a, b, _ in merged_faults(local, layer, self.obstacles.space[layer]):
                if a.net == b.net and (id(a) in new or id(b) in new):
                    return b if id(a) in new else a
        return None

    def fits(self, segment, placed):
        trunk = self.trunk(segment)
        if blocker := self.obstacles.blocker(trunk):
            return f"the trunk meets {describe(blocker, trunk)}"
        # Columns solved again in a new order after a backtrack may no longer fit together.
        if failed := self._refresh(placed):
            return f"{failed[1]}, with the trunks placed before it solved again after a backtrack"
        segments = list(placed) + [segment]
        trunks = [self.trunk(other) for other in segments]
        columns = range(max(0, segment.left - 2), min(len(self.columns), segment.right + 3))
        solved = {}
        for column in columns:
            beside = self._beside(column, solved)
            result = self.solve(column, segments, trunks, beside)
            if isinstance(result, tuple):
                owner, text = result
                return text if owner == segment else f"{text}, with this trunk in place"
            solved[column] = result
        for column, result in solved.items():
            self.cache[column] = (self._key(column, segments), result)
        return None

    def _key(self, column, segments):
        return frozenset(segment for segment, _ in self.stacks_in(column, segments))

    def _beside(self, column, solved):
        shapes = []
        # A flat stack reaches across an empty column, so shapes two columns away count.
        for index in (column - 2, column - 1, column + 1, column + 2):
            if index in solved:
                shapes += [shape for pieces in solved[index].values() for shape in pieces]
            elif index in self.cache:
                shapes += [shape for pieces in self.cache[index][1].values() for shape in pieces]
        return shapes

    def _refresh(self, placed):
        """Solve again each column whose stacks changed since it was last solved, as after a backtrack.

        Returns None, or the first column that does not solve and why. That
        column and the stale ones after it stay out of the cache, so the next
        call solves them again.
        """
        trunks = [self.trunk(other) for other in placed]
        keys = {column: self._key(column, placed) for column in range(len(self.columns))}
        stale = [column for column, key in keys.items() if column not in self.cache or self.cache[column][0] != key]
        # Stale shapes must not stand beside the columns solved again.
        for column in stale:
            self.cache.pop(column, None)
        for column in stale:
            result = self.solve(column, placed, trunks, self._beside(column, {}))
            if isinstance(result, tuple):
                return column, result[1]
            self.cache[column] = (keys[column], result)
        return None

    # The whole channel

    def stack_gap(self):
        """Least track step between a bottom and a top stack of two nets in one column."""
        t = self.template
        width = self.rules.relaxed("li.1")
        lower = Rect("li1", 0.0, t.n_row_bottom, width, t.n_row_top, "lower")
        upper = Rect("li1", 0.0, t.p_row_bottom, width, t.p_row_top, "upper")
        up, down = ("upright", 0.0, self.shift), ("upright", 0.0, -self.shift)
        probe = Obstacles(self.rules)
        tracks = sorted(self.tracks)
        for step in range(1, len(tracks)):
            for low in tracks[:-step]:
                for low_form in (down, up):
                    bottom = via_stack(self.rules, width / 2, snap(t.track_y(low) + low_form[2]), "met1", "upright", "lower").shapes
                    for high_form in (up, down):
                        top = via_stack(self.rules, width / 2, snap(t.track_y(low + step) + high_form[2]), "met1", "upright", "upper").shapes
                        probe.by_layer = {layer: [] for layer in SPACING}
                        probe.add(bottom + [lower])
                        if not any(probe.blocker(shape) for shape in top + [upper]):
                            return step
        raise WiringError(f"{self.cell}: no two stacks fit one column")

    def stack_cover(self):
        """Tracks that a shifted upright stack covers in its column."""
        t = self.template
        middle = self.tracks[len(self.tracks) // 2]
        pad = via_stack(self.rules, 0.0, snap(t.track_y(middle) + self.shift), "met1", "upright", "stack").layer("met1")[0]
        half = self.trunk_width / 2
        probe = Obstacles(self.rules, [pad])
        return sum(1 for track in self.tracks
                   if probe.blocker(Rect("met1", -0.5, snap(t.track_y(track) - half), 0.5, snap(t.track_y(track) + half), "trunk")))

    def prepare(self):
        """The nets that the channel wires, with the pins' access places reserved before any trunk is placed."""
        wired = sorted(net for net, columns in self.columns_of.items() if len(columns) > 1)
        self._reserve_pins(set(wired))
        self.obstacles = Obstacles(self.rules, self.shapes)
        self.local = {}
        return wired

    def run(self):
        wired = self.prepare()
        windows = {(net, column): self.window(net, column) for net in wired for column in sorted(self.columns_of[net])}
        terminals = [terminal for terminal in self.terminals if terminal.net in wired]
        flat = {column.index for column in self.columns if self.roomy(column.index)}
        cover = self.stack_cover()
        busy = {index for index, _ in self.strips} | set(self.pads)
        try:
            segments = route(self.cell, terminals, self.tracks, windows=windows, gap=self.stack_gap(), cover=cover,
                             flat=flat, fits=self.fits, busy=busy)
        except RoutingError as error:
            raise WiringError(str(error)) from error
        if failed := self._refresh(segments):
            column, text = failed
            raise WiringError(f"{self.cell}: the routed channel does not solve in column {column} ({text}), "
                              "although the search accepted every trunk; this is a fault of the wiring, not of the hints")
        self.shapes += [self.trunk(segment) for segment in segments]
        self.shapes += [shape for _, result in self.cache.values() for pieces in result.values() for shape in pieces]
        self.shapes = [shape for shape in self.shapes if not shape.net.endswith(ACCESS)]
        load, column, _ = densest(terminals, cover=cover, flat=flat)
        pieces = {}
        for segment in segments:
            pieces.setdefault(segment.net, []).append(segment)
        figures = {"tracks": sorted({segment.track for segment in segments}), "density": load, "densest_column": column,
                   "doglegs": sorted(net for net, found in pieces.items() if len(found) > 1)}
        pins, labels, access = self._pins()
        figures["access"] = access
        return Result(self.shapes, segments, pins, labels, figures)

    # Pins

    def _reserve_pins(self, wired):
        """An input or output wired within one column gets li1 over a row and two access places kept free."""
        t, rules = self.template, self.rules
        low_end = t.rail_width / 2 + rules.relaxed("li.3")
        high_end = t.height - t.rail_width / 2 - rules.relaxed("li.3")
        for net in self.source.inputs + self.source.outputs:
            if net in wired:
                continue
            if net not in self.columns_of:
                raise WiringError(f"{self.cell}: pin {net} reaches no gate or contacted S/D")
            column = min(self.columns_of[net])
            x = self.columns[column].x
            if self.role(net, column) == "middle":
                pad = self.pads[column]
                stripes = [Rect("li1", pad.x0, snap(low_end), pad.x1, pad.y1, net), Rect("li1", pad.x0, pad.y0, pad.x1, snap(high_end), net)]
            else:
                stripes = self.anchors[(net, column)]
            present = Obstacles(rules, self.shapes)
            for stripe in stripes:
                half = self.cut / 2
                points = [k for k in self.tracks if stripe.y0 + half <= t.track_y(k) <= stripe.y1 - half][:2]
                boxes = [rect("met1", x, t.track_y(k), *self.mcon_box, net + ACCESS) for k in points]
                if len(points) < 2 or any(present.blocker(box.with_net(net)) for box in boxes):
                    continue
                if stripe not in self.shapes:
                    self.shapes.append(stripe)
                self.shapes += boxes
                break
            else:
                raise WiringError(f"{self.cell}: pin {net} has no column with two free access places; change the placement hints")

    def _pins(self):
        """Every li1 and met1 shape of each pin, its label and its landing places on the vertical tracks."""
        t, rules = self.template, self.rules
        pins, labels, access = {}, [], {}
        for net in RAILS:
            pins[net] = [shape for shape in self.shapes if shape.layer == "met1" and shape.net == net]
        via_box = (rules.relaxed("via.1a") + 2 * rules.relaxed("via.5a"), rules.relaxed("via.1a") + 2 * rules.relaxed("via.4a"))
        for net in self.source.inputs + self.source.outputs:
            own = [shape for shape in self.shapes if shape.net == net and shape.layer in ("li1", "met1")]
            others = Obstacles(rules, [shape for shape in self.shapes if shape.layer == "met1" and shape.net != net])
            places = []
            for column in self.columns:
                for track in sorted(self.tracks):
                    x, y = column.x, t.track_y(track)
                    if any(_covers(shape, x, y, 0.0) for shape in own if shape.layer == "met1"):
                        layer, box = "met1", rect("met1", x, y, *via_box, net)
                    elif any(_covers(shape, x, y, self.cut / 2) for shape in own if shape.layer == "li1"):
                        layer, box = "li1", rect("met1", x, y, *self.mcon_box, net)
                    else:
                        continue
                    if not others.blocker(box):
                        places.append([x, y, layer])
            if len(places) < 2:
                raise WiringError(f"{self.cell}: pin {net} offers {len(places)} landing place"
                                  f"{'s' if len(places) != 1 else ''} on the vertical tracks, under two; change the placement hints")
            pins[net] = own
            label = next(shape for shape in own if shape.layer == "li1")
            labels.append((net, "li1", snap((label.x0 + label.x1) / 2), snap((label.y0 + label.y1) / 2)))
            access[net] = places
        return pins, labels, access


def _covers(shape, x, y, half):
    return shape.x0 <= x - half + 1e-9 and x + half <= shape.x1 + 1e-9 and shape.y0 <= y - half + 1e-9 and y + half <= shape.y1 + 1e-9

