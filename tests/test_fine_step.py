"""Tests of the fine-step bench: its settings, cases and breakpoints, the Liberty it reads and the reader of its printout."""

import subprocess
from pathlib import Path

import pytest

from ufncl import fine_step, libread
from ufncl.behaviour import load
from ufncl.characterise.deck import SPICEINIT
from ufncl.characterise.setup import find_corner, kit_model_lines, load_settings

from test_characterise import _schematic_netlist

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = ROOT / "rules" / "characterisation.toml"
FINE = fine_step.FineStep(1.0, 5.0, 2.0)


def behaviour(cell):
    return load(ROOT / "cells" / f"{cell}.behaviour.toml")


def settings_file(tmp_path, table):
    path = tmp_path / "characterisation.toml"
    path.write_text(table)
    return path


def test_settings_are_read():
    found = fine_step.load_fine_step(SETTINGS)
    assert found.step_ps > 0 and found.bound_pct > 0 and found.bound_ps > 0


@pytest.mark.parametrize("table, message", [
    ("[grid]\n", "needs step_ps"),
    ("[fine_step]\nstep_ps = 1\nbound_pct = 5\n", "needs step_ps"),
    ("[fine_step]\nstep_ps = 'one'\nbound_pct = 5\nbound_ps = 2\n", "needs step_ps"),
    ("[fine_step]\nstep_ps = 0\nbound_pct = 5\nbound_ps = 2\n", "positive"),
    ("[fine_step]\nstep_ps = 1\nbound_pct = -5\nbound_ps = 2\n", "positive"),
    ("[fine_step\n", "not valid TOML"),
])
def test_garbled_settings_are_refused(tmp_path, table, message):
    with pytest.raises(fine_step.FineStepError, match=message):
        fine_step.load_fine_step(settings_file(tmp_path, table))


def test_missing_settings_are_refused(tmp_path):
    with pytest.raises(fine_step.FineStepError, match="file not found"):
        fine_step.load_fine_step(tmp_path / "none.toml")


def test_cases_take_the_falling_edge_at_the_slowest_slew_and_smallest_load():
    settings = load_settings()
    inverter = fine_step.cases(behaviour("ufncl_inv_1"), settings)
    assert [(case.timing.run.pin, case.edge, case.field) for case in inverter] == [("A", 0, "d_first")]
    assert (inverter[0].timing.slew_ns, inverter[0].timing.load_pf) == (2.5, 0.001)
    assert [case.timing.run.pin for case in fine_step.cases(behaviour("ufncl_nor2_1"), settings)] == ["A", "B"]
    # A threshold gate's output falls on the second edge, when the last input falls
    th22 = fine_step.cases(behaviour("ufncl_th22_1"), settings)
    assert {case.edge for case in th22} == {1}
    assert th22[0].window == (th22[0].timing.second_start, th22[0].timing.stop)


def test_guide_holds_every_window_at_the_step():
    settings = load_settings()
    found = fine_step.cases(behaviour("ufncl_nor2_1"), settings)
    times = fine_step.guide_times(found, 1.0)
    start, stop = found[0].window
    # Both runs share one window, so the merged points are those of one
    assert len(times) == int((stop - start) * 1000 + 1e-6) + 1
    assert times[0] == pytest.approx(start) and times[-1] <= stop
    steps = {round((later - earlier) * 1e6) for earlier, later in zip(times, times[1:])}
    assert steps == {1000}


def test_guide_lines_continue_the_source():
    lines = fine_step.guide_lines([1.0, 1.001, 1.002])
    assert lines[0] == "v_guide guide 0 pwl(0 0"
    assert lines[1] == "+ 1e-09 0 1.001e-09 0 1.002e-09 0"
    assert lines[-1] == "+ )"


def printout(found, delays, edit=None):
    lines = ["ngspice chatter"]
    for index, (case, delay) in enumerate(zip(found, delays)):
        values = {name: "0.5" for name in case.timing.fields}
        values[case.field] = delay
        if edit:
            edit(index, values)
        lines.append(f"@arc {index} " + " ".join(str(values[name]) for name in case.timing.fields))
    return "\n".join(lines) + "\n"


def nor2_cases():
    return fine_step.cases(behaviour("ufncl_nor2_1"), load_settings())


def test_parse_reads_the_falling_delay():
    assert fine_step.parse(printout(nor2_cases(), [-4.4e-11, 8.7e-11]), nor2_cases()) == pytest.approx([-0.044, 0.087])


@pytest.mark.parametrize("text, message", [
    (lambda found: printout(found[:1], [1e-11]), "1 of 2 runs printed nothing"),
    (lambda found: printout(found, [1e-11, 2e-11]) + printout(found, [1e-11])[16:], "printed twice"),
    (lambda found: printout(found, [1e-11, "abc"]), "not a number"),
    (lambda found: printout(found, [1e-11, "nan"]), "nan"),
    (lambda found: printout(found, [1e-11, 2e-11]).replace("@arc 1 0.5", "@arc 1"), "values where"),
    (lambda found: printout(found, [1e-11, 2e-11]) + "@arc 2 0.5\n", "the deck has 2"),
    (lambda found: "", "2 of 2 runs"),
])
def test_parse_refuses_a_missing_or_garbled_printout(text, message):
    found = nor2_cases()
    with pytest.raises(fine_step.FineStepError, match=message):
        fine_step.parse(text(found), found)


def liberty(tmp_path, fall_a="0.090", fall_b="-0.047", variables=("input_net_transition", "total_output_net_capacitance"),
            extra_group=False, group_b=True):
    """A Liberty of NOR2 with cell_fall of each pin on a 2 by 2 grid whose corner is 2.5 ns and 0.001 pF."""
    def group(pin, fall):
        return f'''
      timing () {{
        related_pin : "{pin}";
        timing_sense : negative_unate;
        cell_fall ("delay") {{
          index_1 ("1.296, 2.5");
          index_2 ("0.001, 0.005");
          values ("1, 1", "{fall}, 1");
        }}
      }}'''
    groups = group("A", fall_a) + (group("B", fall_b) if group_b else "") + (group("A", fall_a) if extra_group else "")
    text = f'''library ("test") {{
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template ("delay") {{
    variable_1 : {variables[0]};
    variable_2 : {variables[1]};
    index_1 ("1.296, 2.5");
    index_2 ("0.001, 0.005");
  }}
  cell ("ufncl_nor2_1") {{
    pin ("A") {{
      direction : input;
    }}
    pin ("B") {{
      direction : input;
    }}
    pin ("Y") {{
      direction : output;{groups}
    }}
  }}
}}
'''
    path = tmp_path / "test.lib"
    path.write_text(text)
    return path


def test_compare_reads_each_pin_at_the_grid_point(tmp_path):
    found = nor2_cases()
    comparisons = fine_step.compare(behaviour("ufncl_nor2_1"), found, [0.0875, -0.0442], liberty(tmp_path), FINE)
    assert [(item.pin, item.liberty_ns, item.fine_ns) for item in comparisons] == [("A", 0.090, 0.0875), ("B", -0.047, -0.0442)]
    # 5 % of 87.5 ps is 4.375 ps, and the 2 ps floor holds for B's 44.2 ps
    assert [item.bound_ns for item in comparisons] == pytest.approx([0.004375, 0.00221])
    assert comparisons[1].share == pytest.approx(2.8 / 2.21)


@pytest.mark.parametrize("change, message", [
    ({"variables": ("total_output_net_capacitance", "input_net_transition")}, "variables"),
    ({"extra_group": True}, "two timing groups"),
    ({"group_b": False}, "0 timing groups related to B"),
])
def test_compare_refuses_a_liberty_it_cannot_read_as_asked(tmp_path, change, message):
    with pytest.raises(fine_step.FineStepError, match=message):
        fine_step.compare(behaviour("ufncl_nor2_1"), nor2_cases(), [0.09, -0.047], liberty(tmp_path, **change), FINE)


def test_compare_refuses_a_missing_liberty(tmp_path):
    with pytest.raises(fine_step.FineStepError, match="file not found"):
        fine_step.compare(behaviour("ufncl_nor2_1"), nor2_cases(), [0.09, -0.047], tmp_path / "none.lib", FINE)


@pytest.mark.parametrize("fine, passes", [
    # The 2 ps floor: 1.99 ps and 2.01 ps off a 10 ps delay
    (0.010 + 0.00199, True), (0.010 + 0.00201, False),
])
def test_share_crosses_one_at_the_floor(tmp_path, fine, passes):
    found = fine_step.cases(behaviour("ufncl_inv_1"), load_settings())
    path = liberty(tmp_path, fall_a="0.010").read_text().replace("ufncl_nor2_1", "ufncl_inv_1")
    (tmp_path / "inv.lib").write_text(path)
    (item,) = fine_step.compare(behaviour("ufncl_inv_1"), found, [fine], tmp_path / "inv.lib", FINE)
    assert (item.share <= 1) == passes


@pytest.mark.parametrize("fine, passes", [(0.200 / 1.0499, True), (0.200 / 1.0501, False)])
def test_share_crosses_one_at_the_percent_bound(tmp_path, fine, passes):
    found = fine_step.cases(behaviour("ufncl_inv_1"), load_settings())
    path = liberty(tmp_path, fall_a="0.200").read_text().replace("ufncl_nor2_1", "ufncl_inv_1")
    (tmp_path / "inv.lib").write_text(path)
    (item,) = fine_step.compare(behaviour("ufncl_inv_1"), found, [fine], tmp_path / "inv.lib", FINE)
    assert (item.share <= 1) == passes


@pytest.mark.parametrize("delays, pin", [([0.0875, -0.050], "B"), ([0.080, -0.047], "A")])
def test_report_names_the_worst_pin(tmp_path, delays, pin):
    found = nor2_cases()
    comparisons = fine_step.compare(behaviour("ufncl_nor2_1"), found, delays, liberty(tmp_path), FINE)
    lines = fine_step.report(found, comparisons)
    assert lines[-2] == f"worst: pin {pin}"
    share = max(item.share for item in comparisons)
    assert lines[-1] == f"cell_fall_share = {share:.6g}"


@pytest.mark.parametrize("first, second", [(0.010, 0.012), (0.012, 0.010)])
def test_the_slowest_side_state_of_a_pin_is_compared(tmp_path, first, second):
    found = nor2_cases()
    both_a = [found[0], found[0]]
    (item,) = fine_step.compare(behaviour("ufncl_nor2_1"), both_a, [first, second], liberty(tmp_path), FINE)
    assert item.fine_ns == 0.012


def test_main_needs_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert fine_step.main(["ufncl_inv_1"]) == 1
    assert "not set" in capsys.readouterr().err


def test_guide_holds_ngspice_to_the_step(tmp_path):
    """On INV's hand schematic: every time point through the measured edge lies within the fine step of the last."""
    cell, corner, settings = "ufncl_inv_1", find_corner("tt_025C_3v30"), load_settings()
    gate = behaviour(cell)
    netlist = _schematic_netlist(tmp_path / f"{cell}.spice", cell)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(kit_model_lines(corner.process) + [f".temp {corner.temp}"]) + "\n")
    found = fine_step.cases(gate, settings)
    lines = fine_step.deck_lines(gate, found, corner, settings, FINE, header, netlist)
    start, stop = found[0].window
    lines.insert(lines.index("destroy all"), f"wrdata {tmp_path / 'times.txt'} v(in_a)")
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    times = [float(row.split()[0]) for row in (tmp_path / "times.txt").read_text().splitlines() if row.strip()]
    inside = [time for time in times if start * 1e-9 <= time <= stop * 1e-9]
    assert len(inside) > (stop - start) * 1000 * 0.99
    assert max(later - earlier for earlier, later in zip(inside, inside[1:])) <= 1.0001e-12
    fine_step.parse(done.stdout, found)
