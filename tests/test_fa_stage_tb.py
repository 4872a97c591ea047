"""The block bench on the hand netlist and on copies with planted bugs."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_build import copy_project

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "block" / "fa_stage.v"
BENCH = ROOT / "tb" / "fa_stage_tb.v"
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
    copy = tmp_path / name
    (copy / "block").mkdir(parents=True)
    shutil.copy(NETLIST, copy / "block" / "fa_stage.v")
    patch = PATCHES / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    assert shutil.which("patch"), "patch is not on PATH"
    subprocess.run(["patch", "--batch", "--forward", "-p1", "-d", str(copy), "-i", str(patch)],
                   check=True, capture_output=True, text=True)
    assert (copy / "block" / "fa_stage.v").read_text() != NETLIST.read_text()
    return copy / "block" / "fa_stage.v"


HOLDS = ["hold input X", "hold input Y", "hold input Ci", "hold S", "hold Co", "hold P", "stall"]


def test_clean_netlist_passes(tmp_path):
    status, lines = simulate(tmp_path, NETLIST)
    assert status == 0, "\n".join(lines)
    assert lines[-1] == PASS
    assert not any("FAIL" in line for line in lines), "\n".join(lines)
    assert lines[:2] == ["fa_stage_tb: the next stage answers after 1.000 ns, a wait ends after 2000 steps of 0.010 ns, "
                         "reset lasts 500 steps", "reset: S=00 Co=00 P=00 ko=1 outputs_complete=0, ok"]
    vectors = [line for line in lines if line.startswith("vector ")]
    assert [line.split(":")[0] for line in vectors] == [
        f"vector {number} X={number >> 2} Y={(number >> 1) & 1} Ci={number & 1}" for number in range(8)]
    assert all(line.endswith(", ok") for line in vectors)
    assert "outputs_complete asserted 8 and deasserted 8 times for 8 vectors" in lines
    holds = [line for line in lines if line.startswith(("hold ", "stall"))]
    assert [line.split(":")[0] for line in holds] == HOLDS
    assert all(line.endswith(", ok") for line in holds)


def test_clean_vectors_show_dual_rail_truth(tmp_path):
    _, lines = simulate(tmp_path, NETLIST)
    vectors = [line for line in lines if line.startswith("vector ")]
    assert len(vectors) == 8
    for number, line in enumerate(vectors):
        x, y, ci = number >> 2, (number >> 1) & 1, number & 1
        s, co, p = x ^ y ^ ci, (x & y) | (x & ci) | (y & ci), x ^ y
        rails = lambda bit: f"{bit}{1 - bit}"
        assert f": S={rails(s)} Co={rails(co)} P={rails(p)}," in line, line


PLANTED = [
    ("sum_rails_swapped", "S differs from X + Y + Ci"),
    ("carry_wrong_rail", "Co asserts both rails"),
    ("completion_without_propagate", "outputs_complete asserts with an output held NULL"),
    ("input_gate_tied", "ko does not ask for DATA within the wait"),
    ("sum_register_without_ki", "an S or Co rail falls while ki asks for DATA"),
    ("carry_register_without_ki", "an S or Co rail falls while ki asks for DATA"),
    ("input_register_gated_by_ko", "the input register leaves DATA with an output register bit held NULL"),
    ("output_completion_without_carry", "the input register leaves DATA with an output register bit held NULL"),
    ("input_completion_without_carry", "ko asks for NULL before every input register bit is DATA"),
    ("reset_tied_off", "an output is not NULL in reset"),
]


@pytest.mark.parametrize("name, reason", PLANTED)
def test_planted_bug_fails(tmp_path, name, reason):
    status, lines = simulate(tmp_path, patched(tmp_path, name))
    assert status != 0, "\n".join(lines)
    assert PASS not in lines
    assert any(line.startswith("fa_stage_tb: FAIL") for line in lines), "\n".join(lines)
    assert any(reason in line for line in lines), "\n".join(lines)


def test_every_planted_bug_is_run():
    assert sorted(path.stem for path in PATCHES.glob("*.patch")) == sorted(name for name, _ in PLANTED)


def held_lines(lines):
    return {line.split(":")[0]: line.endswith(", ok") for line in lines if line.startswith(("hold ", "stall"))}


def test_completion_without_propagate_fails_only_on_the_held_output(tmp_path):
    # P is DATA long before S and NULL long before S in every vector, so only the hold of P shows the bug
    status, lines = simulate(tmp_path, patched(tmp_path, "completion_without_propagate"))
    assert status != 0
    assert [name for name, ok in held_lines(lines).items() if not ok] == ["hold P"], "\n".join(lines)
    assert any(line.startswith("fa_stage_tb: FAIL") and line.endswith(", 8 of 8 DATA vectors") for line in lines)
    assert any("outputs_complete deasserts with an output held DATA" in line for line in lines)


def test_completion_without_a_bit_fails_only_on_that_bit(tmp_path):
    # The gates settle before the bench moves on, so only the held bit shows a completion that leaves it out
    _, lines = simulate(tmp_path, patched(tmp_path, "input_completion_without_carry"))
    assert [name for name, ok in held_lines(lines).items() if not ok] == ["hold input Ci"], "\n".join(lines)
    _, lines = simulate(tmp_path, patched(tmp_path, "output_completion_without_carry"))
    assert [name for name, ok in held_lines(lines).items() if not ok] == ["hold Co"], "\n".join(lines)


def test_register_without_ki_fails_in_the_stall(tmp_path):
    # The next stage answers before the adder returns to NULL, so only the stalled next stage shows S0 falling early
    _, lines = simulate(tmp_path, patched(tmp_path, "sum_register_without_ki"))
    assert [name for name, ok in held_lines(lines).items() if not ok] == ["stall"], "\n".join(lines)


def test_tied_input_gate_stops_the_stage(tmp_path):
    # Ci1 never returns to NULL after vector 1, the first with Ci = 1
    _, lines = simulate(tmp_path, patched(tmp_path, "input_gate_tied"))
    assert [line.split(":")[0] for line in lines if line.startswith("vector ")] == ["vector 0 X=0 Y=0 Ci=0"]
    assert "hold and stall checks not run, because the stage did not return to NULL" in lines
    assert any(line == "fa_stage_tb: FAIL 8 failures, 1 of 8 DATA vectors" for line in lines), "\n".join(lines)


def test_wait_just_short_of_the_handshake_fails(tmp_path):
    # A vector needs about 240 steps from its first operand to S and Co, so 10 cannot do
    status, lines = simulate(tmp_path, NETLIST, "-Pfa_stage_tb.WAIT_STEPS=10")
    assert status != 0
    assert PASS not in lines
    assert any("ko does not ask for NULL within the wait" in line for line in lines), "\n".join(lines)


def test_reset_shorter_than_the_adder_fails(tmp_path):
    # The stage needs about 2 ns to return to NULL, so 1 ns of reset leaves it unknown
    status, lines = simulate(tmp_path, NETLIST, "-Pfa_stage_tb.RESET_STEPS=100")
    assert status != 0
    assert PASS not in lines
    assert any("the stage leaves its reset state without DATA" in line for line in lines), "\n".join(lines)


def test_dead_netlist_fails_and_ends(tmp_path):
    dead = tmp_path / "dead.v"
    dead.write_text(NETLIST.read_text().replace(".Y(ko)", ".Y(unused)"))
    assert dead.read_text() != NETLIST.read_text()
    status, lines = simulate(tmp_path, dead)
    assert status != 0
    assert PASS not in lines
    assert any("ko does not ask for DATA in reset" in line for line in lines), "\n".join(lines)


def test_run_stopped_early_fails(tmp_path):
    # Another module ends the run in the middle of the vectors
    stopper = tmp_path / "stopper.v"
    stopper.write_text("`timescale 1ns/1ps\nmodule stopper;\n    initial #20 $finish;\nendmodule\n")
    status, lines = simulate(tmp_path, NETLIST, str(stopper))
    assert status != 0
    assert PASS not in lines
    stopped = [line for line in lines if line.startswith("fa_stage_tb: FAIL the simulation stopped early, ")]
    assert len(stopped) == 1 and not stopped[0].endswith(" 8 of 8 DATA vectors"), "\n".join(lines)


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
