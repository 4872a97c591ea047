# ufncl_thick

ufncl_thick is a library of thick-oxide NULL convention logic (NCL) threshold gates for SKY130. The cells run at 3.3 V on `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` only, and they serve delay-insensitive control logic. Every layout is generated from a cell source in `cells/` by our own device primitives, placer and left-edge channel router. No shape is drawn by hand and no kit cell is copied.

## Commands

| command | what it does |
|---|---|
| `make` | builds the library under `build/`: GDS, Magic .mag, LEF, Verilog and a figure report for each cell |
| `make test` | runs pytest, rebuilds every cell and runs `signoff run signoff/ufncl.toml`, with the time of each stage, then prints `signoff/pending` |

`make views` copies the built LEF and Verilog over the committed copies in `lef/` and `models/`. Signoff holds the committed views to the rebuilt ones, so a view that is not copied after a change fails CI.

## Sign-off

The project needs the `signoff` command of this machine's image. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the one list of what is not met yet. That list also names every cell, fault and proof of the specification that is not built.

## Cells

| cell | function | width | state |
|---|---|---|---|
| `ufncl_th22_1` | Y asserts when A and B are asserted and deasserts when both are deasserted | 15 sites (7.2 um) | built, 12 transistors |
| `ufncl_tap_1` | n-well and substrate taps for the tapless row cells | 3 sites (1.44 um) | built |

The widths are those that `make cells` writes into `build/reports/<cell>.json`. The remaining cells of the library stand in `signoff/pending`. The site is `ufncl_site` (0.48 by 4.07 um, `lef/ufncl_site.lef`).

Every gate and S/D column lies on a vertical track (x = 0.24 + 0.48 j), at a gate pitch of 0.96 um. An input pin is the li1 of one of its gates, stretched over the N row, and an output pin is the li1 of its S/D column. Each pin keeps two met1 access points free of cell met1.

## Layout

| folder | contents |
|---|---|
| `rules/sky130_thick.toml` | rule table with the kit minimum, our relaxed value and the kit's rule name, and the cell template |
| `ufncl/primitives/` | fingered FET, taps and the two-cut via stack |
| `ufncl/router/channel.py` | left-edge channel router with its vertical constraint graph and doglegs |
| `ufncl/assemble.py` | placer and cell wiring, which checks every stack against the rule table while it assigns tracks |
| `cells/` | cell sources, hand-written CDL schematics and behaviour tables |
| `lef/`, `models/` | committed LEF and Verilog views, each generated and copied by `make views` |
| `doc/design_review.rst` | the project's review table |

## Packages

Python 3.11 with gdstk, numpy, networkx and pytest from PyPI (`pyproject.toml`), and make and rsync from Debian. `.ci/run` installs them. Magic, Netgen, KLayout, Icarus Verilog, ngspice, `signoff` and the sky130A kit under `PDK_ROOT` come with the machine's image, and `.ci/run` stops when one is missing. Every package named in the specification is served.
