"""Builds GDS, LEF, a figure report and a Magic .mag for each cell source."""

import argparse
import datetime
import json
import sys
from pathlib import Path

import gdstk

from . import assemble, cdl, cell, lef, mag, rules
from .files import publish
from .geometry import LABELS, LAYERS

ROOT = Path(__file__).resolve().parent.parent
# A fixed GDS timestamp, so that two builds of one source give the same bytes
STAMP_TIME = datetime.datetime(1970, 1, 1)
STAMP = "cells.done"
LAYOUT_FOLDERS = ("gds", "lef", "reports", "mag", "extracted")


def sources(root=ROOT):
    return sorted(path for path in (root / "cells").glob("ufncl_*.toml") if not path.name.endswith(".behaviour.toml"))


def outputs(out, name):
    """The files under the build folder that a cell's layout gave, by this step or by a later one."""
    found = []
    for folder in LAYOUT_FOLDERS:
        found += [path for path in (out / folder).glob(f"{name}.*") if path.name.split(".")[0] == name]
    return sorted(found)


def sweep(out, names):
    """Remove the outputs of cells that no longer have a source."""
    removed = []
    for folder in LAYOUT_FOLDERS + ("verilog",):
        for path in sorted((out / folder).glob("ufncl_*")):
            if path.name.split(".")[0] not in names:
                path.unlink()
                removed.append(path)
    return removed


def gds_bytes(layout, staging):
    library = gdstk.Library("ufncl_thick", unit=1e-6, precision=1e-9)
    top = library.new_cell(layout.cell)
    for shape in layout.shapes:
        layer, datatype = LAYERS[shape.layer]
        top.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=layer, datatype=datatype))
    for text, layer, x, y in layout.labels:
        number, texttype = LABELS[layer]
        top.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))
    staging.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(staging), timestamp=STAMP_TIME)
    data = staging.read_bytes()
    staging.unlink()
    return data


def build_cell(path, table, out):
    """Draw one cell and publish its views. A view whose bytes changed also drops the cell's extracted netlist."""
    source = cell.load(path)
    cdl.check(path.with_suffix(".cdl"), source)
    layout = assemble.build(source, table)
    name = source.cell
    views = {out / "gds" / f"{name}.gds": gds_bytes(layout, out / "gds" / f"{name}.gds.staging"),
             out / "lef" / f"{name}.lef": lef.text(layout, source),
             out / "reports" / f"{name}.json": json.dumps(layout.figures, indent=1, sort_keys=True) + "\n"}
    changed = [publish(path, data) for path, data in views.items()]
    if any(changed):
        (out / "extracted" / f"{name}.spice").unlink(missing_ok=True)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ufncl.build")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell source)")
    parser.add_argument("--root", default=str(ROOT), help="the project folder whose cells/ and rules/ are read")
    parser.add_argument("--out", help="the build folder (default: build/ of the project folder)")
    args = parser.parse_args(argv)
    root = Path(args.root)
    out = Path(args.out) if args.out else root / "build"
    stamp = out / STAMP
    try:
        rc = mag.preflight()
        table = rules.load(root / "rules" / "sky130_thick.toml")
    except (mag.MagicError, rules.RuleError) as error:
        print(f"make cells: {error}", file=sys.stderr)
        return 1
    paths = sources(root)
    if args.cells:
        paths = [path for path in paths if path.stem in args.cells]
        if len(paths) != len(args.cells):
            parser.error("a named cell has no source in cells/")
    stamp.unlink(missing_ok=True)
    for removed in sweep(out, {path.stem for path in sources(root)}):
        print(f"removed {removed.relative_to(out)}, whose cell has no source")
    failed, built = [], []
    for path in paths:
        try:
            layout = build_cell(path, table, out)
        except BaseException as error:
            for stale in outputs(out, path.stem):
                stale.unlink()
            if not isinstance(error, (ValueError, OSError)):
                raise
            print(f"FAIL  {path.stem}: {error}", file=sys.stderr)
            failed.append(path.stem)
            continue
        figures = layout.figures
        built.append(layout.cell)
        print(f"built {layout.cell}: {figures['sites']} sites, {figures['area_um2']} um2, {figures['transistors']} transistors"
              + (f", tracks {figures['tracks']}" if "tracks" in figures else ""))
    for name in built:
        try:
            mag.read_back(name, out / "gds" / f"{name}.gds", out / "mag", rc)
        except mag.MagicError as error:
            print(f"FAIL  {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"make cells: {len(failed)} of {len(paths)} cells failed ({', '.join(failed)})", file=sys.stderr)
        return 1
    if not args.cells:
        stamp.write_text("".join(f"{path.stem}\n" for path in paths))
    return 0


if __name__ == "__main__":
    sys.exit(main())
