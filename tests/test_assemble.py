"""Placer, cell wiring and LEF of the generated cells."""

import re
from pathlib import Path

import pytest

from ufncl import assemble, cell, lef, rules
from ufncl.geometry import Rect, gap, merged_faults, spacing_faults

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
