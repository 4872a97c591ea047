"""Devices drawn from a placement: diffusion runs, S/D contacts and gates."""

from pathlib import Path

import pytest

from ufncl import cell, rules
from ufncl.devices import DrawingError, draw
from ufncl.placer import place

ROOT = Path(__file__).resolve().parent.parent
TABLE = rules.load()


def drawn(path, **changes):
    source = cell.load(path)
    for key, value in changes.items():
        setattr(source, key, value)
    return draw(source, place(source, TABLE.template), TABLE)


def test_th22_contacts_only_the_nets_that_need_them():
    result = drawn(ROOT / "cells" / "ufncl_th22_1.toml")
    contacted = {strip.net for strip in result.strips.values()}
    # SN1 and SP1 join two devices through shared diffusion and need no contact.
    assert contacted == {"HN1", "HP1", "VGND", "VPWR", "ZN", "Y"}
    assert sorted(result.pads) == [1, 3, 5, 7, 9, 11]
    assert [pad.net for _, pad in sorted(result.pads.items())] == ["B", "A", "Y", "A", "B", "ZN"]


def test_breaks_split_the_diffusion():
    result = drawn(ROOT / "tests" / "cases" / "cells" / "ufncl_dogleg_1.toml")
    diffusion = [shape for shape in result.shapes if shape.layer == "diff"]
    assert len(diffusion) == 4
    gap = min(b.x0 - a.x1 for a in diffusion for b in diffusion if b.x0 > a.x1 and abs(a.y0 - b.y0) < 1e-9)
    assert gap >= TABLE.relaxed("diff/tap.15a")


def test_two_contacts_on_every_n_row_strip():
    result = drawn(ROOT / "cells" / "ufncl_th23_1.toml")
    cuts = [shape for shape in result.shapes if shape.layer == "licon" and shape.y1 <= TABLE.template.n_row_top]
    for (column, side), strip in result.strips.items():
        if side == "bottom":
            assert len([cut for cut in cuts if strip.x0 <= cut.x0 and cut.x1 <= strip.x1]) == 2


def test_rail_on_the_wrong_row_fails():
    # MN1 stands alone before a break, so only its rail changes.
    source = cell.load(ROOT / "tests" / "cases" / "cells" / "ufncl_dogleg_1.toml")
    source.devices["MN1"] = source.devices["MN1"].__class__(**(vars(source.devices["MN1"]) | {"source": "VPWR"}))
    with pytest.raises(DrawingError, match="ufncl_dogleg_1: VPWR is on an S/D of the wrong row"):
        draw(source, place(source, TABLE.template), TABLE)


def resized(name, **sizes):
    source = cell.load(ROOT / "cells" / "ufncl_th22_1.toml")
    source.devices[name] = source.devices[name].__class__(**(vars(source.devices[name]) | sizes))
    return source


def test_w_of_042_is_refused_with_the_device_named():
    source = resized("MN3", w=0.42)
    with pytest.raises(DrawingError, match="ufncl_th22_1: MN3 has W = 0.42 um, but the N row draws every device at W = 0.84 um"):
        draw(source, place(source, TABLE.template), TABLE)


def test_w_just_over_the_p_row_is_refused():
    source = resized("MP2", w=1.265)
    with pytest.raises(DrawingError, match="MP2 has W = 1.265 um, but the P row"):
        draw(source, place(source, TABLE.template), TABLE)


def test_l_other_than_the_pitch_length_is_refused():
    source = resized("MP1", l=0.6)
    with pytest.raises(DrawingError, match="MP1 has L = 0.6 um, but the gate pitch holds L = 0.5 um only"):
        draw(source, place(source, TABLE.template), TABLE)


def test_sd_areas_against_hand_count():
    result = drawn(ROOT / "cells" / "ufncl_th22_1.toml")
    # Y is the last S/D of each row: from the gate edge (0.48 - 0.25) to the diffusion end
    # (licon.1 / 2 + licon.5a past the contact centre), in 0.84 um of N and 1.26 um of P diffusion.
    end = 0.48 - 0.25 + TABLE.relaxed("licon.1") / 2 + TABLE.relaxed("licon.5a")
    assert result.diff_area["Y"] == pytest.approx(end * (0.84 + 1.26))
    assert result.diff_area["Y"] == pytest.approx(0.7875)
    # SN1 lies between two gates in the N row only: 0.96 - 0.5 um long.
    assert result.diff_area["SN1"] == pytest.approx(0.46 * 0.84)
