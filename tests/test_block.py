"""make block's driver run on a stand-in of the flow, in a scratch project."""

import json
import re
import os
import shutil
from pathlib import Path

import pytest

from ufncl import rules
from ufncl.block import flow as block
from ufncl.block import loads

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "block"
PRODUCTS = ("6_final.odb", "6_final.gds", "6_final.v", "6_final.def")


@pytest.fixture
def sta(monkeypatch):
    """Stand-in for OpenSTA in the load check: each corner's script gets the printout that the test sets.

    It replaces loads.run_openroad, the one place that starts OpenSTA, and keeps each corner's script.
    """
    stand_in = {"printout": (STUB / "sta.txt").read_text(), "code": 0, "scripts": {}}

    def run(command, log, cwd, timeout):
        script = Path(command[-1])
        corner = script.stem
        stand_in["scripts"][corner] = script.read_text()
        printout = stand_in["printout"]
        log.write_text((printout(corner) if callable(printout) else printout).replace("CORNER", corner))
        return stand_in["code"]

    monkeypatch.setattr(loads, "run_openroad", run)
    return stand_in


@pytest.fixture
def project(tmp_path, monkeypatch, sta):
    """The cells' CDLs, LEFs, the block's sources and the platform, with stand-in build files and the committed Liberty."""
    root = tmp_path / "project"
    for folder in ("cells", "block", "lef", "rules", "platform"):
        shutil.copytree(ROOT / folder, root / folder)
    for name in ("gds", "lef", "lib"):
        (root / "build" / name).mkdir(parents=True)
    for cdl in (root / "cells").glob("ufncl_*.cdl"):
        (root / "build" / "gds" / f"{cdl.stem}.gds").write_bytes(b"")
        shutil.copyfile(root / "lef" / f"{cdl.stem}.lef", root / "build" / "lef" / f"{cdl.stem}.lef")
    for corner in loads.CORNERS:
        shutil.copyfile(ROOT / "lib" / f"ufncl_thick__{corner}.lib", root / "build" / "lib" / f"ufncl_thick__{corner}.lib")
    monkeypatch.setenv("FLOW_HOME", str(STUB))
    monkeypatch.setenv("STUB_NETLIST", str(root / "block" / "fa_stage.v"))
    for name in ("STUB_FAIL", "STUB_VIOLATIONS", "STUB_METRICS", "STUB_NO_GDS"):
        monkeypatch.delenv(name, raising=False)
    return root


def run(root):
    return block.main(["--root", str(root)])


def inverter_limit(root, corner):
    """The max_capacitance of the inverter's output in the project's Liberty of that corner, in pF."""
    return loads.read_limits(loads.liberty_path(root, corner)).capacitance["ufncl_inv_1", "Y"]


def test_clean_run_publishes_products_and_figures(project, capsys):
    assert run(project) == 0
    out = project / "build" / "block"
    for product in PRODUCTS:
        assert (out / product).is_file()
    figures = json.loads((out / "figures.json").read_text())
    assert figures["instances"] == 19
    assert figures["route_violations"] == 0
    assert figures["wire_length_um"] == 380
    assert "utilisation 0.446" in capsys.readouterr().out
    assert sorted(figures["loads"]) == sorted(loads.CORNERS)
    for corner in loads.CORNERS:
        assert figures["loads"][corner]["max_load_net"] == "reset"
        assert figures["loads"][corner]["max_load_ratio"] == pytest.approx(0.039945 / inverter_limit(project, corner),
                                                                           abs=1e-4)
        assert figures["loads"][corner]["max_slew_pin"] == "reset_inverter/Y"
        assert figures["loads"][corner]["max_slew_ns"] == 0.55


def test_each_corner_reads_its_own_liberty_and_the_routed_database(project, sta, capsys):
    assert run(project) == 0
    results = project / "build" / "block" / "flow" / "results" / "ufncl" / "fa_stage" / "base"
    assert sorted(sta["scripts"]) == sorted(loads.CORNERS)
    for corner, script in sta["scripts"].items():
        assert f"read_liberty {{{project / 'build' / 'lib' / f'ufncl_thick__{corner}.lib'}}}" in script
        assert f"read_db {{{results / '6_final.odb'}}}" in script
        assert script.count("read_liberty") == 1
    limit = inverter_limit(project, "tt_025C_3v30")
    out = capsys.readouterr().out
    assert f"max_capacitance  reset  reset_inverter/Y  39.95 fF  {limit * 1e3:.2f} fF" in out


def test_load_over_the_limit_at_one_corner_fails_and_publishes_nothing(project, sta, capsys):
    limit = inverter_limit(project, "ss_100C_3v00")
    load = limit + 0.00001
    text = sta["printout"]
    sta["printout"] = lambda corner: text.replace("0.038945-0.039945", f"0.038945-{load:.6f}") \
        if corner == "ss_100C_3v00" else text
    assert run(project) == 1
    captured = capsys.readouterr()
    assert f"ss_100C_3v00: net reset, driven by reset_inverter/Y (ufncl_inv_1), loads it with {load * 1e3:.6g} fF, " \
        f"over its max_capacitance of {limit * 1e3:.6g} fF" in captured.err
    assert "tt_025C_3v30: net reset" not in captured.err
    out = project / "build" / "block"
    assert not [product for product in PRODUCTS + ("figures.json",) if (out / product).exists()]


def test_crashed_sta_fails_and_publishes_nothing(project, sta, capsys):
    assert run(project) == 0
    sta["code"] = 1
    sta["printout"] = "Error: tt_025C_3v30.tcl, 3 cannot read\n"
    assert run(project) == 1
    assert "OpenSTA stopped with exit code 1 at tt_025C_3v30" in capsys.readouterr().err
    out = project / "build" / "block"
    assert not [product for product in PRODUCTS + ("figures.json",) if (out / product).exists()]


def test_cut_printout_fails_and_publishes_nothing(project, sta, capsys):
    sta["printout"] = sta["printout"].split("ufncl_loads net Co0")[0]
    assert run(project) == 1
    assert "the printout ends before its line 'ufncl_loads end'" in capsys.readouterr().err
    assert not (project / "build" / "block" / "6_final.odb").exists()


def test_missing_slow_liberty_stops_before_the_flow(project, capsys):
    (project / "build" / "lib" / "ufncl_thick__ss_100C_3v00.lib").unlink()
    assert run(project) == 1
    assert "missing build/lib/ufncl_thick__ss_100C_3v00.lib" in capsys.readouterr().err
    assert not (project / "build" / "block" / "flow").exists()


@pytest.mark.parametrize("stage, target", [("floorplan", "do-floorplan"), ("route", "do-route"), ("gds", "do-gds")])
def test_failed_stage_is_named_and_leaves_no_products(project, monkeypatch, capsys, stage, target):
    assert run(project) == 0
    monkeypatch.setenv("STUB_FAIL", target)
    assert run(project) == 1
    error = capsys.readouterr().err
    assert f"the flow's {stage} stage stopped with exit code" in error
    assert f"stub: {target} failed" in error
    out = project / "build" / "block"
    assert not [product for product in PRODUCTS + ("figures.json",) if (out / product).exists()]


def test_stage_that_writes_no_gds_fails(project, monkeypatch, capsys):
    assert run(project) == 0
    monkeypatch.setenv("STUB_NO_GDS", "1")
    assert run(project) == 1
    assert "the flow wrote no 6_final.gds" in capsys.readouterr().err
    out = project / "build" / "block"
    assert not [product for product in PRODUCTS + ("figures.json",) if (out / product).exists()]
    assert not list(out.glob("*.partial"))


def test_one_route_violation_fails(project, monkeypatch, capsys):
    monkeypatch.setenv("STUB_VIOLATIONS", "1")
    assert run(project) == 1
    assert "detailed routing left 1 violations" in capsys.readouterr().err
    assert not (project / "build" / "block" / "6_final.odb").exists()


def test_changed_netlist_fails(project, monkeypatch, tmp_path, capsys):
    routed = tmp_path / "routed.v"
    text = (project / "block" / "fa_stage.v").read_text()
    routed.write_text(text.replace(".A(input_X0), .B(input_Y0), .C(input_Ci0)", ".A(input_Y0), .B(input_X0), .C(input_Ci0)", 1))
    assert routed.read_text() != text
    monkeypatch.setenv("STUB_NETLIST", str(routed))
    assert run(project) == 1
    assert "the flow changed the netlist" in capsys.readouterr().err
    assert not (project / "build" / "block" / "6_final.v").exists()


@pytest.mark.parametrize("metrics, says", [('{"finish__design__instance__count": 19', "cannot read the flow's metrics"),
                                           ('{"finish__design__instance__count": 19}', "no number finish__design__core__area"),
                                           ('{"finish__design__instance__count": "19", "finish__design__core__area": 1, '
                                            '"finish__design__instance__utilization": 0.4}', "no number finish__design__instance__count")])
def test_garbled_or_missing_metrics_fail(project, monkeypatch, capsys, metrics, says):
    monkeypatch.setenv("STUB_METRICS", metrics)
    assert run(project) == 1
    assert says in capsys.readouterr().err


def test_unset_flow_stops_before_running(project, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME")
    assert run(project) == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err
    assert not (project / "build" / "block" / "flow").exists()


def test_flow_without_makefile_stops(project, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert run(project) == 1
    assert "holds no Makefile" in capsys.readouterr().err


def test_wrong_kit_names_the_technology_lef(project, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run(project) == 1
    error = capsys.readouterr().err
    assert "nokit/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef is missing" in error


def test_missing_view_is_named(project, capsys):
    (project / "build" / "gds" / "ufncl_th23_1.gds").unlink()
    assert run(project) == 1
    assert "missing build/gds/ufncl_th23_1.gds" in capsys.readouterr().err


def test_missing_tool_is_named(project, monkeypatch, tmp_path, capsys):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    for tool in ("make", "openroad", "yosys"):
        os.symlink(shutil.which(tool), bin_folder / tool)
    monkeypatch.setenv("PATH", str(bin_folder))
    assert run(project) == 1
    assert "klayout is not on PATH" in capsys.readouterr().err


# Floorplan and template

def template():
    return rules.load(ROOT / "rules" / "sky130_thick.toml").template


def config_with(tmp_path, die, core):
    path = tmp_path / "config.mk"
    path.write_text(f"export DESIGN_NAME = fa_stage\nexport DIE_AREA = {die}\nexport CORE_AREA = {core}\n")
    return path


def test_block_floorplan_lies_on_whole_sites_and_rows():
    assert block.floorplan_faults(ROOT / "block" / "config.mk", template()) == []


@pytest.mark.parametrize("core, ok", [("4.8 4.07 39.36 36.63", True), ("4.8 4.075 39.36 36.63", False),
                                      ("4.805 4.07 39.36 36.63", False), ("4.8 4.07 39.36 36.625", False),
                                      ("4.8 4.81 39.36 36.63", False)])
def test_core_corner_just_off_a_site_or_row_is_refused(tmp_path, core, ok):
    faults = block.floorplan_faults(config_with(tmp_path, "0 0 44.16 40.7", core), template())
    assert (faults == []) == ok, faults
    if not ok:
        assert "is not on a whole site (0.48 um) and row (4.07 um)" in faults[0]


@pytest.mark.parametrize("die, core, says", [("0.48 0 44.16 40.7", "4.8 4.07 39.36 36.63", "must start at (0, 0)"),
                                             ("0 0 38.88 40.7", "4.8 4.07 39.36 36.63", "inside DIE_AREA"),
                                             ("0 0 44.16 40.7", "39.36 4.07 4.8 36.63", "inside DIE_AREA")])
def test_die_and_core_out_of_place_are_refused(tmp_path, die, core, says):
    assert any(says in fault for fault in block.floorplan_faults(config_with(tmp_path, die, core), template()))


@pytest.mark.parametrize("text, says", [("export DIE_AREA = 0 0 44.16 40.7\n", "no CORE_AREA"),
                                        ("export DIE_AREA = 0 0 44.16\nexport CORE_AREA = 4.8 4.07 39.36 36.63\n",
                                         "DIE_AREA must be four numbers, not 3"),
                                        ("export DIE_AREA = 0 0 44.16 forty\nexport CORE_AREA = 4.8 4.07 39.36 36.63\n",
                                         "DIE_AREA must be four numbers, not '0 0 44.16 forty'")])
def test_missing_or_garbled_area_fails(tmp_path, text, says):
    path = tmp_path / "config.mk"
    path.write_text(text)
    with pytest.raises(block.BlockError, match=re.escape(says)):
        block.floorplan_faults(path, template())


def test_floorplan_fault_stops_before_the_flow(project, capsys):
    config = project / "block" / "config.mk"
    config.write_text(config.read_text().replace("CORE_AREA = 4.8 4.07", "CORE_AREA = 4.8 4.81"))
    assert run(project) == 1
    assert "CORE_AREA corner (4.8, 4.81) is not on a whole site" in capsys.readouterr().err
    assert not (project / "build" / "block" / "flow").exists()


def test_template_tcl_gives_the_rule_table_rows():
    text = block.template_tcl(template())
    assert text.startswith("# Generated by ufncl/block/flow.py")
    values = dict(re.findall(r"set ufncl\((\w+)\) (\S+)", text))
    assert values == {"site_width": "0.48", "height": "4.07", "vertical_offset": "0.24", "vertical_pitch": "0.48",
                      "met1_offset": "0.185", "met1_pitch": "0.37", "rail_width": "0.48", "tap_pitch": "28.8"}


def test_platform_hooks_read_every_template_row_they_use():
    hooks = "".join(path.read_text() for path in sorted((ROOT / "platform" / "ufncl").glob("*.tcl")))
    used = set(re.findall(r"\$ufncl\((\w+)\)", hooks))
    assert used and used <= set(block.PLATFORM_ROWS)


def test_default_root_is_the_project():
    assert block.ROOT == ROOT
