"""Header lines of the hand-written CDL schematics."""

from pathlib import Path

import pytest

from ufncl import build, cell
from ufncl.cdl import CdlError, check

ROOT = Path(__file__).resolve().parent.parent
TH22 = ROOT / "cells" / "ufncl_th22_1.cdl"


@pytest.mark.parametrize("path", build.sources(), ids=lambda path: path.stem)
def test_every_cell_schematic_has_the_kit_header(path):
    check(path.with_suffix(".cdl"), cell.load(path))


def variant(tmp_path, old, new):
    path = tmp_path / "ufncl_th22_1.cdl"
    text = TH22.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture
def th22():
    return cell.load(ROOT / "cells" / "ufncl_th22_1.toml")


def test_missing_schematic_fails(tmp_path, th22):
    with pytest.raises(CdlError, match="cannot read"):
        check(tmp_path / "ufncl_th22_1.cdl", th22)


def test_missing_pininfo_fails(tmp_path, th22):
    with pytest.raises(CdlError, match="no \\*.PININFO"):
        check(variant(tmp_path, "*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O\n", ""), th22)


def test_output_given_as_input_fails(tmp_path, th22):
    with pytest.raises(CdlError, match="Y:I, Y:O"):
        check(variant(tmp_path, "Y:O", "Y:I"), th22)


def test_input_given_as_output_fails(tmp_path, th22):
    with pytest.raises(CdlError, match="A:I, A:O"):
        check(variant(tmp_path, "A:I", "A:O"), th22)


def test_garbled_pininfo_fails(tmp_path, th22):
    with pytest.raises(CdlError, match="garbled"):
        check(variant(tmp_path, "A:I", "A:X"), th22)


def test_unnamed_ends_fails(tmp_path, th22):
    with pytest.raises(CdlError, match=".ENDS ufncl_th22_1"):
        check(variant(tmp_path, ".ENDS ufncl_th22_1", ".ENDS"), th22)


def test_port_missing_from_subckt_fails(tmp_path, th22):
    with pytest.raises(CdlError, match="differ from the source"):
        check(variant(tmp_path, "VPWR Y\n", "VPWR\n"), th22)
