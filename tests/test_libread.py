"""Tests for the Liberty reader."""

from pathlib import Path

import pytest

from ufncl.libread import LibertyError, load, parse

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "cases" / "liberty" / "ufncl_thick__fixture.lib"
CELL = "ufncl_th22_1"


def fixture_text():
    return FIXTURE.read_text()


def write(tmp_path, text):
    path = tmp_path / "edited.lib"
    path.write_text(text)
    return path


def replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# Reading

def test_fixture_cells():
    library = load(FIXTURE)
    assert library.name == "ufncl_thick__fixture"
    assert library.cells() == [
        "ufncl_th22_1", "ufncl_th23_1", "ufncl_th24comp_1", "ufncl_th34w2_1",
        "ufncl_th22n_1", "ufncl_nor2_1", "ufncl_inv_1", "ufncl_tap_1",
    ]


def test_simple_and_complex_attributes():
    library = load(FIXTURE)
    assert library.time_unit == "1ns"
    assert library.capacitive_load_unit == ("1", "pf")
    maps = [values for name, values in library.group.complex if name == "voltage_map"]
    assert maps == [("VPWR", "3.3"), ("VGND", "0"), ("VPB", "3.3"), ("VNB", "0")]
    pin = library.pin(CELL, "A")
    assert pin.attribute("direction") == "input"
    assert pin.attribute("capacitance") == "0.00211"


def test_table_inherits_template_index():
    table = load(FIXTURE).table(CELL, "Y", "B", "cell_rise")
    assert table.index_1 == (0.026, 0.072, 0.216, 0.432, 1.296, 2.5)
    assert table.index_2 == (0.001, 0.005, 0.01, 0.02, 0.05)
    assert table.variables == ("input_net_transition", "total_output_net_capacitance")


def test_table_own_index_wins():
    table = load(FIXTURE).table(CELL, "Y", "A", "cell_rise")
    assert table.index_1 == (0.01, 0.026, 0.072, 0.216, 0.432, 1.296, 2.5)
    assert table.index_2 == (0.001, 0.002, 0.005, 0.01, 0.02, 0.05)
    # Row 2 and column 3 of the values, which are split over lines
    assert table.value(0.072, 0.01) == 0.1234


def test_rows_follow_index_1_and_columns_index_2():
    library = load(FIXTURE)
    assert library.value(CELL, "Y", "B", "cell_rise", 0.072, 0.01) == 0.3924
    assert library.value(CELL, "Y", "B", "cell_rise", 0.216, 0.005) == 0.4014
    assert library.value(CELL, "Y", "B", "cell_fall", 0.072, 0.01) == 0.5326
    assert library.value(CELL, "Y", "B", "rise_transition", 0.072, 0.01) == 0.4622


def test_continuations_and_comments():
    group = parse(
        'library (x) { /* one\n two */ a : "1ns" ; \\\n'
        '  b (1, \\\n 2) ; c ("x, \\\ny") ;\n'
        '  g (n) { /* inner */ d : e ; } }'
    )
    assert group.attribute("a") == "1ns"
    assert group.values("b") == ("1", "2")
    assert group.values("c") == ("x, y",)
    (inner,) = group.children("g")
    assert inner.names == ("n",)
    assert inner.attribute("d") == "e"


# Failures

def assert_fails(call, *words):
    with pytest.raises(LibertyError) as error:
        call()
    for word in words:
        assert word in str(error.value), str(error.value)


def test_missing_file_fails(tmp_path):
    assert_fails(lambda: load(tmp_path / "absent.lib"), "not found")


def test_garbled_file_fails(tmp_path):
    text = replace_once(fixture_text(), "area : 29.304;", "area : 29.304")
    assert_fails(lambda: load(write(tmp_path, text)), "';' after area : 29.304 on line 28", "pg_pin")


def test_stray_brace_fails(tmp_path):
    assert_fails(lambda: load(write(tmp_path, fixture_text() + "}\n")), "after the library")


def test_truncated_file_fails(tmp_path):
    lines = fixture_text().splitlines(keepends=True)
    text = "".join(lines[: len(lines) // 2])
    assert_fails(lambda: load(write(tmp_path, text)), "ends inside", "opened at line")


def test_file_truncated_in_a_string_fails(tmp_path):
    text = fixture_text()
    cut = text.index('"0.3804')
    assert_fails(lambda: load(write(tmp_path, text[: cut + 4])), "string is never closed")


def test_unclosed_comment_fails(tmp_path):
    assert_fails(lambda: load(write(tmp_path, fixture_text() + "/* tail\n")), "comment")


def test_unclosed_string_fails(tmp_path):
    text = replace_once(fixture_text(), 'time_unit : "1ns";', 'time_unit : "1ns;')
    assert_fails(lambda: load(write(tmp_path, text)), "string")


def test_missing_cell_fails():
    assert_fails(lambda: load(FIXTURE).cell("ufncl_th99_1"), "no cell ufncl_th99_1")


def test_missing_pin_fails():
    assert_fails(lambda: load(FIXTURE).pin(CELL, "Q"), "no pin Q")


def test_missing_related_pin_attribute_fails(tmp_path):
    text = fixture_text()
    text = text.replace('related_pin : "B";', "", 1)
    library = load(write(tmp_path, text))
    assert_fails(lambda: library.timing_groups(CELL, "Y"), "has no related_pin")


def test_missing_timing_group_fails():
    assert_fails(lambda: load(FIXTURE).timing(CELL, "Y", "C"), "no timing group", "C")


def test_missing_table_fails():
    assert_fails(lambda: load(FIXTURE).table(CELL, "Y", "A", "cell_rise_power"), "no cell_rise_power")


def test_missing_grid_point_fails():
    table = load(FIXTURE).table(CELL, "Y", "B", "cell_rise")
    assert_fails(lambda: table.value(0.073, 0.01), "0.073 is not a point of the index_1")
    assert_fails(lambda: table.value(0.072, 0.011), "0.011 is not a point of the index_2")


def test_values_of_wrong_shape_fail(tmp_path):
    text = replace_once(
        fixture_text(),
        'values ("0.3804, 0.3814, 0.3824, 0.3834, 0.3844", ',
        'values ("0.3804, 0.3814, 0.3824, 0.3834", ',
    )
    library = load(write(tmp_path, text))
    assert_fails(lambda: library.table(CELL, "Y", "B", "cell_rise"), "values for 6 by 5")


def test_number_that_is_not_one_fails(tmp_path):
    text = replace_once(fixture_text(), '"0.3804, 0.3814,', '"0.3804, O.3814,')
    library = load(write(tmp_path, text))
    assert_fails(lambda: library.table(CELL, "Y", "B", "cell_rise"), "not a list of numbers")


# Conditional timing groups

CASE = ROOT / "tests" / "cases" / "liberty" / "ufncl_case33n.lib"
SIDES = "ufncl_case33n_1"
CLEAR = "ufncl_case33n_2"


def case_text():
    return CASE.read_text()


def line_of(text, part, start=0):
    """The line on which a part of the text begins."""
    return text.count("\n", 0, text.index(part, start)) + 1


def test_reads_when_and_sdf_cond():
    found = [
        (timing.related_pin, timing.when, timing.sdf_cond)
        for timing in load(CASE).timing_groups(SIDES, "Y")
    ]
    assert found == [
        ("A", "!CLR", None),
        ("B", "!CLR", "CLR == 1'b0"),
        ("C", "!CLR", None),
        ("CLR", "A&B&C", None),
        ("CLR", "A&B&!C", None),
        ("CLR", "A&!B&C", None),
        ("CLR", "!A&B&C", None),
        ("CLR", "(A&!B&!C) | (!A&B&!C) | (!A&!B&C)", None),
    ]


def test_when_is_parsed():
    timings = load(CASE).timing_groups(SIDES, "Y")
    last = timings[-1].condition
    assert last.names() == {"A", "B", "C"}
    holds = [
        (a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)
        if last.evaluate({"A": a, "B": b, "C": c})
    ]
    assert holds == [(0, 0, 1), (0, 1, 0), (1, 0, 0)]
    assert timings[0].condition.evaluate({"CLR": 0}) == 1
    assert timings[0].condition.evaluate({"CLR": 1}) == 0


def test_group_found_by_related_pin_and_when():
    library = load(CASE)
    text = case_text()
    assert library.timing(SIDES, "Y", "CLR", "A&B&!C").line == line_of(text, 'when : "A&B&!C"') - 2
    # The same function written otherwise finds the same group
    assert library.timing(SIDES, "Y", "CLR", "!C & B & A").when == "A&B&!C"
    assert library.value(SIDES, "Y", "CLR", "cell_rise", 0.072, 0.01, "A&B&C") == 0.541
    assert library.value(SIDES, "Y", "CLR", "cell_fall", 0.072, 0.01, "A&B&C") == 0.642
    assert library.value(SIDES, "Y", "CLR", "cell_fall", 0.072, 0.01, "A&!B&C") == 0.662
    assert library.value(CLEAR, "Y", "CLR", "cell_fall", 0.072, 0.01) == 0.542


def test_group_not_found_by_other_when():
    library = load(CASE)
    assert_fails(lambda: library.timing(SIDES, "Y", "CLR"),
                 "no timing group with related_pin CLR and no when")
    assert_fails(lambda: library.timing(SIDES, "Y", "CLR", "A&B"),
                 "no timing group with related_pin CLR and when 'A&B'")
    assert_fails(lambda: library.timing(CLEAR, "Y", "CLR", "A&B&C"),
                 "no timing group with related_pin CLR and when 'A&B&C'")
    assert_fails(lambda: library.timing(SIDES, "Y", "CLR", "A&&B"), "cannot be parsed")


def test_missing_table_names_when():
    assert_fails(lambda: load(CASE).table(SIDES, "Y", "CLR", "cell_rise", "A&B&!C"),
                 "no cell_rise of ufncl_case33n_1 pin Y related to CLR when 'A&B&!C'")


def test_same_when_twice_fails(tmp_path):
    text = replace_once(case_text(), 'when : "A&!B&C";', 'when : "A&B&!C";')
    first = line_of(text, 'when : "A&B&!C"') - 2
    second = line_of(text, 'when : "A&B&!C"', text.index('when : "A&B&!C"') + 1) - 2
    library = load(write(tmp_path, text))
    assert_fails(lambda: library.timing_groups(SIDES, "Y"),
                 "two timing groups with related_pin CLR and when 'A&B&!C'",
                 f"(lines {first} and {second})")


def test_same_when_written_otherwise_fails(tmp_path):
    text = replace_once(case_text(), 'when : "A&!B&C";', 'when : "!C & (B & A)";')
    library = load(write(tmp_path, text))
    assert_fails(lambda: library.timing(SIDES, "Y", "CLR", "A&B&C"),
                 "two timing groups with related_pin CLR and when 'A&B&!C'")


def test_two_groups_without_when_fail(tmp_path):
    text = fixture_text()
    start = text.index('related_pin : "B";', text.index("timing () {"))
    text = text[:start] + 'related_pin : "A";' + text[start + len('related_pin : "B";'):]
    first = line_of(text, 'related_pin : "A"') - 1
    second = line_of(text, 'related_pin : "A"', text.index('related_pin : "A"') + 1) - 1
    library = load(write(tmp_path, text))
    assert_fails(lambda: library.timing_groups(CELL, "Y"),
                 "two timing groups with related_pin A and no when",
                 f"(lines {first} and {second})")


def test_whens_one_vector_apart_are_two_groups(tmp_path):
    # A&B holds for A&B&C as well, so it is not the same when as A&B&!C
    text = replace_once(case_text(), 'when : "A&B&!C";', 'when : "A&B";')
    library = load(write(tmp_path, text))
    assert [timing.when for timing in library.timing_groups(SIDES, "Y")][3:5] == ["A&B&C", "A&B"]


def test_group_with_and_without_when_are_two_groups(tmp_path):
    text = replace_once(case_text(), '        when : "A&B&!C";\n', "")
    library = load(write(tmp_path, text))
    assert library.timing(SIDES, "Y", "CLR").when is None
    assert library.timing(SIDES, "Y", "CLR", "A&B&C").when == "A&B&C"


@pytest.mark.parametrize("when, words", [
    ("A&&B", "cannot be parsed"),
    ("A&(B", "cannot be parsed"),
    ("", "cannot be parsed"),
    ("A*B", "cannot be parsed"),
    ("A+B", "cannot be parsed"),
    ("A'", "cannot be parsed"),
    ("A&D", "names D, which is not a pin of the cell"),
    ("!VPWR", "names VPWR, which is not a pin of the cell"),
])
def test_garbled_when_fails(tmp_path, when, words):
    text = replace_once(case_text(), 'when : "A&!B&C";', f'when : "{when}";')
    line = line_of(text, f'when : "{when}";')
    library = load(write(tmp_path, text))
    assert_fails(lambda: library.timing_groups(SIDES, "Y"),
                 f"edited.lib:{line}: when {when!r} of a timing group of {SIDES} pin Y",
                 words)


# Reset pulse widths

PULSE = '''      timing () {
        related_pin : "RST";
        timing_type : min_pulse_width;
        rise_constraint ("scalar") {
          values ("0.248");
        }
      }
'''
RST_END = '''      related_ground_pin : "VGND";
    }
    pin ("Y") {'''


def with_pulse(text, pulse=PULSE):
    start = text.index('cell ("ufncl_th22n_1")')
    head, tail = text[:start], text[start:]
    end = tail.index(RST_END) + len('      related_ground_pin : "VGND";\n')
    return head + tail[:end] + pulse + tail[end:]


def test_pulse_width_of_the_reset_pin(tmp_path):
    assert load(FIXTURE).pulse_widths("ufncl_th22n_1") == {}
    library = load(write(tmp_path, with_pulse(fixture_text())))
    assert library.pulse_widths("ufncl_th22n_1") == {"RST": pytest.approx(0.248)}
    assert library.pulse_widths("ufncl_th22_1") == {}


@pytest.mark.parametrize("old, new, words", [
    ('related_pin : "RST";', 'related_pin : "A";', "related to A, not to the pin itself"),
    ('values ("0.248");', 'values ("0.248, 0.3");', "not one positive width"),
    ('values ("0.248");', 'values ("-0.248");', "not one positive width"),
    ('rise_constraint ("scalar")', 'fall_constraint ("scalar")', "needs one scalar rise_constraint"),
    ('rise_constraint ("scalar")', 'rise_constraint ("constraint_template")', "needs one scalar rise_constraint"),
])
def test_garbled_pulse_width_fails(tmp_path, old, new, words):
    library = load(write(tmp_path, with_pulse(fixture_text(), PULSE.replace(old, new))))
    with pytest.raises(LibertyError, match=words):
        library.pulse_widths("ufncl_th22n_1")
