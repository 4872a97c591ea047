"""The hold bench's supply current against the typical Liberty's leakage, on the netlists that make characterise used."""

import shutil
import subprocess
from pathlib import Path

import pytest

from ufncl import hold, libread
from ufncl.characterise.arcs import stable_states
from ufncl.characterise.setup import find_corner, kit_model_lines, load_settings

ROOT = Path(__file__).resolve().parents[2]
CELL = "ufncl_th22_1"
CORNER = "tt_025C_3v30"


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
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    liberty = ROOT / "build" / "lib" / f"ufncl_thick__{CORNER}.lib"
    for path in (netlist, liberty):
        assert path.is_file(), f"{path} is missing (run make characterise first)"
    corner = find_corner(CORNER)
    (gate,) = [gate for gate in hold.load_gates(ROOT) if gate.cell == CELL]
    header = kit_model_lines(corner.process) + [f".include {netlist}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    deck = hold.deck_text([gate], load_settings(), hold.load_hold_settings(), header=header)
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    vdd, readings = hold.parse(done.stdout, [gate])
    leakage = liberty_leakage_nw(liberty, CELL)
    states = stable_states(gate.behaviour)
    assert len(readings) == len(states) == len(leakage)
    for state, reading in zip(states, readings):
        bench_nw = abs(reading.supply) * vdd * 1e9
        assert bench_nw == pytest.approx(leakage[state.when()], rel=0.05), state.when()
