"""The merged spacing check of the final cell check."""

import tomllib
from pathlib import Path

import pytest

from ufncl import rules
from ufncl.assemble import AssemblyError, check_all
from ufncl.geometry import Rect, merged_faults

CASES = Path(__file__).resolve().parent / "cases" / "shapes"
TABLE = rules.load()


def shapes(name):
    data = tomllib.loads((CASES / f"{name}.toml").read_text())
    return [Rect(entry["layer"], *entry["box"], entry["net"]) for entry in data["shape"]]


def test_shapes_joined_through_a_third_pass():
    joined = shapes("joined")
    assert merged_faults(joined, "li1", TABLE.relaxed("li.3")) == []
    check_all("joined", joined, TABLE)


def test_the_same_shapes_without_the_join_fail():
    apart = shapes("joined")[:2]
    faults = merged_faults(apart, "li1", TABLE.relaxed("li.3"))
    assert len(faults) == 1 and "0.060 apart" in faults[0][2]
    with pytest.raises(AssemblyError, match="joined: the wiring breaks the rule table: li1 of Y and Y are 0.060 apart"):
        check_all("joined", apart, TABLE)


def test_a_notch_within_one_net_fails():
    faults = merged_faults(shapes("notch"), "li1", TABLE.relaxed("li.3"))
    assert len(faults) == 1 and "notch 0.060 wide" in faults[0][2]


@pytest.mark.parametrize("offset, failing", [(0.365, True), (0.370, False)])
def test_spacing_just_past_the_relaxed_value(offset, failing):
    # li1 0.17 wide with the relaxed li.3 of 0.20: 0.195 apart fails, 0.200 passes.
    pair = [Rect("li1", 0.0, 0.0, 0.17, 1.0, "A"), Rect("li1", offset, 0.0, offset + 0.17, 1.0, "B")]
    assert bool(merged_faults(pair, "li1", TABLE.relaxed("li.3"))) == failing


def test_touching_nets_are_a_short():
    pair = [Rect("met1", 0.0, 0.0, 1.0, 0.14, "A"), Rect("met1", 1.0, 0.0, 2.0, 0.14, "B")]
    assert "touches" in merged_faults(pair, "met1", TABLE.relaxed("m1.2"))[0][2]
