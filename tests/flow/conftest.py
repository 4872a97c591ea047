"""Inputs that make characterise built, and a plain ngspice run, for the checks of the built Liberty."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_025C_3v30"


def built(cell, corner=CORNER):
    """The extracted netlist of the cell and the corner's Liberty, which must both exist."""
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    liberty = ROOT / "build" / "lib" / f"ufncl_thick__{corner}.lib"
    for path in (netlist, liberty):
        assert path.is_file(), f"{path} is missing (run make characterise first)"
    return netlist, liberty


def run_ngspice(folder, lines):
    """ngspice's printout of a deck run in its own folder on one thread."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout
