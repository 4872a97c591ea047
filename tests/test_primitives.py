"""Geometry of the device primitives."""

import pytest

from ufncl import rules
from ufncl.primitives.fet import MODELS, contacted_pitch, fet
from ufncl.primitives.tap import tap
from ufncl.primitives.via import via_stack

TABLE = rules.load()


def layer(shapes, name):
    return [shape for shape in shapes if shape.layer == name]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_least_device(kind):
    device = fet(TABLE, kind, w=0.42, l=0.5)
    diff = layer(device.shapes, "diff")[0]
    assert diff.height == pytest.approx(0.42)
    gates = layer(device.shapes, "poly")
    assert [gate.width for gate in gates] == [pytest.approx(0.5)]
    assert device.contacts == [1, 1]
    assert device.model == MODELS[kind]


def test_fingers_and_contacts():
    device = fet(TABLE, "nfet", w=2.0, l=0.5, fingers=4)
    assert len(layer(device.shapes, "poly")) == 4
    assert len(device.sd) == 5
    # (2.0 - 2 x 0.08 + 0.19) / 0.36 gives five contacts a column
    assert device.contacts == [5] * 5
    assert len(layer(device.shapes, "licon")) == 25 + 4
    assert device.pitch == pytest.approx(contacted_pitch(TABLE, 0.5)) == pytest.approx(0.82)


def test_contacts_as_asked():
    assert fet(TABLE, "pfet", w=1.26, l=0.5, contacts=2).contacts == [2, 2]
    with pytest.raises(ValueError, match="do not fit"):
        fet(TABLE, "pfet", w=0.42, l=0.5, contacts=2)


def test_longer_gate_widens_pitch():
    device = fet(TABLE, "nfet", w=0.84, l=1.0, fingers=2)
    assert device.pitch == pytest.approx(1.32)
    assert layer(device.shapes, "poly")[0].width == pytest.approx(1.0)


@pytest.mark.parametrize("w, l, message", [(0.415, 0.5, "under the least width"), (0.42, 0.495, "under the least thick-oxide length")])
def test_under_the_limits_fails(w, l, message):
    with pytest.raises(ValueError, match=message):
        fet(TABLE, "nfet", w=w, l=l)


def test_garbled_parameters_fail():
    with pytest.raises(ValueError):
        fet(TABLE, "xfet", w=0.84)
    with pytest.raises(ValueError):
        fet(TABLE, "nfet", w=0.84, fingers=0)
    with pytest.raises(ValueError):
        fet(TABLE, "nfet", w=0.84, gate_side="left")
    with pytest.raises(ValueError, match="under the contacted pitch"):
        fet(TABLE, "nfet", w=0.84, pitch=0.815)


@pytest.mark.parametrize("length, count", [(0.65, 2), (0.645, 1), (1.01, 3)])
def test_tap_contacts(length, count):
    drawn = tap(TABLE, "ptap", 0.0, 0.0, length)
    assert drawn.contacts == count
    assert len(layer(drawn.shapes, "licon")) == count
    assert layer(drawn.shapes, "psdm")


def test_tap_too_short_fails():
    with pytest.raises(ValueError):
        tap(TABLE, "ntap", 0.0, 0.0, 0.40)


@pytest.mark.parametrize("orientation", ["upright", "flat"])
def test_stack_to_met1(orientation):
    stack = via_stack(TABLE, 1.0, 1.0, "met1", orientation)
    assert len(stack.layer("mcon")) == 2
    li, pad = stack.layer("li1")[0], stack.layer("met1")[0]
    long, short = (li.height, li.width) if orientation == "upright" else (li.width, li.height)
    assert (long, short) == (pytest.approx(0.53), pytest.approx(0.17))
    long, short = (pad.height, pad.width) if orientation == "upright" else (pad.width, pad.height)
    assert (long, short) == (pytest.approx(0.65), pytest.approx(0.23))


def test_stack_to_met2():
    stack = via_stack(TABLE, 0.0, 0.0, "met2")
    assert len(stack.layer("mcon")) == 2 and len(stack.layer("via")) == 2
    pad = stack.layer("met1")[0]
    for via in stack.layer("via"):
        assert min(via.y0 - pad.y0, pad.y1 - via.y1) >= TABLE.relaxed("via.5a") - 1e-9
    assert stack.layer("met2")[0].height >= 2 * 0.15 + 0.19


def test_stack_garbled_fails():
    with pytest.raises(ValueError):
        via_stack(TABLE, 0, 0, "met3")
    with pytest.raises(ValueError):
        via_stack(TABLE, 0, 0, "met1", "sideways")
