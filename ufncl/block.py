"""Places and routes the hand netlist of the block through OpenROAD-flow-scripts on our own platform."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import netcompare

ROOT = Path(__file__).resolve().parent.parent
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
TOOLS = ("openroad", "yosys", "klayout")
# The stage targets run without checking dependencies, because a plain target looks for the canonical RTLIL of a
# synthesis that the hand netlist skips and would start again from the top.
STAGES = (("synth", ("do-yosys", "do-1_synth")), ("floorplan", ("do-floorplan",)), ("place", ("do-place",)),
          ("cts", ("do-cts",)), ("route", ("do-route",)), ("finish", ("do-finish",)), ("gds", ("do-gds",)))
PRODUCTS = ("6_final.odb", "6_final.gds", "6_final.v", "6_final.def")
FIGURES = {"instances": ("6_report.json", "finish__design__instance__count"),
           "core_area_um2": ("6_report.json", "finish__design__core__area"),
           "utilisation": ("6_report.json", "finish__design__instance__utilization"),
           "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
           "wire_length_um": ("5_2_route.json", "detailedroute__route__wirelength")}


class BlockError(RuntimeError):
    pass


def preflight(root, environ):
    """The flow, the tools, the kit and every library view, before anything is run."""
    flow = environ.get("FLOW_HOME", "")
    if not flow:
        raise BlockError("FLOW_HOME is not set, so OpenROAD-flow-scripts cannot be found; set it to the folder that "
                         "holds the flow's Makefile")
    if not (Path(flow) / "Makefile").is_file():
        raise BlockError(f"FLOW_HOME={flow} holds no Makefile of OpenROAD-flow-scripts")
    for tool in TOOLS:
        if shutil.which(tool, path=environ.get("PATH")) is None:
            raise BlockError(f"{tool} is not on PATH; make block needs it")
    kit = environ.get("PDK_ROOT", "")
    if not kit:
        raise BlockError("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
    tech = Path(kit) / TECH_LEF
    if not tech.is_file():
        raise BlockError(f"the kit's technology LEF {tech} is missing; PDK_ROOT={kit} holds no sky130A")
    names = [path.stem for path in sorted((root / "cells").glob("ufncl_*.cdl"))]
    if not names:
        raise BlockError(f"no cell in {root / 'cells'}")
    needed = [root / "build" / "lib" / "ufncl_thick__tt_025C_3v30.lib", root / "lef" / "ufncl_site.lef"]
    for name in names:
        needed += [root / "build" / "gds" / f"{name}.gds", root / "build" / "lef" / f"{name}.lef"]
    if missing := [str(path.relative_to(root)) for path in needed if not path.is_file()]:
        raise BlockError("the library is not built (missing " + ", ".join(missing) + "); run make cells and "
                         "make characterise first")
    return Path(flow), tech


def figures(logs):
    """The block's figures from the flow's metrics, or an error naming what is missing."""
    found = {}
    for name, (log, key) in FIGURES.items():
        path = logs / log
        try:
            metrics = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise BlockError(f"cannot read the flow's metrics {path}: {error}") from error
        if not isinstance(metrics.get(key), (int, float)) or isinstance(metrics.get(key), bool):
            raise BlockError(f"{path} has no number {key}")
        found[name] = metrics[key]
    return found


def run_stage(flow, config, work, name, targets, environ, log):
    command = ["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", *targets]
    with open(log, "w") as stream:
        result = subprocess.run(command, env=environ, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise BlockError(f"the flow's {name} stage stopped with exit code {result.returncode}\nlast lines of {log}:\n"
                         + "\n".join("  " + line for line in tail))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ufncl.block")
    parser.add_argument("--root", default=str(ROOT), help="the project folder whose block/ and build/ are used")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    out = root / "build" / "block"
    for product in PRODUCTS + ("figures.json",):
        (out / product).unlink(missing_ok=True)
    environ = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environ["NUM_CORES"] = "1"
    try:
        flow, tech = preflight(root, environ)
        platform = root / "build" / "platform"
        platform.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(tech, platform / tech.name)
        work = out / "flow"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        config = root / "block" / "config.mk"
        start = time.monotonic()
        for name, targets in STAGES:
            print(f"block: {name}", flush=True)
            run_stage(flow, config, work, name, targets, environ, work / f"{name}.out")
        wall = time.monotonic() - start
        results = work / "results" / "ufncl" / "fa_stage" / "base"
        found = figures(work / "logs" / "ufncl" / "fa_stage" / "base")
        if found["route_violations"] != 0:
            raise BlockError(f"detailed routing left {found['route_violations']} violations; see "
                             f"{work / 'logs' / 'ufncl' / 'fa_stage' / 'base' / '5_2_route.log'}")
        hand, routed = root / "block" / "fa_stage.v", results / "6_final.v"
        macros = netcompare.read_lefs(sorted((root / "build" / "lef").glob("ufncl_*.lef")))
        result = netcompare.compare(netcompare.read_netlist(hand), netcompare.read_netlist(routed), macros)
        if result.differences:
            raise BlockError("the flow changed the netlist:\n"
                             + "\n".join("  " + item.describe("the hand netlist", "6_final.v") for item in result.differences))
    except (BlockError, netcompare.NetlistError, OSError) as error:
        print(f"make block: {error}", file=sys.stderr)
        return 1
    for product in PRODUCTS:
        partial = out / (product + ".partial")
        shutil.copyfile(results / product, partial)
        os.replace(partial, out / product)
    found["flow_seconds"] = round(wall, 1)
    found["compared_instances"] = result.instances
    (out / "figures.json").write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
    print("block: " + ", ".join(f"{key} {value}" for key, value in sorted(found.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
