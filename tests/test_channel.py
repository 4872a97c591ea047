"""Tests of the abstract channel router."""

import pytest

from ufncl.router.channel import RoutingError, Segment, Terminal, route


def channel(top, bottom="", middle=""):
    """Build terminals from rows of net names, one word a column, "." for none."""
    terminals = []
    for side, row in (("top", top), ("bottom", bottom), ("middle", middle)):
        for column, net in enumerate(row.split()):
            if net != ".":
                terminals.append(Terminal(net, column, side))
    return terminals


def tracks(count):
    return list(range(count, 0, -1))


def mirror(terminals):
    """Flip the channel left to right."""
    last = max(terminal.column for terminal in terminals)
    return [Terminal(t.net, last - t.column, t.side) for t in terminals]


def check(terminals, segments, order):
    """Assert spans, overlaps and vertical constraints of a result."""
    height = {track: index for index, track in enumerate(order)}
    for net in {t.net for t in terminals}:
        columns = [t.column for t in terminals if t.net == net]
        pieces = sorted((s.left, s.right) for s in segments if s.net == net)
        if pieces:
            assert pieces[0][0] == min(columns)
            assert pieces[-1][1] == max(columns)
            for (_, right), (left, _) in zip(pieces, pieces[1:]):
                assert right == left
    for first in segments:
        for second in segments:
            if first is not second and first.track == second.track:
                assert first.right < second.left or second.right < first.left

    def trunk(net, column):
        # A dogleg column holds no terminal, so one piece matches.
        found = [s for s in segments if s.net == net and s.left <= column <= s.right]
        assert len(found) == 1 or not any(s.net == net for s in segments)
        return found[0] if found else None

    for upper in terminals:
        for lower in terminals:
            if (upper.side == "top" and lower.side == "bottom"
                    and upper.column == lower.column and upper.net != lower.net):
                above = trunk(upper.net, upper.column)
                below = trunk(lower.net, lower.column)
                if above and below:
                    assert height[above.track] < height[below.track]


def used(segments):
    return len({segment.track for segment in segments})


# Textbook channels

CLASSIC_TOP = ". 1 4 5 1 6 7 . 4 9 10 10"
CLASSIC_BOTTOM = "2 3 5 3 5 2 6 8 9 8 7 9"


def test_classic_channel_routes_in_its_density():
    terminals = channel(CLASSIC_TOP, CLASSIC_BOTTOM)
    segments = route("classic", terminals, tracks(5))
    assert used(segments) == 5
    check(terminals, segments, tracks(5))


def test_classic_channel_below_density_fails():
    with pytest.raises(RoutingError, match="density 5 at column 2"):
        route("classic", channel(CLASSIC_TOP, CLASSIC_BOTTOM), tracks(4))


def test_constraint_chain_needs_more_tracks_than_density():
    # A above B above C, while A and C could share a track by span alone.
    terminals = channel("A A . B .", ". B . C C")
    segments = route("chain", terminals, tracks(3))
    assert used(segments) == 3
    check(terminals, segments, tracks(3))
    assert [s.net for s in segments] == ["A", "B", "C"]


def test_constraint_chain_in_two_tracks_names_vertical_constraints():
    with pytest.raises(RoutingError) as caught:
        route("chain", channel("A A . B .", ". B . C C"), tracks(2))
    text = str(caught.value)
    assert text.startswith("chain: ")
    assert "C at columns 3 to 4" in text
    assert "vertical constraints" in text


def test_single_column_net_gets_no_trunk():
    terminals = channel("A X A", ". X .")
    assert route("straight", terminals, tracks(1)) == [Segment("A", 1, 0, 2)]


def test_middle_terminal_alone_gets_one_column_trunk():
    terminals = channel(". .", ". .", ". G")
    assert route("gate", terminals, tracks(1)) == [Segment("G", 1, 1, 1)]


def test_touching_trunks_share_a_track():
    terminals = channel("A . A . . .", "", ". . . B . B")
    segments = route("touch", terminals, tracks(1))
    assert used(segments) == 1


# Doglegs

def test_two_net_cycle_breaks_with_dogleg():
    terminals = channel(". P . Q", ". Q . P")
    segments = route("cycle", terminals, tracks(3))
    assert sorted((s.left, s.right) for s in segments if s.net == "P") == [(1, 2), (2, 3)]
    assert [(s.left, s.right) for s in segments if s.net == "Q"] == [(1, 3)]
    check(terminals, segments, tracks(3))


@pytest.mark.parametrize("first, second", [("P", "Q"), ("Q", "P")])
def test_dogleg_splits_first_net_by_name(first, second):
    terminals = channel(f". {first} . {second}", f". {second} . {first}")
    segments = route("cycle", terminals, tracks(3))
    assert sorted(s.net for s in segments) == ["P", "P", "Q"]


def test_dogleg_takes_lowest_free_column():
    terminals = channel(". P . . Q", ". Q . . P")
    segments = route("cycle", terminals, tracks(3))
    assert sorted((s.left, s.right) for s in segments if s.net == "P") == [(1, 2), (2, 4)]


@pytest.mark.parametrize("flip, column", [(False, 3), (True, 2)])
def test_dogleg_skips_free_column_that_keeps_cycle(flip, column):
    # Free columns lie on both sides of the cycle, only one breaks it.
    terminals = channel(". . P . Q .", ". . Q . P .", "P . . . . P")
    if flip:
        terminals = mirror(terminals)
    segments = route("cycle", terminals, tracks(3))
    pieces = sorted((s.left, s.right) for s in segments if s.net == "P")
    assert pieces == [(0, column), (column, 5)]
    check(terminals, segments, tracks(3))


def test_cycle_without_free_column_fails():
    terminals = channel(". . P . Q", ". . Q . P", ". . . R .")
    with pytest.raises(RoutingError) as caught:
        route("ufncl_x_1", terminals, tracks(4))
    assert str(caught.value) == (
        "ufncl_x_1: vertical constraint cycle among nets P, Q with no free "
        "column for a dogleg (columns 2 to 4)")


# Density

@pytest.mark.parametrize("flip, column", [(False, 4), (True, 2)])
def test_density_reports_densest_column(flip, column):
    # Density 2 at columns 0 and 1, and 3 at column 4 alone.
    terminals = channel("A B A C D . .", "B . . . E C .", ". . . . D . E")
    if flip:
        terminals = mirror(terminals)
    with pytest.raises(RoutingError) as caught:
        route("ufncl_th34w2_1", terminals, tracks(2))
    assert str(caught.value) == (
        f"ufncl_th34w2_1: channel density 3 at column {column} exceeds "
        "the 2 tracks (nets C, D, E)")


def test_density_tie_reports_lowest_column():
    terminals = channel("A B A . C D C", "B . . . D . .")
    with pytest.raises(RoutingError, match="density 2 at column 0 exceeds the 1 track "):
        route("tie", terminals, tracks(1))


# Track restrictions

def test_allowed_moves_net_down():
    terminals = channel("A . A", "", ". B . B")
    assert route("free", terminals, [6, 5]) == [Segment("A", 6, 0, 2), Segment("B", 5, 1, 3)]
    segments = route("held", terminals, [6, 5], allowed={"A": [5]})
    assert segments == [Segment("B", 6, 1, 3), Segment("A", 5, 0, 2)]


def test_allowed_empty_names_restriction():
    with pytest.raises(RoutingError, match="A at columns 0 to 2 left out by the allowed-track"):
        route("held", channel("A . A"), [6, 5], allowed={"A": []})


def test_fits_moves_net_down():
    terminals = channel("A . A", "", ". . . . B B")
    segments = route("fits", terminals, [6, 5],
                     fits=lambda candidate, placed: (candidate.net, candidate.track) != ("A", 6))
    assert Segment("A", 5, 0, 2) in segments
    assert Segment("B", 6, 4, 5) in segments


def test_fits_sees_placed_segments():
    # B may not sit on or next to the track of A.
    def fits(candidate, placed):
        return not (candidate.net == "B" and any(s.net == "A" and abs(s.track - candidate.track) <= 1
                                       for s in placed))

    terminals = channel("A . A", "", ". . . . B B")
    segments = route("fits", terminals, [3, 2, 1], fits=fits)
    assert segments == [Segment("A", 3, 0, 2), Segment("B", 1, 4, 5)]


def test_fits_called_only_after_overlap_and_constraints_pass():
    calls = []

    def fits(candidate, placed):
        calls.append((candidate.net, candidate.track))
        return True

    # C overlaps A and B, and A lies above B.
    route("calls", channel("A A .", ". B B", "C C ."), [3, 2, 1], fits=fits)
    assert calls == [("A", 3), ("C", 2), ("B", 1)]


def test_fits_refusing_every_track_names_net():
    with pytest.raises(RoutingError) as caught:
        route("ufncl_x_1", channel("A . A . B B"), [2, 1],
              fits=lambda candidate, placed: candidate.net != "A")
    text = str(caught.value)
    assert text.startswith("ufncl_x_1: no track left for nets A from column 0")
    assert "fits predicate" in text


# Bad input

@pytest.mark.parametrize("terminals, order, allowed", [
    ([Terminal("A", 0, "left"), Terminal("A", 2, "top")], [1], None),
    ([Terminal("A", -1, "top"), Terminal("A", 2, "top")], [1], None),
    ([Terminal("A", 0, "top"), Terminal("A", 2, "top")], [], None),
    ([Terminal("A", 0, "top"), Terminal("A", 2, "top")], [2, 1, 2], None),
    ([Terminal("A", 0, "top"), Terminal("A", 2, "top")], [2, 1], {"A": [3]}),
    ([Terminal("A", 0, "top"), Terminal("B", 0, "top")], [2, 1], None),
], ids=["unknown side", "negative column", "no tracks", "duplicate track",
        "allowed unknown track", "two nets on one top"])
def test_bad_input_raises(terminals, order, allowed):
    with pytest.raises((RoutingError, ValueError), match="^bad: "):
        route("bad", terminals, order, allowed=allowed)


# Determinism

def test_same_input_gives_same_segments():
    # X spans the whole channel in the middle.
    terminals = channel(CLASSIC_TOP, CLASSIC_BOTTOM) + [
        Terminal("X", 0, "middle"), Terminal("X", 11, "middle")]
    first = route("again", terminals, tracks(6))
    assert route("again", terminals, tracks(6)) == first
    assert route("again", list(reversed(terminals)), tracks(6)) == first


@pytest.mark.parametrize("mirrored", [False, True])
def test_density_within_an_allowed_group(mirrored):
    # Three nets kept to two tracks overflow them, though the channel has four.
    terminals = channel("A B C A B . . D", ". . . . C . . D")
    if mirrored:
        terminals = mirror(terminals)
    allowed = {"A": [2, 1], "B": [2, 1], "C": [2, 1]}
    column = 4 if mirrored else 2
    with pytest.raises(RoutingError, match=rf"g: channel density 3 at column {column} exceeds the 2 tracks \(nets A, B, C\)"):
        route("g", terminals, [4, 3, 2, 1], allowed=allowed)
