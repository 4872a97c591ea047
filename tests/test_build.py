"""Builds run in a scratch copy of the project: missing kit and tools, failed cells, stale outputs and byte-identical GDS."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ufncl import mag

ROOT = Path(__file__).resolve().parents[1]
KEPT = ("ufncl_tap_1", "ufncl_th22_1")
VIEWS = (("gds", "gds"), ("lef", "lef"), ("reports", "json"), ("mag", "mag"))


def copy_project(target, kept=KEPT):
    """The project's files as they stand, with only the kept cells, and no build."""
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.split()
    for name in listed:
        if name.startswith("build/") or not (ROOT / name).is_file():
            continue
        if name.startswith("cells/ufncl_") and Path(name).name.split(".")[0] not in kept:
            continue
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target / name)
    return target


@pytest.fixture
def project(tmp_path):
    return copy_project(tmp_path / "project")


def make_cells(project, environ=None, path=None):
    environ = dict(os.environ if environ is None else environ)
    if path is not None:
        environ["PATH"] = path
    return subprocess.run(["make", "--no-print-directory", "cells", f"PYTHON={sys.executable}"], cwd=project,
                          env=environ, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def views_of(project, name):
    return [project / "build" / folder / f"{name}.{suffix}" for folder, suffix in VIEWS]


def path_without_magic(tmp_path):
    """PATH with make and python but no magic."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("make", "bash", "sh", "rm", "mkdir", "grep"):
        found = shutil.which(tool)
        assert found, f"{tool} is not on PATH"
        (folder / tool).symlink_to(found)
    return str(folder)


def fake_magic(tmp_path, script):
    folder = tmp_path / "fake"
    folder.mkdir()
    (folder / "magic").write_text("#!/bin/sh\n" + script)
    (folder / "magic").chmod(0o755)
    return f"{folder}:{os.environ['PATH']}"


# No kit

def test_unset_kit_stops_before_anything_is_written(project):
    environ = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = make_cells(project, environ)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr and "sky130A.magicrc" in result.stderr, result.stderr
    assert not (project / "build").exists()


def test_wrong_kit_stops_and_names_the_missing_file(project, tmp_path):
    missing = tmp_path / "nokit"
    result = make_cells(project, dict(os.environ, PDK_ROOT=str(missing)))
    assert result.returncode != 0
    assert f"{missing}/sky130A/libs.tech/magic/sky130A.magicrc is missing" in result.stderr, result.stderr
    assert not (project / "build").exists()


EMPTY_MAG = "magic\ntech minimum\ntimestamp 0\n<< end >>\n"
BARE_MAG = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< checkpaint >>\nrect 0 0 10 10\n<< labels >>\n<< end >>\n"
ONE_LAYER = "magic\ntech sky130A\ntimestamp 0\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n"


@pytest.mark.parametrize("text, words", [
    (EMPTY_MAG, "names technology minimum"),
    (BARE_MAG, "holds no layer of"),
    ("", "is not a Magic layout"),
    ("tech sky130A\n<< metal1 >>\nrect 0 0 1 1\n", "is not a Magic layout"),
    ("magic\n<< metal1 >>\nrect 0 0 1 1\n", "names technology none"),
])
def test_mag_without_a_layer_of_the_kit_is_refused(tmp_path, text, words):
    path = tmp_path / "ufncl_x_1.mag"
    path.write_text(text)
    with pytest.raises(mag.MagicError, match=words):
        mag.check(path, "ufncl_x_1")


def test_mag_with_one_painted_layer_passes(tmp_path):
    path = tmp_path / "ufncl_x_1.mag"
    path.write_text(ONE_LAYER)
    assert mag.check(path, "ufncl_x_1") == {"metal1"}


def test_missing_mag_is_refused(tmp_path):
    with pytest.raises(mag.MagicError, match="Magic wrote no"):
        mag.check(tmp_path / "ufncl_x_1.mag", "ufncl_x_1")


# Missing or failing Magic

def test_missing_magic_stops_before_the_first_cell(project, tmp_path):
    result = make_cells(project, path=path_without_magic(tmp_path))
    assert result.returncode != 0
    assert "magic is not on PATH" in result.stderr, result.stderr
    assert not (project / "build").exists()


def test_failing_magic_names_the_cell_and_its_log(project, tmp_path):
    path = fake_magic(tmp_path, 'echo "fake magic cannot read the layout"\nexit 3\n')
    result = make_cells(project, path=path)
    assert result.returncode != 0
    assert "FAIL  ufncl_tap_1: Magic stopped with exit code 3" in result.stderr, result.stderr
    assert "fake magic cannot read the layout" in result.stderr
    assert not (project / "build" / "mag" / "ufncl_tap_1.mag").exists()
    assert not (project / "build" / "cells.done").exists()


def test_magic_that_writes_an_empty_cell_fails(project, tmp_path):
    # Magic started without the kit's start-up file saves a cell of the technology "minimum" with no paint.
    script = 'for last; do :; done\ncell=$(basename "$last" .tcl)\nprintf "magic\\ntech minimum\\ntimestamp 0\\n<< end >>\\n" > "$cell.mag"\n'
    result = make_cells(project, path=fake_magic(tmp_path, script))
    assert result.returncode != 0
    assert "names technology minimum" in result.stderr, result.stderr
    assert not list((project / "build" / "mag").glob("*.mag"))


# Failed and removed cells

def test_failed_cell_leaves_none_of_its_outputs(project):
    assert make_cells(project).returncode == 0
    assert all(path.is_file() for path in views_of(project, "ufncl_th22_1"))
    extracted = project / "build" / "extracted" / "ufncl_th22_1.spice"
    extracted.parent.mkdir(parents=True)
    extracted.write_text("* netlist of the previous layout\n")
    source = project / "cells" / "ufncl_th22_1.toml"
    source.write_text(source.read_text() + "\n[[device\n")
    result = make_cells(project)
    assert result.returncode != 0
    assert "FAIL  ufncl_th22_1" in result.stderr and "not TOML" in result.stderr, result.stderr
    assert not any(path.exists() for path in views_of(project, "ufncl_th22_1"))
    assert not extracted.exists()
    assert all(path.is_file() for path in views_of(project, "ufncl_tap_1"))
    assert not (project / "build" / "cells.done").exists()


def test_cell_without_a_source_loses_its_outputs(project):
    assert make_cells(project).returncode == 0
    model = project / "build" / "verilog" / "ufncl_th22_1.v"
    model.parent.mkdir(parents=True)
    model.write_text("// model of a removed cell\n")
    for suffix in (".toml", ".cdl", ".behaviour.toml"):
        (project / "cells" / f"ufncl_th22_1{suffix}").unlink()
    result = make_cells(project)
    assert result.returncode == 0, result.stderr
    assert "removed lef/ufncl_th22_1.lef, whose cell has no source" in result.stdout
    assert not any(path.exists() for path in views_of(project, "ufncl_th22_1"))
    assert not model.exists()
    assert all(path.is_file() for path in views_of(project, "ufncl_tap_1"))


# Byte-identical GDS

def test_two_builds_of_one_source_give_the_same_bytes(project):
    assert make_cells(project).returncode == 0
    first = {path: path.read_bytes() for path in views_of(project, "ufncl_th22_1")[:3]}
    # GDS stores its time to the second.
    time.sleep(1.1)
    shutil.rmtree(project / "build")
    assert make_cells(project).returncode == 0
    for path, data in first.items():
        assert path.read_bytes() == data, path.name


def test_unchanged_views_keep_their_time(project):
    assert make_cells(project).returncode == 0
    paths = views_of(project, "ufncl_th22_1")[:3]
    old = 1_000_000_000
    for path in paths:
        os.utime(path, (old, old))
    assert make_cells(project).returncode == 0
    assert [path.stat().st_mtime for path in paths] == [old] * 3


# A cell with no device

def test_fill_is_drawn_and_read_back_by_magic(tmp_path):
    project = copy_project(tmp_path / "project", kept=("ufncl_fill_1",))
    result = make_cells(project)
    assert result.returncode == 0, result.stderr
    assert "built ufncl_fill_1: 1 sites, " in result.stdout and result.stdout.rstrip().endswith("0 transistors")
    assert all(path.is_file() for path in views_of(project, "ufncl_fill_1"))
    # Magic keeps the rails and the n-well of the fill.
    painted = mag.check(project / "build" / "mag" / "ufncl_fill_1.mag", "ufncl_fill_1")
    assert {"locali", "metal1", "nwell"} <= painted
    assert "  CLASS CORE SPACER ;" in (project / "build" / "lef" / "ufncl_fill_1.lef").read_text()
    assert (project / "build" / "cells.done").read_text() == "ufncl_fill_1\n"
