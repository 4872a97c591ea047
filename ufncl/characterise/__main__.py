"""Characterise the library at one corner and write its Liberty."""

from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ufncl.behaviour import load
from ufncl.characterise.deck import build_session, write_session
from ufncl.characterise.measure import MeasurementError, collect
from ufncl.characterise.setup import ROOT, find_corner, load_settings
from ufncl.files import publish
from ufncl.liberty import library_name, library_text


def behaviours(root: Path, names: list[str]):
    paths = sorted((root / "cells").glob("ufncl_*.behaviour.toml"))
    found = [load(path) for path in paths]
    if names:
        unknown = set(names) - {item.cell for item in found}
        if unknown:
            raise ValueError(f"no behaviour file for {sorted(unknown)[0]}")
        found = [item for item in found if item.cell in names]
    return found


def area(root: Path, cell: str) -> float:
    report = root / "build" / "reports" / f"{cell}.json"
    try:
        return float(json.loads(report.read_text(encoding="utf-8"))["area_um2"])
    except FileNotFoundError:
        raise ValueError(f"{report}: file not found (run make cells first)") from None
    except (KeyError, ValueError) as error:
        raise ValueError(f"{report}: no area ({error})") from None


def run_ngspice(deck: Path) -> str:
    if shutil.which("ngspice") is None:
        raise ValueError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    completed = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    log = deck.with_name("ngspice.log")
    log.write_text(completed.stdout + completed.stderr, encoding="utf-8")
    if completed.returncode != 0:
        raise ValueError(f"ngspice stopped with exit code {completed.returncode}, see {log}")
    return completed.stdout + completed.stderr


def _edge_summary(edge: str, rows) -> dict:
    return {
        f"{edge}_delay_ns": [[point.delay * 1e9 for point in row] for row in rows],
        f"{edge}_slew_ns": [[point.slew * 1e9 for point in row] for row in rows],
        f"{edge}_energy_pj": [[point.energy * 1e12 for point in row] for row in rows],
        f"{edge}_side": [[point.side for point in row] for row in rows],
    }


def summary(results) -> dict:
    """Figures of every cell, in ns, pF, pJ and nW, for reports."""
    data = {}
    for cell, result in results.items():
        arcs = {}
        for pin, tables in result.pins.items():
            arcs[pin] = {"kind": tables.kind, "sense": tables.sense}
            arcs[pin].update(_edge_summary("rise", tables.rise))
            arcs[pin].update(_edge_summary("fall", tables.fall))
            arcs[pin]["states"] = {}
            for side, by_edge in tables.states.items():
                arcs[pin]["states"][side] = {}
                for edge, rows in by_edge.items():
                    arcs[pin]["states"][side].update(_edge_summary(edge, rows))
        data[cell] = {
            "capacitance_pf": {pin: [value * 1e12 for value in pair] for pin, pair in result.capacitance.items()},
            "leakage_nw": {when: power * 1e9 for when, power in result.leakage},
            "arcs": arcs,
        }
        if result.input_energy:
            data[cell]["input_energy_pj"] = {
                pin: {when: {edge: [value * 1e12 for value in values] for edge, values in tables.items()}
                      for when, tables in by_when.items()}
                for pin, by_when in result.input_energy.items()}
        if result.pulses:
            data[cell]["pulse_ns"] = {pin: {side: width * 1e9 for side, width in widths.items()}
                                      for pin, widths in result.pulses.items()}
    return data


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ufncl.characterise", description=__doc__)
    parser.add_argument("--corner", required=True, help="a [[corner]] name of signoff/ufncl.limits.toml")
    parser.add_argument("--cell", action="append", default=[], help="only this cell (repeatable); writes a partial Liberty")
    parser.add_argument("--root", default=str(ROOT))
    options = parser.parse_args(arguments)
    root = Path(options.root)
    started = time.monotonic()
    try:
        corner = find_corner(options.corner, root / "signoff" / "ufncl.limits.toml")
    except ValueError as error:
        print(f"characterise {options.corner}: {error}", file=sys.stderr)
        return 1
    folder = root / "build" / "char" / corner.name
    if options.cell:
        target = folder / "partial.lib"
    else:
        target = root / "build" / "lib" / f"{library_name(corner)}.lib"
    results_path = folder / "results.json"
    # A run that stops part-way must leave nothing that a later step would take as current.
    for stale in (target, results_path):
        stale.unlink(missing_ok=True)
    try:
        settings = load_settings(root / "rules" / "characterisation.toml")
        cells = behaviours(root, options.cell)
        logic = [item for item in cells if item.function != "none"]
        netlists = {item.cell: root / "build" / "extracted" / f"{item.cell}.spice" for item in logic}
        session = build_session(logic, netlists, corner, settings)
        deck = write_session(session, folder)
        output = run_ngspice(deck)
        results = collect(output, session)
        entries = [(item, area(root, item.cell), results.get(item.cell)) for item in cells]
        text = library_text(corner, settings, entries, "build/extracted netlists")
    except (ValueError, MeasurementError) as error:
        print(f"characterise {options.corner}: {error}", file=sys.stderr)
        return 1

    publish(results_path, json.dumps(summary(results), indent=1) + "\n")
    publish(target, text)
    elapsed = time.monotonic() - started
    print(f"characterise {corner.name}: {session.transient_count} transient runs "
          f"({len(session.leakages)} of them leakage states), {elapsed:.0f} s, wrote {target.relative_to(root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
