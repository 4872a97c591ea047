"""Constrained left-edge channel router with doglegs, free of geometry."""

from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass
from typing import Callable, Iterable

import networkx as nx

SIDES = ("top", "bottom", "middle")


@dataclass(frozen=True)
class Terminal:
    """A net's contact point in one column of the channel.

    | Field  | Meaning                                        |
    |--------|------------------------------------------------|
    | net    | Net name.                                      |
    | column | Column index counted from 0 at the left edge.  |
    | side   | "top", "bottom" or "middle".                   |

    A "middle" terminal sits inside the channel (a gate contact or a pin in
    a band). It widens the trunk but sets no vertical constraint.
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


Fits = Callable[[Segment, list[Segment]], bool]

_REASONS = {
    "vertical": "blocked by the vertical constraints",
    "overlap": "crowded out by other trunks",
    "allowed": "left out by the allowed-track restriction",
    "fits": "refused by the fits predicate",
}


def route(cell: str, terminals: list[Terminal], tracks: list[int], *,
          allowed: dict[str, list[int]] | None = None,
          fits: Fits | None = None, busy: Iterable[int] = ()) -> list[Segment]:
    """Assign every trunk of a channel to a track.

    | Argument  | Meaning                                                  |
    |-----------|----------------------------------------------------------|
    | cell      | Cell name, used in error messages.                       |
    | terminals | Terminals of all nets. Order does not matter.            |
    | tracks    | Track numbers from the top of the channel to the bottom. |
    | allowed   | Optional map from a net to the tracks it may use.        |
    | fits      | Optional predicate fits(candidate, placed) -> bool.      |
    | busy      | Columns that hold no dogleg, beside the terminal ones.   |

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
    permitted = _check_allowed(cell, allowed, tracks)
    tops, bottoms, occupied, spans = _collect(cell, terminals)
    occupied = occupied | set(busy)

    trunks = sorted(_Trunk(left, net, right) for net, (left, right) in spans.items())
    _check_density(cell, trunks, len(tracks))
    for group in sorted(filter(None, set(permitted.values())), key=sorted):
        _check_density(cell, [trunk for trunk in trunks if permitted.get(trunk.net) == group], len(group))
    trunks = _break_cycles(cell, trunks, tops, bottoms, occupied)
    graph = _constraint_graph(trunks, tops, bottoms)
    return _left_edge(cell, trunks, graph, tracks, permitted, fits)


# Input checks

def _check_tracks(cell: str, tracks: list[int]) -> None:
    if not tracks:
        raise ValueError(f"{cell}: the track list is empty")
    for track in tracks:
        if isinstance(track, bool) or not isinstance(track, int):
            raise ValueError(f"{cell}: track {track!r} is not an integer")
    seen = set()
    for track in tracks:
        if track in seen:
            raise ValueError(f"{cell}: track {track} is listed twice")
        seen.add(track)


def _check_allowed(cell: str, allowed: dict[str, Iterable[int]] | None,
                   tracks: list[int]) -> dict[str, frozenset[int]]:
    permitted = {}
    for net, chosen in (allowed or {}).items():
        chosen = frozenset(chosen)
        unknown = sorted(chosen - set(tracks), key=repr)
        if unknown:
            names = ", ".join(str(track) for track in unknown)
            raise ValueError(
                f"{cell}: the allowed tracks of net {net} name {names}, "
                f"which are not in the track list")
        permitted[net] = chosen
    return permitted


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
            raise ValueError(
                f"{cell}: net {net} has a terminal on unknown side {side!r} "
                f"at column {column}")
        if isinstance(column, bool) or not isinstance(column, int) or column < 0:
            raise ValueError(
                f"{cell}: net {net} has a terminal at bad column {column!r}")
        if side != "middle":
            other = owner.setdefault((column, side), net)
            if other != net:
                first, second = sorted((net, other))
                raise ValueError(
                    f"{cell}: nets {first} and {second} both have a {side} "
                    f"terminal at column {column}")
        {"top": tops, "bottom": bottoms, "middle": middles}[side][net].add(column)
        columns[net].add(column)

    occupied = set().union(*columns.values()) if columns else set()
    spans = {}
    for net, used in columns.items():
        # A straight vertical needs no trunk.
        if len(used) > 1 or middles[net]:
            spans[net] = (min(used), max(used))
    return tops, bottoms, occupied, spans


# Density

def _check_density(cell: str, trunks: list[_Trunk], capacity: int) -> None:
    if not trunks:
        return
    best_column, best_nets = None, []
    for column in range(min(t.left for t in trunks), max(t.right for t in trunks) + 1):
        nets = [t.net for t in trunks if t.covers(column)]
        if len(nets) > len(best_nets):
            best_column, best_nets = column, nets
    if len(best_nets) > capacity:
        names = ", ".join(sorted(best_nets))
        raise RoutingError(
            f"{cell}: channel density {len(best_nets)} at column {best_column} "
            f"exceeds the {capacity} track{'s' if capacity != 1 else ''} "
            f"(nets {names})")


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

def _left_edge(cell: str, trunks: list[_Trunk], graph: nx.DiGraph,
               tracks: list[int], permitted: dict[str, frozenset[int]],
               fits: Fits | None) -> list[Segment]:
    placed: list[Segment] = []
    level: dict[_Trunk, int] = {}
    refusals: dict[_Trunk, set[str]] = {trunk: set() for trunk in trunks}
    waiting = sorted(trunks)
    for index, track in enumerate(tracks):
        if not waiting:
            break
        on_track: list[_Trunk] = []
        for trunk in waiting:
            reason = _refusal(trunk, index, track, graph, level, on_track,
                              permitted, fits, placed)
            if reason:
                refusals[trunk].add(reason)
                continue
            on_track.append(trunk)
            level[trunk] = index
            placed.append(Segment(trunk.net, track, trunk.left, trunk.right))
        waiting = [trunk for trunk in waiting if trunk not in level]

    if waiting:
        details = ", ".join(
            f"{trunk.net} at {_span_text(trunk)} {_reason_text(refusals[trunk])}"
            for trunk in waiting)
        raise RoutingError(
            f"{cell}: no track left for nets {_names(waiting)} from column "
            f"{waiting[0].left} ({details})")
    return placed


def _refusal(trunk, index, track, graph, level, on_track, permitted, fits, placed):
    """Return why a trunk may not go on this track, or None."""
    for above in graph.predecessors(trunk):
        if level.get(above, index) >= index:
            return "vertical"
    for other in on_track:
        if other.left <= trunk.right and trunk.left <= other.right:
            return "overlap"
    if trunk.net in permitted and track not in permitted[trunk.net]:
        return "allowed"
    if fits is not None and not fits(Segment(trunk.net, track, trunk.left, trunk.right), list(placed)):
        return "fits"
    return None


def _span_text(trunk: _Trunk) -> str:
    if trunk.left == trunk.right:
        return f"column {trunk.left}"
    return f"columns {trunk.left} to {trunk.right}"


def _reason_text(reasons: set[str]) -> str:
    return " and ".join(text for key, text in _REASONS.items() if key in reasons)


def _names(trunks: Iterable[_Trunk]) -> str:
    return ", ".join(sorted({trunk.net for trunk in trunks}))
