"""Tests of the abstract channel router."""

import tomllib
from pathlib import Path

import pytest

from ufncl.router.channel import RoutingError, Segment, Terminal, densest, route

CASES = Path(__file__).resolve().parent / "cases" / "channels"


def channel(top, bottom="", middle=""):
    """Build terminals from rows of net names, one word a column, "." for none."""
    terminals = []
    for side, row in (("top", top), ("bottom", bottom), ("middle", middle)):
        for column, net in enumerate(row.split()):
            if net != ".":
                terminals.append(Terminal(net, column, side))
    return terminals


def case(name, flip=False):
    """Terminals and route options of a channel case in tests/cases/channels."""
    data = tomllib.loads((CASES / f"{name}.toml").read_text())
    terminals = channel(data.get("top", ""), data.get("bottom", ""), data.get("middle", ""))
    options = {key: data[key] for key in ("gap", "cover", "flat", "windows") if key in data}
    if flip:
        last = max(terminal.column for terminal in terminals)
        terminals = mirror(terminals)
        options["flat"] = [last - column for column in options.get("flat", [])]
    return terminals, data["tracks"], options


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
    assert "at columns" in text
    assert "must lie 1 track below" in text or "must lie 1 track above" in text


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

def test_window_moves_net_down():
    terminals = channel("A . A", "", ". B . B")
    assert route("free", terminals, [6, 5]) == [Segment("A", 6, 0, 2), Segment("B", 5, 1, 3)]
    segments = route("held", terminals, [6, 5], windows={"A": [5]})
    assert segments == [Segment("B", 6, 1, 3), Segment("A", 5, 0, 2)]


def test_empty_window_names_the_reach():
    with pytest.raises(RoutingError, match="no track for net A at columns 0 to 2 .*track 6: outside the tracks that its terminals reach"):
        route("held", channel("A . A"), [6, 5], windows={"A": []})


def test_terminal_windows_meet_in_the_trunk():
    # Column 0 reaches tracks 3 to 5 and column 2 tracks 1 to 3, so the trunk can only take track 3.
    terminals = channel("A . A")
    segments = route("meet", terminals, [5, 4, 3, 2, 1], windows={("A", 0): [5, 4, 3], ("A", 2): [3, 2, 1]})
    assert segments == [Segment("A", 3, 0, 2)]


def test_fits_moves_net_down():
    terminals = channel("A . A", "", ". . . . B B")
    segments = route("fits", terminals, [6, 5],
                     fits=lambda candidate, placed: "blocked" if (candidate.net, candidate.track) == ("A", 6) else None)
    assert Segment("A", 5, 0, 2) in segments
    assert Segment("B", 6, 4, 5) in segments


def test_fits_sees_placed_segments():
    # B may not sit on or next to the track of A.
    def fits(candidate, placed):
        if candidate.net == "B" and any(s.net == "A" and abs(s.track - candidate.track) <= 1 for s in placed):
            return "too close to A"
        return None

    terminals = channel("A . A", "", ". . . . B B")
    segments = route("fits", terminals, [3, 2, 1], fits=fits)
    assert segments == [Segment("A", 3, 0, 2), Segment("B", 1, 4, 5)]


def test_fits_called_only_after_overlap_and_constraints_pass():
    calls = []

    def fits(candidate, placed):
        calls.append((candidate.net, candidate.track))
        return None

    # C overlaps A and B, and A lies above B.
    route("calls", channel("A A .", ". B B", "C C ."), [3, 2, 1], fits=fits)
    assert calls == [("A", 3), ("C", 2), ("B", 1)]


def test_fits_refusing_every_track_names_net_and_reason():
    with pytest.raises(RoutingError) as caught:
        route("ufncl_x_1", channel("A . A . B B"), [2, 1],
              fits=lambda candidate, placed: "met1 of Q at (1.000, 2.000)" if candidate.net == "A" else None)
    text = str(caught.value)
    assert text.startswith("ufncl_x_1: no track for net A at columns 0 to 2 (")
    assert "track 2: met1 of Q at (1.000, 2.000); track 1: met1 of Q at (1.000, 2.000)" in text
    assert "channel density 1 at column 0 on 2 tracks" in text


def test_backtrack_moves_an_earlier_trunk():
    # A is placed first and takes track 2, which leaves B nothing, so the search moves A to track 1.
    def fits(candidate, placed):
        if candidate.net == "B" and candidate.track == 1:
            return "blocked"
        return None

    segments = route("back", channel("A A", ". .", ". . ") + [Terminal("B", 1, "middle"), Terminal("B", 2, "middle")],
                     [2, 1], windows={"A": [2, 1]}, fits=fits)
    assert Segment("A", 1, 0, 1) in segments and Segment("B", 2, 1, 2) in segments


def test_search_stops_after_its_tries():
    refuse = lambda candidate, placed: "blocked"
    with pytest.raises(RoutingError, match="after the search ran out of tries"):
        route("tries", channel("A . A"), [3, 2, 1], fits=refuse, tries=2)
    with pytest.raises(RoutingError) as caught:
        route("tries", channel("A . A"), [3, 2, 1], fits=refuse, tries=3)
    assert "ran out of tries" not in str(caught.value)


@pytest.mark.parametrize("name, value", [("gap", 0), ("cover", 0), ("tries", 0), ("gap", 1.5), ("cover", True)])
def test_bad_search_options_fail(name, value):
    with pytest.raises(ValueError, match=f"^bad: {name} must be a whole number"):
        route("bad", channel("A . A"), [1], **{name: value})


# Bad input

@pytest.mark.parametrize("terminals, order, allowed", [
    ([Terminal("A", 0, "left"), Terminal("A", 2, "top")], [1], None),
    ([Terminal("A", -1, "top"), Terminal("A", 2, "top")], [1], None),
    ([Terminal("A", 0, "top"), Terminal("A", 2, "top")], [], None),
    ([Terminal("A", 0, "top"), Terminal("A", 2, "top")], [2, 1, 2], None),
    ([Terminal("A", 0, "top"), Terminal("A", 2, "top")], [2, 1], {"A": [3]}),
    ([Terminal("A", 0, "top"), Terminal("A", 2, "top")], [2, 1], {("A", 2): [3]}),
    ([Terminal("A", 0, "top"), Terminal("B", 0, "top")], [2, 1], None),
], ids=["unknown side", "negative column", "no tracks", "duplicate track",
        "window unknown track", "terminal window unknown track", "two nets on one top"])
def test_bad_input_raises(terminals, order, allowed):
    with pytest.raises((RoutingError, ValueError), match="^bad: "):
        route("bad", terminals, order, windows=allowed)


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
        route("g", terminals, [4, 3, 2, 1], windows=allowed)


# Cases of the whole-cell channel

def test_net_that_reaches_only_tracks_4_and_5():
    terminals, order, options = case("window_4_5")
    segments = route("window", terminals, order, **options)
    assert [s.track for s in segments if s.net == "X"] in ([4], [5])
    check(terminals, segments, order)


@pytest.mark.parametrize("gap", [1, 2, 3])
def test_top_and_bottom_contacts_keep_the_stated_gap(gap):
    terminals, order, options = case("stack_gap")
    segments = route("gap", terminals, order, **(options | {"gap": gap}))
    track = {s.net: s.track for s in segments}
    assert track["U"] - track["L"] >= gap
    assert track["U"] - track["L"] == gap or track["L"] == 1


def test_stack_gap_past_the_tracks_fails():
    terminals, _, options = case("stack_gap")
    with pytest.raises(RoutingError, match="no track for net"):
        route("gap", terminals, [2, 1], **(options | {"cover": 1}))
    assert route("gap", terminals, [3, 2, 1], **(options | {"cover": 1}))


def test_one_row_net_takes_a_row_track():
    terminals, order, options = case("one_row")
    segments = route("one_row", terminals, order, **options)
    track = {s.net: s.track for s in segments}
    assert track["H"] == 1
    assert track["Z"] > track["H"]


def test_six_crossing_nets_route_on_nine_tracks():
    terminals, order, options = case("six_nets")
    segments = route("six", terminals, order, **options)
    assert len({s.track for s in segments}) == 6
    # Column 6 holds the six trunks alone, column 5 five of them and the two-track stack of F.
    assert densest(terminals, cover=options["cover"]) == (7, 5, ["A", "B", "C", "D", "E", "F"])


def test_ten_crossing_nets_stop_with_the_density_error():
    terminals, order, options = case("ten_nets")
    with pytest.raises(RoutingError) as caught:
        route("ufncl_ten_1", terminals, order, **options)
    assert str(caught.value) == (
        "ufncl_ten_1: channel density 11 at column 9 exceeds the 9 tracks "
        "(nets N0, N1, N2, N3, N4, N5, N6, N7, N8, N9)")


@pytest.mark.parametrize("flip, column", [(False, 0), (True, 7)])
def test_stacks_make_the_densest_column(flip, column):
    # Column 5 has the most nets, but two stacks cover more tracks.
    terminals, order, options = case("stacks_densest", flip)
    assert densest(terminals, cover=2, flat=options["flat"]) == (4, column, ["P", "Q"])
    with pytest.raises(RoutingError, match=rf"channel density 4 at column {column} exceeds the 3 tracks \(nets P, Q\)"):
        route("stacks", terminals, order, **options)


def test_flat_columns_count_one_track_a_stack():
    terminals, _, options = case("stacks_densest")
    assert densest(terminals, cover=2, flat=options["flat"] + [0, 1])[0] == 3
