"""What the command benches of signoff share: their entry, their environment and one ngspice run."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path
from typing import Callable

from ufncl.characterise.__main__ import run_ngspice
from ufncl.characterise.deck import SPICEINIT
from ufncl.characterise.setup import Corner, find_corner

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

# cell, corner, header, netlist, folder and project root to the lines printed
Run = Callable[[str, Corner, Path, Path, Path, Path], list[str]]


def simulate(folder: Path, name: str, lines: list[str], inputs: tuple[Path, ...]) -> str:
    """ngspice's printout of a deck written into the folder, once every file it includes exists."""
    for path in inputs:
        if not path.is_file():
            raise ValueError(f"{path}: file not found")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text("\n".join(lines) + "\n", encoding="utf-8")
    (folder / ".spiceinit").write_text(SPICEINIT, encoding="utf-8")
    return run_ngspice(deck)


def main(name: str, cell_help: str, run: Run, arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=f"python3 -m ufncl.{name}")
    parser.add_argument("cell", help=cell_help)
    options = parser.parse_args(arguments)
    root = Path.cwd()
    try:
        missing = [variable for variable in ENVIRONMENT if not os.environ.get(variable)]
        if missing:
            raise ValueError(f"{', '.join(missing)} not set (signoff runs this bench)")
        corner = find_corner(os.environ["SIGNOFF_CORNER"], root / "signoff" / "ufncl.limits.toml")
        lines = run(options.cell, corner, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                    Path(os.environ["SIGNOFF_DIR"]), root)
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
