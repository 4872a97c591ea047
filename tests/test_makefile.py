"""The Makefile's steps in a scratch copy, with a stub that logs each call in place of python3 and signoff."""

import os
import subprocess
import time
from pathlib import Path

import pytest

from test_build import copy_project

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "make" / "stub.py"
CORNERS = ("tt_025C_3v30", "ss_100C_3v00")


@pytest.fixture
def project(tmp_path):
    return copy_project(tmp_path / "project", kept=("ufncl_tap_1", "ufncl_th22_1", "ufncl_th23_1"))


def run(project, target):
    """The calls that one make target made, a line each."""
    log = project / "calls.log"
    log.unlink(missing_ok=True)
    log.touch()
    result = subprocess.run(["make", "--no-print-directory", target, f"PYTHON={STUB}", f"SIGNOFF={STUB}", f"IVERILOG={STUB}",
                             f"VVP={STUB}"], cwd=project,
                            env=dict(os.environ, STUB_LOG=str(log)), capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    return log.read_text().splitlines()


def count(calls, words):
    return sum(1 for call in calls if call.startswith(words))


def later(project, changed):
    """Date the sources before the build's outputs and the changed file after them, none in the future."""
    now = time.time()
    for path in project.rglob("*"):
        if path.is_file():
            moment = now - 100 if path.is_relative_to(project / "build") else now - 200
            os.utime(path, (moment, moment))
    os.utime(project / changed, (now, now))


def test_make_test_runs_each_step_once(project):
    calls = run(project, "test")
    assert [call for call in calls if call.startswith("-m pytest")] == ["-m pytest -q", "-m pytest -q tests/flow"]
    assert calls.index("-m pytest -q tests/flow") > max(calls.index(f"-m ufncl.characterise --corner {corner}")
                                                        for corner in CORNERS)
    assert count(calls, "-m ufncl.hold deck") == 1
    assert count(calls, "-m ufncl.build") == 1
    assert count(calls, "extract") == 1
    assert sorted(call for call in calls if call.startswith("-m ufncl.characterise")) == \
        sorted(f"-m ufncl.characterise --corner {corner}" for corner in CORNERS)
    assert count(calls, "-m ufncl.verilog") == 1
    assert count(calls, "-m ufncl.block") == 1
    assert count(calls, "-g2012") == 2
    assert count(calls, "run signoff/ufncl.toml") == 1


def test_make_test_after_make_draws_once_and_characterises_nothing(project):
    run(project, "all")
    calls = run(project, "test")
    assert count(calls, "-m ufncl.build") == 1
    assert count(calls, "extract") == 0
    assert count(calls, "-m ufncl.characterise") == 0
    assert count(calls, "run signoff/ufncl.toml") == 1


def test_views_of_a_current_build_only_copy(project):
    run(project, "all")
    assert run(project, "views") == []


@pytest.mark.parametrize("changed", [
    "cells/ufncl_th22_1.toml",
    "cells/ufncl_th22_1.cdl",
    "cells/ufncl_th23_1.behaviour.toml",
    "rules/characterisation.toml",
    "signoff/ufncl.limits.toml",
    "ufncl/characterise/measure.py",
    "ufncl/liberty.py",
    "build/extracted/ufncl_th23_1.spice",
    "build/reports/ufncl_th22_1.json",
])
def test_views_after_a_change_characterise_again(project, changed):
    run(project, "all")
    later(project, changed)
    calls = run(project, "views")
    assert sorted(call for call in calls if call.startswith("-m ufncl.characterise")) == \
        sorted(f"-m ufncl.characterise --corner {corner}" for corner in CORNERS)
    assert (project / "lib" / "ufncl_thick__tt_025C_3v30.lib").read_text().startswith("stub output")


@pytest.mark.parametrize("changed", ["README.md", "tests/test_build.py", "ufncl/verilog.py"])
def test_views_after_an_unrelated_change_do_not_characterise(project, changed):
    run(project, "all")
    later(project, changed)
    assert count(run(project, "views"), "-m ufncl.characterise") == 0


def test_touched_rule_table_draws_but_extracts_nothing(project):
    run(project, "all")
    later(project, "rules/sky130_thick.toml")
    calls = run(project, "views")
    assert count(calls, "-m ufncl.build") == 1
    assert count(calls, "extract") == 0
    assert count(calls, "-m ufncl.characterise") == 0


def test_changed_rule_table_draws_extracts_and_characterises(project):
    run(project, "all")
    table = project / "rules" / "sky130_thick.toml"
    table.write_text(table.read_text() + "# changed\n")
    later(project, "rules/sky130_thick.toml")
    calls = run(project, "views")
    assert count(calls, "-m ufncl.build") == 1
    assert count(calls, "extract") == 1
    assert count(calls, "-m ufncl.characterise") == 2


def test_current_block_is_not_routed_again(project):
    run(project, "all")
    assert count(run(project, "block"), "-m ufncl.block") == 1
    assert run(project, "block") == []


@pytest.mark.parametrize("changed", ["block/fa_stage.v", "block/config.mk", "platform/ufncl/pdn.tcl",
                                     "build/gds/ufncl_th22_1.gds", "build/lib/ufncl_thick__tt_025C_3v30.lib",
                                     "build/lib/ufncl_thick__ss_100C_3v00.lib", "ufncl/block/netcompare.py",
                                     "ufncl/block/loads.py", "ufncl/libread.py"])
def test_block_after_a_change_is_routed_again(project, changed):
    run(project, "all")
    run(project, "block")
    later(project, changed)
    assert count(run(project, "block"), "-m ufncl.block") == 1


@pytest.mark.parametrize("changed", ["ufncl/block/flow.py", "ufncl/block/netcompare.py", "ufncl/block/loads.py"])
def test_block_code_does_not_redraw_the_cells(project, changed):
    run(project, "all")
    later(project, changed)
    calls = run(project, "views")
    assert count(calls, "-m ufncl.build") == 0


def test_block_tb_compiles_the_bench_in_tb(project):
    calls = [call for call in run(project, "block-tb") if call.startswith("-g2012")]
    assert len(calls) == 1
    assert calls[0].split()[-2:] == ["block/fa_stage.v", "tb/fa_stage_tb.v"]


def test_block_tb_without_its_bench_fails(project):
    (project / "tb" / "fa_stage_tb.v").unlink()
    log = project / "calls.log"
    result = subprocess.run(["make", "--no-print-directory", "block-tb", f"IVERILOG={STUB}", f"VVP={STUB}"], cwd=project,
                            env=dict(os.environ, STUB_LOG=str(log)), capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode != 0
    assert "stub: no source tb/fa_stage_tb.v" in result.stderr


@pytest.mark.parametrize("changed", ["cells/ufncl_th22_1.toml", "cells/ufncl_th22_1.cdl", "cells/ufncl_th23_1.behaviour.toml",
                                     "rules/characterisation.toml", "ufncl/hold.py", "ufncl/characterise/arcs.py"])
def test_hold_deck_after_a_change_is_written_again_and_copied(project, changed):
    run(project, "all")
    later(project, changed)
    calls = run(project, "views")
    assert calls.count("-m ufncl.hold deck --out build/hold/hold.sp") == 1
    assert (project / "benches" / "hold" / "hold.sp").read_text().startswith("stub output of -m ufncl.hold deck")


@pytest.mark.parametrize("changed", ["README.md", "block/fa_stage.v", "ufncl/liberty.py"])
def test_hold_deck_after_an_unrelated_change_is_not_written(project, changed):
    run(project, "all")
    later(project, changed)
    assert count(run(project, "views"), "-m ufncl.hold") == 0
