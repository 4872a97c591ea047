"""Rows of a cell source laid out as columns."""

from pathlib import Path

import pytest

from ufncl import cell, rules
from ufncl.placer import PlacementError, place

ROOT = Path(__file__).resolve().parent.parent
TABLE = rules.load()
CASES = ROOT / "tests" / "cases" / "cells"


def nets(placement, side):
    return [column.nets.get(side) for column in placement.columns]


def test_th22_columns_alternate_and_line_up():
    placement = place(cell.load(ROOT / "cells" / "ufncl_th22_1.toml"), TABLE.template)
    kinds = [column.kind for column in placement.columns]
    assert kinds == ["sd", "gate"] * 6 + ["sd"]
    assert [column.gate for column in placement.columns if column.kind == "gate"] == ["B", "A", "Y", "A", "B", "ZN"]
    assert nets(placement, "bottom")[::2] == ["HN1", "VGND", "HN1", "ZN", "SN1", "VGND", "Y"]
    assert placement.width == pytest.approx(7.2)


def test_breaks_leave_an_empty_column():
    placement = place(cell.load(CASES / "ufncl_dogleg_1.toml"), TABLE.template)
    assert [column.kind for column in placement.columns] == ["sd", "gate", "sd", "empty", "sd", "gate", "sd"]


def test_flip_mark_exchanges_a_lone_device():
    source = cell.load(CASES / "ufncl_flip_1.toml")
    assert nets(place(source, TABLE.template), "bottom")[:3] == ["Y", "G1", "VGND"]
    source.flip = []
    assert nets(place(source, TABLE.template), "bottom")[:3] == ["VGND", "G1", "Y"]


def test_flip_mark_exchanges_a_device_in_a_chain():
    # MN4 and MN5 share both nets, so the pair may be laid either way round.
    source = cell.load(ROOT / "cells" / "ufncl_th22_1.toml")
    source.n_row, source.p_row = ["MN4", "MN5"], ["MP4", "MP5"]
    assert nets(place(source, TABLE.template), "bottom") == ["VGND", "A", "HN1", "B", "VGND"]
    source.flip = ["MN4"]
    assert nets(place(source, TABLE.template), "bottom") == ["HN1", "A", "VGND", "B", "HN1"]


def test_flip_that_breaks_sharing_names_the_device():
    source = cell.load(ROOT / "cells" / "ufncl_th22_1.toml")
    source.flip = ["MN1"]
    with pytest.raises(PlacementError, match="ufncl_th22_1: flipping MN1 leaves .* sharing no S/D nets"):
        place(source, TABLE.template)


def test_flip_of_an_unknown_device_fails(tmp_path):
    text = (CASES / "ufncl_flip_1.toml").read_text().replace('flip = ["MN1"]', 'flip = ["MN9"]')
    path = tmp_path / "ufncl_flip_1.toml"
    path.write_text(text)
    with pytest.raises(cell.SourceError, match="flip names MN9, which is no placed device"):
        cell.load(path)
    path.write_text(text.replace('flip = ["MN9"]', 'flop = ["MN1"]'))
    with pytest.raises(cell.SourceError, match="unknown placement keys"):
        cell.load(path)


def test_rows_out_of_step_fail():
    source = cell.load(ROOT / "cells" / "ufncl_th22_1.toml")
    source.n_row = ["MN5", "MN4", "|", "MN3", "MN1", "MN2", "MN6"]
    with pytest.raises(PlacementError, match="^ufncl_th22_1: column 7 holds gates of Y and A; change the placement"):
        place(source, TABLE.template)


def test_break_at_a_row_end_fails():
    source = cell.load(CASES / "ufncl_dogleg_1.toml")
    source.n_row = ["MN1", "MN2", "|"]
    with pytest.raises(PlacementError, match="a diffusion break must stand between two devices"):
        place(source, TABLE.template)
