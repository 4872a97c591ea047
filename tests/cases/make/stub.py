#!/usr/bin/env python3
"""Stand-in for python3, signoff, iverilog and vvp in Makefile tests: logs each call and writes outputs where the step would.

As the real build does, it leaves a layout view alone when its bytes would not change, and those views carry the
rule table's text, so a changed rule table changes them. Every other step writes its outputs anew.
"""

import os
import sys
from pathlib import Path

log = Path(os.environ["STUB_LOG"])
arguments = sys.argv[1:]
with log.open("a") as handle:
    handle.write(" ".join(arguments) + "\n")


def touch(path, extra="", keep=False):
    path = Path(path)
    text = f"stub output of {' '.join(arguments)}\n{extra}"
    if keep and path.is_file() and path.read_text() == text:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


cells = sorted(path.stem for path in Path("cells").glob("ufncl_*.toml") if not path.name.endswith(".behaviour.toml"))
if arguments[:2] == ["-m", "ufncl.build"]:
    rules = Path("rules/sky130_thick.toml").read_text()
    for name in cells:
        for folder, suffix in (("gds", "gds"), ("lef", "lef"), ("reports", "json"), ("mag", "mag")):
            touch(f"build/{folder}/{name}.{suffix}", rules, keep=True)
    touch("build/cells.done")
elif arguments[:2] == ["-m", "ufncl.characterise"]:
    corner = arguments[arguments.index("--corner") + 1]
    touch(f"build/lib/ufncl_thick__{corner}.lib")
elif arguments[:2] == ["-m", "ufncl.verilog"]:
    out = arguments[arguments.index("--out") + 1]
    for name in cells:
        touch(f"{out}/{name}.v")
        touch(f"{out}/{name}.blackbox.v")
elif arguments[:2] == ["-m", "ufncl.hold"]:
    touch(arguments[arguments.index("--out") + 1])
elif arguments[:2] == ["-m", "ufncl.block"]:
    for suffix in ("odb", "gds", "v", "def"):
        touch(f"build/block/6_final.{suffix}")
elif arguments[:1] == ["-g2012"]:
    missing = [name for name in arguments if name.endswith(".v") and not Path(name).is_file()]
    if missing:
        sys.exit(f"stub: no source {' '.join(missing)}")
    touch(arguments[arguments.index("-o") + 1])
elif arguments[:1] == ["-n"]:
    print("fa_stage_tb: PASS 8 of 8 DATA vectors")
elif arguments[:1] == ["extract"]:
    for name in arguments[2:]:
        touch(f"build/extracted/{name}.spice")
elif arguments[:1] == ["run"]:
    print("SIGNOFF OPEN stub")
elif arguments[:2] != ["-m", "pytest"]:
    sys.exit(f"stub: unknown call {' '.join(arguments)}")
