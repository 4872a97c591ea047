"""Placer, cell wiring and LEF of the generated cells."""

import math
import re
from pathlib import Path

import gdstk
import pytest

from ufncl import assemble, cell, lef, rules
from ufncl.geometry import LAYERS, Rect, gap, merged_faults, spacing_faults

ROOT = Path(__file__).resolve().parent.parent
TABLE = rules.load()


@pytest.fixture(scope="module")
def th22():
    source = cell.load(ROOT / "cells" / "ufncl_th22_1.toml")
    return source, assemble.build(source, TABLE)


def test_th22_figures_against_hand_count(th22):
    source, layout = th22
    # Thirteen columns of 0.48 um and 0.72 um at each end give 7.2 um, or 15 sites.
    assert layout.figures["sites"] == 15
    assert layout.width == pytest.approx(13 * 0.48 - 0.48 + 2 * 0.72)
    assert layout.figures["area_um2"] == pytest.approx(7.2 * 4.07)
    assert layout.figures["transistors"] == 12 == len(source.devices)
    # Column 4 holds the stacks of HN1 and HP1 (two tracks each) and the trunks of A and B.
    assert (layout.figures["density"], layout.figures["densest_column"]) == (6, 4)
    assert layout.figures["doglegs"] == []


def test_th22_gates_and_diffusion(th22):
    _, layout = th22
    gates = [shape for shape in layout.layer("poly")]
    assert len(gates) == 6
    assert all(gate.width == pytest.approx(0.5) for gate in gates)
    diffusion = layout.layer("diff")
    assert sorted(round(shape.height, 3) for shape in diffusion) == [0.84, 1.26]


def test_th22_meets_relaxed_spacing(th22):
    # Shapes of one net are merged first: ZN's stack li1 lies 0.08 um from its strip, both inside ZN's straight li1.
    _, layout = th22
    for name, rule in (("li1", "li.3"), ("met1", "m1.2"), ("mcon", "ct.2")):
        faults = merged_faults(layout.shapes, name, TABLE.relaxed(rule))
        assert not faults, faults[:3]
    assert spacing_faults(layout.shapes, "li1", TABLE.relaxed("li.3"))


def test_th22_stacks_keep_adjacent_tracks(th22):
    # Two pads of different nets never overlap in x on neighbouring tracks.
    _, layout = th22
    pads = [shape for shape in layout.layer("met1") if shape.net not in ("VGND", "VPWR") and shape.height > 0.2]
    for i, a in enumerate(pads):
        for b in pads[i + 1:]:
            if a.net != b.net:
                assert gap(a, b) >= TABLE.relaxed("m1.2") - 1e-9, (a, b)


def test_th22_two_contacts_on_every_n_row_node(th22):
    _, layout = th22
    template = TABLE.template
    cuts = [shape for shape in layout.layer("licon") if shape.y1 <= template.n_row_top]
    columns = {}
    for cut in cuts:
        columns.setdefault(round(cut.x0, 3), []).append(cut)
    assert columns and all(len(found) == 2 for found in columns.values())


def test_th22_pins_have_two_landing_places(th22):
    _, layout = th22
    assert set(layout.figures["access"]) == {"A", "B", "Y"}
    assert all(len(points) >= 2 for points in layout.figures["access"].values())
    grid = TABLE.template
    for points in layout.figures["access"].values():
        for x, y, place in points:
            assert abs((x - grid.vertical_offset) / grid.vertical_pitch - round((x - grid.vertical_offset) / grid.vertical_pitch)) < 1e-6
            assert place in ("li1", "met1")
    assert not [shape for shape in layout.shapes if shape.net.endswith("@access")]


def test_tap_cell_carries_the_row_hvntm_strip():
    layout = assemble.build(cell.load(ROOT / "cells" / "ufncl_tap_1.toml"), TABLE)
    assert [(shape.x0, shape.y0, shape.x1, shape.y1) for shape in layout.layer("hvntm")] == [(0.0, 0.0, layout.width, TABLE.template.hvntm_top)]


def edge_implants(layout, low, high):
    """Implant layers that cover the whole width of the cell from y = low to y = high."""
    return {shape.layer for shape in layout.shapes if shape.layer in ("nsdm", "psdm")
            and shape.x0 <= 0 and shape.x1 >= layout.width - 1e-9 and shape.y0 <= low + 1e-9 and shape.y1 >= high - 1e-9}


def test_tap_cell_edges_carry_the_row_implants(th22):
    # A tap in the next row meets the same implant at a row edge as a row cell does, in a band that alone
    # meets the implant width, so no two implants of one kind meet corner to corner across a row edge.
    _, row = th22
    tap = assemble.build(cell.load(ROOT / "cells" / "ufncl_tap_1.toml"), TABLE)
    bottom, top = TABLE.relaxed("nsdm.2"), TABLE.template.height - TABLE.relaxed("psdm.2")
    assert edge_implants(tap, 0.0, bottom) == edge_implants(row, 0.0, bottom) == {"nsdm"}
    assert edge_implants(tap, top, TABLE.template.height) == edge_implants(row, top, TABLE.template.height) == {"psdm"}
    # The taps' own implants lie inside and enclose their taps.
    taps = {shape.net: shape for shape in tap.layer("tap")}
    psdm = [shape for shape in tap.layer("psdm") if shape.y0 <= taps["VGND"].y0 and taps["VGND"].y1 <= shape.y1]
    nsdm = [shape for shape in tap.layer("nsdm") if shape.y0 <= taps["VPWR"].y0 and taps["VPWR"].y1 <= shape.y1]
    assert psdm and nsdm
    assert taps["VGND"].y0 - psdm[0].y0 >= TABLE.relaxed("nsd.5a") - 1e-9
    assert nsdm[0].y1 - taps["VPWR"].y1 >= TABLE.relaxed("nsd.5a") - 1e-9


def test_tap_cell(tmp_path):
    source = cell.load(ROOT / "cells" / "ufncl_tap_1.toml")
    layout = assemble.build(source, TABLE)
    assert layout.figures["sites"] == 3
    taps = [shape for shape in layout.shapes if shape.layer == "tap"]
    assert sorted(shape.net for shape in taps) == ["VGND", "VPWR"]
    well = layout.layer("nwell")[0]
    ntap = next(shape for shape in taps if shape.net == "VPWR")
    assert min(ntap.x0 - well.x0, well.x1 - ntap.x1, ntap.y0 - well.y0) >= TABLE.relaxed("diff/tap.17")


def test_lef_of_th22(th22, tmp_path):
    source, layout = th22
    path = tmp_path / "th22.lef"
    lef.write(layout, source, path)
    text = path.read_text()
    assert text.startswith("# Generated by ufncl/build.py")
    assert "SIZE 7.2 BY 4.07 ;" in text and "SITE ufncl_site ;" in text
    assert re.findall(r"^  PIN (\S+)", text, re.M) == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "USE GROUND" in text.split("PIN VNB")[1].split("END VNB")[0]
    # Two NMOS of 0.84 x 0.5 and two PMOS of 1.26 x 0.5 on each input
    assert "ANTENNAGATEAREA 2.1000" in text.split("PIN A")[1].split("END A")[0]
    # Y drives the inverter's end S/D in both rows (hand count in test_devices), and inputs drive no diffusion
    assert "ANTENNADIFFAREA 0.7875 ;" in text.split("PIN Y")[1].split("END Y")[0]
    assert "ANTENNADIFFAREA" not in text.split("PIN Y")[0]
    assert "  CLASS CORE ;" in text


def test_lef_output_without_diffusion_fails(th22, tmp_path):
    source, layout = th22
    bare = assemble.Layout(layout.cell, layout.width, layout.height, layout.shapes, layout.labels, layout.pins)
    with pytest.raises(ValueError, match="output Y drives no S/D diffusion"):
        lef.write(bare, source, tmp_path / "th22.lef")


def test_tap_lef_is_a_well_tap(tmp_path):
    source = cell.load(ROOT / "cells" / "ufncl_tap_1.toml")
    path = tmp_path / "tap.lef"
    lef.write(assemble.build(source, TABLE), source, path)
    assert "  CLASS CORE WELLTAP ;" in path.read_text()


# Fill

FILL = ROOT / "cells" / "ufncl_fill_1.toml"
STRIPS = ("nwell", "hvi", "nsdm", "psdm", "hvntm")


@pytest.fixture(scope="module")
def fill():
    source = cell.load(FILL)
    return source, assemble.build(source, TABLE)


@pytest.fixture(scope="module")
def tap():
    return assemble.build(cell.load(ROOT / "cells" / "ufncl_tap_1.toml"), TABLE)


def test_fill_is_one_site_without_a_device(fill):
    source, layout = fill
    assert not source.devices and not source.taps
    assert layout.width == pytest.approx(TABLE.template.site_width) and layout.height == TABLE.template.height
    assert layout.figures == {"sites": 1, "width_um": layout.width, "area_um2": round(layout.width * layout.height, 4),
                              "transistors": 0}
    drawn = {shape.layer for shape in layout.shapes}
    assert drawn == {"li1", "met1", "mcon", "boundary"} | set(STRIPS)
    # No diffusion, tap, poly or contact to either, and no npc without a poly contact in it
    assert not drawn & {"diff", "tap", "poly", "licon", "npc"}
    assert set(layout.pins) == {"VGND", "VPWR"}


def full_width(layout, name):
    """The y edges of the shapes of one layer that run across the whole cell."""
    return sorted((shape.y0, shape.y1) for shape in layout.layer(name) if shape.x0 <= 0 and shape.x1 >= layout.width - 1e-9)


@pytest.mark.parametrize("name", STRIPS + ("li1", "met1"))
def test_fill_strips_have_the_edges_of_the_row_cell(fill, th22, name):
    _, layout = fill
    _, row = th22
    strips = full_width(layout, name)
    assert strips and len(strips) == len(layout.layer(name))
    assert strips == full_width(row, name)


@pytest.mark.parametrize("name", ("nwell", "hvi", "hvntm", "li1", "met1"))
def test_fill_strips_have_the_edges_of_the_tap(fill, tap, name):
    assert full_width(fill[1], name) == full_width(tap, name)


def test_fill_edges_carry_the_implants_of_the_tap(fill, tap):
    _, layout = fill
    bottom, top = TABLE.relaxed("nsdm.2"), TABLE.template.height - TABLE.relaxed("psdm.2")
    assert edge_implants(layout, 0.0, bottom) == edge_implants(tap, 0.0, bottom) == {"nsdm"}
    assert edge_implants(layout, top, TABLE.template.height) == edge_implants(tap, top, TABLE.template.height) == {"psdm"}


def test_fill_rail_cuts_keep_the_row_pitch(fill, th22):
    _, layout = fill
    _, row = th22
    assert {(round(cut.x0, 3), cut.y0, cut.y1) for cut in layout.layer("mcon")} \
        <= {(round(cut.x0, 3), cut.y0, cut.y1) for cut in row.layer("mcon") if cut.net in ("VGND", "VPWR")}


def test_two_site_spacer_is_twice_as_wide(fill):
    _, layout = fill
    wide = cell.Source("ufncl_wide_2", list(cell.SUPPLIES), [], [], sites=2)
    drawn = assemble.build(wide, TABLE)
    assert drawn.width == pytest.approx(2 * layout.width) and drawn.figures["sites"] == 2
    assert all(full_width(drawn, name) == full_width(layout, name) for name in STRIPS)


@pytest.mark.parametrize("sites, taps, text", [
    (0, [], "a source with neither devices nor taps needs sites of at least 1, not 0"),
    (-1, [], "a source with neither devices nor taps needs sites of at least 1, not -1"),
    (0, [{"type": "ptap", "net": "VGND"}], "a tap cell needs sites of at least 1, not 0"),
])
def test_cell_without_devices_and_sites_is_refused(sites, taps, text):
    bare = cell.Source("ufncl_bare_1", list(cell.SUPPLIES), [], [], taps=taps, sites=sites)
    with pytest.raises(assemble.AssemblyError, match=f"^ufncl_bare_1: {re.escape(text)}$"):
        assemble.build(bare, TABLE)


def test_fill_source_without_sites_is_refused(tmp_path):
    path = tmp_path / "ufncl_fill_1.toml"
    path.write_text("".join(line for line in FILL.read_text().splitlines(keepends=True) if not line.startswith("sites")))
    source = cell.load(path)
    with pytest.raises(assemble.AssemblyError, match="ufncl_fill_1: a source with neither devices nor taps needs sites"):
        assemble.build(source, TABLE)


# Fill beside a row cell, merged with gdstk as a DRC deck would

def gds_cell(layout, name):
    top = gdstk.Cell(name)
    for shape in layout.shapes:
        layer, datatype = LAYERS[shape.layer]
        top.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=layer, datatype=datatype))
    return top


def placed(cells, mirrored, flipped):
    """The cells side by side from x = 0, each mirrored left to right if asked, all in a flipped row if asked."""
    top, x = gdstk.Cell("row"), 0.0
    for layout, gds in cells:
        # Rotation by pi after the x reflection mirrors left to right. Either alone flips the row.
        turned = mirrored.get(layout.cell, False) != flipped
        origin = (x + layout.width if mirrored.get(layout.cell, False) else x, layout.height if flipped else 0.0)
        top.add(gdstk.Reference(gds, origin, rotation=math.pi if mirrored.get(layout.cell, False) else 0.0,
                                x_reflection=turned))
        x += layout.width
    return top.flatten(), x


def joint_faults(cells, mirrored=None, flipped=False):
    """The strip layers that do not merge into one rectangle across the whole row of cells."""
    row, width = placed(cells, mirrored or {}, flipped)
    faults = []
    for name in STRIPS:
        layer, datatype = LAYERS[name]
        merged = gdstk.boolean(row.get_polygons(layer=layer, datatype=datatype), [], "or", precision=1e-4)
        if len(merged) != 1:
            faults.append(f"{name} in {len(merged)} pieces")
            continue
        (x0, y0), (x1, y1) = merged[0].bounding_box()
        if abs(merged[0].area() - (x1 - x0) * (y1 - y0)) > 1e-6 or abs(x0) > 1e-6 or abs(x1 - width) > 1e-6:
            faults.append(f"{name} is no strip across the row")
    return faults


@pytest.mark.parametrize("flipped", [False, True], ids=["row", "flipped_row"])
@pytest.mark.parametrize("mirrored", [False, True], ids=["th22", "th22_mirrored"])
@pytest.mark.parametrize("fill_left", [True, False], ids=["fill_left", "fill_right"])
def test_fill_beside_th22_leaves_no_well_gap(fill, th22, fill_left, mirrored, flipped):
    pair = [(fill[1], gds_cell(fill[1], "fill")), (th22[1], gds_cell(th22[1], "th22"))]
    if not fill_left:
        pair.reverse()
    assert joint_faults(pair, {th22[1].cell: mirrored}, flipped) == []


def test_fills_side_by_side_leave_no_well_gap(fill):
    _, layout = fill
    assert joint_faults([(layout, gds_cell(layout, f"fill{index}")) for index in range(3)]) == []


def test_fill_between_tap_and_th22_joins_as_the_tap_does(fill, th22, tap):
    # The tap keeps its own implants inside the edge bands, so only those two layers are in more than one piece.
    row = [(tap, gds_cell(tap, "tap")), (fill[1], gds_cell(fill[1], "fill")), (th22[1], gds_cell(th22[1], "th22"))]
    assert joint_faults(row) == joint_faults([row[0], row[2]]) == ["nsdm in 2 pieces", "psdm in 2 pieces"]
    for flipped in (False, True):
        assert joint_faults(row[:2], flipped=flipped) == ["nsdm in 2 pieces", "psdm in 2 pieces"]


def test_joint_check_finds_a_gap_and_a_notch(fill, th22):
    _, row = th22
    # One site apart with no fill between: each strip is in two pieces
    spaced = assemble.Layout(row.cell, row.width + fill[1].width, row.height, row.shapes)
    cells = [(spaced, gds_cell(spaced, "spaced")), (row, gds_cell(row, "th22"))]
    assert joint_faults(cells) == [f"{name} in 2 pieces" for name in STRIPS]
    # An n-well 5 nm short at the top of the fill leaves a notch
    well = fill[1].layer("nwell")[0]
    short = assemble.Layout("ufncl_short_1", fill[1].width, fill[1].height,
                            [shape for shape in fill[1].shapes if shape is not well]
                            + [Rect("nwell", well.x0, well.y0, well.x1, round(well.y1 - 0.005, 4))])
    cells = [(short, gds_cell(short, "short")), (row, gds_cell(row, "th22"))]
    assert joint_faults(cells) == ["nwell is no strip across the row"]


def test_fill_lef_is_a_spacer(fill, tmp_path):
    source, layout = fill
    path = tmp_path / "fill.lef"
    lef.write(layout, source, path)
    text = path.read_text()
    assert "  CLASS CORE SPACER ;" in text and "SIZE 0.48 BY 4.07 ;" in text
    assert re.findall(r"^  PIN (\S+)", text, re.M) == ["VGND", "VNB", "VPB", "VPWR"]
    assert "ANTENNA" not in text


@pytest.mark.parametrize("devices, taps, kind", [
    (False, False, "CORE SPACER"),
    (False, True, "CORE WELLTAP"),
    (True, False, "CORE"),
])
def test_lef_class_follows_what_the_source_holds(th22, devices, taps, kind):
    source, _ = th22
    probe = cell.Source("ufncl_probe_1", source.ports, source.inputs, source.outputs,
                        devices=dict(source.devices) if devices else {},
                        taps=[{"type": "ntap", "net": "VPWR"}] if taps else [])
    assert lef.cell_class(probe) == kind


def source_text():
    return (ROOT / "cells" / "ufncl_th22_1.toml").read_text()


def write_source(tmp_path, text):
    path = tmp_path / "ufncl_th22_1.toml"
    path.write_text(text)
    return path


def test_unplaced_device_fails(tmp_path):
    text = source_text().replace('"MN1", ', "")
    with pytest.raises(cell.SourceError, match="placed exactly once"):
        cell.load(write_source(tmp_path, text))


def test_garbled_source_fails(tmp_path):
    with pytest.raises(cell.SourceError, match="not TOML"):
        cell.load(write_source(tmp_path, "cell = \n"))
    with pytest.raises(cell.SourceError, match="cannot read"):
        cell.load(tmp_path / "ufncl_none_1.toml")
    with pytest.raises(cell.SourceError, match="body"):
        cell.load(write_source(tmp_path, source_text().replace('body = "VNB"', 'body = "VGND"', 1)))


def test_order_without_shared_diffusion_fails(tmp_path):
    text = source_text().replace('n_row = ["MN5", "MN4", "MN3", "MN1", "MN2", "MN6"]', 'n_row = ["MN5", "MN2", "MN3", "MN1", "MN4", "MN6"]')
    source = cell.load(write_source(tmp_path, text))
    with pytest.raises(assemble.AssemblyError, match="ufncl_th22_1: MN2 and MN3 share no S/D net after MN5 MN2; add a break"):
        assemble.build(source, TABLE)


def test_two_gate_nets_in_one_column_fails(tmp_path):
    text = source_text().replace('p_row = ["MP5", "MP4", "MP3", "MP1", "MP2", "MP6"]', 'p_row = ["MP4", "MP5", "MP3", "MP1", "MP2", "MP6"]')
    source = cell.load(write_source(tmp_path, text))
    with pytest.raises(assemble.AssemblyError, match="ufncl_th22_1: column 1 holds gates of B and A"):
        assemble.build(source, TABLE)


def test_crowded_channel_names_cell_nets_and_column(tmp_path):
    # With five tracks the load of 6 in column 4 cannot fit.
    text = rules.DEFAULT.read_text().replace("gap_tracks = [3, 4, 5, 6]", "gap_tracks = [3, 4]").replace("p_row_tracks = [7, 8, 9]", "p_row_tracks = [9]")
    path = tmp_path / "rules.toml"
    path.write_text(text)
    source = cell.load(ROOT / "cells" / "ufncl_th22_1.toml")
    with pytest.raises(assemble.AssemblyError, match=r"^ufncl_th22_1: channel density 6 at column 4 exceeds the 5 tracks \(nets A, B, HN1, HP1\)$"):
        assemble.build(source, rules.load(path))


def test_spacing_check_limits():
    a = Rect("li1", 0.0, 0.0, 0.17, 1.0, "A")
    near = Rect("li1", 0.335, 0.0, 0.505, 1.0, "B")
    far = Rect("li1", 0.34, 0.0, 0.51, 1.0, "B")
    assert spacing_faults([a, near], "li1", 0.17)
    assert not spacing_faults([a, far], "li1", 0.17)
    assert spacing_faults([far.with_net("A"), Rect("li1", 0.0, 0.0, 0.34, 1.0, "B")], "li1", 0.17)


def test_cycle_cell_is_drawn_with_a_dogleg():
    source = cell.load(ROOT / "tests" / "cases" / "cells" / "ufncl_dogleg_1.toml")
    layout = assemble.build(source, TABLE)
    assert layout.figures["doglegs"] == ["P"]
    # The joint lies in the empty column 3, where li1 of P joins its two trunk pieces.
    joint = [shape for shape in layout.layer("li1") if shape.net == "P" and shape.x0 < 2.16 < shape.x1]
    assert joint


def test_lef_keeps_one_of_each_held_rectangle():
    outer = Rect("li1", 0.0, 0.0, 1.0, 1.0, "A")
    inner = Rect("li1", 0.2, 0.2, 0.5, 0.5, "A")
    apart = Rect("li1", 2.0, 0.0, 3.0, 1.0, "A")
    assert lef.kept([inner, outer, apart, outer]) == [outer, apart]
    assert lef.kept([]) == []
