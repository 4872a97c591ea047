"""The hold bench's supply current against the typical Liberty's leakage, on the netlists that make characterise used."""

import pytest

from ufncl import hold, libread
from ufncl.characterise.arcs import stable_states
from ufncl.characterise.setup import find_corner, kit_model_lines, load_settings

from conftest import CORNER, ROOT, built, run_ngspice

CELL = "ufncl_th22_1"


def liberty_leakage_nw(path, cell):
    """Each leakage_power value of the cell by its when, in nW."""
    library = libread.load(path)
    unit = (library.group.attribute("leakage_power_unit") or "").strip('"')
    assert unit == "1nW", f"{path}: leakage_power_unit is {unit!r}, and this test reads 1nW only"
    values = {}
    for group in library.cell(cell).children("leakage_power"):
        when = group.attribute("when").strip('"')
        values[when] = float(group.attribute("value"))
    assert values, f"{path}: {cell} has no leakage_power group"
    return values


def test_supply_current_equals_liberty_leakage(tmp_path):
    netlist, liberty = built(CELL)
    corner = find_corner(CORNER)
    (gate,) = [gate for gate in hold.load_gates(ROOT) if gate.cell == CELL]
    header = kit_model_lines(corner.process) + [f".include {netlist}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    deck = hold.deck_text([gate], load_settings(), hold.load_hold_settings(), header=header)
    vdd, readings = hold.parse(run_ngspice(tmp_path, deck.splitlines()), [gate])
    leakage = liberty_leakage_nw(liberty, CELL)
    states = stable_states(gate.behaviour)
    assert len(readings) == len(states) == len(leakage)
    for state, reading in zip(states, readings):
        bench_nw = abs(reading.supply) * vdd * 1e9
        assert bench_nw == pytest.approx(leakage[state.when()], rel=0.05), state.when()
