"""Channel wiring of placed cells: windows, stacks, trunks, pins and their error texts."""

from pathlib import Path

import pytest

from ufncl import assemble, cell, lef, rules
from ufncl.devices import draw
from ufncl.geometry import Rect, snap
from ufncl.placer import place
from ufncl.router.channel import Segment
from ufncl.wiring import Wiring, WiringError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cells"
BACKTRACK = ROOT / "tests" / "cases" / "channels" / "ufncl_backtrack_1.toml"
UNROUTED = ROOT / "tests" / "cases" / "channels" / "ufncl_backtrack_2.toml"
TABLE = rules.load()


def wiring(path):
    source = cell.load(path)
    placement = place(source, TABLE.template)
    return Wiring(source, placement, draw(source, placement, TABLE), TABLE)


@pytest.fixture(scope="module")
def th23():
    routed = wiring(ROOT / "cells" / "ufncl_th23_1.toml")
    return routed, routed.run()


def test_stack_figures_against_hand_count():
    # A two-cut pad is 0.65 um tall. Shifted by half a pitch (0.185) it spans y - 0.14 to y + 0.51, so it
    # covers its own track and the next one (0.30 to 0.44 above), and clears the track below by exactly 0.16.
    routed = wiring(ROOT / "cells" / "ufncl_th22_1.toml")
    assert routed.stack_cover() == 2
    # An N pad shifted down ends 0.14 above its track and a P pad shifted up starts 0.14 below its own.
    # 0.28 + 0.16 = 0.44 needs two pitches of 0.37, not one.
    assert routed.stack_gap() == 2


def test_windows_against_hand_count():
    routed = wiring(ROOT / "cells" / "ufncl_th22_1.toml")
    # Column 0 holds HN1 in the N row under HP1 in the P row.
    assert routed.window("HN1", 0) == {1, 2, 3, 4, 5}
    assert routed.window("HP1", 0) == {4, 5, 6, 7, 8, 9}
    # A gate column holds only its own net's li1.
    assert routed.window("B", 1) == set(range(1, 10))
    # Y is straight from the N row to the P row in its column.
    assert routed.window("Y", 12) == set(range(1, 10))


def test_th23_zn_reaches_only_tracks_4_and_5(th23):
    routed, result = th23
    reach = set(range(1, 10))
    for column in routed.columns_of["ZN"]:
        reach &= routed.window("ZN", column)
    assert reach == {4, 5}
    assert {segment.track for segment in result.segments if segment.net == "ZN"} <= {4, 5}


def test_th23_figures_against_hand_count(th23):
    # Column 8 holds the stacks of ZN and HP1 (two tracks each) and the trunks of A, B, C and Y.
    _, result = th23
    assert (result.figures["density"], result.figures["densest_column"]) == (8, 8)
    # Eleven devices a row give 23 columns 0.48 um apart and 0.72 um at each end: 12.0 um, or 25 sites.
    layout = assemble.build(cell.load(ROOT / "cells" / "ufncl_th23_1.toml"), TABLE)
    assert layout.width == pytest.approx(22 * 0.48 + 2 * 0.72)
    assert layout.figures["sites"] == 25 and layout.figures["transistors"] == 22


@pytest.mark.parametrize("name, columns, density, column", [
    # Column 14 holds the stacks of ZN and HP2 (two tracks each) and the trunks of A, B, C and D.
    ("ufncl_th34w2_1", 29, 8, 14),
    # Column 7 holds D's gate stack (two tracks) and the trunks of A, B, C, HN1 and ZN.
    ("ufncl_th24comp_1", 23, 7, 7),
])
def test_four_input_figures_against_hand_count(name, columns, density, column):
    routed = wiring(ROOT / "cells" / f"{name}.toml")
    result = routed.run()
    assert (result.figures["density"], result.figures["densest_column"]) == (density, column)
    assert result.figures["doglegs"] == []
    # Thirteen or ten devices a row with one break: columns 0.48 um apart and 0.72 um at each end.
    layout = assemble.build(cell.load(ROOT / "cells" / f"{name}.toml"), TABLE)
    assert len(routed.columns) == columns
    assert layout.width == pytest.approx((columns - 1) * 0.48 + 2 * 0.72)


@pytest.mark.parametrize("path, least", [(ROOT / "cells" / "ufncl_th22_1.toml", 1), (ROOT / "cells" / "ufncl_th23_1.toml", 3),
                                         (CASES / "ufncl_dogleg_1.toml", 2), (CASES / "ufncl_flip_1.toml", 0)])
def test_contacts_of_two_nets_in_one_column_keep_the_gap(path, least):
    routed = wiring(path)
    result = routed.run()
    gap = routed.stack_gap()
    checked = 0
    for column in routed.columns:
        lower, upper = column.nets.get("bottom"), column.nets.get("top")
        if not lower or not upper or lower == upper or (column.index, "bottom") not in routed.strips or (column.index, "top") not in routed.strips:
            continue
        below = [s.track for s in result.segments if s.net == lower and s.left <= column.index <= s.right]
        above = [s.track for s in result.segments if s.net == upper and s.left <= column.index <= s.right]
        if below and above:
            assert min(above) - max(below) >= gap, (column.index, lower, upper)
            checked += 1
    assert checked >= least


def test_stacks_in_neighbouring_columns_on_neighbouring_tracks(th23):
    # TH23 holds such pairs, and the final merged check has passed on them.
    _, result = th23
    pads = [shape for shape in result.shapes if shape.layer == "met1" and abs(shape.height - 0.65) < 1e-6]
    pairs = [(a.net, b.net) for a in pads for b in pads
             if a.net != b.net and 0.4 < b.x0 - a.x0 < 0.5 and abs(abs(b.y0 - a.y0) - 0.37) < 1e-6]
    assert pairs


def test_flat_stack_beside_an_upright_one_is_refused():
    # A flat pad reaches 0.325 um sideways; an upright pad one column on and one track up is then 0.12 um away.
    from ufncl.primitives.via import via_stack
    from ufncl.wiring import Obstacles
    t = TABLE.template
    flat = via_stack(TABLE, 0.72, t.track_y(4), "met1", "flat", "A").layer("met1")[0]
    upright = via_stack(TABLE, 1.20, t.track_y(5) - 0.185, "met1", "upright", "B").layer("met1")[0]
    assert Obstacles(TABLE, [upright]).blocker(flat) is upright
    shifted_up = via_stack(TABLE, 1.20, t.track_y(5) + 0.185, "met1", "upright", "B").layer("met1")[0]
    neighbour = via_stack(TABLE, 0.72, t.track_y(4) + 0.185, "met1", "upright", "A").layer("met1")[0]
    assert Obstacles(TABLE, [shifted_up]).blocker(neighbour) is None


def test_cell_routes_only_with_its_flip_mark():
    layout = assemble.build(cell.load(CASES / "ufncl_flip_1.toml"), TABLE)
    assert layout.figures["tracks"] == [4, 5]
    source = cell.load(CASES / "ufncl_flip_1.toml")
    source.flip = []
    with pytest.raises(assemble.AssemblyError, match=r"no track for net W at columns 2 to 6 .*track 5: must lie 2 tracks above Y"):
        assemble.build(source, TABLE)


def test_refused_trunk_names_each_track_and_its_blocker():
    with pytest.raises(assemble.AssemblyError) as caught:
        assemble.build(cell.load(CASES / "ufncl_refused_1.toml"), TABLE)
    text = str(caught.value)
    assert text.startswith("ufncl_refused_1: no track for net Y at columns 5 to 16 (")
    assert all(f"track {track}: " in text for track in range(1, 10))
    assert "track 4: the stack of Y in column 5 meets met1 of SN1 at (3.120, 1.365)" in text
    assert "track 9: taken by HP1 at columns 6 to 12" in text
    assert text.endswith("channel density 9 at column 6 on 9 tracks)")


def test_column_that_fails_to_solve_again_refuses_the_track(monkeypatch):
    failures = []
    refresh = Wiring._refresh

    def counted(self, placed):
        try:
            failed = refresh(self, placed)
        except WiringError as error:
            failures.append(str(error))
            raise
        if failed:
            failures.append(failed)
        return failed

    monkeypatch.setattr(Wiring, "_refresh", counted)
    layout = assemble.build(cell.load(BACKTRACK), TABLE)
    assert (16, "the stack of SN1 in column 16 meets met1 of HN1 at (7.945, 0.810)") in failures
    # The search moves HN1 from track 2 to track 3 instead, and the cell passes its final check.
    assert layout.figures["tracks"] == [1, 2, 3, 4, 5, 6, 7, 9]
    trunks = [shape for shape in layout.shapes if shape.net == "HN1" and shape.layer == "met1" and shape.width > 2.0]
    assert [snap((shape.y0 + shape.y1) / 2) for shape in trunks] == [TABLE.template.track_y(3)]


def test_cell_that_still_does_not_route_names_net_tracks_and_blockers(monkeypatch):
    failures = []
    refresh = Wiring._refresh

    def counted(self, placed):
        failed = refresh(self, placed)
        if failed:
            failures.append(failed)
        return failed

    monkeypatch.setattr(Wiring, "_refresh", counted)
    with pytest.raises(assemble.AssemblyError) as caught:
        assemble.build(cell.load(UNROUTED), TABLE)
    assert failures
    text = str(caught.value)
    assert text.startswith("ufncl_backtrack_2: no track for net B at columns 3 to 15 (track 9: the stack of C in column 5 "
                           "meets met1 of HP1 at (3.120, 2.845), with this trunk in place; track 8: taken by C")
    assert all(f"track {track}: " in text for track in range(1, 10))
    assert "no longer solves" not in text


def test_fits_refuses_a_track_after_a_backtrack_that_breaks_a_column():
    routed = wiring(BACKTRACK)
    routed.prepare()
    zn, sn1, hn1 = Segment("ZN", 5, 1, 26), Segment("SN1", 1, 10, 16), Segment("HN1", 2, 14, 24)
    placed = [zn, sn1]
    for segment in (hn1, Segment("HP1", 9, 4, 16)):
        assert routed.fits(segment, placed) is None
        placed.append(segment)
    # HP1 leaves track 9, so columns 14 and 16 are solved again without it.
    placed.pop()
    for _ in range(2):
        reason = routed.fits(Segment("HP1", 8, 4, 16), placed)
        assert reason == ("the stack of SN1 in column 16 meets met1 of HN1 at (7.945, 0.810), "
                          "with the trunks placed before it solved again after a backtrack")
        assert 16 not in routed.cache
        assert all(key == routed._key(column, placed) for column, (key, _) in routed.cache.items())
    # One step further back the same columns solve again.
    assert routed.fits(Segment("HN1", 3, 14, 24), placed[:2]) is None
    assert 16 in routed.cache


def test_routed_channel_that_does_not_solve_again_is_a_fault(monkeypatch):
    routed = wiring(ROOT / "cells" / "ufncl_th22_1.toml")
    count = len(routed.run().segments)
    refresh = Wiring._refresh

    def broken(self, placed):
        return (3, "the stack of ZN in column 3 meets met1 of A at (1.680, 2.105)") if len(placed) == count else refresh(self, placed)

    monkeypatch.setattr(Wiring, "_refresh", broken)
    with pytest.raises(WiringError, match=r"^ufncl_th22_1: the routed channel does not solve in column 3 "
                                          r"\(the stack of ZN in column 3 meets met1 of A at \(1\.680, 2\.105\)\), .*fault of the wiring"):
        wiring(ROOT / "cells" / "ufncl_th22_1.toml").run()


def test_single_column_pins_keep_two_access_places():
    layout = assemble.build(cell.load(CASES / "ufncl_pin_1.toml"), TABLE)
    assert layout.figures["tracks"] == []
    for net in ("A", "Y"):
        places = layout.figures["access"][net]
        assert len(places) >= 2 and all(place == "li1" for _, _, place in places)
    stripe = [shape for shape in layout.pins["A"] if shape.layer == "li1" and shape.height > 1.0]
    assert stripe


@pytest.mark.parametrize("top, left", [(0.32, 2), (0.70, 1)])
def test_pin_with_fewer_than_two_landing_places_fails(top, left):
    routed = wiring(CASES / "ufncl_pin_1.toml")
    routed.run()
    # Another net's met1 beside A's lowest places closes them one by one.
    routed.shapes.append(Rect("met1", 1.0, 0.30, 1.4, top, "Z"))
    if left >= 2:
        pins, _, access = routed._pins()
        assert len(access["A"]) == left
        return
    with pytest.raises(WiringError, match="ufncl_pin_1: pin A offers 1 landing place on the vertical tracks, under two"):
        routed._pins()


def lef_groups(text):
    """Rectangles of each PIN and of OBS, by layer."""
    groups, name, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
        elif words[:1] == ["OBS"]:
            name = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and name:
            groups.setdefault(name, set()).add((layer, tuple(words[1:5])))
        elif words[:1] == ["END"] and len(words) == 2 and words[1] == name:
            name = None
    return groups


@pytest.mark.parametrize("name", ["ufncl_th22_1", "ufncl_th23_1", "ufncl_th34w2_1", "ufncl_th24comp_1", "ufncl_tap_1"])
def test_lef_lists_no_pin_shape_under_obs(name, tmp_path):
    source = cell.load(ROOT / "cells" / f"{name}.toml")
    layout = assemble.build(source, TABLE)
    path = tmp_path / f"{name}.lef"
    lef.write(layout, source, path)
    groups = lef_groups(path.read_text())
    obstructions = groups.get("OBS", set())
    for pin in source.inputs + source.outputs:
        assert groups[pin] and not groups[pin] & obstructions, pin
        assert {layer for layer, _ in groups[pin]} <= {"li1", "met1"}
    for rail in ("VGND", "VPWR"):
        assert {layer for layer, _ in groups[rail]} == {"met1"}
    rail_li1 = ("li1", ("0", "-0.24", lef.number(layout.width), "0.24"))
    assert rail_li1 in obstructions
