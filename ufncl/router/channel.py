"""Constrained left-edge channel router with track windows, weighted vertical constraints and doglegs."""

from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass
from typing import Callable, Iterable

import networkx as nx

SIDES = ("top", "bottom", "middle")
TRIES = 4000


@dataclass(frozen=True)
class Terminal:
    """A net's contact point in one column of the channel.

    | Field  | Meaning                                        |
    |--------|------------------------------------------------|
    | net    | Net name.                                      |
    | column | Column index counted from 0 at the left edge.  |
    | side   | "top", "bottom" or "middle".                   |

    A "middle" terminal sits inside the channel (a gate contact). It widens
    the trunk but sets no vertical constraint.
    """

    net: str
    column: int
    side: str


@dataclass(frozen=True)
class Segment:
    """A trunk placed on one track.

    | Field | Meaning                                             |
    |-------|-----------------------------------------------------|
    | net   | Net name. Both pieces of a dogleg keep it.          |
    | track | Track number taken from the caller's list.          |
    | left  | First column of the trunk.                          |
    | right | Last column of the trunk. Equals left for one column. |
    """

    net: str
    track: int
    left: int
    right: int


class RoutingError(Exception):
    """The channel cannot be routed with the given tracks."""


@dataclass(frozen=True, order=True)
class _Trunk:
    # Field order gives the left-edge scan order.
    left: int
    net: str
    right: int

    def covers(self, column: int) -> bool:
        return self.left <= column <= self.right


# fits(candidate, placed) returns None when the candidate fits, or why it does not.
Fits = Callable[[Segment, list[Segment]], "str | None"]


def route(cell: str, terminals: list[Terminal], tracks: list[int], *,
          windows: dict[str, Iterable[int]] | None = None, gap: int = 1, cover: int = 1,
          flat: Iterable[int] = (), fits: Fits | None = None, busy: Iterable[int] = (),
          tries: int = TRIES) -> list[Segment]:
    """Assign every trunk of a channel to a track.

    | Argument  | Meaning                                                      |
    |-----------|--------------------------------------------------------------|
    | cell      | Cell name, used in error messages.                           |
    | terminals | Terminals of all nets. Order does not matter.                |
    | tracks    | Track numbers from the top of the channel to the bottom.     |
    | windows   | Optional map from a net, or from a (net, column) terminal,   |
    |           | to the tracks that it reaches. A trunk piece may use the     |
    |           | tracks that every terminal within its span reaches.          |
    | gap       | Least track step between a top and a bottom trunk that meet  |
    |           | in one column.                                               |
    | cover     | Tracks that a stack covers in the column of its terminal.    |
    | flat      | Columns where a stack covers one track only.                 |
    | fits      | Optional check fits(candidate, placed) -> None or a reason.  |
    | busy      | Columns that hold no dogleg, beside the terminal ones.       |
    | tries     | Most candidate tracks that the search may try.               |

    The result holds one Segment per trunk, or two for a doglegged net,
    ordered by track from the top and then by left column. A net whose
    terminals all lie in one column with none in the middle gets no segment.

    | Error        | Raised when                                           |
    |--------------|-------------------------------------------------------|
    | ValueError   | The input is malformed.                               |
    | RoutingError | The density exceeds the tracks, a vertical constraint |
    |              | cycle has no free column for a dogleg, or a trunk is  |
    |              | left without a track.                                 |
    """
    tracks = list(tracks)
    _check_tracks(cell, tracks)
    permitted = _check_windows(cell, windows, tracks)
    for name, value, least in (("gap", gap, 1), ("cover", cover, 1), ("tries", tries, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise ValueError(f"{cell}: {name} must be a whole number of at least {least}, not {value!r}")
    tops, bottoms, middles, occupied, spans = _collect(cell, terminals)
    occupied = occupied | set(busy)
    ends = {net: tops[net] | bottoms[net] | middles[net] for net in spans}

    trunks = sorted(_Trunk(left, net, right) for net, (left, right) in spans.items())
    costs = _Costs(ends, cover, set(flat))
    _check_density(cell, trunks, len(tracks), costs)
    reach = {trunk: _window(permitted, trunk, ends[trunk.net], tracks) for trunk in trunks}
    # A trunk that reaches no track at all is left to the search, whose error says so track by track.
    for group in sorted(filter(None, set(reach.values())), key=sorted):
        _check_density(cell, [trunk for trunk in trunks if reach[trunk] <= group], len(group), costs)
    trunks = _break_cycles(cell, trunks, tops, bottoms, occupied)
    graph = _constraint_graph(trunks, tops, bottoms)
    sides = {net: _preference(tops[net], bottoms[net]) for net in spans}
    reach = {trunk: _window(permitted, trunk, ends[trunk.net], tracks) for trunk in trunks}
    load, column, _ = _densest(sorted(_Trunk(left, net, right) for net, (left, right) in spans.items()), costs)
    search = _Search(cell, trunks, graph, tracks, reach, gap, fits, tries, sides)
    search.summary = f"channel density {load} at column {column} on {len(tracks)} track{'s' if len(tracks) != 1 else ''}"
    return search.run()


# Input checks

def _check_tracks(cell: str, tracks: list[int]) -> None:
    if not tracks:
        raise ValueError(f"{cell}: the track list is empty")
    for track in tracks:
        if isinstance(track, bool) or not isinstance(track, int):
            raise ValueError(f"{cell}: track {track!r} is not an integer")
    if len(set(tracks)) != len(tracks):
        twice = next(track for track in tracks if tracks.count(track) > 1)
        raise ValueError(f"{cell}: track {twice} is listed twice")


def _check_windows(cell: str, windows: dict | None, tracks: list[int]) -> dict:
    permitted = {}
    for key, chosen in (windows or {}).items():
        chosen = frozenset(chosen)
        name = key if isinstance(key, str) else f"{key[0]} in column {key[1]}"
        unknown = sorted(chosen - set(tracks), key=repr)
        if unknown:
            names = ", ".join(str(track) for track in unknown)
            raise ValueError(f"{cell}: the window of net {name} names {names}, which are not in the track list")
        permitted[key] = chosen
    return permitted


def _window(permitted: dict, trunk: "_Trunk", ends: set[int], tracks: list[int]) -> frozenset[int]:
    """Tracks that every terminal of a trunk piece reaches."""
    window = permitted.get(trunk.net, frozenset(tracks))
    for column in sorted(ends):
        if trunk.covers(column):
            window = window & permitted.get((trunk.net, column), frozenset(tracks))
    return window


def _collect(cell: str, terminals: Iterable[Terminal]):
    """Sort terminals by net and side, and find each trunk's span."""
    tops: dict[str, set[int]] = defaultdict(set)
    bottoms: dict[str, set[int]] = defaultdict(set)
    middles: dict[str, set[int]] = defaultdict(set)
    columns: dict[str, set[int]] = defaultdict(set)
    owner: dict[tuple[int, str], str] = {}
    for terminal in terminals:
        net, column, side = terminal.net, terminal.column, terminal.side
        if not isinstance(net, str) or not net:
            raise ValueError(f"{cell}: a terminal has no net name ({terminal!r})")
        if side not in SIDES:
            raise ValueError(f"{cell}: net {net} has a terminal on unknown side {side!r} at column {column}")
        if isinstance(column, bool) or not isinstance(column, int) or column < 0:
            raise ValueError(f"{cell}: net {net} has a terminal at bad column {column!r}")
        if side != "middle":
            other = owner.setdefault((column, side), net)
            if other != net:
                first, second = sorted((net, other))
                raise ValueError(f"{cell}: nets {first} and {second} both have a {side} terminal at column {column}")
        {"top": tops, "bottom": bottoms, "middle": middles}[side][net].add(column)
        columns[net].add(column)

    occupied = set().union(*columns.values()) if columns else set()
    spans = {}
    for net, used in columns.items():
        # A straight vertical needs no trunk.
        if len(used) > 1 or middles[net]:
            spans[net] = (min(used), max(used))
    return tops, bottoms, middles, occupied, spans


def _preference(tops: set[int], bottoms: set[int]) -> str:
    """Which end of the track list a net fills from: its own row's end for a one-row net."""
    if bottoms and not tops:
        return "bottom"
    return "top"


# Density

class _Costs:
    """Tracks that a trunk takes in one column: a stack covers more than its own track."""

    def __init__(self, ends, cover, flat):
        self.ends, self.cover, self.flat = ends, cover, flat

    def __call__(self, trunk: _Trunk, column: int) -> int:
        if column in self.ends.get(trunk.net, ()) and column not in self.flat:
            return self.cover
        return 1


def densest(terminals: Iterable[Terminal], *, cover: int = 1, flat: Iterable[int] = ()):
    """The greatest load of one column of a channel, the lowest such column and the nets that cross it."""
    tops, bottoms, middles, _, spans = _collect("channel", terminals)
    ends = {net: tops[net] | bottoms[net] | middles[net] for net in spans}
    trunks = sorted(_Trunk(left, net, right) for net, (left, right) in spans.items())
    return _densest(trunks, _Costs(ends, cover, set(flat)))


def _densest(trunks: list[_Trunk], cost: _Costs):
    best_column, best_load, best_nets = None, 0, []
    if not trunks:
        return best_load, best_column, best_nets
    for column in range(min(t.left for t in trunks), max(t.right for t in trunks) + 1):
        here = [t for t in trunks if t.covers(column)]
        load = sum(cost(t, column) for t in here)
        if load > best_load:
            best_column, best_load, best_nets = column, load, sorted(t.net for t in here)
    return best_load, best_column, best_nets


def _check_density(cell: str, trunks: list[_Trunk], capacity: int, cost: _Costs) -> None:
    load, column, nets = _densest(trunks, cost)
    if load > capacity:
        raise RoutingError(
            f"{cell}: channel density {load} at column {column} "
            f"exceeds the {capacity} track{'s' if capacity != 1 else ''} (nets {', '.join(nets)})")


# Vertical constraints

def _constraint_graph(trunks: Iterable[_Trunk], tops, bottoms) -> nx.DiGraph:
    """Build the graph with an edge from each trunk to every trunk below it."""
    graph = nx.DiGraph()
    trunks = sorted(trunks)
    graph.add_nodes_from(trunks)
    upper: dict[int, list[_Trunk]] = defaultdict(list)
    lower: dict[int, list[_Trunk]] = defaultdict(list)
    for trunk in trunks:
        for column in sorted(tops.get(trunk.net, ())):
            if trunk.covers(column):
                upper[column].append(trunk)
        for column in sorted(bottoms.get(trunk.net, ())):
            if trunk.covers(column):
                lower[column].append(trunk)
    for column in sorted(upper):
        for above in upper[column]:
            for below in lower.get(column, ()):
                if above.net == below.net:
                    continue
                if graph.has_edge(above, below):
                    graph[above][below]["columns"].append(column)
                else:
                    graph.add_edge(above, below, columns=[column])
    return graph


def _break_cycles(cell: str, trunks: list[_Trunk], tops, bottoms,
                  occupied: set[int]) -> list[_Trunk]:
    """Split trunks with doglegs until the constraint graph has no cycle."""
    while True:
        graph = _constraint_graph(trunks, tops, bottoms)
        try:
            cycle = nx.find_cycle(graph)
        except nx.NetworkXNoCycle:
            return sorted(trunks)
        split = _dogleg(graph, cycle, tops, bottoms, occupied)
        if split is None:
            nets = ", ".join(sorted({edge[0].net for edge in cycle}))
            columns = [c for edge in cycle for c in graph.edges[edge]["columns"]]
            raise RoutingError(
                f"{cell}: vertical constraint cycle among nets {nets} with no "
                f"free column for a dogleg (columns {min(columns)} to {max(columns)})")
        old, pieces = split
        trunks = [t for t in trunks if t != old] + list(pieces)


def _dogleg(graph: nx.DiGraph, cycle, tops, bottoms, occupied: set[int]):
    """Pick the first net in name order and its lowest free column that break the cycle."""
    neighbours = {}
    for index, (trunk, after) in enumerate(cycle):
        before = cycle[index - 1][0]
        neighbours[trunk] = (before, after)
    for trunk in sorted(neighbours, key=lambda t: (t.net, t.left)):
        before, after = neighbours[trunk]
        for column in range(trunk.left + 1, trunk.right):
            if column in occupied:
                continue
            pieces = (_Trunk(trunk.left, trunk.net, column),
                      _Trunk(column, trunk.net, trunk.right))
            local = _constraint_graph({before, after, *pieces}, tops, bottoms)
            # The cycle survives if one piece keeps both of its edges.
            if not any(local.has_edge(before, piece) and local.has_edge(piece, after)
                       for piece in pieces):
                return trunk, pieces
    return None


# Track assignment

class _Search:
    """Trunks one at a time, the one with the fewest tracks left first, with a bounded backtrack.

    Positions count from 0 at the top of the track list. A trunk below another
    in the constraint graph lies at least gap positions lower.
    """

    def __init__(self, cell, trunks, graph, tracks, reach, gap, fits, tries, sides):
        self.cell, self.graph, self.tracks, self.gap, self.fits = cell, graph, tracks, gap, fits
        self.trunks = sorted(trunks)
        self.sides = sides
        self.left = tries
        self.position = {track: index for index, track in enumerate(tracks)}
        self.window = {t: frozenset(self.position[k] for k in reach[t]) for t in self.trunks}
        self.order = list(nx.topological_sort(graph)) if self.trunks else []
        self.level: dict[_Trunk, int] = {}
        self.segments: dict[_Trunk, Segment] = {}
        self.deepest = None
        self.summary = ""
        self.cut = False

    def run(self) -> list[Segment]:
        if not self._search():
            raise RoutingError(self._failure())
        return sorted(self.segments.values(), key=lambda s: (self.position[s.track], s.left, s.net))

    # Bounds from the graph and the trunks placed so far
    def _bounds(self):
        low, high = {}, {}
        for trunk in self.order:
            floor = min(self.window[trunk], default=len(self.tracks))
            for above in self.graph.predecessors(trunk):
                floor = max(floor, low[above] + self.gap)
            low[trunk] = self.level.get(trunk, floor)
        for trunk in reversed(self.order):
            ceiling = max(self.window[trunk], default=-1)
            for below in self.graph.successors(trunk):
                ceiling = min(ceiling, high[below] - self.gap)
            high[trunk] = self.level.get(trunk, ceiling)
        return low, high

    def _why_not(self, trunk, index, low, high):
        """Why a position is closed to a trunk before any geometry is drawn, or None."""
        if index not in self.window[trunk]:
            return "outside the tracks that its terminals reach"
        for other, level in self.level.items():
            if level == index and other.net != trunk.net and other.left <= trunk.right and trunk.left <= other.right:
                return f"taken by {other.net} at {_span_text(other)}"
        if index < low[trunk]:
            above = [a for a in self.graph.predecessors(trunk)]
            names = ", ".join(sorted({a.net for a in above})) or "the window"
            return f"must lie {self.gap} track{'s' if self.gap != 1 else ''} below {names}"
        if index > high[trunk]:
            below = [b for b in self.graph.successors(trunk)]
            names = ", ".join(sorted({b.net for b in below})) or "the window"
            return f"must lie {self.gap} track{'s' if self.gap != 1 else ''} above {names}"
        return None

    def _open(self, trunk, low, high):
        return [index for index in range(len(self.tracks)) if self._why_not(trunk, index, low, high) is None]

    def _search(self) -> bool:
        waiting = [trunk for trunk in self.trunks if trunk not in self.level]
        if not waiting:
            return True
        low, high = self._bounds()
        choices = {trunk: self._open(trunk, low, high) for trunk in waiting}
        trunk = min(waiting, key=lambda t: (len(choices[t]), t))
        if self.sides[trunk.net] == "bottom":
            candidates = list(reversed(choices[trunk]))
        else:
            candidates = choices[trunk]
        refusals = {}
        for index in candidates:
            if self.left <= 0:
                self.cut = True
                break
            self.left -= 1
            segment = Segment(trunk.net, self.tracks[index], trunk.left, trunk.right)
            reason = self.fits(segment, list(self.segments.values())) if self.fits else None
            if reason:
                refusals[index] = reason
                continue
            self.level[trunk] = index
            self.segments[trunk] = segment
            if self._search():
                return True
            del self.level[trunk]
            del self.segments[trunk]
            refusals[index] = "no room for the trunks after it"
        depth = len(self.level)
        if self.deepest is None or depth > self.deepest[0]:
            texts = []
            for index, track in enumerate(self.tracks):
                reason = refusals.get(index) or self._why_not(trunk, index, low, high) or "not tried, the search ran out of tries"
                texts.append(f"track {track}: {reason}")
            self.deepest = (depth, trunk, texts)
        return False

    def _failure(self) -> str:
        _, trunk, texts = self.deepest
        spent = " after the search ran out of tries" if self.cut else ""
        summary = f"; {self.summary}" if self.summary else ""
        return (f"{self.cell}: no track for net {trunk.net} at {_span_text(trunk)}{spent} "
                f"({'; '.join(texts)}{summary})")


def _span_text(trunk: _Trunk) -> str:
    if trunk.left == trunk.right:
        return f"column {trunk.left}"
    return f"columns {trunk.left} to {trunk.right}"
