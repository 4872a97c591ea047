"""The load check of the routed block, which reads OpenSTA's printout, judges it and runs OpenSTA."""

import os
import shutil
from pathlib import Path

import pytest

from ufncl.block import loads

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loads"
CORNER = "tt_025C_3v30"


def net(name, pin, load, rise, fall, cell="ufncl_th22_1", drivers=1, loads_count=1):
    """One net's lines as the script prints them, with a cell or an input port driving it."""
    kind, lib_pin = ("port", "-") if cell == "-" else ("cell", "Y")
    lines = [f"ufncl_loads net {name}", f"Net {name}", " Pin capacitance: 0.004000-0.004200",
             " Wire capacitance: 0.001000", f" Total capacitance: {load}", f" Number of drivers: {drivers}",
             f" Number of loads: {loads_count}", " Number of pins: 2", "", "Driver pins",
             f" {pin} output ({cell}) (1, 2)", "", "Load pins",
             " other/A input (ufncl_th22_1) 0.004000-0.004200 (3, 4)", ""]
    lines += [f"ufncl_loads driver net={name} pin={pin} kind={kind} cell={cell} lib_pin={lib_pin} rise={rise} fall={fall}"] \
        * drivers
    return lines


def printout(*nets, corner=CORNER, end=None):
    lines = ["[INFO ORD-0030] Using 1 thread(s).", "ufncl_loads units", " time 1ns", " capacitance 1pF", " voltage 1v",
             f"ufncl_loads begin {corner}"]
    for item in nets:
        lines += item
    drivers = sum(1 for line in lines if line.startswith("ufncl_loads driver "))
    lines.append(end if end is not None else f"ufncl_loads end {len(nets)} {drivers}")
    return "\n".join(lines) + "\n"


def limits(capacitance=0.05, transition=None, default_capacitance=None, default_transition=2.5):
    return loads.Limits("test.lib", {("ufncl_th22_1", "Y"): capacitance}, {("ufncl_th22_1", "Y"): transition},
                        default_capacitance, default_transition)


def verdict(*nets, given=None):
    return loads.judge(CORNER, loads.parse(printout(*nets)), given or limits())


# The printout of the copied build

def real_printout():
    return loads.parse((CASES / f"{CORNER}.txt").read_text())


def test_real_printout_lists_every_driving_pin():
    report = real_printout()
    assert report.corner == CORNER
    assert len(report.drivers) == 36
    assert sorted(driver.pin for driver in report.drivers if driver.port) == \
        ["Ci0", "Ci1", "X0", "X1", "Y0", "Y1", "ki", "rst_n"]
    reset = next(driver for driver in report.drivers if driver.net == "reset")
    assert (reset.pin, reset.cell, reset.lib_pin, reset.load) == ("reset_inverter/Y", "ufncl_inv_1", "Y", 0.052441)
    assert (reset.rise, reset.fall) == (0.675625, 0.41786)


def test_real_printout_breaks_a_flat_limit_of_50_ff():
    report = real_printout()
    flat = loads.Limits("test.lib", {(driver.cell, driver.lib_pin): 0.05 for driver in report.drivers if not driver.port},
                        {}, None, 2.5)
    found = loads.judge(CORNER, report, flat)
    assert [item.split(",")[0] for item in found.violations] == \
        [f"{CORNER}: net input_X1", f"{CORNER}: net input_Y1", f"{CORNER}: net output_null", f"{CORNER}: net reset"]
    assert found.worst["capacitance"] == loads.Worst("output_null", "complete_output/Y", 0.058378, 0.05)
    assert found.worst["transition"] == loads.Worst("output_null", "complete_output/Y", 0.804672, 2.5)


# Limits

@pytest.mark.parametrize("load, passes", [(0.04999, True), (0.05, True), (0.05001, False)])
def test_load_just_past_max_capacitance_fails(load, passes):
    found = verdict(net("a", "gate/Y", load, 0.3, 0.2))
    assert (found.violations == []) == passes, found.violations
    if not passes:
        assert found.violations == [f"{CORNER}: net a, driven by gate/Y (ufncl_th22_1), loads it with 50.01 fF, over its "
                                    "max_capacitance of 50 fF"]


@pytest.mark.parametrize("slew, passes", [(2.4999, True), (2.5, True), (2.5001, False)])
def test_slew_just_past_max_transition_fails(slew, passes):
    found = verdict(net("a", "gate/Y", 0.01, slew, 0.2), given=limits(transition=2.5, default_transition=None))
    assert (found.violations == []) == passes, found.violations
    if not passes:
        assert found.violations == [f"{CORNER}: net a, driven by gate/Y (ufncl_th22_1), has a slew of 2.5001 ns, over "
                                    "its max_transition of 2.5 ns"]


def test_pin_max_transition_comes_before_the_library_default():
    found = verdict(net("a", "gate/Y", 0.01, 1.2, 0.2), given=limits(transition=1.0, default_transition=2.5))
    assert found.violations == [f"{CORNER}: net a, driven by gate/Y (ufncl_th22_1), has a slew of 1.2 ns, over its "
                                "max_transition of 1 ns"]


def test_pin_without_max_transition_takes_the_library_default():
    found = verdict(net("a", "gate/Y", 0.01, 2.6, 0.2), given=limits(default_transition=2.5))
    assert found.violations == [f"{CORNER}: net a, driven by gate/Y (ufncl_th22_1), has a slew of 2.6 ns, over its "
                                "max_transition of 2.5 ns"]


def test_no_max_transition_anywhere_fails_naming_the_pin():
    found = verdict(net("a", "gate/Y", 0.01, 0.3, 0.2), given=limits(default_transition=None))
    assert found.violations == [f"{CORNER}: gate/Y (ufncl_th22_1) has no max_transition and the Liberty no "
                                "default_max_transition"]


def test_no_max_capacitance_anywhere_fails_naming_the_pin():
    found = verdict(net("a", "gate/Y", 0.01, 0.3, 0.2), given=limits(capacitance=None))
    assert found.violations == [f"{CORNER}: gate/Y (ufncl_th22_1) has no max_capacitance and the Liberty no "
                                "default_max_capacitance"]


def test_input_port_is_held_to_the_default_max_transition_only():
    found = verdict(net("x", "X0", 0.5, 2.6, 0.0, cell="-"))
    assert found.violations == [f"{CORNER}: net x, driven by input port X0, has a slew of 2.6 ns, over its "
                                "max_transition of 2.5 ns"]


def test_cell_missing_from_the_liberty_stops_the_check():
    with pytest.raises(loads.LoadError, match="test.lib has no pin Y of cell ufncl_th99_1, which drives net a"):
        verdict(net("a", "gate/Y", 0.01, 0.3, 0.2, cell="ufncl_th99_1"))


# Slews

@pytest.mark.parametrize("rise, fall", [("INF", "0.2"), ("0.3", "-INF"), ("0.3", "nan"), ("", "0.2"), ("0.3", "")])
def test_driving_pin_without_a_finite_slew_fails(rise, fall):
    found = verdict(net("a", "gate/Y", 0.01, rise, fall))
    assert len(found.violations) == 1
    assert found.violations[0].startswith(f"{CORNER}: gate/Y (ufncl_th22_1), driving net a, has no finite slew")


def test_cell_output_with_a_slew_of_zero_fails():
    found = verdict(net("a", "gate/Y", 0.01, "0.000000", "0.000000"))
    assert found.violations == [f"{CORNER}: gate/Y (ufncl_th22_1), driving net a, has a slew of 0, so no timing arc "
                                "reaches it"]


def test_input_port_with_a_slew_of_zero_passes():
    assert verdict(net("x", "X0", 0.01, "0.000000", "0.000000", cell="-")).violations == []


# Worst nets

@pytest.mark.parametrize("order", [1, -1])
def test_worst_net_is_the_one_nearest_its_limit_in_either_order(order):
    small = net("small", "small_gate/Y", 0.04, 0.9, 0.2)
    large = net("large", "large_gate/Y", 0.03, 2.0, 0.2)
    found = verdict(*[small, large][::order])
    assert found.worst["capacitance"] == loads.Worst("small", "small_gate/Y", 0.04, 0.05)
    assert found.worst["transition"] == loads.Worst("large", "large_gate/Y", 2.0, 2.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_load_is_judged_by_ratio_to_each_pins_limit(order):
    given = loads.Limits("test.lib", {("ufncl_th22_1", "Y"): 0.05, ("ufncl_inv_1", "Y"): 0.1}, {}, None, 2.5)
    nearer = net("nearer", "gate/Y", 0.04, 0.3, 0.2)
    heavier = net("heavier", "inverter/Y", 0.06, 0.3, 0.2, cell="ufncl_inv_1")
    found = verdict(*[nearer, heavier][::order], given=given)
    assert found.worst["capacitance"] == loads.Worst("nearer", "gate/Y", 0.04, 0.05)


def test_table_gives_the_worst_net_of_each_limit():
    result = loads.Result(CORNER, 0.5, 1, verdict(net("a", "gate/Y", 0.04, 0.9, 0.2)))
    assert loads.table(result) == ["  limit            net  driving pin  value     limit     ratio",
                                   "  max_capacitance  a    gate/Y       40.00 fF  50.00 fF  0.800",
                                   "  max_transition   a    gate/Y       0.900 ns  2.500 ns  0.360"]
    assert loads.figures(result)["max_load_ratio"] == 0.8


# Printouts that cannot be read

@pytest.mark.parametrize("text, says", [
    (printout(net("a", "gate/Y", 0.01, 0.3, 0.2)).split("ufncl_loads driver")[0], "ends before its line 'ufncl_loads end'"),
    (printout(net("a", "gate/Y", 0.01, 0.3, 0.2)).split("ufncl_loads begin")[0], "no line 'ufncl_loads begin'"),
    ("", "0 lines 'ufncl_loads units'"),
    (printout(net("a", "gate/Y", 0.01, 0.3, 0.2)).replace("Total capacitance: 0.01", "Total capacitance: 0.01 pF"),
     "cannot parse ' Total capacitance: 0.01 pF'"),
    (printout(net("a", "gate/Y", 0.01, 0.3, 0.2)).replace(" Total capacitance: 0.01\n", ""), "net a has no Total capacitance"),
    (printout(net("a", "gate/Y", 0.01, 0.3, 0.2)).replace("Load pins\n", "Load pins\n[WARNING STA-0001] odd\n"),
     "cannot parse '[WARNING STA-0001] odd'"),
    (printout(net("a", "gate/Y", 0.01, 0.3, 0.2)).replace("kind=cell", "kind=cell extra"), "cannot parse the driver line"),
    (printout(net("a", "gate/Y", 0.01, 0.3, 0.2)).replace("lib_pin=Y ", ""), "cannot parse the driver line"),
    (printout(net("a", "gate/Y", 0.01, 0.3, 0.2)).replace("Number of drivers: 1", "Number of drivers: 2"),
     "net a has 2 drivers in report_net and 1 driver lines"),
    (printout(net("a", "gate/Y", 0.01, 0.3, 0.2), end="ufncl_loads end 2 2"), "OpenSTA listed 2 nets and 2 drivers"),
    (printout(net("a", "gate/Y", 0.01, 0.3, 0.2)).replace(" capacitance 1pF\n", ""), "report_units gives no capacitance"),
    (printout(net("a", "gate/Y", 0.01, 0.3, 0.2)).replace("Wire capacitance: 0.001000", "Wire capacitance: 0.000000"),
     "no net has any wire capacitance"),
    (printout(net("a", "gate/Y", 0.01, 0.3, 0.2)) + "[ERROR STA-2204] broken\n", "OpenSTA reports an error"),
    (printout(), "the printout holds no driving pin"),
])
def test_unread_or_cut_printout_fails(text, says):
    with pytest.raises(loads.LoadError, match=says.replace("[", r"\[").replace("(", r"\(")):
        loads.parse(text)


def test_net_with_loads_and_no_driver_fails():
    undriven = net("floating", "gate/Y", 0.01, 0.3, 0.2, drivers=0)
    found = loads.judge(CORNER, loads.parse(printout(net("a", "gate/Y", 0.01, 0.3, 0.2), undriven)), limits())
    assert found.violations == [f"{CORNER}: net floating has 1 loads and no driver"]


def test_units_of_the_printout_and_the_liberty_are_converted():
    text = printout(net("a", "gate/Y", 10.0, 300.0, 200.0)).replace(" time 1ns", " time 1ps").replace("1pF", "1fF")
    driver = loads.parse(text).drivers[0]
    assert (driver.load, driver.rise, driver.fall) == pytest.approx((0.01, 0.3, 0.2))


def test_liberty_limits_in_ps_and_ff(tmp_path):
    liberty = tmp_path / "small.lib"
    liberty.write_text('library ("small") {\n  time_unit : "1ps";\n  capacitive_load_unit (1, "ff");\n'
                       '  default_max_transition : 2500;\n  cell ("ufncl_inv_1") {\n'
                       '    pin ("A") {\n      direction : input;\n    }\n'
                       '    pin ("Y") {\n      direction : output;\n      max_capacitance : 50;\n'
                       '      max_transition : 1500;\n    }\n  }\n}\n')
    found = loads.read_limits(liberty)
    assert found.capacitance["ufncl_inv_1", "Y"] == pytest.approx(0.05)
    assert found.transition["ufncl_inv_1", "Y"] == pytest.approx(1.5)
    assert found.default_transition == pytest.approx(2.5)
    assert found.default_capacitance is None


# Running OpenSTA

@pytest.fixture
def project(tmp_path):
    """A project folder with the block's SDC, the platform's setRC.tcl, the committed Liberty and a routed database."""
    root = tmp_path / "project"
    for name in ("block/fa_stage.sdc", "platform/ufncl/setRC.tcl"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, root / name)
    for corner in loads.CORNERS:
        liberty = loads.liberty_path(root, corner)
        liberty.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / "lib" / liberty.name, liberty)
    database = root / "6_final.odb"
    database.write_text("odb")
    return root


@pytest.fixture
def openroad(tmp_path, monkeypatch):
    """A stand-in openroad on PATH that runs the shell lines the test writes."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "openroad"
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def write(lines):
        program.write_text("#!/bin/sh\n" + lines + "\n")
        program.chmod(0o755)
    return write


def test_missing_liberty_fails_before_openroad(project, openroad, tmp_path):
    openroad(f"touch {tmp_path / 'ran'}")
    loads.liberty_path(project, "ss_100C_3v00").unlink()
    with pytest.raises(loads.LoadError, match="the Liberty .*ufncl_thick__ss_100C_3v00.lib is missing"):
        loads.check(project, project / "6_final.odb", tmp_path / "out")
    assert not (tmp_path / "ran").exists()


def test_missing_routed_database_fails(project, openroad, tmp_path):
    openroad(f"touch {tmp_path / 'ran'}")
    with pytest.raises(loads.LoadError, match="the routed database .*nothing.odb is missing"):
        loads.check(project, project / "nothing.odb", tmp_path / "out")
    assert not (tmp_path / "ran").exists()


def test_crashed_openroad_fails_with_its_last_lines(project, openroad, tmp_path):
    openroad("echo 'Error: tt_025C_3v30.tcl, 3 cannot read the database'\nexit 1")
    with pytest.raises(loads.LoadError, match="(?s)exit code 1 at tt_025C_3v30.*cannot read the database"):
        loads.check_corner(project, CORNER, project / "6_final.odb", tmp_path / "out")


def test_openroad_that_exits_cleanly_without_a_printout_fails(project, openroad, tmp_path):
    openroad("exit 0")
    with pytest.raises(loads.LoadError, match="0 lines 'ufncl_loads units'"):
        loads.check_corner(project, CORNER, project / "6_final.odb", tmp_path / "out")


def test_openroad_that_does_not_finish_fails(project, openroad, tmp_path):
    openroad("exec sleep 30")
    with pytest.raises(loads.LoadError, match="OpenSTA did not finish within 0.5 s"):
        loads.check_corner(project, CORNER, project / "6_final.odb", tmp_path / "out", timeout=0.5)


def test_printout_of_another_corner_fails(project, openroad, tmp_path):
    source = tmp_path / "other.txt"
    source.write_text(printout(net("a", "register_Co0/Y", 0.01, 0.3, 0.2, cell="ufncl_th22n_1"), corner="ss_100C_3v00"))
    openroad(f"cat {source}")
    with pytest.raises(loads.LoadError, match="is the printout of corner ss_100C_3v00, not tt_025C_3v30"):
        loads.check_corner(project, CORNER, project / "6_final.odb", tmp_path / "out")


def test_script_reads_the_corners_liberty_and_estimates_wire_parasitics():
    text = loads.script(CORNER, "/a/tt.lib", "/b/6_final.odb", "/c/fa_stage.sdc", "/d/setRC.tcl")
    lines = text.splitlines()
    assert [line for line in lines if line.split()[:1] in (["read_liberty"], ["read_db"], ["read_sdc"], ["source"])] == \
        ["read_liberty {/a/tt.lib}", "read_db {/b/6_final.odb}", "read_sdc {/c/fa_stage.sdc}", "source {/d/setRC.tcl}"]
    assert lines.index("estimate_parasitics -global_routing") > lines.index("source {/d/setRC.tcl}")
    assert "set_disable_timing" not in text
