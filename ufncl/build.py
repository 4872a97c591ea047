"""Builds GDS, LEF and a figure report for each cell source."""

import argparse
import json
import sys
from pathlib import Path

import gdstk

from . import assemble, cdl, cell, lef, rules
from .geometry import LABELS, LAYERS

ROOT = Path(__file__).resolve().parent.parent


def sources(root=ROOT):
    return sorted(path for path in (root / "cells").glob("ufncl_*.toml") if not path.name.endswith(".behaviour.toml"))


def write_gds(layout, path):
    library = gdstk.Library("ufncl_thick", unit=1e-6, precision=1e-9)
    top = library.new_cell(layout.cell)
    for shape in layout.shapes:
        layer, datatype = LAYERS[shape.layer]
        top.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=layer, datatype=datatype))
    for text, layer, x, y in layout.labels:
        number, texttype = LABELS[layer]
        top.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def build_cell(path, table, out):
    source = cell.load(path)
    cdl.check(path.with_suffix(".cdl"), source)
    layout = assemble.build(source, table)
    write_gds(layout, out / "gds" / f"{source.cell}.gds")
    lef.write(layout, source, out / "lef" / f"{source.cell}.lef")
    report = out / "reports" / f"{source.cell}.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps(layout.figures, indent=1, sort_keys=True) + "\n")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ufncl.build")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell source)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    table = rules.load()
    paths = sources()
    if args.cells:
        paths = [path for path in paths if path.stem in args.cells]
        if len(paths) != len(args.cells):
            parser.error("a named cell has no source in cells/")
    failed = 0
    for path in paths:
        try:
            layout = build_cell(path, table, Path(args.out))
        except (ValueError, OSError) as error:
            print(f"FAIL  {path.stem}: {error}", file=sys.stderr)
            failed += 1
            continue
        figures = layout.figures
        print(f"built {layout.cell}: {figures['sites']} sites, {figures['area_um2']} um2, {figures['transistors']} transistors"
              + (f", tracks {figures['tracks']}" if "tracks" in figures else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
