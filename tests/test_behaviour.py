"""Tests for the behaviour file loader."""

from pathlib import Path

import pytest

from ufncl.behaviour import load, parse_expression, truth_rows

CELLS = Path(__file__).resolve().parents[1] / "cells"


def write(tmp_path, text, cell="ufncl_test_1"):
    path = tmp_path / f"{cell}.behaviour.toml"
    path.write_text(f'cell = "{cell}"\n{text}\n')
    return path


def gate(tmp_path, text, inputs="A B"):
    names = ", ".join(f'"{name}"' for name in inputs.split())
    header = f'inputs = [{names}]\noutputs = ["Y"]\nfunction = "threshold"\n'
    return write(tmp_path, header + text)


def vector(inputs, asserted):
    return {name: int(name in asserted) for name in inputs}


def assert_fails(path, field):
    with pytest.raises(ValueError) as error:
        load(path)
    assert str(path) in str(error.value)
    assert field in str(error.value)


# Cell files

def test_th22_file_loads_with_both_forms():
    th22 = load(CELLS / "ufncl_th22_1.behaviour.toml")
    assert th22.cell == "ufncl_th22_1"
    assert th22.inputs == ("A", "B")
    assert th22.outputs == ("Y",)
    assert th22.threshold == 2
    assert th22.set_condition is not None


def test_th22_holds_between_null_and_data():
    th22 = load(CELLS / "ufncl_th22_1.behaviour.toml")
    assert th22.next_state({"A": 1, "B": 1}, 0) == 1
    assert th22.next_state({"A": 0, "B": 0}, 1) == 0
    assert th22.next_state({"A": 1, "B": 0}, 0) == 0
    assert th22.next_state({"A": 1, "B": 0}, 1) == 1
    assert th22.next_state({"A": 0, "B": 1}, 1) == 1


def test_tap_file_has_no_ports():
    tap = load(CELLS / "ufncl_tap_1.behaviour.toml")
    assert tap.function == "none"
    assert tap.inputs == ()
    assert tap.outputs == ()
    assert truth_rows(tap) == []


# Loader failures

def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path / "ufncl_absent_1.behaviour.toml", "not found")


def test_bad_toml_fails(tmp_path):
    assert_fails(gate(tmp_path, "threshold = = 2"), "TOML")


def test_unknown_key_fails(tmp_path):
    assert_fails(gate(tmp_path, "threshold = 2\ndelay = 3"), "'delay'")


def test_unknown_function_fails(tmp_path):
    path = write(tmp_path, 'inputs = ["A"]\noutputs = ["Y"]\nfunction = "majority"')
    assert_fails(path, "'function'")


def test_weight_on_non_input_fails(tmp_path):
    assert_fails(gate(tmp_path, "threshold = 2\nweights = { C = 1 }"), "'weights'")


def test_set_on_non_input_fails(tmp_path):
    assert_fails(gate(tmp_path, 'set = "A & C"'), "'set'")


def test_combinational_expression_on_non_input_fails(tmp_path):
    text = (
        'inputs = ["A"]\noutputs = ["Y"]\nfunction = "combinational"\n'
        'expression = { Y = "!B" }'
    )
    assert_fails(write(tmp_path, text), "'expression.Y'")


def test_threshold_at_weight_sum_passes(tmp_path):
    assert load(gate(tmp_path, "threshold = 3\nweights = { A = 2 }")).threshold == 3


def test_threshold_above_weight_sum_fails(tmp_path):
    assert_fails(gate(tmp_path, "threshold = 4\nweights = { A = 2 }"), "'threshold'")


def test_threshold_of_one_passes(tmp_path):
    assert load(gate(tmp_path, "threshold = 1")).threshold == 1


def test_threshold_of_zero_fails(tmp_path):
    assert_fails(gate(tmp_path, "threshold = 0"), "'threshold'")


def test_neither_threshold_nor_set_fails(tmp_path):
    assert_fails(gate(tmp_path, 'reset = "all"'), "'threshold'")


def test_set_disagreeing_with_threshold_fails(tmp_path):
    assert_fails(gate(tmp_path, 'threshold = 2\nset = "A | B"'), "'set'")


def test_set_holding_at_null_fails(tmp_path):
    assert_fails(gate(tmp_path, 'set = "1"'), "'set'")


def test_non_monotonic_set_fails(tmp_path):
    assert_fails(gate(tmp_path, 'set = "A & !B"'), "monotonic")


def test_bad_expression_fails(tmp_path):
    assert_fails(gate(tmp_path, 'set = "A & (B"'), "'set'")


# Gates

def test_th24comp_as_expression(tmp_path):
    th24comp = load(gate(tmp_path, 'set = "(A | B) & (C | D)"', inputs="A B C D"))
    inputs = th24comp.inputs
    assert th24comp.sets(vector(inputs, "AC"))
    assert th24comp.sets(vector(inputs, "BD"))
    assert not th24comp.sets(vector(inputs, "AB"))
    assert not th24comp.sets(vector(inputs, "CD"))


def test_th24comp_expression_is_sum_of_products():
    expression = parse_expression("(A | B) & (C | D)")
    products = parse_expression("A & C | B & C | A & D | B & D")
    for row in range(16):
        values = dict(zip("ABCD", (row >> 3 & 1, row >> 2 & 1, row >> 1 & 1, row & 1)))
        assert expression.evaluate(values) == products.evaluate(values)


def test_th24comp_as_threshold_sets_for_ab(tmp_path):
    th24 = load(gate(tmp_path, "threshold = 2", inputs="A B C D"))
    assert th24.sets(vector(th24.inputs, "AB"))


def test_th34w2_weights(tmp_path):
    th34w2 = load(gate(tmp_path, "threshold = 3\nweights = { A = 2 }", inputs="A B C D"))
    inputs = th34w2.inputs
    assert th34w2.sets(vector(inputs, "AB"))
    assert th34w2.sets(vector(inputs, "AC"))
    assert th34w2.sets(vector(inputs, "BCD"))
    assert not th34w2.sets(vector(inputs, "A"))
    assert not th34w2.sets(vector(inputs, "BC"))


def test_combinational_evaluates(tmp_path):
    text = (
        'inputs = ["A", "B"]\noutputs = ["Y"]\nfunction = "combinational"\n'
        'expression = { Y = "A | B" }'
    )
    th12 = load(write(tmp_path, text))
    assert th12.evaluate({"A": 0, "B": 0}) == {"Y": 0}
    assert th12.evaluate({"A": 0, "B": 1}) == {"Y": 1}


def test_not_binds_tighter_than_and_than_or():
    expression = parse_expression("!A & B | C")
    assert expression.evaluate({"A": 0, "B": 1, "C": 0}) == 1
    assert expression.evaluate({"A": 1, "B": 1, "C": 0}) == 0
    assert expression.evaluate({"A": 1, "B": 0, "C": 1}) == 1


# Truth rows

def test_truth_rows_count_in_binary_order():
    rows = truth_rows(load(CELLS / "ufncl_th22_1.behaviour.toml"))
    table = [
        (tuple(row.vector.values()), row.next_from_0["Y"], row.next_from_1["Y"])
        for row in rows
    ]
    assert table == [
        ((0, 0), 0, 0),
        ((0, 1), 0, 1),
        ((1, 0), 0, 1),
        ((1, 1), 1, 1),
    ]


def test_next_or_hold_of_th23():
    gate = load(CELLS / "ufncl_th23_1.behaviour.toml")
    assert gate.next_or_hold({"A": 0, "B": 0, "C": 0}) == 0
    assert gate.next_or_hold({"A": 1, "B": 0, "C": 0}) is None
    assert gate.next_or_hold({"A": 1, "B": 0, "C": 1}) == 1


# Reset pin

RESET_GATE = 'threshold = 2\nset = "A & B"\nreset_pin = "RST"'


def test_reset_pin_forces_null_from_every_state(tmp_path):
    th22n = load(gate(tmp_path, RESET_GATE, inputs="A B RST"))
    assert th22n.data_inputs == ("A", "B")
    for a, b in ((0, 0), (0, 1), (1, 0), (1, 1)):
        for state in (0, 1):
            assert th22n.next_state({"A": a, "B": b, "RST": 1}, state) == 0


def test_reset_pin_low_leaves_the_c_element(tmp_path):
    th22n = load(gate(tmp_path, RESET_GATE, inputs="A B RST"))
    assert th22n.next_state({"A": 1, "B": 1, "RST": 0}, 0) == 1
    assert th22n.next_state({"A": 1, "B": 0, "RST": 0}, 1) == 1
    assert th22n.next_state({"A": 0, "B": 1, "RST": 0}, 0) == 0
    assert th22n.next_state({"A": 0, "B": 0, "RST": 0}, 1) == 0
    assert th22n.next_or_hold({"A": 1, "B": 0, "RST": 0}) is None
    assert th22n.next_or_hold({"A": 1, "B": 0, "RST": 1}) == 0


def test_reset_pin_not_an_input_fails(tmp_path):
    assert_fails(gate(tmp_path, 'threshold = 2\nreset_pin = "R"', inputs="A B"), "reset_pin")


def test_reset_pin_not_a_string_fails(tmp_path):
    assert_fails(gate(tmp_path, 'threshold = 2\nreset_pin = 1', inputs="A B RST"), "reset_pin")


def test_reset_pin_as_the_only_input_fails(tmp_path):
    assert_fails(gate(tmp_path, 'threshold = 1\nreset_pin = "RST"', inputs="RST"), "reset_pin")


def test_weight_on_reset_pin_fails(tmp_path):
    text = 'threshold = 2\nweights = { A = 1, B = 1, RST = 1 }\nreset_pin = "RST"'
    assert_fails(gate(tmp_path, text, inputs="A B RST"), "weights")


def test_set_naming_reset_pin_fails(tmp_path):
    text = 'set = "A & B | RST"\nreset_pin = "RST"'
    assert_fails(gate(tmp_path, text, inputs="A B RST"), "set")


def test_reset_pin_on_combinational_cell_fails(tmp_path):
    text = 'inputs = ["A", "RST"]\noutputs = ["Y"]\nfunction = "combinational"\nexpression = { Y = "!A" }\nreset_pin = "RST"'
    assert_fails(write(tmp_path, text), "reset_pin")
