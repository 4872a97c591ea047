"""Tests of the reset pulse bench: the Liberty it reads, its loads and stimulus, and the reader of its printout."""

from dataclasses import replace
from pathlib import Path

import pytest

from ufncl import reset_pulse
from ufncl.behaviour import load
from ufncl.characterise.arcs import pulse_runs
from ufncl.characterise.deck import pulse_timing
from ufncl.characterise.setup import find_corner, kit_model_lines, load_settings
from ufncl.command_bench import simulate

from test_characterise import _schematic_netlist

ROOT = Path(__file__).resolve().parents[1]
CELL = "ufncl_th22n_1"
VDD = 3.3


def th22n():
    return load(ROOT / "cells" / f"{CELL}.behaviour.toml")


def liberty(tmp_path, width="0.244", capacitance="0.188511", time_unit='"1ns"', pulse=True):
    """A Liberty of TH22n with only the reset pin's width and the output's limit."""
    group = f'''
      timing () {{
        related_pin : "RST";
        timing_type : min_pulse_width;
        rise_constraint ("scalar") {{
          values ("{width}");
        }}
      }}''' if pulse else ""
    text = f'''library ("test") {{
  time_unit : {time_unit};
  capacitive_load_unit (1, pf);
  cell ("{CELL}") {{
    pin ("RST") {{
      direction : input;{group}
    }}
    pin ("Y") {{
      direction : output;
      max_capacitance : {capacitance};
    }}
  }}
}}
'''
    path = tmp_path / "test.lib"
    path.write_text(text)
    return path


def test_written_width_and_limit(tmp_path):
    found = reset_pulse.written(liberty(tmp_path), th22n())
    assert found == reset_pulse.Written(0.244, 0.188511)


@pytest.mark.parametrize("change, message", [
    ({"pulse": False}, "no min_pulse_width"),
    ({"capacitance": "none"}, "max_capacitance"),
    ({"capacitance": "-0.1"}, "max_capacitance"),
    ({"width": "0"}, "not one positive width"),
    ({"time_unit": '"1ps"'}, "time_unit"),
])
def test_written_refuses_a_liberty_without_what_it_needs(tmp_path, change, message):
    with pytest.raises(reset_pulse.PulseBenchError, match=message):
        reset_pulse.written(liberty(tmp_path, **change), th22n())


def test_written_refuses_a_missing_liberty(tmp_path):
    with pytest.raises(reset_pulse.PulseBenchError, match="file not found"):
        reset_pulse.written(tmp_path / "none.lib", th22n())


def test_loads_stop_at_the_limit():
    settings = load_settings()
    assert reset_pulse.loads(settings, 0.188511) == [0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.188511]
    assert reset_pulse.loads(settings, 0.05) == [0.001, 0.005, 0.01, 0.02, 0.05]
    assert reset_pulse.loads(settings, 0.0005) == [0.0005]


def test_cases_cover_every_held_state_at_every_load():
    settings = load_settings()
    found = reset_pulse.cases(th22n(), settings, 0.05)
    assert [(case.run.side, case.load_pf) for case in found] == [
        (side, load) for side in (("B",), ("A",)) for load in (0.001, 0.005, 0.01, 0.02, 0.05)]


def test_a_cell_without_reset_pin_is_refused():
    gate = load(ROOT / "cells" / "ufncl_th22_1.behaviour.toml")
    with pytest.raises(reset_pulse.PulseBenchError, match="no held state"):
        reset_pulse.cases(gate, load_settings(), 0.05)


def test_pulse_is_the_written_width_from_half_to_half():
    settings = load_settings()
    case = reset_pulse.Case(pulse_runs(th22n())[0], 0.05)
    lines = reset_pulse.case_lines(th22n(), case, 0, 0.244, VDD, settings)
    (pulse,) = [line for line in lines if "[pulse]" in line]
    low, high, start, rise, fall, flat, period = (float(value) for value in pulse.split("[")[2].split("]")[0].split())
    assert (low, high) == (0, VDD)
    assert rise == fall == pytest.approx(pulse_timing(settings).ramp * 1e-9)
    # From half supply on the rising edge to half supply on the falling edge
    assert (rise / 2 + flat + fall / 2) == pytest.approx(0.244e-9, rel=1e-9)
    assert period > 1e-6
    assert "alter c_y = 5e-14" in lines


def test_width_within_one_ramp_is_refused():
    settings = load_settings()
    case = reset_pulse.Case(pulse_runs(th22n())[0], 0.05)
    with pytest.raises(reset_pulse.PulseBenchError, match="shorter than the pulse"):
        reset_pulse.case_lines(th22n(), case, 0, pulse_timing(settings).ramp, VDD, settings)


def printout(values):
    return "ngspice chatter\n" + "".join(f"@reset {index} {value}\n" for index, value in enumerate(values))


def test_parse_reads_every_run():
    assert reset_pulse.parse(printout([1e-9, 3.3]), 2) == [1e-9, 3.3]


@pytest.mark.parametrize("text, message", [
    (printout([1e-9]), "1 of 2 runs printed nothing"),
    (printout([1e-9, 0.0]) + "@reset 1 0.0\n", "printed twice"),
    (printout([1e-9, "abc"]), "not a number"),
    (printout([1e-9, "nan"]), "nan"),
    (printout([1e-9, 0.0, 0.0]), "the deck has 2"),
    (printout([1e-9]) + "@reset one 0.0\n", "cannot read"),
    ("", "2 of 2 runs"),
])
def test_parse_refuses_a_missing_or_garbled_printout(text, message):
    with pytest.raises(reset_pulse.PulseBenchError, match=message):
        reset_pulse.parse(text, 2)


def two_cases():
    run = pulse_runs(th22n())[0]
    return [reset_pulse.Case(run, 0.05), reset_pulse.Case(run, 0.1)]


@pytest.mark.parametrize("outputs, index", [([0.01, 0.02], 1), ([0.02, 0.01], 0), ([0.001, -0.03], 1)])
def test_worst_takes_the_largest_distance_from_the_low_rail(outputs, index):
    share, case = reset_pulse.worst(two_cases(), outputs, VDD, load_settings())
    assert case == two_cases()[index]
    assert share == pytest.approx(max(abs(value) for value in outputs) / (0.02 * VDD))


@pytest.mark.parametrize("volts, passes", [(0.0199 * VDD, True), (0.0201 * VDD, False)])
def test_share_crosses_one_at_the_settled_band(volts, passes):
    share, _ = reset_pulse.worst(two_cases(), [0.0, volts], VDD, load_settings())
    assert (share <= 1) == passes


def test_main_needs_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert reset_pulse.main([CELL]) == 1
    assert "not set" in capsys.readouterr().err


def test_stimulus_resets_with_a_long_pulse_and_not_with_a_ramp(tmp_path):
    """On the hand schematic at the typical corner and the largest load of the index."""
    corner, settings = find_corner("tt_025C_3v30"), load_settings()
    gate = th22n()
    netlist = _schematic_netlist(tmp_path / f"{CELL}.spice", CELL)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(kit_model_lines(corner.process) + [f".temp {corner.temp}"]) + "\n")
    ramp = pulse_timing(settings).ramp
    run = pulse_runs(gate)[0]
    case = reset_pulse.Case(run, settings.loads_pf[-1])
    lines = reset_pulse.deck_lines(gate, [case], settings.pulse_longest_ns, corner, settings, header, netlist)
    short = reset_pulse.deck_lines(gate, [case], ramp * 1.01, corner, settings, header, netlist)
    # One deck with both runs, the second renumbered
    body = [line.replace("@reset 0", "@reset 1") for line in short[short.index("set noaskquit") + 1:short.index(".endc")]]
    lines = lines[:lines.index(".endc")] + body + lines[lines.index(".endc"):]
    long_output, short_output = reset_pulse.parse(simulate(tmp_path, "deck.sp", lines, (header, netlist)), 2)
    assert abs(long_output) < 0.02 * corner.vdd
    assert short_output > 0.98 * corner.vdd


def test_simulate_needs_every_included_file(tmp_path):
    with pytest.raises(ValueError, match="none.spice: file not found"):
        simulate(tmp_path / "run", "deck.sp", ["* empty", ".end"], (tmp_path / "none.spice",))
    assert not (tmp_path / "run").exists()
