"""Tests of the characteriser: arcs, decks, the measurement reader and the Liberty writer."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from ufncl import assemble, rules
from ufncl import cell as source
from ufncl.behaviour import load
from ufncl.characterise import arcs, deck, measure
from ufncl.characterise.__main__ import main as characterise_main
from ufncl.characterise.__main__ import run_ngspice
from ufncl.characterise.setup import find_corner, load_settings
from ufncl.files import publish
from ufncl.liberty import function_text, library_text, max_capacitance, min_pulse_width, statetable_rows

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "characterise"
LOGIC = ["ufncl_th22_1", "ufncl_th23_1", "ufncl_th34w2_1", "ufncl_th24comp_1",
         "ufncl_th22n_1", "ufncl_nor2_1", "ufncl_inv_1"]

# Arc runs counted by hand from each truth table: side states of the data
# pins, plus one run of the reset pin from each held state with Y at 1
SIDE_STATES = {"ufncl_th22_1": 2, "ufncl_th23_1": 6, "ufncl_th34w2_1": 12, "ufncl_th24comp_1": 12,
               "ufncl_th22n_1": 2 + 3, "ufncl_nor2_1": 2, "ufncl_inv_1": 1}
# Input vectors, plus one more state for each vector that holds
STABLE_STATES = {"ufncl_th22_1": 6, "ufncl_th23_1": 11, "ufncl_th34w2_1": 23, "ufncl_th24comp_1": 22,
                 "ufncl_th22n_1": 8 + 2, "ufncl_nor2_1": 4, "ufncl_inv_1": 2}
# Searches for the shortest reset pulse, one from each held state with Y at 1, each a reference run and its steps
PULSES = {"ufncl_th22n_1": 2}
# Side states in which both edges of an input leave Y as it is, counted by hand from each truth table
ENERGY_STATES = {"ufncl_th22_1": 4, "ufncl_th23_1": 12, "ufncl_th34w2_1": 38, "ufncl_th24comp_1": 36,
                 "ufncl_th22n_1": 11, "ufncl_nor2_1": 2, "ufncl_inv_1": 0}
INPUTS = {"ufncl_th22_1": 2, "ufncl_th23_1": 3, "ufncl_th34w2_1": 4, "ufncl_th24comp_1": 4,
          "ufncl_th22n_1": 3, "ufncl_nor2_1": 2, "ufncl_inv_1": 1}


def behaviour(cell):
    folder = CASES if (CASES / f"{cell}.behaviour.toml").exists() else CELLS
    return load(folder / f"{cell}.behaviour.toml")


def session_for(cells, corner="tt_025C_3v30"):
    """A session on the hand CDL port lists, which the extracted netlists share, or a case's port list."""
    netlists = {cell: CASES / f"{cell}.spice" if (CASES / f"{cell}.spice").exists() else CELLS / f"{cell}.cdl"
                for cell in cells}
    return deck.build_session([behaviour(cell) for cell in cells], netlists, find_corner(corner), load_settings())


def _level(edge, vdd, low):
    """The output's level after an edge, with a small offset for low."""
    return f"{vdd}" if edge.output == "rise" else low


def fake_output(session, skip=(), delays=None, pulse_widths=None, input_energies=None):
    """ngspice's printout for a session whose every run behaved.

    delays maps a run's side name to a factor on its delays.
    """
    vdd = session.corner.vdd
    lines = ["Circuit: fake"]
    for index, timing in enumerate(session.timings):
        if ("arc", index) in skip:
            continue
        factor = (delays or {}).get(timing.run.side_name, 1.0)
        delay = factor * 1e-10 * (1 + timing.point.slew_index) * (1 + timing.point.load_index)
        first, *second = timing.run.edges
        before = f"{vdd}" if first.output == "fall" else "1e-06"
        values = [before, f"{delay:.6E}", "5e-11", "-3e-14"]
        if second:
            values += [_level(first, vdd, "1e-06"), f"{2 * delay:.6E}", "6e-11", "-1e-14"]
        values.append(_level(timing.run.edges[-1], vdd, "2e-06"))
        lines.append(f"@arc {index} " + " ".join(values))
    for index, run in enumerate(session.capacitances):
        if ("capacitance", index) not in skip:
            lines.append(f"@capacitance {index} -2.4E-14 2.4E-14 {vdd * run.rest + 1e-08}")
    for index, state in enumerate(session.leakages):
        if ("leakage", index) not in skip:
            lines.append(f"@leakage {index} -1.5E-11 {vdd * state.state}")
    for index, timing in enumerate(session.energies):
        if ("energy", index) not in skip:
            level = f"{vdd}" if timing.run.state else "1e-06"
            factor = (input_energies or {}).get((timing.run.pin, timing.run.when()), 1.0)
            charge = -factor * 1e-14 * (1 + timing.slew_index)
            lines.append(f"@energy {index} {level} {charge:.6E} {level} {charge / 2:.6E} {level}")
    step = fake_pulse_step(session.settings)
    for index, run in enumerate(session.pulses):
        if ("pulse", index) not in skip:
            failing = (pulse_widths or {}).get(run.side_name, 2.3e-10)
            lines.append(f"@pulse {index} {failing:.9E} {failing + step:.9E} 3.4E-10 1e-06")
    return "\n".join(lines) + "\n"


def fake_pulse_step(settings):
    timing = deck.pulse_timing(settings)
    return (settings.pulse_longest_ns - timing.ramp) * 1e-9 / 2 ** settings.pulse_steps


# Arcs and states

@pytest.mark.parametrize("cell", LOGIC)
def test_side_states_match_hand_count(cell):
    assert len(arcs.arc_runs(behaviour(cell))) == SIDE_STATES[cell]
    assert len(arcs.stable_states(behaviour(cell))) == STABLE_STATES[cell]


def test_th34w2_side_states_of_b():
    sides = {run.side for run in arcs.arc_runs(behaviour("ufncl_th34w2_1")) if run.pin == "B"}
    assert sides == {("A",), ("C", "D")}


def test_held_state_is_reached_from_the_far_rail():
    gate = behaviour("ufncl_th22_1")
    held_high = arcs.StableState(gate.cell, (("A", 1), ("B", 0)), "Y", 1)
    assert arcs.route_to_state(gate, held_high) == ({"A": 1, "B": 1}, {"B": -1})
    held_low = arcs.StableState(gate.cell, (("A", 1), ("B", 0)), "Y", 0)
    assert arcs.route_to_state(gate, held_low) == ({"A": 0, "B": 0}, {"A": +1})


@pytest.mark.parametrize("cell", ["ufncl_tap_1", "ufncl_fill_1"])
def test_cell_without_logic_is_refused(cell):
    with pytest.raises(ValueError, match="function 'none' has no characterisation"):
        arcs.arc_runs(behaviour(cell))


@pytest.mark.parametrize("cell", LOGIC)
def test_transient_runs_per_cell(cell):
    session = session_for([cell])
    steps = 1 + session.settings.pulse_steps
    assert session.transient_count == SIDE_STATES[cell] * 42 + INPUTS[cell] + STABLE_STATES[cell] + \
        ENERGY_STATES[cell] * 6 + PULSES.get(cell, 0) * steps


# Combinational cells

def test_nor2_arcs_hold_the_other_input_low():
    runs = arcs.arc_runs(behaviour("ufncl_nor2_1"))
    assert [(run.pin, run.side, run.sense) for run in runs] == [
        ("A", (), "negative_unate"), ("B", (), "negative_unate"),
    ]
    assert all(run.edges == (arcs.Edge("rise", "fall"), arcs.Edge("fall", "rise")) for run in runs)


def test_and2_arcs_are_positive_with_the_other_input_high():
    runs = arcs.arc_runs(behaviour("ufncl_and2_1"))
    assert [(run.pin, run.side, run.sense) for run in runs] == [
        ("A", ("B",), "positive_unate"), ("B", ("A",), "positive_unate"),
    ]
    assert runs[0].edges == (arcs.Edge("rise", "rise"), arcs.Edge("fall", "fall"))


def test_aoi22_pin_has_every_side_state_that_moves_the_output():
    gate = behaviour("ufncl_aoi22_1")
    assert arcs.side_states(gate, "A") == [("B",), ("B", "C"), ("B", "D")]
    assert {arcs.sense(gate, pin) for pin in gate.inputs} == {"negative_unate"}
    assert len(arcs.arc_runs(gate)) == 4 * 3


def test_non_unate_pin_is_refused():
    with pytest.raises(ValueError, match="not unate in A"):
        arcs.arc_runs(behaviour("ufncl_xor2_1"))


def test_two_outputs_are_refused():
    with pytest.raises(ValueError, match="2 outputs"):
        arcs.arc_runs(behaviour("ufncl_ha_1"))


def test_combinational_side_inputs_are_held_and_the_pin_rises_then_falls():
    session = session_for(["ufncl_aoi22_1"])
    timing = next(t for t in session.timings if t.run.pin == "A" and t.run.side == ("B", "D"))
    waves = deck.arc_waves(behaviour("ufncl_aoi22_1"), timing, 3.3, session.settings)
    assert {level for _, level in waves["B"]} == {3.3} and {level for _, level in waves["D"]} == {3.3}
    assert {level for _, level in waves["C"]} == {0}
    ramp = session.settings.ramp_ns(timing.slew_ns)
    rising = deck.dense_edge(timing.first_start, 0, 3.3, ramp, timing.first_stop, session.settings)
    falling = deck.dense_edge(timing.second_start, 3.3, 0, ramp, timing.stop, session.settings)
    assert waves["A"] == [(0, 0)] + rising + falling
    assert (rising[0][1], rising[-1][1], falling[0][1], falling[-1][1]) == (0, 3.3, 3.3, 0)
    index = session.timings.index(timing)
    text = "\n".join(deck.arc_lines(behaviour("ufncl_aoi22_1"), timing, index, session.corner, session.settings))
    assert re.search(r"d_first trig v\(in_a\) val=1.65 rise=1 \S+ targ v\(out_y\) val=1.65 fall=1", text)
    assert re.search(r"d_second trig v\(in_a\) val=1.65 fall=1 \S+ targ v\(out_y\) val=1.65 rise=1", text)


def test_leakage_of_a_combinational_cell_starts_in_its_state():
    gate = behaviour("ufncl_nor2_1")
    states = arcs.stable_states(gate)
    assert [(state.when(), state.state) for state in states] == [("!A&!B", 1), ("!A&B", 0), ("A&!B", 0), ("A&B", 0)]
    assert arcs.route_to_state(gate, states[2]) == ({"A": 1, "B": 0}, {})


def test_capacitance_run_ends_at_the_output_rest_level():
    runs = arcs.capacitance_runs(behaviour("ufncl_nor2_1"))
    assert [(run.pin, run.output_switches, run.rest) for run in runs] == [("A", True, 1), ("B", True, 1)]
    session = session_for(["ufncl_nor2_1"])
    text = re.sub(r"^@capacitance 1 .*$", "@capacitance 1 -2.4E-14 2.4E-14 0.2", fake_output(session), flags=re.M)
    with pytest.raises(measure.MeasurementError, match="capacitance of B: Y ends at 0.2 V"):
        measure.collect(text, session)


# Threshold gates with a reset pin

def test_reset_pin_runs_from_every_held_state_with_y_high():
    runs = arcs.arc_runs(behaviour("ufncl_th23r_1"))
    data = [run for run in runs if run.kind == "threshold"]
    reset = [run for run in runs if run.kind == "reset"]
    assert len(data) == 6 and {run.pin for run in data} == {"A", "B", "C"}
    assert {run.side for run in reset} == {("C",), ("B",), ("B", "C"), ("A",), ("A", "C"), ("A", "B"), ("A", "B", "C")}
    assert all(run.pin == "CLR" and run.sense == "negative_unate" for run in reset)
    released = {run.side for run in reset if len(run.edges) == 2}
    assert released == {("B", "C"), ("A", "C"), ("A", "B"), ("A", "B", "C")}
    assert all(run.edges[0] == arcs.Edge("rise", "fall") for run in reset)
    assert all(run.edges[1] == arcs.Edge("fall", "rise") for run in reset if len(run.edges) == 2)


def test_th22n_reset_pin_runs():
    runs = [run for run in arcs.arc_runs(behaviour("ufncl_th22n_1")) if run.pin == "RST"]
    assert [(run.side, len(run.edges)) for run in runs] == [(("B",), 1), (("A",), 1), (("A", "B"), 2)]


def test_reset_pin_is_held_low_in_data_arcs():
    gate = behaviour("ufncl_th23r_1")
    session = session_for(["ufncl_th23r_1"])
    data = [timing for timing in session.timings if timing.run.kind == "threshold"]
    assert len(data) == 6 * 42
    for timing in data:
        waves = deck.arc_waves(gate, timing, 3.3, session.settings)
        assert {level for _, level in waves["CLR"]} == {0}


def test_reset_pin_waveforms():
    gate = behaviour("ufncl_th23r_1")
    session = session_for(["ufncl_th23r_1"])
    held = next(t for t in session.timings if t.run.pin == "CLR" and t.run.side == ("A",))
    released = next(t for t in session.timings if t.run.pin == "CLR" and t.run.side == ("A", "B"))
    ramp = session.settings.ramp_ns(held.slew_ns)

    waves = deck.arc_waves(gate, held, 3.3, session.settings)
    # Every data input rises, the ones outside the state fall, then CLR rises
    assert waves["A"] == [(0, 0), (0.2, 0), (pytest.approx(0.3), 3.3)]
    for pin in ("B", "C"):
        assert [level for _, level in waves[pin]] == [0, 0, 3.3, 3.3, 0]
        assert waves[pin][3][0] == held.lower_start < held.first_start - session.settings.lead_ns + 1e-9
    assert waves["CLR"] == [(0, 0)] + deck.dense_edge(held.first_start, 0, 3.3, ramp, held.first_stop, session.settings)
    assert held.second_start is None and held.fields == ("y_before", "d_first", "t_first", "q_first", "y_after")

    waves = deck.arc_waves(gate, released, 3.3, session.settings)
    falling = deck.dense_edge(released.second_start, 3.3, 0, ramp, released.stop, session.settings)
    assert waves["CLR"][-len(falling):] == falling
    assert waves["CLR"] == [(0, 0)] + deck.dense_edge(released.first_start, 0, 3.3, ramp, released.first_stop,
                                                      session.settings) + falling
    assert [level for _, level in waves["C"]] == [0, 0, 3.3, 3.3, 0]
    index = session.timings.index(released)
    text = "\n".join(deck.arc_lines(gate, released, index, session.corner, session.settings))
    assert re.search(r"d_first trig v\(in_clr\) val=1.65 rise=1 \S+ targ v\(out_y\) val=1.65 fall=1", text)
    assert re.search(r"d_second trig v\(in_clr\) val=1.65 fall=1 \S+ targ v\(out_y\) val=1.65 rise=1", text)


def test_leakage_route_keeps_the_reset_pin_low_where_y_is_high():
    gate = behaviour("ufncl_th23r_1")
    states = {(state.when()): state for state in arcs.stable_states(gate)}
    assert len(states) == 19
    assert arcs.route_to_state(gate, states["A&!B&!C&!CLR&Y"]) == (
        {"A": 1, "B": 1, "C": 1, "CLR": 0}, {"B": -1, "C": -1})
    assert arcs.route_to_state(gate, states["A&B&C&!CLR&Y"]) == ({"A": 1, "B": 1, "C": 1, "CLR": 0}, {})
    assert arcs.route_to_state(gate, states["A&B&!C&CLR&!Y"]) == (
        {"A": 0, "B": 0, "C": 0, "CLR": 0}, {"A": 1, "B": 1, "CLR": 1})
    impossible = arcs.StableState(gate.cell, (("A", 1), ("B", 1), ("C", 0), ("CLR", 1)), "Y", 1)
    with pytest.raises(ValueError, match="reset pin asserted"):
        arcs.route_to_state(gate, impossible)


def test_reset_pin_capacitance_run_keeps_y_low():
    runs = arcs.capacitance_runs(behaviour("ufncl_th23r_1"))
    assert [(run.pin, run.output_switches, run.rest) for run in runs] == [
        ("A", False, 0), ("B", False, 0), ("C", False, 0), ("CLR", False, 0)]


# Decks

@pytest.mark.parametrize("corner", ["tt_025C_3v30", "ss_100C_3v00"])
def test_transient_runs_per_corner(corner):
    session = session_for(LOGIC, corner)
    text = "\n".join(session.lines)
    grid = 6 * 7
    searches = sum(PULSES.values()) * (1 + 12)
    energies = sum(ENERGY_STATES.values()) * 6
    expected = sum(SIDE_STATES.values()) * grid + sum(INPUTS.values()) + sum(STABLE_STATES.values()) + energies + searches
    assert expected == 2421
    # A search writes its reference run and the run of its loop once each.
    written = expected - sum(PULSES.values()) * (12 - 1)
    assert len(re.findall(r"^\s*tran ", text, re.MULTILINE)) == written
    assert session.transient_count == expected
    assert text.count("source ") == len(LOGIC)


def test_ramp_spans_slew_over_threshold_band():
    settings = load_settings()
    assert settings.ramp_ns(0.072) == pytest.approx(0.12)


def test_run_reads_delay_at_half_supply():
    session = session_for(["ufncl_th22_1"], "ss_100C_3v00")
    text = "\n".join(session.lines)
    assert "val=1.5 rise=1" in text and "val=0.6 rise=1" in text and "val=2.4 rise=1" in text


def test_fixture_ties_ports_by_name():
    corner = find_corner("tt_025C_3v30")
    text = deck.fixture(behaviour("ufncl_th22_1"), CELLS / "ufncl_th22_1.cdl", corner, load_settings())
    assert "xdut in_a in_b 0 0 vdd vdd out_y ufncl_th22_1" in text
    assert ".temp 25" in text


def test_netlist_with_other_ports_is_refused(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ufncl_th22_1 A B VGND VPWR Y\n.ends\n")
    with pytest.raises(ValueError, match="differ"):
        deck.fixture(behaviour("ufncl_th22_1"), netlist, find_corner("tt_025C_3v30"), load_settings())


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(ValueError, match="signoff extract"):
        deck.subcircuit_ports(tmp_path / "none.spice", "ufncl_th22_1")


# Measurement reader

def test_reader_takes_a_clean_session():
    session = session_for(["ufncl_th22_1"])
    results = measure.collect(fake_output(session), session)
    tables = results["ufncl_th22_1"].pins["A"]
    assert tables.rise[2][3].delay == pytest.approx(1e-10 * 3 * 4)
    assert tables.fall[2][3].delay == pytest.approx(2e-10 * 3 * 4)
    assert results["ufncl_th22_1"].capacitance["B"] == (pytest.approx(2.4e-14 / 3.3), pytest.approx(2.4e-14 / 3.3))


def test_energy_less_leakage_and_load():
    session = session_for(["ufncl_th22_1"])
    results = measure.collect(fake_output(session), session)
    timing = session.timings[0]
    tables = results["ufncl_th22_1"].pins["A"]
    leakage = 1.5e-11 * 3.3
    window = (timing.first_stop - timing.first_start) * 1e-9
    hand = 3e-14 * 3.3 - leakage * window - 0.001e-12 * 3.3 ** 2
    assert tables.rise[0][0].energy == pytest.approx(hand)
    assert tables.fall[0][0].energy == pytest.approx(1e-14 * 3.3 - leakage * (timing.stop - timing.second_start) * 1e-9)


def test_garbled_value_names_cell_arc_and_point():
    session = session_for(["ufncl_th22_1"])
    text = fake_output(session).replace("@arc 7 1e-06 ", "@arc 7 1e-06 garbage ", 1)
    timing = session.timings[7]
    with pytest.raises(measure.MeasurementError) as error:
        measure.collect(text, session)
    message = str(error.value)
    assert "ufncl_th22_1 arc A" in message
    assert f"slew {timing.slew_ns} ns, load {timing.load_pf} pF" in message


def test_unparsed_number_fails():
    session = session_for(["ufncl_th22_1"])
    text = fake_output(session).replace("@leakage 2 -1.5E-11", "@leakage 2 nan")
    with pytest.raises(measure.MeasurementError, match="leakage state"):
        measure.collect(text, session)


def test_truncated_output_names_the_first_missing_run():
    session = session_for(["ufncl_th22_1"])
    text = fake_output(session)
    cut = text[: text.index("@arc 40 ")]
    timing = session.timings[40]
    with pytest.raises(measure.MeasurementError) as error:
        measure.collect(cut, session)
    assert f"arc {timing.run.pin}" in str(error.value)
    assert f"slew {timing.slew_ns} ns, load {timing.load_pf} pF" in str(error.value)
    assert "no result" in str(error.value)


def test_missing_grid_point_in_deck_fails():
    session = session_for(["ufncl_th22_1"])
    dropped = 13
    session.timings = [t for i, t in enumerate(session.timings) if i != dropped]
    text = fake_output(session)
    with pytest.raises(measure.MeasurementError, match="no run at slew"):
        measure.collect(text, session)


def test_output_that_did_not_hold_fails():
    session = session_for(["ufncl_th22_1"])
    text = fake_output(session).replace("-3e-14 3.3 ", "-3e-14 1.2 ", 1)
    with pytest.raises(measure.MeasurementError, match="did not hold"):
        measure.collect(text, session)


def test_negative_leakage_fails():
    session = session_for(["ufncl_th22_1"])
    text = fake_output(session).replace("@leakage 0 -1.5E-11", "@leakage 0 2E-11")
    with pytest.raises(measure.MeasurementError, match="takes in"):
        measure.collect(text, session)


def test_extra_run_fails():
    session = session_for(["ufncl_th22_1"])
    text = fake_output(session) + "@arc 9999 1 2 3 4 5 6 7 8 9\n"
    with pytest.raises(measure.MeasurementError, match="the deck has"):
        measure.collect(text, session)


def point(side, delay):
    return measure.EdgePoint(side, delay, 1.0, 1.0)


def test_slowest_side_state_in_both_orders():
    fast, slow = point("B", 1.0e-9), point("C", 1.2e-9)
    assert measure.slowest([fast, slow]).side == "C"
    assert measure.slowest([slow, fast]).side == "C"


def test_slowest_keeps_first_of_equals_and_refuses_none():
    assert measure.slowest([point("B", 1e-9), point("C", 1e-9)]).side == "B"
    with pytest.raises(measure.MeasurementError):
        measure.slowest([])


def reset_tables(delays):
    session = session_for(["ufncl_th23r_1"])
    return measure.collect(fake_output(session, delays=delays), session)["ufncl_th23r_1"].pins["CLR"]


@pytest.mark.parametrize("slow", ["C", "A+B+C"])
def test_slowest_held_state_first_or_last_in_the_deck(slow):
    # C is the first reset run of the deck and A+B+C the last
    tables = reset_tables({slow: 3.0})
    assert {point.side for row in tables.fall for point in row} == {slow}
    assert tables.fall[1][2].delay == pytest.approx(3.0 * 1e-10 * 2 * 3)


@pytest.mark.parametrize("slow", ["B+C", "A+B+C"])
def test_slowest_release_first_or_last_in_the_deck(slow):
    tables = reset_tables({slow: 3.0})
    assert {point.side for row in tables.rise for point in row} == {slow}
    assert set(tables.states) == {"C", "B", "B+C", "A", "A+C", "A+B", "A+B+C"}
    assert set(tables.states["A"]) == {"fall"} and set(tables.states["A+B"]) == {"rise", "fall"}


def test_reset_run_with_a_release_value_too_many_fails():
    session = session_for(["ufncl_th23r_1"])
    index = next(i for i, t in enumerate(session.timings) if t.run.pin == "CLR" and t.run.side == ("A",))
    text = re.sub(rf"^(@arc {index} .*)$", r"\1 6e-11", fake_output(session), flags=re.M)
    with pytest.raises(measure.MeasurementError, match="6 values where 5"):
        measure.collect(text, session)


def test_missing_reset_run_fails():
    session = session_for(["ufncl_th23r_1"])
    index = next(i for i, t in enumerate(session.timings) if t.run.pin == "CLR")
    with pytest.raises(measure.MeasurementError, match="arc CLR .*no result"):
        measure.collect(fake_output(session, skip=[("arc", index)]), session)


def test_side_state_missing_at_one_grid_point_fails():
    session = session_for(["ufncl_th23r_1"])
    dropped = next(i for i, t in enumerate(session.timings) if t.run.pin == "CLR" and t.run.side == ("A",))
    session.timings = [t for i, t in enumerate(session.timings) if i != dropped]
    with pytest.raises(measure.MeasurementError, match="side A lacks a grid point of Y fall"):
        measure.collect(fake_output(session), session)


def test_y_low_before_the_reset_pin_rises_fails():
    session = session_for(["ufncl_th23r_1"])
    index = next(i for i, t in enumerate(session.timings) if t.run.pin == "CLR")
    text = re.sub(rf"^@arc {index} 3.3 ", f"@arc {index} 0.1 ", fake_output(session), flags=re.M)
    with pytest.raises(measure.MeasurementError, match="Y is 0.1 V before CLR moves"):
        measure.collect(text, session)


def test_negative_delay_is_kept_and_a_slew_of_zero_fails():
    session = session_for(["ufncl_inv_1"])
    text = fake_output(session).replace("@arc 0 3.3 1.000000E-10 5e-11", "@arc 0 3.3 -4.3E-11 5e-11")
    tables = measure.collect(text, session)["ufncl_inv_1"].pins["A"]
    assert tables.fall[0][0].delay == pytest.approx(-4.3e-11)
    text = fake_output(session).replace("@arc 0 3.3 1.000000E-10 5e-11", "@arc 0 3.3 1.000000E-10 0")
    with pytest.raises(measure.MeasurementError, match="t_first is 0 s"):
        measure.collect(text, session)


def test_load_energy_leaves_the_edge_on_which_y_rises():
    session = session_for(["ufncl_nor2_1", "ufncl_th23r_1"])
    results = measure.collect(fake_output(session), session)
    leakage = 1.5e-11 * 3.3
    load = 0.001e-12 * 3.3 ** 2
    # NOR2: Y falls on A rising (first window) and rises on A falling (second)
    timing = session.timings[0]
    tables = results["ufncl_nor2_1"].pins["A"]
    first = (timing.first_stop - timing.first_start) * 1e-9
    second = (timing.stop - timing.second_start) * 1e-9
    assert tables.fall[0][0].energy == pytest.approx(3e-14 * 3.3 - leakage * first)
    assert tables.rise[0][0].energy == pytest.approx(1e-14 * 3.3 - leakage * second - load)
    # Reset pin: Y falls as CLR rises, and rises on the release
    timing = next(t for t in session.timings if t.run.pin == "CLR" and len(t.run.edges) == 2)
    tables = results["ufncl_th23r_1"].pins["CLR"]
    first = (timing.first_stop - timing.first_start) * 1e-9
    second = (timing.stop - timing.second_start) * 1e-9
    assert tables.fall[0][0].energy == pytest.approx(3e-14 * 3.3 - leakage * first, rel=1e-3)
    assert tables.rise[0][0].energy == pytest.approx(1e-14 * 3.3 - leakage * second - load)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(ValueError, match="ngspice is not on PATH"):
        run_ngspice(tmp_path / "deck.sp")


# Liberty writer

def test_statetable_of_th22():
    assert statetable_rows(behaviour("ufncl_th22_1")) == [
        "L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H",
    ]


def test_liberty_of_a_clean_session():
    session = session_for(["ufncl_th22_1"])
    results = measure.collect(fake_output(session), session)
    entries = [(behaviour("ufncl_th22_1"), 29.304, results["ufncl_th22_1"]), (behaviour("ufncl_tap_1"), 5.8608, None)]
    text = library_text(session.corner, session.settings, entries, "test tables")
    assert text.splitlines()[0].startswith("/* Generated by ufncl/characterise")
    for line in ('time_unit : "1ns";', 'capacitive_load_unit (1, "pf");', "slew_lower_threshold_pct_rise : 20;",
                 'voltage_map ("VPWR", 3.3);', 'state_function : "IQ";', 'statetable ("A B", "IQ")'):
        assert line in text
    tap = text[text.index('cell ("ufncl_tap_1")'):]
    assert not re.search(r"\bpin \(", tap) and "area : 5.8608;" in tap
    # Row 2 (slew 0.216 ns), column 3 (load 0.02 pF): 0.1 ns x 3 x 4
    rise = text[text.index("cell_rise"):]
    row = rise.split("values ( \\\n")[1].splitlines()[2]
    assert row.strip().strip('",\\ ').split(", ")[3] == "1.2"


def test_liberty_holds_the_fill_with_its_area_and_supplies_only():
    area = assemble.build(source.load(CELLS / "ufncl_fill_1.toml"), rules.load()).figures["area_um2"]
    session = session_for(["ufncl_th22_1"])
    results = measure.collect(fake_output(session), session)
    entries = [(behaviour("ufncl_th22_1"), 29.304, results["ufncl_th22_1"]), (behaviour("ufncl_fill_1"), area, None)]
    text = library_text(session.corner, session.settings, entries, "test tables")
    fill = text[text.index('cell ("ufncl_fill_1")'):]
    assert f"area : {area:g};" in fill and not re.search(r"\bpin \(", fill)
    assert re.findall(r'pg_pin \("(\w+)"\)', fill) == ["VGND", "VNB", "VPB", "VPWR"]


def case_liberty(cell, delays):
    session = session_for([cell])
    results = measure.collect(fake_output(session, delays=delays), session)
    return library_text(session.corner, session.settings, [(behaviour(cell), 12.5, results[cell])], "test tables")


def groups(text, kind):
    """Each group of a kind as its text, up to its closing brace."""
    found = []
    for match in re.finditer(rf"^( *){kind} \(", text, re.M):
        end = text.index(f"\n{match.group(1)}}}", match.start())
        found.append(text[match.start():end])
    return found


def table_value(group, name, row=1, column=2):
    values = group[group.index(f"{name} ("):].split("values ( \\\n")[1].splitlines()[row]
    return float(values.strip().strip('",\\ ').split(", ")[column])


def test_liberty_of_a_combinational_cell():
    text = case_liberty("ufncl_aoi22_1", {"B+C": 3.0})
    cell = text[text.index('cell ("ufncl_aoi22_1")'):]
    assert 'function : "!((A&B)|(C&D))";' in cell
    assert "statetable" not in cell and "state_function" not in cell and "internal_node" not in cell
    assert re.findall(r'when : "([^"]*)";', cell)[:3] == ["!A&!B&!C&!D", "!A&!B&!C&D", "!A&!B&C&!D"]
    timings = groups(cell, "timing")
    assert [re.search(r'related_pin : "(\w+)"', group).group(1) for group in timings] == ["A", "B", "C", "D"]
    for group in timings:
        assert "timing_sense : negative_unate;" in group and "timing_type : combinational;" in group
        assert "when" not in group
        for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            assert f"{table} (" in group
    assert re.findall(r'\bpin \("(\w+)"\)', cell) == ["A", "B", "C", "D", "Y"]
    assert cell.count("\n      capacitance : ") == 4
    assert "max_capacitance : 0.2;" in cell and "max_transition : 2.5;" in cell
    assert len(groups(cell[cell.index('pin ("Y")'):], "internal_power")) == 4
    # A is slowest with B and C high, of its three side states
    assert table_value(timings[0], "cell_fall") == pytest.approx(0.6 * 3.0)
    assert table_value(timings[0], "cell_rise") == pytest.approx(1.2 * 3.0)
    assert table_value(timings[1], "cell_fall") == pytest.approx(0.6)


def test_function_text_of_nor2():
    assert function_text(behaviour("ufncl_nor2_1").expressions["Y"]) == "!(A|B)"
    assert function_text(behaviour("ufncl_inv_1").expressions["Y"]) == "!A"


def test_liberty_of_a_reset_pin_cell_has_both_reset_pin_edges():
    text = case_liberty("ufncl_th23r_1", {"A": 3.0, "A+B": 2.0})
    cell = text[text.index('cell ("ufncl_th23r_1")'):]
    assert 'statetable ("A B C CLR", "IQ")' in cell
    assert "L L H H : - : L" in cell and "L H H L : - : H" in cell and "H L L L : - : N" in cell
    output = cell[cell.index('pin ("Y")'):]
    timings = groups(output, "timing")
    related = [re.search(r'related_pin : "(\w+)"', group).group(1) for group in timings]
    assert related == ["A", "B", "C"] + ["CLR"] * 7
    for group in timings[:3]:
        assert 'when : "!CLR";' in group and 'sdf_cond : "!CLR";' in group
        assert "timing_sense : positive_unate;" in group and "timing_type : combinational;" in group
    for group in groups(output, "internal_power")[:3]:
        assert 'when : "!CLR";' in group
    # One group per held state of A, B and C, each under its own when
    clears = {re.search(r'when : "([^"]*)";', group).group(1): group for group in timings[3:]}
    assert len(clears) == 7 and "!A&!B&!C" not in clears
    for when, group in clears.items():
        assert "timing_sense : negative_unate;" in group and "timing_type : combinational;" in group
        assert f'sdf_cond : "{when}";' in group
        assert "cell_fall (" in group and "fall_transition (" in group
        # Only a state that sets Y has the release
        release = when.count("!") <= 1
        assert ("cell_rise (" in group) == release and ("rise_transition (" in group) == release
    # Row 1 (slew 0.072 ns), column 2 (load 0.01 pF): 0.1 ns x 2 x 3 times the side's factor
    assert table_value(clears["A&!B&!C"], "cell_fall") == pytest.approx(0.6 * 3.0)
    assert table_value(clears["A&B&!C"], "cell_fall") == pytest.approx(0.6 * 2.0)
    assert table_value(clears["A&B&!C"], "cell_rise") == pytest.approx(1.2 * 2.0)
    assert table_value(clears["A&B&C"], "cell_rise") == pytest.approx(1.2)
    powers = groups(output, "internal_power")[3:]
    assert len(powers) == 7
    for group in powers:
        release = re.search(r'when : "([^"]*)";', group).group(1).count("!") <= 1
        assert "fall_power (" in group and ("rise_power (" in group) == release


def test_th22n_data_groups_name_rst():
    session = session_for(["ufncl_th22n_1"])
    results = measure.collect(fake_output(session), session)
    text = library_text(session.corner, session.settings,
                        [(behaviour("ufncl_th22n_1"), 41.026, results["ufncl_th22n_1"])], "test tables")
    assert text.count('when : "!RST";') == 4 and text.count('sdf_cond : "!RST";') == 2
    assert 'related_pin : "RST";' in text and "timing_type : clear;" not in text
    assert [when for when in re.findall(r'sdf_cond : "([^"]*)";', text) if "RST" not in when] == ["!A&B", "A&!B", "A&B"]


# Leakage against a DC operating point

def _schematic_netlist(path, cell):
    """The hand CDL with each MOS as a call of the kit's subcircuit."""
    lines = []
    for line in (CELLS / f"{cell}.cdl").read_text().splitlines():
        if line.startswith("M"):
            name, drain, gate, source, body, model, *sizes = line.split()
            sizes = " ".join(size.lower() for size in sizes)
            line = f"X{name} {drain} {gate} {source} {body} {model} {sizes}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settled_leakage_equals_operating_point(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    cell = "ufncl_th22_1"
    gate, corner, settings = behaviour(cell), find_corner("tt_025C_3v30"), load_settings()
    netlist = _schematic_netlist(tmp_path / f"{cell}.spice", cell)
    (tmp_path / "cell.cir").write_text(deck.fixture(gate, netlist, corner, settings))
    states = [state for state in arcs.stable_states(gate) if state.asserted in ((), ("A", "B"))]
    lines = ["* leakage against op", ".control", "source cell.cir", f"option {settings.leakage_options}"]
    for index, state in enumerate(states):
        lines += deck.leakage_lines(gate, state, index, corner, settings)
        level = corner.vdd * state.state
        lines += [f"alter @v_{pin.lower()}[pwl] = [ 0 {level} 1e-9 {level} ]" for pin in gate.inputs]
        lines += ["op", f'echo "@op {index} $&i(vvdd)"', "destroy all"]
    lines += [".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    printout = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    settled = {int(m[0]): float(m[1]) for m in re.findall(r"^@leakage (\d+) (\S+)", printout, re.MULTILINE)}
    operating = {int(m[0]): float(m[1]) for m in re.findall(r"^@op (\d+) (\S+)", printout, re.MULTILINE)}
    assert sorted(settled) == sorted(operating) == [0, 1], printout[-2000:]
    for index in settled:
        assert settled[index] < 0
        assert settled[index] == pytest.approx(operating[index], rel=0.01)


def test_written_liberty_reads_back_into_specify(tmp_path):
    from ufncl import libread
    from ufncl.verilog import read_delays

    session = session_for(["ufncl_th22_1"])
    results = measure.collect(fake_output(session), session)
    entries = [(behaviour("ufncl_th22_1"), 29.304, results["ufncl_th22_1"])]
    path = tmp_path / "written.lib"
    path.write_text(library_text(session.corner, session.settings, entries, "test tables"))
    delays = read_delays(behaviour("ufncl_th22_1"), libread.load(path))
    # Slew 0.072 ns is row 1 and load 0.01 pF column 2: set 0.1 ns x 2 x 3, reset twice that
    for arc in delays.arcs:
        assert (arc.rise, arc.fall) == (pytest.approx(0.6), pytest.approx(1.2))


# Outputs of a run that stops part-way

def scratch_root(tmp_path, cells=("ufncl_th22_1",)):
    """A project folder with the corner list, the settings, the behaviour files and netlists from the hand CDL."""
    root = tmp_path / "root"
    for name in ("signoff/ufncl.limits.toml", "rules/characterisation.toml"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    (root / "cells").mkdir()
    (root / "build" / "extracted").mkdir(parents=True)
    for cell in cells:
        shutil.copy(CELLS / f"{cell}.behaviour.toml", root / "cells")
        shutil.copy(CELLS / f"{cell}.cdl", root / "build" / "extracted" / f"{cell}.spice")
    return root


def earlier_outputs(root, corner="tt_025C_3v30"):
    """A Liberty, a partial Liberty and results as an earlier run left them."""
    paths = [root / "build" / "lib" / f"ufncl_thick__{corner}.lib", root / "build" / "char" / corner / "results.json",
             root / "build" / "char" / corner / "partial.lib"]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("from an earlier run\n")
    return paths


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "fake"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\n" + script)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("script, words", [
    ("echo 'ngspice: the deck stops here'\nexit 1\n", "ngspice stopped with exit code 1"),
    ("echo 'Circuit: cut short'\nexit 0\n", "no result"),
])
def test_failed_run_leaves_no_liberty_or_results(tmp_path, monkeypatch, capsys, script, words):
    root = scratch_root(tmp_path)
    liberty, results, partial = earlier_outputs(root)
    fake_ngspice(tmp_path, monkeypatch, script)
    assert characterise_main(["--corner", "tt_025C_3v30", "--root", str(root)]) == 1
    assert words in capsys.readouterr().err
    assert not liberty.exists() and not results.exists()
    assert partial.exists()


def test_failed_cell_run_leaves_no_partial_liberty_or_results(tmp_path, monkeypatch):
    root = scratch_root(tmp_path)
    liberty, results, partial = earlier_outputs(root)
    fake_ngspice(tmp_path, monkeypatch, "exit 2\n")
    assert characterise_main(["--corner", "tt_025C_3v30", "--cell", "ufncl_th22_1", "--root", str(root)]) == 1
    assert not partial.exists() and not results.exists()
    assert liberty.exists()


def test_missing_netlist_leaves_no_liberty(tmp_path):
    root = scratch_root(tmp_path)
    (root / "build" / "extracted" / "ufncl_th22_1.spice").unlink()
    liberty, results, _ = earlier_outputs(root)
    assert characterise_main(["--corner", "tt_025C_3v30", "--root", str(root)]) == 1
    assert not liberty.exists() and not results.exists()


def test_interrupted_write_leaves_nothing_under_the_real_name(tmp_path, monkeypatch):
    target = tmp_path / "lib" / "ufncl_thick__tt_025C_3v30.lib"

    def interrupted(source, destination):
        raise KeyboardInterrupt

    monkeypatch.setattr(os, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        publish(target, "library (ufncl_thick) {}\n")
    assert not target.exists()


def test_publish_keeps_unchanged_bytes_and_replaces_changed_ones(tmp_path):
    target = tmp_path / "view.lef"
    assert publish(target, "first\n")
    os.utime(target, (1_000_000_000, 1_000_000_000))
    assert not publish(target, b"first\n")
    assert target.stat().st_mtime == 1_000_000_000
    assert publish(target, "second\n")
    assert target.read_text() == "second\n"


def test_held_state_naming_a_pin_that_is_not_counted_fails():
    from ufncl.liberty import state_condition
    th22n = behaviour("ufncl_th22n_1")
    assert state_condition(th22n, "A+B") == "A&B"
    assert state_condition(th22n, "B") == "!A&B"
    with pytest.raises(ValueError, match="RST, which is not a data input"):
        state_condition(th22n, "A+RST")


# Output limits

def slew_grid(slews_ns, side="none"):
    """A grid [input slew][load] of points whose output slews are given in ns."""
    return [[measure.EdgePoint(side, 1e-10, value * 1e-9, 1e-14) for value in row] for row in slews_ns]


def limit_settings(max_transition=2.5):
    return replace(load_settings(), slews_ns=(0.1, 1.0, 3.0), loads_pf=(0.01, 0.1, 0.2), max_transition_ns=max_transition)


def pin_tables(pin, rise, fall=None, states=None):
    return measure.PinTables(pin, "Y", "threshold", "positive_unate", rise, fall or rise, states or {})


def cell_results(*tables):
    return measure.CellResults("ufncl_x_1", pins={item.pin: item for item in tables})


def test_max_capacitance_is_the_last_load_where_every_slew_fits():
    grid = slew_grid([[0.5, 1.0, 2.0], [0.6, 1.1, 2.4], [9.0, 9.0, 9.0]])
    assert max_capacitance("ufncl_x_1", cell_results(pin_tables("A", grid)), limit_settings()) == 0.2


@pytest.mark.parametrize("last, expected", [(2.6, 0.1 + 0.1 * 1.4 / 1.5), (2.499, 0.2), (2.501, 0.1 + 0.1 * 1.4 / 1.401)])
def test_max_capacitance_between_two_loads(last, expected):
    # Output slews in ns at input slews 0.1 and 1.0 ns; the row at 3.0 ns lies past max_transition.
    grid = slew_grid([[0.5, 1.0, 2.0], [0.6, 1.1, last], [9.0, 9.0, 9.0]])
    found = max_capacitance("ufncl_x_1", cell_results(pin_tables("A", grid)), limit_settings())
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("order", [1, -1])
def test_max_capacitance_takes_the_worst_pin_in_both_orders(order):
    fast = pin_tables("A", slew_grid([[0.5, 1.0, 2.0]] * 3))
    slow = pin_tables("B", slew_grid([[0.5, 1.5, 3.5]] * 3))
    found = max_capacitance("ufncl_x_1", cell_results(*[fast, slow][::order]), limit_settings())
    assert found == pytest.approx(0.1 + 0.1 * 1.0 / 2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_max_capacitance_takes_the_worst_edge_and_side_state_in_both_orders(order):
    quick, slow = slew_grid([[0.5, 1.0, 2.0]] * 3), slew_grid([[0.5, 2.0, 4.5]] * 3)
    edges = pin_tables("A", *[quick, slow][::order])
    states = pin_tables("A", quick, quick, {"B": {"rise": quick}, "C": {"rise": slow}})
    for tables in (edges, states):
        assert max_capacitance("ufncl_x_1", cell_results(tables), limit_settings()) == pytest.approx(0.1 + 0.1 * 0.5 / 2.5)


def test_max_capacitance_leaves_out_input_slews_past_max_transition():
    grid = slew_grid([[0.5, 1.0, 2.0], [0.6, 1.1, 2.4], [0.7, 2.2, 2.8]])
    results = cell_results(pin_tables("A", grid))
    assert max_capacitance("ufncl_x_1", results, limit_settings()) == 0.2
    within = replace(limit_settings(), slews_ns=(0.1, 1.0, 2.5))
    assert max_capacitance("ufncl_x_1", results, within) == pytest.approx(0.1 + 0.1 * 0.3 / 0.6)


def test_max_capacitance_fails_when_the_least_load_passes_the_limit():
    grid = slew_grid([[2.6, 3.0, 4.0]] * 3)
    with pytest.raises(ValueError, match="at the least load 0.01 pF passes max_transition 2.5 ns"):
        max_capacitance("ufncl_x_1", cell_results(pin_tables("A", grid)), limit_settings())


@pytest.mark.parametrize("text, words", [
    ("max_transition_ns = 2.5", None),
    ("max_transition_ns = 2.6", "at most the slowest slew"),
    ("max_transition_ns = 0", "positive"),
])
def test_max_transition_within_the_slew_index(tmp_path, text, words):
    path = tmp_path / "characterisation.toml"
    path.write_text((ROOT / "rules" / "characterisation.toml").read_text().replace("max_transition_ns = 2.5", text))
    if words is None:
        assert load_settings(path).max_transition_ns == 2.5
    else:
        with pytest.raises(ValueError, match=words):
            load_settings(path)


@pytest.mark.parametrize("text, words", [("gmin = 1e-15", None), ("gmin = 1.1e-15", "at most 1e-15"), ("gmin = 0", "positive")])
def test_leakage_gmin_does_not_mask_the_devices(tmp_path, text, words):
    path = tmp_path / "characterisation.toml"
    path.write_text(re.sub(r"^gmin = .*$", text, (ROOT / "rules" / "characterisation.toml").read_text(), flags=re.MULTILINE))
    if words is None:
        assert load_settings(path).leakage_option_text.endswith("gmin=1e-15")
    else:
        with pytest.raises(ValueError, match=words):
            load_settings(path)


def test_signoff_simulates_at_the_leakage_gmin():
    # Signoff's leakage items compare the Liberty with its own runs at its configured gmin.
    options = tomllib.loads((ROOT / "signoff" / "ufncl.toml").read_text())["spice"]["options"]
    (gmin,) = re.findall(r"\bgmin=(\S+)", options)
    assert float(gmin) == load_settings().leakage_gmin


# Reset pulse

def test_pulse_runs_start_from_every_held_state_with_y_high():
    assert [run.side for run in arcs.pulse_runs(behaviour("ufncl_th22n_1"))] == [("B",), ("A",)]
    assert [run.side for run in arcs.pulse_runs(behaviour("ufncl_th23r_1"))] == [("C",), ("B",), ("A",)]
    assert arcs.pulse_runs(behaviour("ufncl_th22_1")) == [] and arcs.pulse_runs(behaviour("ufncl_nor2_1")) == []


def test_pulse_search_halves_between_one_ramp_and_the_longest_pulse():
    session = session_for(["ufncl_th22n_1"])
    text = "\n".join(session.lines)
    settings = session.settings
    timing = deck.pulse_timing(settings)
    assert text.count(f"while p_step < {settings.pulse_steps}") == 2
    assert f"let p_failing = {timing.ramp * 1e-9:.6g}" in text and f"let p_working = {settings.pulse_longest_ns * 1e-9:.6g}" in text
    assert f"let p_limit = $p_reference * {1 + settings.pulse_push_out_pct / 100:.6g}" in text
    # From B alone: A rises with B, then falls before the pulse, and RST stays low until the search moves it.
    first = text[text.index("p_failing"):]
    block = text[:text.index("p_failing")].rsplit("destroy all", 1)[-1]
    assert "alter @v_rst[pwl] = [ 0 0 " in block
    a_wave = re.search(r"alter @v_a\[pwl\] = \[ (.*) \]", block).group(1).split()
    assert float(a_wave[-1]) == 0 and float(a_wave[5]) == pytest.approx(3.3)
    assert timing.lower_start < timing.start < timing.stop
    (pulse,) = set(re.findall(r"alter @v_rst\[pulse\] = \[ (.*) \]", first))
    # Low, high, delay, rise, fall, flat top and period: the width at half supply is the flat top and one ramp.
    low, high, delay, rise, fall, flat, period = pulse.split()
    assert (low, high, flat) == ("0", "$&p_vdd", "$&p_flat")
    assert float(delay) == pytest.approx(timing.start * 1e-9) and float(rise) == float(fall) == pytest.approx(timing.ramp * 1e-9)
    assert float(period) > timing.stop * 1e-9
    assert text.count("let p_flat = p_width - p_ramp") == 2 and "let p_flat = p_working - p_ramp" in text


def pulse_results(pulse_widths=None, edit=None):
    session = session_for(["ufncl_th23r_1"])
    text = fake_output(session, pulse_widths=pulse_widths)
    if edit:
        text = edit(text)
    return session, measure.collect(text, session)


def test_pulse_widths_are_read_by_held_state():
    step = fake_pulse_step(load_settings())
    _, results = pulse_results({"A": 2.0e-10, "B": 2.6e-10, "C": 2.2e-10})
    widths = results["ufncl_th23r_1"].pulses["CLR"]
    assert widths == {"A": pytest.approx(2.0e-10 + step), "B": pytest.approx(2.6e-10 + step), "C": pytest.approx(2.2e-10 + step)}


@pytest.mark.parametrize("old, new, words", [
    (" 3.4E-10 1e-06", " 3.4E-10 0.5", "even the longest pulse leaves Y at 0.5 V"),
    (" 3.4E-10 1e-06", " -3.4E-10 1e-06", "the longest pulse gives a delay"),
    (" 3.4E-10 1e-06", " 3.4E-10", "3 values where 4"),
    (" 3.4E-10 1e-06", " 3.4E-10 nan", "reference_y is nan"),
])
def test_broken_pulse_line_fails(old, new, words):
    with pytest.raises(measure.MeasurementError, match=words):
        pulse_results(edit=lambda text: re.sub(r"^(@pulse 0 .*)$", lambda m: m.group(1).replace(old, new),
                                               text, count=1, flags=re.MULTILINE))


def test_pulse_search_that_never_fails_or_never_works_fails():
    settings = load_settings()
    ramp = deck.pulse_timing(settings).ramp * 1e-9
    step = fake_pulse_step(settings)
    longest = settings.pulse_longest_ns * 1e-9
    with pytest.raises(measure.MeasurementError, match="even a pulse of one ramp works"):
        pulse_results(edit=lambda text: re.sub(r"^@pulse 0 .*$", f"@pulse 0 {ramp:.9E} {ramp + step:.9E} 3.4E-10 1e-06",
                                               text, flags=re.MULTILINE))
    with pytest.raises(measure.MeasurementError, match="no pulse shorter than the longest works"):
        pulse_results(edit=lambda text: re.sub(r"^@pulse 0 .*$", f"@pulse 0 {longest - step:.9E} {longest:.9E} 3.4E-10 1e-06",
                                               text, flags=re.MULTILINE))
    with pytest.raises(measure.MeasurementError, match="not one step apart"):
        pulse_results(edit=lambda text: re.sub(r"^@pulse 0 .*$", f"@pulse 0 2.0E-10 {2.0e-10 + 3 * step:.9E} 3.4E-10 1e-06",
                                               text, flags=re.MULTILINE))


def test_missing_pulse_search_fails():
    session = session_for(["ufncl_th23r_1"])
    with pytest.raises(measure.MeasurementError, match="pulse of CLR from B: no result"):
        measure.collect(fake_output(session, skip=[("pulse", 1)]), session)


@pytest.mark.parametrize("order", [1, -1])
def test_min_pulse_width_is_the_longest_held_state_with_its_margin_in_both_orders(order):
    settings = replace(load_settings(), pulse_margin_pct=5.0)
    widths = dict(list({"A": 2.2e-10, "B": 2.5e-10}.items())[::order])
    # 0.25 ns with 5 % is 0.2625 ns, rounded up to 0.263 ns
    assert min_pulse_width("ufncl_x_1", "CLR", widths, settings) == pytest.approx(0.263)
    assert min_pulse_width("ufncl_x_1", "CLR", {"A": 2.4e-10}, settings) == pytest.approx(0.252)
    with pytest.raises(ValueError, match="no pulse width of CLR"):
        min_pulse_width("ufncl_x_1", "CLR", {}, settings)


def test_liberty_writes_the_reset_pulse_on_the_reset_pin_only():
    step = fake_pulse_step(load_settings())
    text = case_liberty_with_pulses("ufncl_th23r_1", {"A": 2.0e-10, "B": 3.0e-10, "C": 2.2e-10})
    cell = text[text.index('cell ("ufncl_th23r_1")'):]
    reset_pin = cell[cell.index('pin ("CLR")'):cell.index('pin ("Y")')]
    (group,) = groups(reset_pin, "timing")
    assert 'related_pin : "CLR";' in group and "timing_type : min_pulse_width;" in group
    expected = math.ceil((3.0e-10 + step) * 1e9 * 1.05 * 1000) / 1000
    assert f'values ("{expected:.6g}");' in group
    assert cell.count("min_pulse_width") == 1


def case_liberty_with_pulses(cell, widths):
    session = session_for([cell])
    results = measure.collect(fake_output(session, pulse_widths=widths), session)
    return library_text(session.corner, session.settings, [(behaviour(cell), 12.5, results[cell])], "test tables")


@pytest.mark.parametrize("key, value, words", [
    ("margin_pct", "40.0", "under 40 %"), ("steps", "3", "from 4 to 30"), ("push_out_pct", "0", "above 0"),
    ("longest_ns", "0.1", "longer than the ramp"),
])
def test_bad_pulse_settings_fail(tmp_path, key, value, words):
    path = tmp_path / "characterisation.toml"
    path.write_text(re.sub(rf"^{key} = .*$", f"{key} = {value}", (ROOT / "rules" / "characterisation.toml").read_text(),
                           count=1, flags=re.MULTILINE))
    with pytest.raises(ValueError, match=words):
        load_settings(path)


# Energy of input edges that leave the output as it is

@pytest.mark.parametrize("cell", LOGIC)
def test_input_energy_states_match_hand_count(cell):
    assert len(arcs.input_energy_runs(behaviour(cell))) == ENERGY_STATES[cell]


def test_input_energy_states_of_th22():
    found = [(run.pin, run.when()) for run in arcs.input_energy_runs(behaviour("ufncl_th22_1"))]
    assert found == [("A", "!B&!Y"), ("A", "B&Y"), ("B", "!A&!Y"), ("B", "A&Y")]
    assert [run.when() for run in arcs.input_energy_runs(behaviour("ufncl_nor2_1"))] == ["B", "A"]


def test_input_energy_run_reaches_its_state_then_toggles_the_pin():
    session = session_for(["ufncl_th22_1"])
    timing = [item for item in session.energies if item.run.when() == "B&Y" and item.slew_index == 1][0]
    gate = behaviour("ufncl_th22_1")
    lines = deck.energy_lines(gate, timing, 0, session.corner, session.settings)
    waves = {name: re.search(rf"alter @v_{name.lower()}\[pwl\] = \[ (.*) \]", "\n".join(lines)).group(1).split()
             for name in gate.inputs}
    # Y at 1 is reached from A and B high, then A falls, rises and falls again; B stays high.
    assert [float(value) for value in waves["B"][1::2]] == [3.3, 3.3, 3.3]
    levels = [float(value) for value in waves["A"][1::2]]
    changes = [level for k, level in enumerate(levels) if k == 0 or level != levels[k - 1]]
    assert changes[:3] == [3.3, 0.0, 0.165] and changes[-1] == 0.0
    rising = changes[1:changes.index(3.3, 1) + 1]
    assert rising == sorted(rising) and len(rising) == session.settings.edge_points + 1
    times = [float(value) for value in waves["A"][0::2]]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert timing.rise_start < timing.rise_stop < timing.fall_start < timing.stop


def test_dense_edge_is_the_straight_ramp_with_breakpoints_until_its_window_ends():
    settings = replace(load_settings(), edge_points=4, settle_growth=2.0)
    points = deck.dense_edge(10.0, 0.0, 3.0, 0.4, 12.0, settings)
    assert points[:5] == [(10.0, 0.0), (10.1, 0.75), (10.2, 1.5), (pytest.approx(10.3), 2.25), (10.4, 3.0)]
    held = points[5:]
    assert [level for _, level in held] == [3.0] * len(held)
    assert [moment for moment, _ in held] == pytest.approx([10.5, 10.7, 11.1, 11.9])


def test_input_energy_is_written_under_its_when_on_the_input_pin():
    session = session_for(["ufncl_th22_1"])
    results = measure.collect(fake_output(session, input_energies={("A", "B&Y"): 2.0}), session)
    tables = results["ufncl_th22_1"].input_energy["A"]
    assert list(tables) == ["!B&!Y", "B&Y"]
    vdd = session.corner.vdd
    window = session.energies[0].rise_stop - session.energies[0].rise_start
    leakage = results["ufncl_th22_1"].mean_leakage * window * 1e-9
    # The fake supply charge of slew k is 1e-14 C times (k + 1) rising and half that falling, times the factor.
    assert tables["B&Y"]["rise"][0] == pytest.approx(2.0e-14 * vdd - leakage)
    assert tables["B&Y"]["fall"][5] == pytest.approx(2.0 * 0.5e-14 * 6 * vdd - leakage)
    text = library_text(session.corner, session.settings, [(behaviour("ufncl_th22_1"), 12.5, results["ufncl_th22_1"])], "t")
    pin_a = text[text.index('pin ("A")'):text.index('pin ("B")')]
    powers = groups(pin_a, "internal_power")
    assert [re.search(r'when : "([^"]*)";', group).group(1) for group in powers] == ["!B&!Y", "B&Y"]
    assert 'rise_power ("input_energy_template")' in powers[1] and 'fall_power ("input_energy_template")' in powers[1]
    assert "related_pin" not in pin_a
    assert 'power_lut_template ("input_energy_template")' in text


def test_input_energy_with_the_output_moved_fails():
    session = session_for(["ufncl_th22_1"])
    text = re.sub(r"^@energy 0 (\S+) (\S+) (\S+)", r"@energy 0 \1 \2 3.3", fake_output(session), count=1, flags=re.MULTILINE)
    with pytest.raises(measure.MeasurementError, match="input energy of A when !B&!Y at slew 0.026 ns: Y is 3.3 V before the pin falls"):
        measure.collect(text, session)


def test_missing_input_energy_run_fails():
    session = session_for(["ufncl_th22_1"])
    with pytest.raises(measure.MeasurementError, match="input energy of A when !B&!Y at slew 0.072 ns: no result"):
        measure.collect(fake_output(session, skip=[("energy", 1)]), session)
