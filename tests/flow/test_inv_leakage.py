"""INV's leakage in each state against its off device alone, worked from the extracted netlist."""

import re

import pytest

from ufncl.characterise.setup import find_corner, kit_model_lines, load_settings

from conftest import CORNER, built, run_ngspice
from test_hold_leakage import liberty_leakage_nw

CELL = "ufncl_inv_1"


def devices(netlist):
    """Each device line of the extracted cell as name, terminals (drain, gate, source, body) and the rest."""
    found = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 6 and "fet" in words[5]:
            found.append((words[0], dict(zip(("d", "g", "s", "b"), words[1:5])), " ".join(words[5:])))
    assert found, f"{netlist}: no device line"
    return found


def off_device_nw(tmp_path, found, level, corner, settings):
    """The supply's power into the one device with the whole supply across its channel, from an .op of it alone."""
    vdd = corner.vdd
    (off,) = [device for device in found if abs(level[device[1]["d"]] - level[device[1]["s"]]) == vdd]
    name, pins, model = off
    lines = ["* off device of INV", *kit_model_lines(corner.process), f".temp {corner.temp}",
             f".options {settings.options} {settings.leakage_option_text}"]
    lines += [f"v_{pin} n_{pin} 0 {level[net]}" for pin, net in pins.items()]
    lines += [f"{name} n_d n_g n_s n_b {model}", ".control", "op",
              'echo "@off $&i(v_d) $&i(v_s) $&i(v_b)"', ".endc", ".end"]
    printout = run_ngspice(tmp_path, lines)
    match = re.search(r"^@off (\S+) (\S+) (\S+)$", printout, re.MULTILINE)
    assert match, printout[-2000:]
    # What the supply gives is the current into every terminal that sits at VDD.
    currents = dict(zip(("d", "s", "b"), (float(value) for value in match.groups())))
    return -sum(current for pin, current in currents.items() if level[pins[pin]] == vdd) * vdd * 1e9


@pytest.mark.parametrize("a", [0, 1])
def test_inv_leakage_is_its_off_device(tmp_path, a):
    netlist, liberty = built(CELL)
    corner, settings = find_corner(CORNER), load_settings()
    vdd = corner.vdd
    level = {"A": vdd * a, "Y": vdd * (1 - a), "VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    found = devices(netlist)
    hand_nw = off_device_nw(tmp_path, found, level, corner, settings)
    written_nw = liberty_leakage_nw(liberty, CELL)["A" if a else "!A"]
    assert hand_nw > 0
    assert written_nw == pytest.approx(hand_nw, rel=0.10)

    # ngspice puts gmin across each junction, so a junction with V across it adds gmin times V.
    across = sum(abs(level[pins[end]] - level[pins["b"]]) for _, pins, _ in found for end in ("d", "s"))
    gmin_nw = settings.leakage_gmin * across * vdd * 1e9
    assert gmin_nw < written_nw / 10
