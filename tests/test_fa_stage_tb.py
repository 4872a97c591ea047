"""The block bench on the hand netlist and on copies with planted bugs."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_build import copy_project

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "block" / "fa_stage.v"
BENCH = ROOT / "block" / "fa_stage_tb.v"
PATCHES = ROOT / "tests" / "cases" / "fa_stage"
MODELS = sorted((ROOT / "verilog").glob("ufncl_*_1.v"))
PASS = "fa_stage_tb: PASS 8 of 8 DATA vectors"


def simulate(tmp_path, netlist, *options):
    """The bench's exit status and printout, compiled as `make block-tb` compiles it."""
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    assert shutil.which("vvp"), "vvp is not on PATH"
    assert MODELS, "no cell models in verilog/"
    simulation = tmp_path / "fa_stage_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", *options, "-o", str(simulation), *map(str, MODELS),
                    str(netlist), str(BENCH)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout.splitlines()


def patched(tmp_path, name):
    """A copy of the hand netlist with one deliberate bug."""
    copy = tmp_path / "copy"
    (copy / "block").mkdir(parents=True)
    shutil.copy(NETLIST, copy / "block" / "fa_stage.v")
    patch = PATCHES / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    assert shutil.which("patch"), "patch is not on PATH"
    subprocess.run(["patch", "--batch", "--forward", "-p1", "-d", str(copy), "-i", str(patch)],
                   check=True, capture_output=True, text=True)
    assert (copy / "block" / "fa_stage.v").read_text() != NETLIST.read_text()
    return copy / "block" / "fa_stage.v"


def test_clean_netlist_passes(tmp_path):
    status, lines = simulate(tmp_path, NETLIST)
    assert status == 0, "\n".join(lines)
    assert lines[-1] == PASS
    assert not any("FAIL" in line for line in lines), "\n".join(lines)
    vectors = [line for line in lines if line.startswith("vector ")]
    assert [line.split(":")[0] for line in vectors] == [
        f"vector {number} X={number >> 2} Y={(number >> 1) & 1} Ci={number & 1}" for number in range(8)]
    assert all(line.endswith(", ok") for line in vectors)
    assert [line.split(":")[0] for line in lines if line.startswith("hold ")] == ["hold S", "hold Co", "hold P"]


def test_clean_vectors_show_dual_rail_truth(tmp_path):
    _, lines = simulate(tmp_path, NETLIST)
    for number in range(8):
        x, y, ci = number >> 2, (number >> 1) & 1, number & 1
        s, co, p = x ^ y ^ ci, (x & y) | (x & ci) | (y & ci), x ^ y
        rails = lambda bit: f"{bit}{1 - bit}"
        expected = f"S={rails(s)} Co={rails(co)} P={rails(p)},"
        assert expected in lines[number], lines[number]


@pytest.mark.parametrize("name, reason", [
    ("sum_rails_swapped", "S differs from X + Y + Ci"),
    ("carry_wrong_rail", "Co asserts both rails"),
    ("completion_without_propagate", "ko asserts with an output held NULL"),
])
def test_planted_bug_fails(tmp_path, name, reason):
    status, lines = simulate(tmp_path, patched(tmp_path, name))
    assert status != 0, "\n".join(lines)
    assert PASS not in lines
    assert any(line.startswith("fa_stage_tb: FAIL") for line in lines), "\n".join(lines)
    assert any(reason in line for line in lines), "\n".join(lines)


def test_completion_without_propagate_fails_only_on_the_held_output(tmp_path):
    # Every vector completes, because P settles before S, so only the hold of P shows the bug
    status, lines = simulate(tmp_path, patched(tmp_path, "completion_without_propagate"))
    assert status != 0
    holds = [line for line in lines if line.startswith("hold ")]
    assert [line.endswith(", ok") for line in holds] == [True, True, False], "\n".join(lines)
    assert any(line.startswith("fa_stage_tb: FAIL") and line.endswith(", 8 of 8 DATA vectors") for line in lines)
    assert any("ko asserts before S, Co and P are all DATA" in line for line in lines)
    assert any("ko deasserts with an output held DATA" in line for line in lines)


def test_wait_just_short_of_the_handshake_fails(tmp_path):
    # The slowest vector needs about 300 steps after its last operand, so 10 cannot do
    status, lines = simulate(tmp_path, NETLIST, "-Pfa_stage_tb.WAIT_STEPS=10")
    assert status != 0
    assert PASS not in lines
    assert any("ko does not assert within the wait" in line for line in lines), "\n".join(lines)


def test_dead_netlist_fails_and_ends(tmp_path):
    dead = tmp_path / "dead.v"
    dead.write_text(NETLIST.read_text().replace(".Y(ko)", ".Y(unused)"))
    assert dead.read_text() != NETLIST.read_text()
    status, lines = simulate(tmp_path, dead)
    assert status != 0
    assert PASS not in lines
    assert any("ko does not settle to NULL at the start" in line for line in lines), "\n".join(lines)


# The make target

def make_block_tb(project, *variables):
    return subprocess.run(["make", "--no-print-directory", "block-tb", *variables], cwd=project,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_make_block_tb_passes(tmp_path):
    project = copy_project(tmp_path / "project")
    result = make_block_tb(project)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (project / "build" / "block_tb" / "fa_stage" / "fa_stage_tb.log").read_text().splitlines()[-1] == PASS


def test_make_block_tb_runs_the_netlist_it_is_given(tmp_path):
    # The routed netlist goes through the same target, so a netlist that fails the bench must fail it
    project = copy_project(tmp_path / "project")
    broken = project / "build" / "block" / "6_final.v"
    broken.parent.mkdir(parents=True)
    broken.write_text(NETLIST.read_text().replace(".Y(ko)", ".Y(unused)"))
    result = make_block_tb(project, f"NETLIST={broken.relative_to(project)}")
    assert result.returncode != 0, result.stdout + result.stderr
    assert (project / "build" / "block_tb" / "6_final" / "fa_stage_tb.log").is_file()


@pytest.mark.parametrize("printout, status", [
    ([PASS, "a later line"], 0),
    (["fa_stage_tb: FAIL 1 failures, 7 of 8 DATA vectors"], 0),
    (["fa_stage_tb: PASS 7 of 8 DATA vectors"], 0),
    ([], 0),
    ([PASS], 1),
])
def test_make_block_tb_needs_the_pass_line_last_and_a_clean_exit(tmp_path, printout, status):
    project = copy_project(tmp_path / "project")
    stub = tmp_path / "vvp"
    stub.write_text(f"#!{sys.executable}\nimport sys\nprint({chr(10).join(printout)!r})\nsys.exit({status})\n")
    stub.chmod(0o755)
    result = make_block_tb(project, f"VVP={stub}")
    assert result.returncode != 0, result.stdout + result.stderr


def test_make_block_tb_passes_a_stub_that_ends_on_the_pass_line(tmp_path):
    # The control for the stub cases above
    project = copy_project(tmp_path / "project")
    stub = tmp_path / "vvp"
    stub.write_text(f"#!{sys.executable}\nprint('vector 0 ok')\nprint({PASS!r})\n")
    stub.chmod(0o755)
    result = make_block_tb(project, f"VVP={stub}")
    assert result.returncode == 0, result.stdout + result.stderr
