"""Input energy with Y held, against a deck that toggles one input by itself at a 5 ps step."""

import re

import pytest

from ufncl import libread
from ufncl.characterise.setup import find_corner, kit_model_lines, load_settings

from conftest import CORNER, built, run_ngspice

SLEW_NS = 0.072


def input_energy_pj(path, cell, pin, when):
    """Rise and fall energy of an input pin's internal_power group at SLEW_NS, in pJ."""
    library = libread.load(path)
    (group,) = [item for item in library.pin(cell, pin).children("internal_power")
                if (item.attribute("when") or "").strip('"') == when]
    found = {}
    for edge in ("rise", "fall"):
        (table,) = group.children(f"{edge}_power")
        index = [float(value) for value in table.values("index_1")[0].split(",")]
        values = [float(value) for value in table.values("values")[0].split(",")]
        found[edge] = values[index.index(SLEW_NS)]
    return found


# Each case: cell, toggled pin, when, and the other inputs. Y at 1 is reached from every input high, the
# others falling at 1 ns, and Y at 0 from every input low. The TH34w2 state is one that signoff reads far higher.
CASES = [
    ("ufncl_th22_1", "A", "!B&!Y", {"B": 0}, 0),
    ("ufncl_th34w2_1", "A", "B&C&!D&Y", {"B": 1, "C": 1, "D": 0}, 1),
]


@pytest.mark.parametrize("cell, pin, when, side, state", CASES)
def test_input_toggled_alone_spends_what_the_liberty_says(tmp_path, cell, pin, when, side, state):
    netlist, liberty = built(cell)
    corner, settings = find_corner(CORNER), load_settings()
    vdd = corner.vdd
    ramp = SLEW_NS / 0.6
    # The pin rises at 100 ns and falls at 200 ns, each edge counted over 5 ns.
    rise, fall, window = 100.0, 200.0, 5.0
    start = vdd * state
    sources = [f"v_{pin.lower()} {pin.lower()} 0 pwl(0 {start} 1n {start} 1.1n 0 {rise}n 0 {rise + ramp}n {vdd} "
               f"{fall}n {vdd} {fall + ramp}n 0)"]
    for name, level in side.items():
        sources.append(f"v_{name.lower()} {name.lower()} 0 pwl(0 {start} 1n {start} 1.1n {vdd * level})")
    ports = [name.lower() for name in ("A", "B", "C", "D") if name == pin or name in side]
    deck = [
        f"* {cell} with {pin} toggled alone",
        *kit_model_lines(corner.process),
        f".include {netlist}",
        f".temp {corner.temp}",
        f".options {settings.options}",
        f"vsupply vdd 0 {vdd}",
        *sources,
        "cy y 0 1f",
        f"xdut {' '.join(ports)} 0 0 vdd vdd y {cell}",
        ".control",
        f"tran 1n {fall + 60}n 0 5p",
        f"meas tran q_rise integ i(vsupply) from={rise}n to={rise + window}n",
        f"meas tran q_fall integ i(vsupply) from={fall}n to={fall + window}n",
        f"meas tran y_end find v(y) at={fall + 50}n",
        'echo "@hand $&q_rise $&q_fall $&y_end"',
        ".endc",
        ".end",
    ]
    printout = run_ngspice(tmp_path, deck)
    match = re.search(r"^@hand (\S+) (\S+) (\S+)$", printout, re.MULTILINE)
    assert match, printout[-2000:]
    q_rise, q_fall, y_end = (float(value) for value in match.groups())
    assert abs(y_end - vdd * state) < 0.02 * vdd
    # Leakage over a 5 ns window is under 1e-19 J here, far below the edges' energy.
    hand = {"rise": -q_rise * vdd * 1e12, "fall": -q_fall * vdd * 1e12}
    written = input_energy_pj(liberty, cell, pin, when)
    for edge in ("rise", "fall"):
        assert written[edge] == pytest.approx(hand[edge], rel=0.05), edge
