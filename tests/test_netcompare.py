"""The netlist comparator on the hand block netlist, a hand-made routed sample and planted changes."""

import subprocess
import sys
from pathlib import Path

import pytest

from ufncl.block.netcompare import Difference, NetlistError, compare, main, read_lef, read_lefs, read_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netcompare"
HAND = ROOT / "block" / "fa_stage.v"
ROUTED = CASES / "fa_stage_routed.v"
LIBRARY = sorted((ROOT / "lef").glob("*.lef"))
LEFS = LIBRARY + [CASES / "extra.lef"]


def changed(text, old, new):
    """The text with one planted change, which must match exactly once."""
    assert text.count(old) == 1, old
    return text.replace(old, new)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def routed_with(tmp_path, old, new):
    return write(tmp_path, "routed.v", changed(ROUTED.read_text(), old, new))


def differences(first, second, lefs=LEFS):
    """The differences in both orders, which must mirror each other."""
    macros = read_lefs(lefs)
    forward = compare(read_netlist(first), read_netlist(second), macros).differences
    backward = compare(read_netlist(second), read_netlist(first), macros).differences
    assert backward == [difference.swapped() for difference in forward]
    return forward


def run(capsys, *arguments):
    status = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# Equal netlists

def test_hand_netlist_equals_routed_sample_with_taps_and_fill_left_out():
    macros = read_lefs(LEFS)
    result = compare(read_netlist(HAND), read_netlist(ROUTED), macros)
    assert result.differences == []
    assert result.left_out == (0, 6)
    assert result.instances == 28
    assert result.ports == 16


def test_entry_point_passes_equal_netlists():
    result = subprocess.run([sys.executable, "-m", "ufncl.block.netcompare", str(HAND), str(ROUTED), "--lef", *map(str, LEFS)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("netcompare: equal")


def test_escaped_names_aliases_and_long_instances_are_equal():
    assert differences(CASES / "pair_hand.v", CASES / "pair_routed.v") == []


def test_tap_and_fill_instances_are_left_out_in_either_file(tmp_path):
    extra = changed(HAND.read_text(), "endmodule", " ufncl_tap_1 spare_tap ();\n ufncl_fill_1 spare_fill ();\nendmodule")
    assert differences(write(tmp_path, "hand.v", extra), ROUTED) == []


def test_class_is_read_from_the_lef(tmp_path):
    # The same instances under a LEF that calls the fill cell CORE count as logic
    lef = changed((CASES / "extra.lef").read_text(), "CLASS CORE SPACER ;", "CLASS CORE ;")
    library = [path for path in LIBRARY if path.name != "ufncl_fill_1.lef"]
    found = differences(HAND, ROUTED, library + [write(tmp_path, "extra.lef", lef)])
    assert found == [Difference("instance", "FILLER_0_0", None, "ufncl_fill_1"),
                     Difference("instance", "FILLER_1_31", None, "ufncl_fill_1")]


# Differences, each named and found in both orders

def test_missing_instance(tmp_path):
    routed = routed_with(tmp_path, " ufncl_th34w2_1 sum1 (.A(adder_Co0),\n    .B(input_X1),\n    .C(input_Y1),\n"
                         "    .D(input_Ci1),\n    .Y(adder_S1));\n", "")
    assert differences(HAND, routed) == [Difference("instance", "sum1", "ufncl_th34w2_1", None)]


def test_added_port_buffer(tmp_path):
    routed = ROUTED.read_text()
    routed = changed(routed, " wire propagate_sum_complete;\n", " wire net1;\n wire propagate_sum_complete;\n")
    routed = changed(routed, " ufncl_th22n_1 register_X0 (.A(X0),", " ufncl_th22n_1 register_X0 (.A(net1),")
    routed = changed(routed, " ufncl_th24comp_1 propagate0",
                     " ufncl_buf_1 input1 (.A(X0),\n    .Y(net1));\n ufncl_th24comp_1 propagate0")
    assert differences(HAND, write(tmp_path, "routed.v", routed)) == [
        Difference("instance", "input1", None, "ufncl_buf_1"),
        Difference("pin", "register_X0.A", "net X0", "net net1"),
    ]


def test_swapped_connection(tmp_path):
    routed = routed_with(tmp_path, " ufncl_th23_1 carry0 (.A(input_X0),\n    .B(input_Y0),\n    .C(input_Ci0),",
                         " ufncl_th23_1 carry0 (.A(input_X0),\n    .B(input_Ci0),\n    .C(input_Y0),")
    assert differences(HAND, routed) == [
        Difference("pin", "carry0.B", "net input_Y0", "net input_Ci0"),
        Difference("pin", "carry0.C", "net input_Ci0", "net input_Y0"),
    ]


def test_changed_master(tmp_path):
    routed = routed_with(tmp_path, " ufncl_th23_1 carry1 (", " ufncl_th24comp_1 carry1 (")
    assert differences(HAND, routed) == [Difference("instance", "carry1", "ufncl_th23_1", "ufncl_th24comp_1")]


def test_changed_port_direction(tmp_path):
    routed = routed_with(tmp_path, " output ko;", " inout ko;")
    assert differences(HAND, routed) == [Difference("port", "ko", "output", "inout")]


def test_missing_port(tmp_path):
    routed = routed_with(tmp_path, "    ko,\n    outputs_complete);", "    ko);")
    routed = write(tmp_path, "routed.v", changed(routed.read_text(), " output outputs_complete;\n", ""))
    assert differences(HAND, routed) == [Difference("port", "outputs_complete", "output", None)]


def test_unconnected_pin(tmp_path):
    routed = routed_with(tmp_path, "    .C(input_Ci1),\n    .Y(adder_Co1));", "    .Y(adder_Co1));")
    assert differences(HAND, routed) == [Difference("pin", "carry1.C", "net input_Ci1", "unconnected")]


def test_empty_connection_equals_a_pin_left_out(tmp_path):
    hand = write(tmp_path, "hand.v", changed(HAND.read_text(), ".D(input_Ci1), .Y(adder_S1));", ".D(), .Y(adder_S1));"))
    routed = routed_with(tmp_path, "    .D(input_Ci1),\n    .Y(adder_S1));", "    .Y(adder_S1));")
    assert differences(hand, routed) == []


def test_renamed_internal_net(tmp_path):
    routed = ROUTED.read_text().replace("sum_carry_complete", "net7")
    assert differences(HAND, write(tmp_path, "routed.v", routed)) == [
        Difference("pin", "complete_outputs.A", "net sum_carry_complete", "net net7"),
        Difference("pin", "complete_sum_carry.Y", "net sum_carry_complete", "net net7"),
    ]


def test_constant_on_a_pin(tmp_path):
    routed = routed_with(tmp_path, "    .C(input_Ci1),\n    .Y(adder_Co1));", "    .C(1'b0),\n    .Y(adder_Co1));")
    assert differences(HAND, routed) == [Difference("pin", "carry1.C", "net input_Ci1", "constant 1'b0")]


def test_alias_missing(tmp_path):
    routed = write(tmp_path, "routed.v", changed((CASES / "pair_routed.v").read_text(), " assign y = z;\n", ""))
    assert differences(CASES / "pair_hand.v", routed) == [Difference("pin", "second.Y", "net y and z", "net z")]


def test_assign_of_an_expression(tmp_path):
    routed = write(tmp_path, "routed.v", changed((CASES / "pair_routed.v").read_text(), " assign y = z;", " assign y = ~z;"))
    assert differences(CASES / "pair_hand.v", routed) == [
        Difference("pin", "second.Y", "net y and z", "net z"),
        Difference("assign", "y = ~ z", None, "not a plain alias"),
    ]


def test_same_expression_in_both_files_is_still_a_difference(tmp_path):
    hand = write(tmp_path, "hand.v", changed((CASES / "pair_hand.v").read_text(), "assign z = y;", "assign z = 1'b0;"))
    routed = write(tmp_path, "routed.v", changed((CASES / "pair_routed.v").read_text(), " assign y = z;", " assign z = 1'b0;"))
    routed = write(tmp_path, "routed.v", changed(routed.read_text(), ".Y(z));", ".Y(y));"))
    assert differences(hand, routed) == [Difference("assign", "z = 1'b0", "not a plain alias", "not a plain alias")]


def test_differences_print_and_exit_1(tmp_path, capsys):
    routed = routed_with(tmp_path, " ufncl_th23_1 carry1 (", " ufncl_th24comp_1 carry1 (")
    status, out, _ = run(capsys, HAND, routed, "--lef", *LEFS)
    assert status == 1
    assert out.splitlines() == [f"instance carry1: ufncl_th23_1 in {HAND}, ufncl_th24comp_1 in {routed}",
                                "netcompare: 1 differences"]


# Inputs that cannot be read

def refused(capsys, first, second, lefs=LEFS):
    status, out, err = run(capsys, first, second, "--lef", *lefs)
    assert status == 2, out + err
    assert out == ""
    return err


def test_garbled_file(tmp_path, capsys):
    routed = routed_with(tmp_path, "    .B(input_Y0),\n    .C(input_Ci0),", "    .B(input_Y0)\n    .C(input_Ci0),")
    assert "expected ',' or ')' after carry0.B, found '.' at line 79" in refused(capsys, HAND, routed)


def test_garbled_characters(tmp_path, capsys):
    routed = routed_with(tmp_path, " wire sum_carry_complete;", " wire sum_carry_complete; $$")
    assert "unexpected character '$'" in refused(capsys, HAND, routed)


def test_truncated_inside_an_instance(tmp_path, capsys):
    text = ROUTED.read_text()
    routed = write(tmp_path, "routed.v", text[:text.index("    .C(input_Y1),")])
    assert "file ends inside module fa_stage, before endmodule" in refused(capsys, routed, HAND)


def test_truncated_before_endmodule(tmp_path, capsys):
    routed = write(tmp_path, "routed.v", ROUTED.read_text().replace("endmodule\n", ""))
    assert "file ends inside module fa_stage, before endmodule" in refused(capsys, HAND, routed)


def test_empty_file(tmp_path, capsys):
    assert "holds no module" in refused(capsys, HAND, write(tmp_path, "routed.v", "// nothing\n"))


def test_missing_file(tmp_path, capsys):
    assert "cannot be read" in refused(capsys, HAND, tmp_path / "absent.v")


@pytest.mark.parametrize("statement, message", [
    (" reg stray;", "unknown statement 'reg'"),
    (" always @(X0) ;", "unknown statement 'always'"),
    (" ufncl_th22_1 spare (X0, X1, ko);", "positional connection"),
    (" ufncl_th22_1 spare (.A({X0, X1}));", "concatenation"),
    (" ufncl_th22_1 #(1) spare ();", "parameter values"),
    (" (* keep *) wire kept;", "attributes"),
    (" `ifdef EXTRA", "directive `ifdef"),
    (" wire sum_carry_complete;", "declared twice"),
    (" ufncl_th23_1 carry0 ();", "instance carry0 is written twice"),
])
def test_unknown_or_unsupported_statement(tmp_path, capsys, statement, message):
    routed = routed_with(tmp_path, "\nendmodule", f"\n{statement}\nendmodule")
    assert message in refused(capsys, HAND, routed)


def test_second_module(tmp_path, capsys):
    routed = write(tmp_path, "routed.v", ROUTED.read_text() + "module spare ();\nendmodule\n")
    assert "a second module" in refused(capsys, HAND, routed)


def test_port_without_direction(tmp_path, capsys):
    routed = routed_with(tmp_path, " output ko;\n", "")
    assert "port ko has no direction" in refused(capsys, HAND, routed)


def test_whole_vector_on_a_pin(tmp_path, capsys):
    routed = write(tmp_path, "routed.v", changed((CASES / "pair_routed.v").read_text(), ".A(middle[0]),", ".A(middle),"))
    assert "vector middle is connected whole" in refused(capsys, CASES / "pair_hand.v", routed)


def test_bit_outside_the_vector(tmp_path, capsys):
    routed = write(tmp_path, "routed.v", changed((CASES / "pair_routed.v").read_text(), ".A(middle[0]),", ".A(middle[1]),"))
    assert "bit 1 of middle lies outside [0:0]" in refused(capsys, CASES / "pair_hand.v", routed)


def test_escaped_name_that_is_also_a_bit(tmp_path, capsys):
    routed = (CASES / "pair_routed.v").read_text()
    routed = write(tmp_path, "routed.v", changed(routed, ".Y(middle[0]));", ".Y(\\middle[0] ));"))
    assert "escaped name middle[0] is also a bit of vector middle" in refused(capsys, CASES / "pair_hand.v", routed)


def test_master_without_lef(tmp_path, capsys):
    routed = routed_with(tmp_path, " ufncl_th23_1 carry1 (", " ufncl_th99_1 carry1 (")
    assert "instance carry1: master ufncl_th99_1 has no LEF" in refused(capsys, HAND, routed)


def test_master_without_lef_in_the_first_file(tmp_path, capsys):
    hand = write(tmp_path, "hand.v", changed(HAND.read_text(), "ufncl_th22_1 complete_outputs (", "ufncl_th99_1 complete_outputs ("))
    assert "instance complete_outputs: master ufncl_th99_1 has no LEF" in refused(capsys, hand, ROUTED)


def test_tap_and_fill_need_their_lef_too(capsys):
    # Without the fill cell's LEF its instances cannot be judged
    lefs = [path for path in LIBRARY if path.name != "ufncl_fill_1.lef"]
    assert "master ufncl_fill_1 has no LEF" in refused(capsys, HAND, ROUTED, lefs)


def test_pin_that_the_lef_does_not_hold(tmp_path, capsys):
    routed = routed_with(tmp_path, "    .Y(adder_Co1));", "    .Q(adder_Co1));")
    assert "master ufncl_th23_1 has no pin Q" in refused(capsys, HAND, routed)


# LEF reading

def test_lef_classes_and_pins():
    macros = read_lefs(LEFS)
    assert macros["ufncl_tap_1"].lef_class == "CORE WELLTAP"
    assert macros["ufncl_fill_1"].lef_class == "CORE SPACER"
    assert macros["ufncl_th22_1"].lef_class == "CORE"
    assert macros["ufncl_th22_1"].pins == {"A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"}
    assert "ufncl_site" not in macros


@pytest.mark.parametrize("old, new, message", [
    ("END ufncl_fill_1\n", "", "macro ufncl_fill_1: unexpected END LIBRARY"),
    ("END LIBRARY\n", "", "without END LIBRARY"),
    ("  END A\n", "", "file ends before END A"),
    ("  CLASS CORE SPACER ;\n", "  CLASS CORE SPACER\n", "statement CLASS has no ';'"),
    ("  CLASS CORE SPACER ;\n", "  CLASS CORE SPACERS ;\n", "CLASS CORE SPACERS is not a LEF class"),
    ("  PIN A\n", "  PIN\n", "file ends before END DIRECTION"),
    ("  SITE ufncl_site ;\n  PIN A", "  SITE ufncl_site\n  PIN A", "statement SITE has no ';'"),
])
def test_garbled_lef(tmp_path, old, new, message):
    lef = write(tmp_path, "extra.lef", changed((CASES / "extra.lef").read_text(), old, new))
    with pytest.raises(NetlistError, match=message):
        read_lef(lef)


def test_garbled_lef_exits_2(tmp_path, capsys):
    lef = write(tmp_path, "extra.lef", changed((CASES / "extra.lef").read_text(), "END LIBRARY\n", ""))
    assert "without END LIBRARY" in refused(capsys, HAND, ROUTED, LIBRARY + [lef])


def test_macro_that_differs_between_lefs(tmp_path):
    lef = write(tmp_path, "other.lef", changed((CASES / "extra.lef").read_text(), "CLASS CORE SPACER ;", "CLASS CORE ;"))
    with pytest.raises(NetlistError, match="macro ufncl_fill_1 differs"):
        read_lefs([CASES / "extra.lef", lef])


# The flow's own output

REAL = ROOT / "tests" / "fixtures" / "block" / "fa_stage_6_final.v"


def real_with(tmp_path, old, new):
    return write(tmp_path, "real.v", changed(REAL.read_text(), old, new))


def test_real_routed_netlist_equals_the_hand_netlist():
    result = compare(read_netlist(HAND), read_netlist(REAL), read_lefs(LEFS))
    assert (result.differences, result.instances, result.ports) == ([], 28, 16)


def test_real_routed_netlist_without_an_instance(tmp_path):
    real = real_with(tmp_path, " ufncl_th22_1 complete_outputs (.A(sum_carry_complete),\n    .B(propagate_sum_complete),\n"
                     "    .Y(outputs_complete));\n", "")
    assert differences(HAND, real) == [Difference("instance", "complete_outputs", "ufncl_th22_1", None)]


def test_real_routed_netlist_with_a_buffer(tmp_path):
    text = changed(REAL.read_text(), " ufncl_th22_1 complete_outputs (.A(sum_carry_complete),",
                   " ufncl_buf_1 rebuffer1 (.A(sum_carry_complete),\n    .Y(net2));\n ufncl_th22_1 complete_outputs (.A(net2),")
    assert differences(HAND, write(tmp_path, "real.v", text)) == [
        Difference("instance", "rebuffer1", None, "ufncl_buf_1"),
        Difference("pin", "complete_outputs.A", "net sum_carry_complete", "net net2"),
    ]


def test_real_routed_netlist_with_swapped_pins(tmp_path):
    real = real_with(tmp_path, "(.A(adder_Co1),\n    .B(input_X0),", "(.A(input_X0),\n    .B(adder_Co1),")
    assert differences(HAND, real) == [Difference("pin", "sum0.A", "net adder_Co1", "net input_X0"),
                                       Difference("pin", "sum0.B", "net input_X0", "net adder_Co1")]


def test_real_routed_netlist_garbled(tmp_path):
    real = real_with(tmp_path, "    .Y(P1));\n", "    .Y(P1)\n")
    with pytest.raises(NetlistError):
        compare(read_netlist(HAND), read_netlist(real), read_lefs(LEFS))
