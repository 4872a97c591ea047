# ufncl_thick

ufncl_thick is a library of thick-oxide NULL convention logic (NCL) threshold gates for SKY130. The cells run at 3.3 V on `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` only, and they serve delay-insensitive control logic. Every layout is generated from a cell source in `cells/` by our own device primitives, placer and left-edge channel router. No shape is drawn by hand and no kit cell is copied.

## Commands

| command | what it does |
|---|---|
| `make` | builds the library under `build/`: GDS, Magic .mag, LEF and a figure report for each cell |
| `make verilog` | writes each cell's Verilog model and blackbox into `build/verilog/`, with specify delays from the typical Liberty `build/lib/ufncl_thick__tt_025C_3v30.lib` |
| `make test` | runs pytest, rebuilds every cell and its Verilog views and runs `signoff run signoff/ufncl.toml`, with the time of each stage, then prints `signoff/pending` |

`make views` copies the built LEF, Verilog models and blackboxes over the committed copies in `lef/` and `verilog/`. Signoff holds the committed views to the rebuilt ones, so a view that is not copied after a change fails CI.

## Sign-off

The project needs the `signoff` command of this machine's image. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the one list of what is not met yet. That list also names every cell, fault and proof of the specification that is not built.

## Cells

| cell | function | width | channel density | tracks used | transistors |
|---|---|---|---|---|---|
| `ufncl_th22_1` | Y asserts when A and B are asserted and deasserts when both are deasserted | 15 sites (7.2 um) | 6, at column 4 | 1, 4, 6, 7, 9 | 12 |
| `ufncl_th23_1` | Y asserts when two of A, B and C are asserted and deasserts when all three are deasserted | 25 sites (12.0 um) | 8, at column 8 | 1, 2, 3, 5, 6, 7, 9 | 22 |
| `ufncl_th34w2_1` | Y asserts when 2A + B + C + D reaches 3 (A weighs 2) and deasserts when all four are deasserted | 31 sites (14.88 um) | 8, at column 14 | 1, 3, 4, 6, 7, 9 | 26 |
| `ufncl_th24comp_1` | Y asserts on AC + BC + AD + BD and deasserts when all four are deasserted | 25 sites (12.0 um) | 7, at column 7 | 1, 2, 3, 5, 6, 7, 8, 9 | 20 |
| `ufncl_tap_1` | n-well and substrate taps for the tapless row cells (LEF class CORE WELLTAP) | 3 sites (1.44 um) | | | 0 |

The figures are those that the `make cells` run of `.ci/run` on a clean clone of this change wrote into `build/reports/<cell>.json`. The channel density of a column counts each trunk that passes it as one track and each stack in it as the two tracks that it covers. The remaining cells of the library stand in `signoff/pending`. The site is `ufncl_site` (0.48 by 4.07 um, `lef/ufncl_site.lef`).

The placement hints of a cell source give the left-to-right device order of each row, with `"|"` for a diffusion break, and a `flip` list of devices whose source and drain sides are exchanged. When a cell does not route, the error names the net, its columns and, for each track, what refused it, so the hints can be changed without reading the code.

TH34w2 and TH24comp each need one diffusion break. TH34w2's set network is A under B, C or D in parallel, beside D, C and B in series; its hold0 network is the dual of that, and its reset network takes C, B, A and D from ZN down. TH24comp's set network is A or B over C or D. Their row orders were chosen from the orders whose N and P rows line up gate for gate, as the ones with the fewest nets open at any column that then routed. Two TH24comp gates give the half adder's sum rails, as `tests/cases/behaviour/half_adder_sum_tb.v` shows on the Verilog models.

TH23 takes its set network as three series pairs (AB, AC and BC) and its hold0 network as their dual, so neither network has an internal node shared by three devices. Both rows then share diffusion from end to end with their gates in the same order.

Each device is drawn at its row's W (0.84 um N, 1.26 um P) and at L = 0.5 um. The assembler refuses any other W or L with an error that names the device, since the gate pitch and the rows are drawn for those sizes only. An output pin carries ANTENNADIFFAREA (the S/D diffusion on its net) beside each input's ANTENNAGATEAREA. Every hand-written CDL carries a `*.PININFO` line and a named `.ENDS`, as the kit's CDL does, and `make cells` stops on one that does not.

Every gate and S/D column lies on a vertical track (x = 0.24 + 0.48 j), at a gate pitch of 0.96 um. A pin is every li1 and met1 shape of its net, and the LEF lists those under its PIN and only other nets' shapes under OBS. The rails are pins on met1, and their li1 is an obstruction. Each pin offers at least two landing places on the vertical tracks, either on its met1 with room for a via from met2 or on its li1 with room for an mcon and its met1 pad. A pin that is wired within one column (an inverter's input) gets li1 over a row with two such places kept free while the channel is routed.

## Verilog views

| file | contents |
|---|---|
| `verilog/<cell>.v` | the model, with a sequential UDP for a threshold gate and a specify block for a logic cell |
| `verilog/<cell>.blackbox.v` | the module with its ports and directions and no body, marked `(* blackbox *)` |

`python3 -m ufncl.verilog` writes both from `cells/<cell>.behaviour.toml`. The UDP holds Y wherever an unknown input cannot change it, and gives x where it could. Each timing group of Y in the typical Liberty gives one specify path, with the `cell_rise` and `cell_fall` values at input slew 0.072 ns and load 0.010 pF. `make verilog` stops when that Liberty is missing, lacks a logic cell or lacks that grid point. `ufncl/libread.py` reads the Liberty.

## Planted faults

`signoff/ufncl.toml` lists the specification's three faults. Each is a patch whose first lines say that it is a deliberate test bug, and signoff remakes the copy's GDS with `make cells` before it judges it. All three are caught by lvs: `th34w2_weight_swap` (A and B exchanged in the TH34w2 source), `th24comp_ac_swap` (A and C exchanged in the TH24comp source) and `contacts_removed` (every contact of TH22's N-row ZN node left out). In three runs of `.ci/run` on clean clones of this change, the faults check took 11 to 12 s of a signoff stage of 35 to 43 s. Removing one of the two contacts of that node changes no signoff result (review row D3). `tests/cases/yield/one_contact_th22.patch` keeps that case for the yield checker.

## Layout

| folder | contents |
|---|---|
| `rules/sky130_thick.toml` | rule table with the kit minimum, our relaxed value and the kit's rule name, and the cell template |
| `ufncl/primitives/` | fingered FET, taps and the two-cut via stack |
| `ufncl/placer.py` | the rows of a cell source as columns, with shared diffusion, breaks and flip marks |
| `ufncl/devices.py` | rails, wells, implants, diffusion, contacts and gates of the placed columns |
| `ufncl/router/channel.py` | left-edge channel router with track windows, a weighted vertical constraint graph, doglegs and a search bounded by a count of tries |
| `ufncl/wiring.py` | the channel over tracks 1 to 9: track windows, stack forms solved column by column, trunks and pin landing places |
| `ufncl/assemble.py` | the three steps in turn, then the check of the whole cell with each net's shapes merged |
| `cells/` | cell sources, hand-written CDL schematics and behaviour tables |
| `tests/faults/` | the specification's planted faults, each a patch that `signoff run` applies to a copy before `make cells` |
| `lef/`, `verilog/` | committed LEF and Verilog views, each generated and copied by `make views` |
| `doc/design_review.rst` | the project's review table |

## Packages

Python 3.11 with gdstk, numpy, networkx and pytest from PyPI (`pyproject.toml`), and make and rsync from Debian. `.ci/run` installs them. Magic, Netgen, KLayout, Icarus Verilog, ngspice, `signoff` and the sky130A kit under `PDK_ROOT` come with the machine's image, and `.ci/run` stops when one is missing. Every package named in the specification is served.
