# ufncl_thick

ufncl_thick is a library of thick-oxide NULL convention logic (NCL) threshold gates for SKY130. The cells run at 3.3 V on `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` only, and they serve delay-insensitive control logic. Every layout is generated from a cell source in `cells/` by our own device primitives, placer and left-edge channel router. No shape is drawn by hand and no kit cell is copied.

## Commands

| command | what it does |
|---|---|
| `make` | builds the library under `build/`: GDS, Magic .mag, LEF and a figure report for each cell, the Liberty of both CI corners, the Verilog views and the hold bench |
| `make test` | runs pytest, rebuilds every cell, characterises both CI corners, compares the hold bench with the typical Liberty's leakage, places and routes the block, runs the block's Icarus bench on the hand and the routed netlist, writes the Verilog views and runs `signoff run signoff/ufncl.toml`, with the time of each stage, then prints `signoff/pending` |

The steps can also be run alone. `make cells` draws the cells, `make characterise` extracts them with `signoff extract` and characterises both corners in parallel, `make characterise CELL=ufncl_th22_1` characterises one cell at the typical corner into `build/char/tt_025C_3v30/partial.lib`, and `make verilog` writes each cell's Verilog model and blackbox into `build/verilog/`. `make block` places and routes `block/fa_stage.v` into `build/block/` and checks its loads at both CI corners, and `make block-tb` runs its Icarus bench on the hand netlist, or on the routed one with `NETLIST=build/block/6_final.v` (see the block section below). `make hold` writes the hold and quiescent bench into `build/hold/`, and `make liberty-check` holds the typical Liberty's leakage to the hold bench and to a hand calculation of INV. `make views` copies the built LEF, Liberty, Verilog models and blackboxes and the hold bench over the committed copies in `lef/`, `lib/`, `verilog/` and `benches/hold/`. Signoff holds the committed views to the rebuilt ones, so a view that is not copied after a change fails CI.

`make cells` always draws. Every other step runs only when one of its inputs is newer than its output, so `make test` after `make` draws once and characterises nothing. The Liberty depends on the extracted netlists, the cell reports (for the area), every file in `cells/`, `rules/characterisation.toml`, the corner list and the characteriser's code, so `make views` after a change to any of them characterises again. The build writes a GDS, LEF or report only when its bytes change, and a GDS carries a fixed timestamp, so two builds of one source give the same bytes and an unchanged cell is not extracted again.

A step that fails says why and leaves nothing that a later step could take as current.

| failure | what `make` prints | what is left |
|---|---|---|
| `PDK_ROOT` unset or naming no kit | the kit file that is missing (`.../sky130A/libs.tech/magic/sky130A.magicrc`) | nothing, the check comes before any drawing |
| `magic` not on PATH | `magic is not on PATH` | nothing |
| Magic fails on a cell, or saves a .mag without the kit's technology or with no painted layer | the cell, the reason and the last lines of its Magic log | no .mag of that cell |
| a cell source, CDL or layout step fails | `FAIL` with the cell and the reason, which names the file and the device, key or rule | none of that cell's GDS, LEF, report, .mag or extracted netlist |
| a cell source is deleted | the outputs removed | none of its files under `build/` |
| a characterisation stops | the corner and the reason | no Liberty, `partial.lib` or `results.json` of that corner |
| `FLOW_HOME` unset or holding no flow Makefile, or `openroad`, `yosys` or `klayout` not on PATH | what is missing | no `6_final` file or `figures.json` in `build/block/`, the check comes before the flow |
| a view of the library is missing when `make block` starts | each missing file | the same |
| a stage of the flow fails | the stage, its exit code and the last lines of its log under `build/block/flow/` | the same |
| detailed routing leaves a violation, or the flow's metrics cannot be read | the count, or the metrics file and key | the same |
| the routed netlist differs from the hand netlist | each port, instance or pin that differs | the same |
| a routed net breaks a Liberty limit at either CI corner, or a driving pin has no limit or no finite slew | the corner, the net, the driving pin, its load or slew and the limit | the same |
| the load check cannot run, because a Liberty or the routed database is missing, OpenSTA stops or takes more than 120 s, or a line of its printout cannot be read | the corner and the reason, with the last lines of OpenSTA's printout when it stopped | the same |

Liberty, results and views are written through a temporary name, so an interrupted write never leaves a part under the real name. The rule table must hold exactly the rules that `ufncl/rules.py` lists, with a number for each value.

## Sign-off

The project needs the `signoff` command of this machine's image. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the one list of what is not met yet. That list also names every cell, fault and proof of the specification that is not built.

## Cells

| cell | function | width | channel density | tracks used | transistors |
|---|---|---|---|---|---|
| `ufncl_th22_1` | Y asserts when A and B are asserted and deasserts when both are deasserted | 15 sites (7.2 um) | 6, at column 4 | 1, 4, 6, 7, 9 | 12 |
| `ufncl_th23_1` | Y asserts when two of A, B and C are asserted and deasserts when all three are deasserted | 25 sites (12.0 um) | 8, at column 8 | 1, 2, 3, 5, 6, 7, 9 | 22 |
| `ufncl_th34w2_1` | Y asserts when 2A + B + C + D reaches 3 (A weighs 2) and deasserts when all four are deasserted | 31 sites (14.88 um) | 8, at column 14 | 1, 3, 4, 6, 7, 9 | 26 |
| `ufncl_th24comp_1` | Y asserts on AC + BC + AD + BD and deasserts when all four are deasserted | 25 sites (12.0 um) | 7, at column 7 | 1, 2, 3, 5, 6, 7, 8, 9 | 20 |
| `ufncl_th22n_1` | TH22 whose RST, when asserted, forces Y to NULL (0) whatever A and B are | 25 sites (12.0 um) | 6, at column 7 | 1, 3, 5, 7, 9 | 18 |
| `ufncl_nor2_1` | Y = !(A + B), the acknowledge of a dual-rail bit | 7 sites (3.36 um) | 2, at column 2 | 9 | 4 |
| `ufncl_inv_1` | Y = !A | 5 sites (2.4 um) | 0 | none | 2 |
| `ufncl_tap_1` | n-well and substrate taps for the tapless row cells (LEF class CORE WELLTAP) | 3 sites (1.44 um) | | | 0 |
| `ufncl_fill_1` | rails, n-well, implants and the thick-oxide marker with no device, for every gap of a routed row (LEF class CORE SPACER) | 1 site (0.48 um) | | | 0 |

The figures are those that the `make cells` run of `.ci/run` on a clean clone of this change wrote into `build/reports/<cell>.json`. The channel density of a column counts each trunk that passes it as one track and each stack in it as the two tracks that it covers. A source with no device draws a tap cell when it lists taps and a spacer otherwise, each `sites` wide. The remaining cells of the library stand in `signoff/pending`. The site is `ufncl_site` (0.48 by 4.07 um, `lef/ufncl_site.lef`).

The placement hints of a cell source give the left-to-right device order of each row, with `"|"` for a diffusion break, and a `flip` list of devices whose source and drain sides are exchanged. When a cell does not route, the error names the net, its columns and, for each track, what refused it, so the hints can be changed without reading the code.

TH34w2 and TH24comp each need one diffusion break. TH34w2's set network is A under B, C or D in parallel, beside D, C and B in series; its hold0 network is the dual of that, and its reset network takes C, B, A and D from ZN down. TH24comp's set network is A or B over C or D. Their row orders were chosen from the orders whose N and P rows line up gate for gate, as the ones with the fewest nets open at any column that then routed. Two TH24comp gates give the half adder's sum rails, as `tests/cases/behaviour/half_adder_sum_tb.v` shows on the Verilog models.

TH23 takes its set network as three series pairs (AB, AC and BC) and its hold0 network as their dual, so neither network has an internal node shared by three devices. Both rows then share diffusion from end to end with their gates in the same order.

TH22n is TH22 with two more devices, the RST inverter and a feedback inverter, 18 devices in all. RSTB, the inverse of RST, gates a PMOS from VPWR to ZN and an NMOS footer between VGND and the common source node of the set and hold1 networks. While RST is asserted the footer is off, so no path pulls ZN low, and the PMOS holds ZN high, so Y is 0 in every state of A, B and Y and no network fights another. The hold networks take their gate from FB, the output of the feedback inverter on ZN, and not from Y. When RST falls the footer turns on again at once, and a hold1 network gated by Y would pull ZN low again while a loaded Y is still falling, so the pulse that resets the cell would grow with the load on Y. FB carries only the hold gates, so the reset is over once FB has fallen, whatever Y drives (review row K1). Each of its rows needs two diffusion breaks, and no order of the 18 devices with one break lines up the gate columns of both rows.

Each device is drawn at its row's W (0.84 um N, 1.26 um P) and at L = 0.5 um. The assembler refuses any other W or L with an error that names the device, since the gate pitch and the rows are drawn for those sizes only. An output pin carries ANTENNADIFFAREA (the S/D diffusion on its net) beside each input's ANTENNAGATEAREA. Every hand-written CDL carries a `*.PININFO` line and a named `.ENDS`, as the kit's CDL does, and `make cells` stops on one that does not.

Every gate and S/D column lies on a vertical track (x = 0.24 + 0.48 j), at a gate pitch of 0.96 um. A pin is every li1 and met1 shape of its net, and the LEF lists those under its PIN and only other nets' shapes under OBS. The rails are pins on met1, and their li1 is an obstruction. Each pin offers at least two landing places on the vertical tracks, either on its met1 with room for a via from met2 or on its li1 with room for an mcon and its met1 pad. A pin that is wired within one column (an inverter's input) gets li1 over a row with two such places kept free while the channel is routed.

## Characterisation

`python3 -m ufncl.characterise --corner NAME` writes one ngspice deck for the corner and runs it as one session (`ngspice -b`, one thread). The deck sources a fixture circuit for each logic cell in turn. Each circuit includes the corner's model files from the kit's `libs.tech/combined` directly and the netlist that `signoff extract` wrote (`build/extracted/<cell>.spice`). The corners come from `signoff/ufncl.limits.toml`, and the grid, thresholds, tolerances and timeline from `rules/characterisation.toml`.

| measurement | how |
|---|---|
| set arc | the side inputs rise and are held for 1 us, then the input that completes the threshold rises, with any reset pin held low |
| reset arc | in the same run the side inputs fall, Y holds for 1 us, then that input falls last |
| combinational arc | the other inputs are held in a side state in which the pin moves Y, and the pin rises and then falls, each edge after 1 us |
| reset-pin arc | every data input rises, those outside a held state with Y at 1 fall, and 1 us later RST rises. Where that state sets Y, RST falls again 1 us later (the release) |
| delay and slew | from a straight ramp drawn through collinear points, delays at 50 % of VDD and slews from 20 % to 80 % |
| energy | supply charge over the window times VDD, less the cell's mean leakage and, on the edge where Y rises, the load's CV² |
| pin capacitance | charge over swing of the pin's source, rising and falling alone with the other inputs low |
| leakage | each input vector with each value of Y that it can hold, read after 1 ms at the gmin of `[leakage]` (1e-16 S). Y at 0 is reached from all inputs low, Y at 1 from every data input high with the reset pin low, and a combinational cell starts in the vector |
| input energy | every input with every side state in which both its edges leave Y as it is, rising and then falling 1 us apart at each input slew. The supply charge of each edge times VDD, less the cell's mean leakage, is written as `internal_power` of the input pin under that side state's `when`, one group a side state |
| reset pulse | from every held state with Y at 1, with RST edges of 0.072 ns (20 to 80 %) and 0.001 pF on Y, a long RST pulse gives Y's delay, then 12 halvings between one ramp and 5 ns find the shortest pulse after which Y falls with at most 1 % more delay and stays at 0. The width written resets the cell at every load of the index, 0.001 to 0.2 pF |

A set arc runs from every data input with every side state that lets exactly that input complete the threshold. A combinational arc runs from every input with every side state in which that input moves Y, and its timing sense comes from the function, so NOR2's A is measured with B low and is negative unate. An input that moves Y up in one side state and down in another is refused as not unate, and so is a combinational cell with more than one output. At each grid point the timing group of a data pin holds the side state with the longest delay, so no `when` is written, except that the data pins of a gate with a reset pin carry `when` and `sdf_cond` `!RST` in their timing and internal power groups. The reset pin's groups are written one per held state, as described below. `results.json` also keeps the tables of each side state under `states`. A slow edge into an inverting cell can move Y past 50 % before the input gets there, so a delay may be negative (Y falling in INV and NOR2 at the two slowest slews and the smallest loads), and only the slews must be positive. The grid is six input slews (0.026 to 2.5 ns) by seven loads (0.001 to 0.2 pF) at both corners, so that the nets of a routed block lie inside the tables. Every output carries `max_transition` 2.5 ns, the library's one limit in `[limits]` of `rules/characterisation.toml`, and each corner's own `max_capacitance`, the largest load at which no arc's output slew passes that limit. Between two loads of the index the slew is taken as linear in the load, and input slews past the limit are left out. A hotter corner reaches the same slew at a smaller load, so no corner takes another's limit. Each state-holding output is modelled by a `statetable` with the internal node `IQ`, whose inputs include the reset pin, a combinational output by its `function`, and the tap and the fill appear with their area and supply pins only. The tables come from states that have settled for 1 us, because the floating nodes of the networks keep charging for hundreds of ns and a 1 ns hold made TH34w2's reset 12 % faster at the slow corner (review row E1).

Leakage is read at the gmin of `[leakage]`, 1e-16 S. At ngspice's default of 1e-12 S the gmin current outweighed the devices (INV with A high read 10.9 pW, which is gmin times VDD squared), and even at 1e-15 S the off PMOS of that state leaked 6.5 fA at the typical corner against 3.3 fA of gmin. Signoff's leakage items compare the Liberty with its own runs at its configured gmin, so `signoff/ufncl.toml` gives them the same value under `[spice]`, and a test holds the two files to one number. `tests/flow/test_inv_leakage.py`, run by `make liberty-check`, works each state of INV from its extracted netlist. The device with the whole supply across its channel is simulated alone in an `.op`, its current from the supply must lie within 10 % of the Liberty's figure, and the gmin current of every junction with a voltage across it must stay under a tenth of that figure.

| INV state at `tt_025C_3v30` | off device alone | Liberty | gmin current |
|---|---|---|---|
| A low (Y high) | 12.14 pW | 12.14 pW | 1.1 fW |
| A high (Y low) | 22.9 fW | 23.1 fW | 1.1 fW (4.7 %) |

The figures come from these checks, run once in the development checkout on the build of the `.ci/run` of commit 7d37ed7.

| cell | corner | set delay (ns) | reset delay (ns) | set energy (pJ) | reset energy (pJ) | pin capacitance (fF) |
|---|---|---|---|---|---|---|
| `ufncl_th22_1` | `tt_025C_3v30` | 0.364 to 0.375 | 0.428 to 0.431 | 0.063 to 0.077 | 0.172 to 0.180 | A 7.2, B 8.1 |
| `ufncl_th22_1` | `ss_100C_3v00` | 0.518 to 0.529 | 0.600 to 0.603 | 0.054 to 0.065 | 0.142 to 0.148 | A 7.1, B 8.0 |
| `ufncl_th23_1` | `tt_025C_3v30` | 0.469 to 0.507 | 0.667 to 0.708 | 0.070 to 0.099 | 0.231 to 0.238 | A 11.0, B 11.7, C 12.0 |
| `ufncl_th23_1` | `ss_100C_3v00` | 0.674 to 0.722 | 0.951 to 1.012 | 0.061 to 0.084 | 0.188 to 0.196 | A 10.8, B 11.5, C 11.8 |
| `ufncl_th34w2_1` | `tt_025C_3v30` | 0.586 to 0.842 | 0.962 to 1.156 | 0.081 to 0.094 | 0.357 to 0.410 | A 8.0, B 11.3, C 10.7, D 11.0 |
| `ufncl_th34w2_1` | `ss_100C_3v00` | 0.842 to 1.244 | 1.405 to 1.663 | 0.067 to 0.080 | 0.293 to 0.332 | A 7.9, B 11.2, C 10.6, D 10.9 |
| `ufncl_th24comp_1` | `tt_025C_3v30` | 0.519 to 0.586 | 0.738 to 0.869 | 0.090 to 0.104 | 0.208 to 0.240 | A 7.4, B 6.9, C 7.6, D 8.2 |
| `ufncl_th24comp_1` | `ss_100C_3v00` | 0.745 to 0.844 | 1.067 to 1.264 | 0.076 to 0.088 | 0.171 to 0.198 | A 7.3, B 6.8, C 7.5, D 8.1 |

Each figure is at an input slew of 0.072 ns and a load of 0.010 pF, as the range over the cell's input pins, and the capacitance is the mean of rise and fall. They come from `build/char/<corner>/results.json` of the `make characterise` run, made in the development checkout, of the change that drew every measured edge through collinear points (review row K2), which gave the committed Liberty files.

The reset pin has one timing group for each held state of the data inputs in which Y is 1, under a `when` that names that state (`A&B`, `!A&B` and `A&!B` for TH22n), with `timing_type : combinational` and `timing_sense : negative_unate`, because our RST is active high. Each holds RST rising to Y falling, and the group of a state that sets Y (`A&B`) also holds the release, RST falling to Y rising. The kit writes RESET_B of `sky130_fd_sc_hd__dlrtp_1` as one `clear` group with both edges, but OpenSTA builds only the arc of RST rising from such a group, so the timing of a block would not see the release (review row E6).

RST also carries a `min_pulse_width` timing group, and TH22n's Verilog model the matching `$width` check. The width written is the longest of the shortest pulses over the held states, with a 5 % margin, rounded up to 1 ps. Signoff's arcs check runs the cell at that width and 30 % short of it, so the margin must stay well under 43 %. A state with A = B = 1 is left out, because the set network sets Y again as RST falls, so no pulse there can leave Y at 0. In the `make characterise` run of the change that gave TH22n its feedback inverter, made in the development checkout, the shortest working pulses were 0.236 ns (A held) and 0.234 ns (B held) at the typical corner and 0.330 and 0.326 ns at the slow one, so the Liberty gives 0.248 and 0.347 ns. Each width resets the cell with any load of the index on Y, from 0.001 to 0.2 pF, when RST rises and falls in 0.072 ns. In the signoff run that followed, the arcs check found the cell working at 263.1 ps and disturbed at 173.6 ps at the typical corner, and working at 369.2 ps and disturbed at 242.9 ps at the slow one.

The reset pulse bench (`python3 -m ufncl.reset_pulse`, a command bench of `signoff/ufncl.toml`) applies the Liberty's width of each corner from every held state with Y at 1, at every load of the index below the output's `max_capacitance` and at `max_capacitance` itself. The row `reset_pulse_loaded` requires Y to end within the settled band (2 % of VDD) of 0 V after every such pulse. The bench reads the width and the limit from the committed Liberty and takes the held states, edges and timeline from the characteriser. In a scan of widths in 10 ps steps on the extracted netlist, made once in the development checkout, the shortest pulse that left Y at 0 was 0.24 ns at 1 fF and 0.23 ns at 10 fF, 50 fF, `max_capacitance` and 0.2 pF at the typical corner, and 0.33 and 0.32 ns at the slow one, so the lightest load needs the longest pulse.

An input edge that leaves Y as it is moves little charge, and most of it flows through the gate overlap of the devices that the input drives. The rising edge of a PMOS gate pushes charge back into VPWR, so a rising figure can be negative, and the sum of both edges is the energy spent. With ngspice's own steps, TH22's A edges with B and Y low read −38.4 and 42.8 fJ, against −43.6 and 46.8 fJ at a 5 ps step (runs made once in the development checkout). The characteriser therefore draws each such edge through 20 collinear points with breakpoints after it, which gave −43.5 and 47.1 fJ, as the typical Liberty of the `.ci/run` of commit 7d37ed7 does. `tests/flow/test_input_energy.py` toggles that input, and TH34w2's A with B and C high, D low and Y at 1, in decks written in the test with a 5 ps step, and holds both edges of the typical Liberty to them within 5 %. The arcs draw their measured edges the same way (see below).

| cell | corner | arc | Y rise (ns) | Y fall (ns) | pin capacitance (fF) |
|---|---|---|---|---|---|
| `ufncl_th22n_1` | `tt_025C_3v30` | A and B, `when !RST` | 0.505 to 0.522 | 0.528 to 0.537 | A 7.4, B 7.8, RST 4.5 |
| `ufncl_th22n_1` | `tt_025C_3v30` | RST | 0.641 (release) | 0.426, 0.429, 0.450 (A B = 10, 01, 11) | |
| `ufncl_th22n_1` | `ss_100C_3v00` | A and B, `when !RST` | 0.743 to 0.765 | 0.743 to 0.755 | A 7.3, B 7.7, RST 4.4 |
| `ufncl_th22n_1` | `ss_100C_3v00` | RST | 0.931 (release) | 0.588, 0.593, 0.621 (A B = 10, 01, 11) | |
| `ufncl_nor2_1` | `tt_025C_3v30` | A and B | 0.266 to 0.287 | 0.109 to 0.119 | A 4.2, B 4.4 |
| `ufncl_nor2_1` | `ss_100C_3v00` | A and B | 0.366 to 0.396 | 0.143 to 0.157 | A 4.2, B 4.3 |
| `ufncl_inv_1` | `tt_025C_3v30` | A | 0.145 | 0.101 | A 4.3 |
| `ufncl_inv_1` | `ss_100C_3v00` | A | 0.190 | 0.134 | A 4.2 |

These figures, at the same grid point, come from the same run. The feedback inverter of TH22n loads ZN, so A and B set and reset Y 6 to 13 % later than they did without it. Each deck holds 2,421 transient runs: 1,680 for the arcs, 19 for pin capacitance, 78 for leakage states, 618 for input energies and two pulse searches of 13 runs each. In the `.ci/run` of commit 4496fdf on a clean clone, on two cores (`taskset -c 0,1`), the corners took 533 s (typical) and 522 s (slow) in parallel, within a stage of 539 s, over the plan's budget of 5 minutes a corner, and the whole run took 20 minutes. Timed in pairs on this machine, three runs each, TH22 alone at the slow corner took a median of 12.7 s of processor time against 7.2 s before the measured edges were drawn through points and `chgtol` was lowered, 1.70 times as long.

Every measured input edge, in the arcs as in the input energies, is drawn through 20 collinear points with breakpoints after it, and the step control runs at a `chgtol` of 1e-15 C, a tenth of ngspice's default. With a plain ramp and the default, ngspice's steps grow to about 120 ps over a 2.5 ns edge into the smallest load, whose nodes hold a few femtocoulombs, so a delay there can be several picoseconds off, and the supply charge of an edge comes out up to 13 % small. The fine-step bench (`python3 -m ufncl.fine_step`, a command bench of `signoff/ufncl.toml`) runs the characteriser's own arc runs in which the output falls, at 2.5 ns and 0.001 pF, with a flat source whose breakpoints hold ngspice to the 1 ps step of `[fine_step]` through each falling edge. The rows `fine_step_inv` and `fine_step_nor2` hold the Liberty's `cell_fall` of each pin to the larger of 5 % and 2 ps of that run.

| bench run | corner | Liberty (ps) | 1 ps step (ps) | share of the bound |
|---|---|---|---|---|
| INV, A | `tt_025C_3v30` | −103.365 | −103.109 | 0.050 |
| INV, A | `ss_100C_3v00` | 8.787 | 9.002 | 0.107 |
| NOR2, A | `tt_025C_3v30` | −55.166 | −54.711 | 0.166 |
| NOR2, B | `tt_025C_3v30` | −183.493 | −183.034 | 0.050 |
| NOR2, A | `ss_100C_3v00` | 86.729 | 87.455 | 0.166 |
| NOR2, B | `ss_100C_3v00` | −44.864 | −44.248 | 0.278 |

These come from `signoff sim` of the two benches in the development checkout on that Liberty. Runs of INV and NOR2 held to a 1 ps step through both edges, at every input slew and at 0.001, 0.01 and 0.2 pF, made once in the development checkout, put every delay and slew of the Liberty within 0.28 of that bound at both corners, where the Liberty made with ngspice's own steps reached 1.17 (INV's fall at 1.296 ns and 0.001 pF, −8.32 against −5.97 ps at the typical corner). INV's energy with Y falling at 0.072 ns and 10 fF now lies within 0.5 % of such a run, −6.868 against −6.900 fJ at the typical corner and −4.851 against −4.874 fJ at the slow one. The same study of TH22 was stopped unfinished after 40 minutes, because a 1 ps step through the long windows of its heaviest loads is slow.

| output `max_capacitance` (pF) | `tt_025C_3v30` | `ss_100C_3v00` |
|---|---|---|
| `ufncl_th22_1` | 0.190 | 0.138 |
| `ufncl_th23_1` | 0.189 | 0.137 |
| `ufncl_th34w2_1` | 0.187 | 0.133 |
| `ufncl_th24comp_1` | 0.190 | 0.137 |
| `ufncl_th22n_1` | 0.194 | 0.141 |
| `ufncl_nor2_1` | 0.095 | 0.067 |
| `ufncl_inv_1` | 0.187 | 0.136 |

These limits come from the committed Liberty files, which the `make characterise` run of the figures above wrote. NOR2's pull-up is two PMOS in series, so its output reaches 2.5 ns at about half the load of the other cells.

## Verilog views

| file | contents |
|---|---|
| `verilog/<cell>.v` | the model, with a sequential UDP for a threshold gate and a specify block for a logic cell |
| `verilog/<cell>.blackbox.v` | the module with its ports and directions and no body, marked `(* blackbox *)` |

`python3 -m ufncl.verilog` writes both from `cells/<cell>.behaviour.toml`. The UDP holds Y wherever an unknown input cannot change it, and gives x where it could. Where the inputs decide Y whatever its state, an unknown Y takes that value too, so a reset pin clears a model that starts unknown. Each timing group of Y in the typical Liberty gives one specify path, with the `cell_rise` and `cell_fall` values at input slew 0.072 ns and load 0.010 pF. A group with a `when` gives a conditional path whose condition is the `when` written in Verilog, for example `if (~RST) (A +=> Y)`. A group with only one of the two tables gives a path with that one delay, which Verilog applies to both edges, as the kit's models do for their one-edge reset paths. A group may be `combinational` or, on the reset pin only, `clear` as the kit writes it. A `min_pulse_width` group of an input gives a `$width (posedge RST, W)` check in the same block. Icarus reads it and warns that it does not apply timing checks.

`make verilog` stops when that Liberty is missing, lacks a logic cell or lacks that grid point. It also stops when a `when` cannot be parsed or names anything but the other inputs, when two groups of one input share a `when` or can hold together, and when an input can move Y in a state where no group of that input holds or the group that holds lacks the table of that edge. Icarus would otherwise give such an edge no delay, or the shortest of the enabled paths. `ufncl/libread.py` reads the Liberty.

As in the kit's models, VGND, VNB, VPB and VPWR are ports only when `USE_POWER_PINS` is defined. Without it they are supply nets inside the module (`supply0` for VGND and VNB, `supply1` for VPB and VPWR), so a gate-level netlist that connects no supplies simulates. `tests/cases/behaviour/full_adder_netlist.v` is such a netlist, and its `_pg` twin connects the supplies under the define.

## Planted faults

`signoff/ufncl.toml` lists the specification's four faults. Each is a patch whose first lines say that it is a deliberate test bug, and signoff remakes the copy's GDS with `make cells` before it judges it. Three are caught by lvs: `th34w2_weight_swap` (A and B exchanged in the TH34w2 source), `th24comp_ac_swap` (A and C exchanged in the TH24comp source) and `contacts_removed` (every contact of TH22's N-row ZN node left out). `th23_hold1_removed` takes the hold1 network out of the TH23 source and schematic alike, so lvs still passes, and the `th23_hold` bench catches it. In those two runs of `.ci/run` the faults check took 25 and 24 s of a signoff stage of 70 and 72 s. Removing one of the two contacts of TH22's N-row ZN node changes no signoff result (review row D3). `tests/cases/yield/one_contact_th22.patch` keeps that case for the yield checker. Beside them stand the twelve hold and quiescent cases of the next section, each caught by a row of the hold bench.

## Hold and quiescent bench

A fault in a hold network often leaves every settled output right, so signoff's logic check passes it, while the gate loses its hysteresis or draws current between the rails. `benches/hold/hold.sp` takes every threshold gate through every stable state on the netlist that `signoff extract` writes, at both CI corners, and reads what the logic check cannot see. `python3 -m ufncl.hold deck` writes it into `build/hold/` from the behaviour files and cell sources, and `make views` copies it into `benches/hold/`. The code names no cell. A gate's held node is the net on the gates of the devices that drive its output (ZN in every gate of the library), and a source whose output devices take their gates from two nets or from a port is refused.

A stable state is an input vector with a value of Y that it can hold, reached as the characteriser reaches its leakage states (Y at 0 from every input low, Y at 1 from every data input high with the reset pin low). Run k of the deck takes every gate to its own k-th state at once, so a corner takes 23 runs, the number of TH34w2's states. In each state the bench reads these figures.

| figure | how it is read |
|---|---|
| supply current | the current of the gate's own VPWR and VPB source, 0.999 ms after the inputs moved, the moment at which the leakage states are read |
| input current | the DC current of each input's source at the same moment |
| ZN margin | one less ZN's distance from its rail as a share of VDD, before the pull and at its end, the worse of the two |
| hold ratio | only where Y is kept by hysteresis. After 100 nA pulls ZN towards the wrong rail for 1 us, Y/VDD at Y = 1 and 1 − Y/VDD at Y = 0 |

The currents are read at the characteriser's leakage gmin (1e-16 S), because ngspice's default of 1e-12 S across every junction is larger than the thick-oxide devices' own leakage. At 1 ms the floating nodes of the networks are still settling, and most of an input's current is the charge that they pull through the extracted coupling capacitors. In a run made once with a 5 ms settle, the worst input current at the typical corner fell from 0.61 to 0.023 pA, while the worst supply current stayed at 0.0143 nA. The deck prints one `@hold` line per state, and signoff then runs `python3 -m ufncl.hold summary` on its printout. The summary fails, and prints no figure, when the printout is missing, garbled or cut short or when any state is missing or read twice. Otherwise it prints the worst of each figure with the cell, the input vector and Y where it lies, then the worst of each figure within each cell.

| row of `signoff/ufncl.toml` | figure | bound |
|---|---|---|
| `hold_ratio` | `hold.hold_ratio` | at least 0.9, the value of the locked TH23 row |
| `hold_zn_margin` | `hold.zn_margin` | at least 0.9 |
| `hold_supply_current` | `hold.supply_current_share`, the largest supply current over `supply_limit_na` | at most 1 |
| `hold_input_current` | `hold.input_current_share`, the largest input current over `input_limit_na` | at most 1 |

Every built threshold gate meets every row at both CI corners. The worst of each figure within each cell, from the summary's printout (`build/signoff/ufncl/spec/hold/<corner>/post.log`) of the `.ci/run` of commit 7d37ed7 on a clean clone, run on two cores (`taskset -c 0,1`), is given below. The TH22n rows come from the signoff run of the change that gave it its feedback inverter, in the development checkout. The hold ratio rounds to 1.0000 in every held state, because the hold networks keep Y at its rail under the pull.

| cell | corner | hold ratio | smallest ZN margin | largest supply current (nA) | largest input current (pA) |
|---|---|---|---|---|---|
| `ufncl_th22_1` | `tt_025C_3v30` | 1.0000 | 0.9997 | 0.0074 | 0.008 |
| `ufncl_th22_1` | `ss_100C_3v00` | 1.0000 | 0.9995 | 0.112 | 0.000 |
| `ufncl_th22n_1` | `tt_025C_3v30` | 1.0000 | 0.9997 | 0.0111 | 0.021 |
| `ufncl_th22n_1` | `ss_100C_3v00` | 1.0000 | 0.9995 | 0.170 | 0.000 |
| `ufncl_th23_1` | `tt_025C_3v30` | 1.0000 | 0.9995 | 0.0115 | 0.015 |
| `ufncl_th23_1` | `ss_100C_3v00` | 1.0000 | 0.9992 | 0.179 | 0.348 |
| `ufncl_th24comp_1` | `tt_025C_3v30` | 1.0000 | 0.9995 | 0.0104 | 0.018 |
| `ufncl_th24comp_1` | `ss_100C_3v00` | 1.0000 | 0.9992 | 0.162 | 0.310 |
| `ufncl_th34w2_1` | `tt_025C_3v30` | 1.0000 | 0.9993 | 0.0143 | 0.612 |
| `ufncl_th34w2_1` | `ss_100C_3v00` | 1.0000 | 0.9989 | 0.224 | 0.246 |

In that run the deck held 72 states, 40 of them held by hysteresis, and the spec check of signoff took 57.1 s for both benches at both corners. ngspice alone took 6.0 s on the typical deck and 6.6 s on the slow one, in runs made once on one thread in the development checkout. With the twelve cases below as faults, the faults check took 273 s of a signoff stage of 355 s in the same run, where the four faults of the specification alone had taken 24 and 25 s before.

The two current limits are stated once, in the `[hold]` table of `rules/characterisation.toml`, and two stretch rows print the currents themselves in nA. The supply limit of 10 nA lies 45 times above the clean cells' worst state (0.224 nA, TH34w2 at `ss_100C_3v00`) and 1.9 times below the smallest current that a defect drew (18.8 nA, TH24comp with its hold0 network cut from ZN, at `tt_025C_3v30`), while networks that fight drew 44 to 100 uA. The input limit of 1 nA lies 1,600 times above the clean cells' worst pin (0.61 pA) and more than five decades below the 160 to 246 uA of an input wired into a network. These figures come from `signoff run signoff/ufncl.toml --only spec`, made once in the development checkout on the clean library and on a copy of the project with each case below applied, while the bench still read its currents at 1e-15 S. At 1e-16 S the clean worst states read the same to three digits.

The twelve cases below survived two random draws of design bugs, each made in a cell source and its CDL alike so that LVS still matches. Each is a `[[fault]]` of `signoff/ufncl.toml` with its patch in `tests/fixtures/survivors/`, and each names the row with the widest margin.

| case | row that must fail | its figure at the two CI corners |
|---|---|---|
| `th22_hold1_device_on_reset_node` | `hold_supply_current` | 44 to 69 uA, and a ZN margin of 0.62 to 0.63 |
| `th22_inputs_exchanged_on_mp1_and_mp5` | `hold_supply_current` | 64 to 98 uA, with Y right |
| `th23_hold1_source_on_input_b` | `hold_input_current` | 160 to 246 uA into input B |
| `th22_inputs_exchanged_on_mn5_and_mp4` | `hold_ratio` | 0 (within 1e-8) |
| `th22_hold0_source_on_zn` | `hold_ratio` | 0 |
| `th22n_hold_gate_on_set_node` | `hold_ratio` | 0, with 42 to 61 uA |
| `th24comp_hold0_device_on_set_node` | `hold_ratio` | 0, with 66 to 100 uA |
| `th24comp_hold0_cut_from_zn` | `hold_zn_margin` | 0.65 to 0.67, with 18.8 to 78.8 nA |
| `th34w2_hold0_gate_on_internal_node` | `hold_ratio` | 0 |
| `th34w2_hold0_device_removed` | `hold_ratio` | 0 |
| `th34w2_hold0_diode_connected` | `hold_zn_margin` | 0.748 to 0.749 at the end of the pull, where Y still holds |
| `th34w2_hold1_device_removed` | `hold_ratio` | 0 (within 2e-8) |

The diode-connected case is why the ZN margin is also read at the end of the pull. Before the pull its ZN lay at 0.96 of VDD at the typical corner and 0.876 at the slow one (review row I2).

`tests/flow/test_hold_leakage.py` compares the bench with a second simulation. `make liberty-check`, a stage of `make test` after characterisation, runs the bench's deck for TH22 on its extracted netlist at `tt_025C_3v30`, and every state's supply power must lie within 5 % of the typical Liberty's `leakage_power` under the same `when`. In the development checkout, at the gmin of 1e-16 S, the six states agreed within 0.03 %. Before the characteriser took that gmin, the same comparison at ngspice's default gmin agreed within 0.004 %, and the bench's own readings at 1e-15 S were 57 to 88 % lower than the Liberty's (4.5 pW against 38 pW with every input low).

TH23 also keeps its own bench, `benches/th23_hold.sp`, for the locked row `th23_hold`. It steps TH23 through every hold state at Y = 0 (one input asserted from NULL) and at Y = 1 (two inputs asserted, then one dropped), and in each it pulls ZN towards the wrong rail with 100 nA for 1 us. In the `.ci/run` of the change that added it, the clean cell read 1.000 at both CI corners, and the fault `th23_hold1_removed` read −1.3e-5 at the typical corner and −1.0e-5 at the slow one.

## The block

`block/fa_stage.v` is the hand-written netlist of the block, and `block/README.md` gives its ports, instances and bench. It is one NCL pipeline stage of 28 gates. X, Y and Ci pass through an input register of `ufncl_th22n_1`, the dual-rail full adder and an output register of `ufncl_th22n_1` that `ki` gates. Each register has a `ufncl_nor2_1` per bit and a `ufncl_th22_1` tree for its completion. The output register's completion gates the input register, and the input register's completion is `ko`. `rst_n` resets both registers to NULL through a `ufncl_inv_1`. The half-adder sum of the registered operands and the completion of S, Co and P stand beside the stage, with their own output `outputs_complete`. `make block` places and routes it through OpenROAD-flow-scripts (`$FLOW_HOME`) on our own platform in `platform/ufncl/`, with the design's settings in `block/config.mk`.

| platform file | what it does |
|---|---|
| `config.mk` | plain variables. `make block` copies the kit's technology LEF into `build/platform/` and writes the site, track, rail and tap rows of the rule table there as `template.tcl`, which the hooks read. The cells' LEF, GDS and typical Liberty come from `build/` |
| `make_tracks.tcl` | li1, met1 and met2 tracks on x = 0.24 + 0.48 j and y = 0.185 + 0.37 k, met3 to met5 on multiples of that grid |
| `dont_touch.tcl` | right after the netlist is read, connects the supplies and marks every instance and net of the netlist `dont_touch` |
| `keep_netlist.tcl` | turns every step that would add, remove or resize a cell into a message, sourced before each stage that has such a step |
| `tapcell.tcl` | one `ufncl_tap_1` every `tap_pitch` (28.8 um) of a row, staggered between rows |
| `pdn.tcl` | met1 follow-pins as wide as the rails, straps on met4 and met5 |
| `setRC.tcl` | wire parasitics from the technology LEF's own values |
| `ufncl.lyt` | the layer map for merging the routed DEF with the cells' GDS |

The fill cell `ufncl_fill_1` fills every gap after detailed routing. Without it the kit's 2.0 um spacing between thick-oxide n-wells (nwell.8) fails at every gap.

`global_connect` skips an instance or a net marked `dont_touch`, so the supplies are connected before the marks are set, and the supply nets are never marked. The floorplan moves a core corner that is off a whole row without stopping, so `make block` refuses a `DIE_AREA` or `CORE_AREA` corner off a whole site or row before the flow starts.

After the flow `make block` checks that detailed routing left no violation and compares `6_final.v` with the hand netlist (`ufncl/block/netcompare.py`, taps and fill left out by their LEF class). It then holds every routed net to the Liberty's limits at both CI corners (the load check below). Only then does it copy `6_final.odb`, `.gds`, `.v` and `.def` into `build/block/` with `figures.json`. Signoff's `routed` check then judges the merged GDS (`[routed]` in `signoff/ufncl.toml`).

| figure | value |
|---|---|
| gates from the netlist | 28 |
| taps and fills placed by the flow | 21 and 575 |
| core | 48.0 by 48.84 um (12 rows), 2344.32 um² |
| utilisation | 52.08 % |
| detailed-routing violations | 0 |
| routed wire length | 800 um |
| flow time, netlist to merged GDS, one thread | 252.3 s |

The figures come from `build/block/figures.json` and signoff's `report.json` of the `make block` and signoff runs of the change that gave TH22n its feedback inverter, made in the development checkout. In that run the `routed` check of signoff passed with 426 devices matched in LVS. The core area and utilisation agree with a hand calculation from the cells' areas (1221.0 um² of gates and taps in 48.0 by 48.84 um), and a sum of the routed segments in that run's `6_final.def`, made once by a short script, gave 800.6 um of wire (451.3 on met2, 230.7 on met1 and 118.6 on met3). Pin access takes most of the flow's time, and most of that goes to the large pins of TH34w2, TH24comp and TH23 (review row H5).

### Load check

The load check (`ufncl/block/loads.py`) runs `openroad -no_init -no_splash -threads 1 -exit <corner>.tcl` once for each CI corner, and each session reads only that corner's Liberty. The script reads `6_final.odb` of the flow's results, `block/fa_stage.sdc` for the port loads and `platform/ufncl/setRC.tcl`, then estimates the wire parasitics from the global routes with `estimate_parasitics -global_routing`, as the flow's own final report does. It prints `report_net` of every net and the rise and fall slews of each pin that drives it. The script and printout of each corner stay in `build/block/flow/loads/`.

| driving pin | load held to | slew held to |
|---|---|---|
| cell output | the pin's `max_capacitance`, else the library's `default_max_capacitance` | the pin's `max_transition`, else the library's `default_max_transition` |
| input port | nothing, as no Liberty pin drives it | the library's `default_max_transition` |

The load is the net's total capacitance, pins and wire, and the slew is the worse of the pin's rise and fall slews. A value equal to its limit passes. A pin with no limit fails, and so does a driving pin without a finite slew. A cell output with a slew of 0 also fails, because OpenSTA gives that slew to an output that no timing arc reaches, for example behind a disabled arc. A missing Liberty or routed database, an OpenSTA run that stops or takes more than 120 s, and a printout line that the check cannot read each fail the step. Every run prints the worst net of each limit at each corner, as a ratio of value to limit, and a passing run writes them into `figures.json` under `loads`. `python3 -m ufncl.block.loads` runs the same check by hand on `build/block/6_final.odb`.

The routed stage passes at both corners. The worst nets come from `build/block/figures.json` of the same `make block` run, where OpenSTA took 0.3 s at the typical corner and 0.5 s at the slow one.

| corner | limit | worst net | driving pin | value | limit |
|---|---|---|---|---|---|
| `tt_025C_3v30` | `max_capacitance` | `reset` | `reset_inverter/Y` | 54.99 fF | 185.79 fF |
| `tt_025C_3v30` | `max_transition` | `output_null` | `complete_output/Y` | 0.723 ns | 2.5 ns |
| `ss_100C_3v00` | `max_capacitance` | `reset` | `reset_inverter/Y` | 54.19 fF | 134.69 fF |
| `ss_100C_3v00` | `max_transition` | `output_null` | `complete_output/Y` | 0.973 ns | 2.5 ns |

Before the load index reached 0.2 pF, every output's `max_capacitance` was 0.05 pF and the check failed on four nets. These figures come from `python3 -m ufncl.block.loads` on a routed block and Liberty files copied from an earlier development run.

| net | driving pin | load at `tt_025C_3v30` | load at `ss_100C_3v00` |
|---|---|---|---|
| `output_null` | `complete_output/Y` | 58.38 fF | 58.79 fF |
| `reset` | `reset_inverter/Y` | 52.44 fF | 51.85 fF |
| `input_X1` | `register_X1/Y` | 50.90 fF | 50.34 fF |
| `input_Y1` | `register_Y1/Y` | 50.47 fF | 49.95 fF, within the limit |

The loads differ between corners because each Liberty gives its own input capacitances. OpenSTA's own verbose check of each pin (`report_check_types -max_capacitance -verbose`) gives the same load for all 28 cell outputs at both corners. Its violation count is 2 at each corner, as in the flow's `6_finish.rpt`, so it leaves out the register outputs above 50 fF. The worst slew over every pin of the block, loads included, is the slew of `complete_output/Y` itself at both corners.

## Adding a cell

A new cell needs three hand-written files in `cells/`, named after the cell (`ufncl_<function>_<drive>`), and a few lines elsewhere. A two-input gate is a good first case.

| file | contents |
|---|---|
| `cells/<cell>.toml` | the ports (inputs, then VGND, VNB, VPB, VPWR, then outputs), one `[[device]]` table per transistor with its drain, gate, source, body, W and L, and the `[placement]` hints |
| `cells/<cell>.cdl` | the schematic, typed apart from the source, with one `.SUBCKT` line in the port order above, a `*.PININFO` line right after it that gives each port its direction (`A:I`, `Y:O`, the supplies `:I`), the devices by their kit model names with W and L, and a `.ENDS` that names the cell |
| `cells/<cell>.behaviour.toml` | the function, which the Verilog model, the Liberty and the characteriser's arcs come from |

Every device is drawn at its row's W (0.84 um N, 1.26 um P) with L = 0.5 um, one finger each, with the NMOS body on VNB and the PMOS body on VPB. Net names are compared without case by LVS, so the CDL may write `zn` where the source writes `ZN`. A threshold gate with hysteresis has a set, hold1, reset and hold0 network around ZN and an output inverter, as `cells/ufncl_th22_1.toml` shows. A TH1n gate has no hysteresis of its own and needs only its set and reset networks and the output inverter.

The hints give the devices of each row from left to right (`n_row` and `p_row` in `[placement]`), with `"|"` where the diffusion breaks. The placer turns each device so that neighbours share an S/D net, and `flip = ["MN3"]` in the same table exchanges the sides that a device would get. The N and P gates of one column must belong to one input. Start from the order of an existing cell of the same shape and change it when the router says where it is stuck.

The behaviour table takes one of three forms.

| `function` | fields | example |
|---|---|---|
| `threshold` | `threshold`, `weights`, `set`, `reset`, and `reset_pin` for an input that forces Y to 0 | `ufncl_th22_1.behaviour.toml`, and TH12 as `threshold = 1`, `weights = { A = 1, B = 1 }`, `set = "A \| B"`, `reset = "all"` |
| `combinational` | `expression`, a table with one entry per output | `expression = { Y = "!(A \| B)" }` |
| `none` | none | `ufncl_tap_1.behaviour.toml` and `ufncl_fill_1.behaviour.toml` |

A `set` that is not a weighted count (TH24comp's) stands without `threshold` and `weights`. The characteriser takes both logic forms. A `combinational` cell must have one output in which every input is unate.

1. Run `make cells`. The cell is drawn into `build/` with a report of its width, density and tracks in `build/reports/<cell>.json`. A placement or routing failure names the net, the columns and what blocked each track.
2. Add the cell to `cells` in the `[library]` table of `signoff/ufncl.toml`, in any place of the list.
3. Run `make views`, which extracts, characterises both CI corners, writes the Verilog views and the hold bench and copies LEF, Liberty, Verilog and a threshold gate's new hold bench into `lef/`, `lib/`, `verilog/` and `benches/hold/`.
4. Copy the cell's group from `build/lib/ufncl_thick__tt_025C_3v30.lib` into `tests/cases/liberty/ufncl_thick__fixture.lib`, because the tests of the Verilog writer run on every behaviour file against that fixture.
5. Run `make test`. Every check of signoff must pass for the new cell.
6. Remove the cell's `unbuilt:cell:<cell>` row from `signoff/pending`. Rows may only be dropped or narrowed there, and a new row must start its reason with `tool:`. Signoff does not tell you that a row has nothing under it, so this step is yours to remember.
7. The routed block must use every row cell, so the new cell must appear in `block/fa_stage.v`, with its rows in `block/README.md`, and signoff's `routed` check fails until it does.
8. Give the cell a row in the table of cells and in the characterisation table above, from its report and `build/char/<corner>/results.json`, and bring the count of transient runs up to date.
9. Commit the three sources, the views, the fixture, `signoff/ufncl.toml`, `signoff/pending` and this README together.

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
| `ufncl/build.py` | `make cells`: the kit and Magic checked, each cell drawn and its GDS, LEF and report written when their bytes change, and the outputs of a failed or deleted cell removed |
| `ufncl/mag.py` | the kit's Magic start-up file, the read-back of each GDS into a .mag and the check of that .mag |
| `ufncl/characterise/` | arcs and states from the behaviour tables, the ngspice session of a corner and the reader of its printout |
| `ufncl/liberty.py` | the Liberty writer |
| `rules/characterisation.toml` | the characterisation grid, thresholds, tolerances, timeline, leakage gmin, output limit, reset pulse search, the hold bench's bounds and the fine-step bench's step and bound |
| `benches/` | the TH23 hold bench, and in `hold/` the generated hold and quiescent bench of every threshold gate |
| `ufncl/hold.py` | the hold bench's deck from the behaviour files and cell sources, and the summary that signoff runs on its printout |
| `ufncl/reset_pulse.py` | the reset pulse bench, which signoff runs as a command at each CI corner |
| `ufncl/fine_step.py` | the fine-step bench, which signoff runs as a command at each CI corner |
| `ufncl/command_bench.py` | the entry, environment and ngspice run that the command benches share |
| `ufncl/block/loads.py` | the load check of the routed block at both CI corners |
| `tests/flow/` | the checks of the built Liberty against the hold bench, hand decks and INV's off devices, run by `make liberty-check` |
| `block/` | the block's hand netlist, its flow settings and its README |
| `tb/` | the Icarus handshake bench of the block |
| `cells/` | cell sources, hand-written CDL schematics and behaviour tables |
| `tests/faults/` | the specification's planted faults, each a patch that `signoff run` applies to a copy before `make cells` |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog views, each generated and copied by `make views` |
| `doc/design_review.rst` | the project's review table |

## Packages

Python 3.11 with gdstk, numpy, networkx and pytest from PyPI (`pyproject.toml`), and make and rsync from Debian. `.ci/run` installs them. Magic, Netgen, KLayout, Icarus Verilog, ngspice, `signoff` and the sky130A kit under `PDK_ROOT` come with the machine's image, and `.ci/run` stops when one is missing. Every package named in the specification is served.
