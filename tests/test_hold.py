"""Tests of the hold and quiescent bench: its deck, its settings and the reader of its printout."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from ufncl import hold
from ufncl.characterise.arcs import stable_states
from ufncl.characterise.setup import find_corner, kit_model_lines, load_settings

from test_characterise import _schematic_netlist

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
SETTINGS = ROOT / "rules" / "characterisation.toml"
VDD = 3.3

# Stable states counted by hand from each truth table, and those of them that Y keeps by hysteresis
STATES = {"ufncl_th22_1": (6, 4), "ufncl_th22n_1": (10, 4), "ufncl_th23_1": (11, 6),
          "ufncl_th24comp_1": (22, 12), "ufncl_th34w2_1": (23, 14)}


def spec_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "ufncl.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == name]
    return row


def gates():
    return hold.load_gates(ROOT)


def printout(gates_, change=None, vdd=VDD, end=True):
    """A clean printout of every state, with change(cell, bits, state, fields) editing one line's fields."""
    lines = ["some ngspice chatter", f"@hold-supply {vdd}"]
    for gate in gates_:
        for state in stable_states(gate.behaviour):
            bits = "".join(str(value) for _, value in state.vector)
            is_held = hold.held(gate.behaviour, state)
            zn, y = (0.0, vdd) if state.state else (vdd, 0.0)
            fields = {"supply": -1e-11, "inputs": [-1e-15] * len(gate.behaviour.inputs), "zn": zn, "y": y,
                      "pulled_zn": zn if is_held else None, "pulled": y if is_held else None}
            if change:
                change(gate.cell, bits, state.state, fields)
            values = [fields["supply"], *fields["inputs"], fields["zn"], fields["y"]]
            tail = [fields["pulled_zn"], fields["pulled"]]
            text = " ".join(f"{value:.6g}" for value in values)
            text += " " + " ".join("none" if value is None else f"{value:.6g}" for value in tail)
            lines.append(f"@hold {gate.cell} {bits} {state.state} {'held' if is_held else 'decided'} {text}")
    if end:
        lines.append("@hold-end")
    return "\n".join(lines) + "\n"


def reading(cell="ufncl_th22_1", bits="10", state=1, held=True, supply=1e-11, currents=(1e-15, 1e-15),
            zn=None, y=None, pulled_zn=None, pulled=None):
    zn = (0.0 if state else VDD) if zn is None else zn
    y = (VDD if state else 0.0) if y is None else y
    if held:
        pulled_zn = zn if pulled_zn is None else pulled_zn
        pulled = y if pulled is None else pulled
    return hold.Reading(cell, ("A", "B"), bits, state, held, supply, tuple(currents), zn, y, pulled_zn, pulled)


# Gates and their held node

def test_every_threshold_gate_and_no_other_cell():
    found = {gate.cell: gate for gate in gates()}
    assert sorted(found) == sorted(STATES)
    assert all(gate.internal == "ZN" for gate in found.values())


@pytest.mark.parametrize("cell", sorted(STATES))
def test_states_and_held_states_match_hand_count(cell):
    (gate,) = [gate for gate in gates() if gate.cell == cell]
    states = stable_states(gate.behaviour)
    assert (len(states), sum(hold.held(gate.behaviour, state) for state in states)) == STATES[cell]


def scratch_cells(tmp_path, edit=None):
    """A project folder with the library's cell sources and behaviour files, one of them renamed and edited."""
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "rules").mkdir()
    shutil.copy(SETTINGS, root / "rules")
    for path in CELLS.glob("ufncl_th22_1.*"):
        text = path.read_text().replace("ufncl_th22_1", "ufncl_c2_1")
        if edit and path.suffix == ".toml" and not path.name.endswith("behaviour.toml"):
            text = edit(text)
        (root / "cells" / path.name.replace("ufncl_th22_1", "ufncl_c2_1")).write_text(text)
    return root


def test_gate_the_library_never_named_gets_its_states(tmp_path):
    root = scratch_cells(tmp_path, lambda text: text.replace('"ZN"', '"HOLDNODE"'))
    (gate,) = hold.load_gates(root)
    assert (gate.cell, gate.internal) == ("ufncl_c2_1", "HOLDNODE")
    deck = hold.deck_text([gate], load_settings(), hold.load_hold_settings())
    assert "i_ufncl_c2_1_pull xufncl_c2_1.holdnode 0" in deck
    assert len(re.findall(r'^echo "@hold ufncl_c2_1 ', deck, re.MULTILINE)) == 6


def test_instance_takes_the_schematics_port_order(tmp_path):
    root = scratch_cells(tmp_path)
    schematic = root / "cells" / "ufncl_c2_1.cdl"
    schematic.write_text(schematic.read_text().replace(".SUBCKT ufncl_c2_1 A B VGND VNB VPB VPWR Y",
                                                       ".SUBCKT ufncl_c2_1 Y VPWR VPB VNB VGND B A"))
    (gate,) = hold.load_gates(root)
    deck = hold.deck_text([gate], load_settings(), hold.load_hold_settings())
    assert "xufncl_c2_1 ufncl_c2_1_y ufncl_c2_1_vpwr ufncl_c2_1_vpwr 0 0 ufncl_c2_1_b ufncl_c2_1_a ufncl_c2_1\n" in deck


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace(".SUBCKT ufncl_c2_1 A B", ".SUBCKT ufncl_c2_1 A C"), "differ from the source's"),
    (lambda text: text.replace(".SUBCKT", "* .SUBCKT"), "no single .SUBCKT"),
    (None, "file not found"),
])
def test_bad_schematic_port_list_is_refused(tmp_path, edit, words):
    root = scratch_cells(tmp_path)
    schematic = root / "cells" / "ufncl_c2_1.cdl"
    if edit:
        schematic.write_text(edit(schematic.read_text()))
    else:
        schematic.unlink()
    with pytest.raises(hold.HoldError, match=words):
        hold.load_gates(root)


def test_output_driven_from_two_nets_is_refused(tmp_path):
    # The output inverter's PMOS takes its gate from HP1, so Y has no single held node.
    def edit(text):
        head, tail = text.split('name = "MP6"')
        return head + 'name = "MP6"' + tail.replace('gate = "ZN"', 'gate = "HP1"', 1)
    with pytest.raises(hold.HoldError, match="not from one internal node"):
        hold.load_gates(scratch_cells(tmp_path, edit))


def test_output_driven_from_a_port_is_refused(tmp_path):
    root = scratch_cells(tmp_path, lambda text: text.replace('gate = "ZN"', 'gate = "A"'))
    with pytest.raises(hold.HoldError, match="from the port A"):
        hold.load_gates(root)


def test_library_without_threshold_gates_is_refused(tmp_path):
    (tmp_path / "cells").mkdir()
    with pytest.raises(hold.HoldError, match="no threshold gate"):
        hold.load_gates(tmp_path)


# Deck

def deck_of(cells=None, settings=None):
    chosen = [gate for gate in gates() if cells is None or gate.cell in cells]
    return hold.deck_text(chosen, settings or load_settings(), hold.load_hold_settings())


def test_deck_runs_the_most_states_of_any_gate():
    deck = deck_of()
    assert len(re.findall(r"^tran ", deck, re.MULTILINE)) == max(count for count, _ in STATES.values())
    for cell, (count, held_count) in STATES.items():
        echoes = re.findall(rf'^echo "@hold {cell} \S+ \S+ (\S+) ', deck, re.MULTILINE)
        assert (len(echoes), echoes.count("held")) == (count, held_count)
    assert deck.splitlines()[0].startswith("* ") and "generated by python3 -m ufncl.hold" in deck.splitlines()[0]


def test_pull_leaves_a_high_zn_and_feeds_a_low_one():
    deck = deck_of(["ufncl_th22_1"])
    runs = deck.split("* run ")[1:]
    pulls = [re.search(r"@i_ufncl_th22_1_pull\[pwl\] = \[ (.*) \]", run).group(1).split() for run in runs]
    echoes = [re.search(r'"@hold ufncl_th22_1 (\d+) (\d) (\w+)', run).groups() for run in runs]
    for points, (bits, state, kind) in zip(pulls, echoes):
        amps = max((float(value) for value in points[1::2]), key=abs)
        if kind == "decided":
            assert amps == 0
        else:
            assert amps == pytest.approx(100e-9 if state == "0" else -100e-9)


def test_pull_follows_the_settle_and_currents_are_read_before_it():
    settings, limits = load_settings(), hold.load_hold_settings()
    timeline = hold.Timeline.of(settings, limits)
    assert timeline.read < timeline.pull_start < timeline.pull_end < timeline.stop
    assert timeline.pull_end - timeline.pull_start == pytest.approx(limits.pull_ns + settings.side_ramp_ns)
    assert timeline.read == pytest.approx(0.999 * settings.leakage_settle_ns)


@pytest.mark.parametrize("gmin", [1e-15, 1e-17])
def test_deck_runs_at_the_characterisers_leakage_gmin(gmin):
    settings = replace(load_settings(), leakage_gmin=gmin)
    assert re.search(rf"^\.options .* gmin={gmin:g}$", deck_of(["ufncl_th22_1"], settings), re.MULTILINE)


# Settings

@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("[hold]", "[held]"), "no \\[hold\\] table"),
    (lambda text: re.sub(r"^supply_limit_na = .*$", "", text, flags=re.MULTILINE), "lacks 'supply_limit_na'"),
    (lambda text: re.sub(r"^input_limit_na = .*$", "input_limit_na = 0", text, flags=re.MULTILINE), "positive number"),
    (lambda text: re.sub(r"^pull_na = .*$", 'pull_na = "100"', text, flags=re.MULTILINE), "positive number"),
    (lambda text: text.replace("[hold]", "[hold]\npull_uA = 1"), "unknown keys"),
    (lambda text: text + "\n[hold\n", "not valid TOML"),
])
def test_bad_hold_settings_fail(tmp_path, edit, words):
    path = tmp_path / "characterisation.toml"
    path.write_text(edit(SETTINGS.read_text()))
    with pytest.raises(hold.HoldError, match=words):
        hold.load_hold_settings(path)


def test_missing_settings_fail(tmp_path):
    with pytest.raises(hold.HoldError, match="file not found"):
        hold.load_hold_settings(tmp_path / "characterisation.toml")


# Reader

def test_clean_printout_reads_every_state():
    vdd, readings = hold.parse(printout(gates()), gates())
    assert vdd == VDD
    assert len(readings) == sum(count for count, _ in STATES.values())
    found = hold.worst(readings, vdd)
    assert found["hold_ratio"].value == pytest.approx(1)
    assert found["zn_margin"].value == pytest.approx(1)
    assert found["supply_current"].value == pytest.approx(1e-11)


def change_one(target, key, value):
    def change(cell, bits, state, fields):
        if (cell, bits, state) == target:
            fields[key] = value
    return change


@pytest.mark.parametrize("text, words", [
    ("", "0 @hold-supply lines"),
    (printout(gates(), end=False), "stops before @hold-end"),
    (printout(gates()).replace("@hold-supply 3.3", "@hold-supply 3,3"), "not a number"),
    (printout(gates()).replace("@hold-supply 3.3", "@hold-supply -3.3"), "no supply"),
    (printout(gates()).replace("@hold-supply 3.3\n", "@hold-supply 3.3\n@hold-supply 3.3\n"), "2 @hold-supply"),
    (printout(gates(), change_one(("ufncl_th23_1", "100", 0), "zn", float("nan"))), "not a finite number"),
    (printout(gates(), change_one(("ufncl_th23_1", "100", 0), "inputs", [1e-15, 1e-15])), "7 values, not 8"),
    (printout(gates(), change_one(("ufncl_th23_1", "110", 1), "pulled", 3.3)), "decided state has no pull"),
    (printout(gates(), change_one(("ufncl_th23_1", "100", 1), "pulled", None)), "'none' is not a number"),
])
def test_garbled_printout_fails(text, words):
    with pytest.raises(hold.HoldError, match=words):
        hold.parse(text, gates())


def test_truncated_printout_names_the_first_missing_state():
    lines = printout(gates()).splitlines()
    text = "\n".join(line for line in lines if not line.startswith("@hold ufncl_th34w2_1 0110")) + "\n"
    with pytest.raises(hold.HoldError, match="2 states were not read, first ufncl_th34w2_1 0110 Y 0"):
        hold.parse(text, gates())


@pytest.mark.parametrize("old, new, words", [
    ("@hold ufncl_th22_1 01 0 held", "@hold ufncl_th22_1 01 0 decided", "marked decided"),
    ("@hold ufncl_th22_1 01 0 held", "@hold ufncl_th99_1 01 0 held", "no such state"),
    ("@hold ufncl_th22_1 01 0 held", "@hold ufncl_th22_1 01 2 held", "Y must be 0 or 1"),
    ("@hold ufncl_th22_1 01 0 held", "@hold ufncl_th22_1 01 1 held", "read twice"),
])
def test_misnamed_state_fails(old, new, words):
    text = printout(gates())
    assert old in text
    with pytest.raises(hold.HoldError, match=words):
        hold.parse(text.replace(old, new, 1), gates())


def test_cut_line_fails():
    text = re.sub(r"^@hold ufncl_th22_1 01 0 held .*$", "@hold ufncl_th22_1 01", printout(gates()), flags=re.MULTILINE)
    with pytest.raises(hold.HoldError, match="unread line"):
        hold.parse(text, gates())


# Worst states, in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_hold_ratio_in_both_orders(order):
    good = reading(bits="10", state=1, pulled=3.2)
    bad = reading(bits="01", state=0, pulled=0.5)
    found = hold.worst([good, bad][::order], VDD)
    assert found["hold_ratio"].reading is bad
    assert found["hold_ratio"].value == pytest.approx(1 - 0.5 / VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_zn_margin_in_both_orders(order):
    good = reading(bits="10", state=1, zn=0.01)
    bad = reading(bits="01", state=0, zn=3.0)
    found = hold.worst([good, bad][::order], VDD)
    assert found["zn_margin"].reading is bad
    assert found["zn_margin"].value == pytest.approx(1 - 0.3 / VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_zn_margin_under_the_pull_in_both_orders(order):
    before = reading(bits="10", state=1, zn=0.2, pulled_zn=0.0)
    under = reading(bits="01", state=1, zn=0.0, pulled_zn=0.3)
    found = hold.worst([before, under][::order], VDD)
    assert found["zn_margin"].reading is under


@pytest.mark.parametrize("order", [1, -1])
def test_largest_supply_current_in_both_orders(order):
    small = reading(bits="10", supply=-2e-11)
    large = reading(bits="01", supply=-3e-9)
    found = hold.worst([small, large][::order], VDD)
    assert (found["supply_current"].reading, found["supply_current"].value) == (large, pytest.approx(3e-9))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_input_current_in_both_orders(order):
    small = reading(bits="10", currents=(2e-15, -5e-15))
    large = reading(bits="01", currents=(1e-15, -4e-9))
    found = hold.worst([small, large][::order], VDD)
    assert (found["input_current"].reading, found["input_current"].pin) == (large, "B")
    assert found["input_current"].value == pytest.approx(4e-9)


def test_decided_states_have_no_hold_ratio():
    decided = reading(bits="11", state=1, held=False)
    with pytest.raises(hold.HoldError, match="no state is held"):
        hold.worst([decided], VDD)
    with pytest.raises(hold.HoldError, match="no state was read"):
        hold.worst([], VDD)


# Bounds: a figure just past each bound fails and just inside passes

def summary_of(readings):
    limits = hold.load_hold_settings()
    return dict(line.split(" = ") for line in hold.summary_lines(hold.worst(readings, VDD), limits, readings)
                if " = " in line)


def meets(row, value):
    return (row.get("min", -float("inf")) <= float(value)) and (float(value) <= row.get("max", float("inf")))


@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_supply_current_at_its_bound(share, passes):
    limit = hold.load_hold_settings().supply_limit_na * 1e-9
    figures = summary_of([reading(supply=-share * limit)])
    assert meets(spec_row("hold_supply_current"), figures["supply_current_share"]) is passes


@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_input_current_at_its_bound(share, passes):
    limit = hold.load_hold_settings().input_limit_na * 1e-9
    figures = summary_of([reading(currents=(1e-15, share * limit))])
    assert meets(spec_row("hold_input_current"), figures["input_current_share"]) is passes


@pytest.mark.parametrize("state, pulled, passes", [
    (1, 0.901 * VDD, True), (1, 0.899 * VDD, False), (0, 0.099 * VDD, True), (0, 0.101 * VDD, False),
])
def test_hold_ratio_at_its_bound(state, pulled, passes):
    figures = summary_of([reading(state=state, pulled=pulled)])
    assert meets(spec_row("hold_ratio"), figures["hold_ratio"]) is passes


@pytest.mark.parametrize("state, zn, pulled_zn, passes", [
    (1, 0.099 * VDD, 0.0, True), (1, 0.101 * VDD, 0.0, False), (1, 0.0, 0.101 * VDD, False),
    (0, 0.901 * VDD, VDD, True), (0, 0.899 * VDD, VDD, False), (0, VDD, 0.899 * VDD, False),
])
def test_zn_margin_at_its_bound(state, zn, pulled_zn, passes):
    figures = summary_of([reading(state=state, zn=zn, pulled_zn=pulled_zn)])
    assert meets(spec_row("hold_zn_margin"), figures["zn_margin"]) is passes


def test_summary_names_the_worst_place():
    bad = reading(cell="ufncl_th22_1", bits="01", state=0, pulled=0.5, supply=-3e-9)
    lines = hold.summary_lines(hold.worst([reading(), bad], VDD), hold.load_hold_settings(), [reading(), bad])
    assert "worst hold_ratio: ufncl_th22_1 with A B at 0 1 and Y at 0" in lines
    assert "worst supply_current: ufncl_th22_1 with A B at 0 1 and Y at 0" in lines
    assert not [line for line in lines if line.startswith("worst") and "=" in line]


# Entry point

def run_main(arguments, root=ROOT):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "ufncl.hold", *arguments], cwd=root, capture_output=True, text=True,
                          env=environment)


def test_summary_of_a_clean_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(printout(gates()))
    done = run_main(["summary", "--log", str(log)])
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "hold_ratio = 1" in lines
    assert [line.split(":")[0] for line in lines if line.startswith("cell ")] == [f"cell {cell}" for cell in sorted(STATES)]
    assert "cell ufncl_th22_1: hold ratio 1.0000, ZN margin 1.0000, supply 0.01 nA, input 1e-06 nA" in lines
    assert not [line for line in lines if line.startswith("cell ") and "=" in line]


@pytest.mark.parametrize("order", [1, -1])
def test_cell_lines_take_each_cells_own_worst_in_both_orders(order):
    good = reading(bits="10", state=1, pulled=3.2, supply=-1e-11)
    bad = reading(bits="01", state=0, pulled=0.33, supply=-2e-9, currents=(3e-12, 1e-15))
    other = reading(cell="ufncl_th23_1", bits="10", state=1, held=False, supply=-5e-9)
    lines = hold.cell_lines([good, bad, other][::order], VDD)
    assert "cell ufncl_th22_1: hold ratio 0.9000, ZN margin 1.0000, supply 2 nA, input 0.003 nA" in lines
    assert "cell ufncl_th23_1: hold ratio no held state, ZN margin 1.0000, supply 5 nA, input 1e-06 nA" in lines


@pytest.mark.parametrize("text", [None, "", printout(gates(), end=False), "@hold-supply 3.3\n@hold-end\n"])
def test_summary_of_a_missing_or_broken_log_fails_and_prints_no_figure(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    done = run_main(["summary", "--log", str(log)])
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("hold: ")


def test_summary_without_a_log_or_signoff_folder_fails():
    done = run_main(["summary"])
    assert done.returncode == 1
    assert "no --log and no SIGNOFF_DIR" in done.stderr


def test_failed_deck_leaves_no_deck(tmp_path):
    root = scratch_cells(tmp_path, lambda text: text.replace('gate = "ZN"', 'gate = "A"'))
    out = root / "build" / "hold" / "hold.sp"
    out.parent.mkdir(parents=True)
    out.write_text("from an earlier run\n")
    done = run_main(["deck", "--out", str(out)], root)
    assert done.returncode == 1
    assert not out.exists()


# One simulation of the schematic, on the kit's models

def simulate_th22(tmp_path, edit=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = find_corner("tt_025C_3v30")
    netlist = _schematic_netlist(tmp_path / "ufncl_th22_1.spice", "ufncl_th22_1")
    if edit:
        netlist.write_text("\n".join(edit(line) for line in netlist.read_text().splitlines()) + "\n")
    header = kit_model_lines(corner.process) + [f".include {netlist}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    (gate,) = [gate for gate in gates() if gate.cell == "ufncl_th22_1"]
    limits = hold.load_hold_settings()
    (tmp_path / "deck.sp").write_text(hold.deck_text([gate], load_settings(), limits, header=header))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    vdd, readings = hold.parse(done.stdout, [gate])
    return hold.worst(readings, vdd), vdd


def test_th22_schematic_holds_every_state(tmp_path):
    found, vdd = simulate_th22(tmp_path)
    assert vdd == 3.3
    assert found["hold_ratio"].value > 0.99
    assert found["zn_margin"].value > 0.99
    assert found["supply_current"].value < 1e-9


def test_th22_schematic_without_hold0_loses_the_pull(tmp_path):
    # MP3 with its source on ZN, as in the survivor case of the same name
    found, _ = simulate_th22(tmp_path, lambda line: line.replace("XMP3 zn Y hp1", "XMP3 zn Y zn"))
    assert found["hold_ratio"].value < 0.5
    assert found["hold_ratio"].reading.state == 0


def test_every_wave_of_the_deck_has_rising_times():
    # Six digits put the pull's 0.1 ns ramps at 1 ms on one time, which a pwl source takes as a step.
    deck = deck_of()
    waves = re.findall(r"^alter @\S+\[pwl\] = \[ (.*) \]$", deck, re.MULTILINE)
    assert waves
    for wave in waves:
        times = [float(value) for value in wave.split()[0::2]]
        assert times == sorted(set(times)), wave
