# fa_stage

`fa_stage.v` is the hand-written structural netlist of the block, first version. It holds one dual-rail NCL full adder, the half-adder sum P = X xor Y of the same operands, and completion detection of the outputs. The carry and sum gates follow the full adder of the floating-point multiplier paper (section 4.1.2, equation 2). The registers, reset, spares and `ki` of the architecture come later.

Every signal is dual-rail with rail 0 for a DATA 0 and rail 1 for a DATA 1. NULL is both rails deasserted, and a rail pair never asserts both. The netlist has no power ports, because the cell models tie their supplies without `USE_POWER_PINS`. Taps and fill are placed by the flow and are not in this netlist.

## Ports

| port | direction | meaning |
|---|---|---|
| `X0`, `X1` | input | operand X |
| `Y0`, `Y1` | input | operand Y |
| `Ci0`, `Ci1` | input | carry in |
| `S0`, `S1` | output | sum of X, Y and Ci |
| `Co0`, `Co1` | output | carry out of X, Y and Ci |
| `P0`, `P1` | output | P = X xor Y |
| `ko` | output | asserts once S, Co and P are all DATA, deasserts once all three are NULL |

## Instances

| instance | cell | A | B | C | D | Y |
|---|---|---|---|---|---|---|
| `carry0` | `ufncl_th23_1` | X0 | Y0 | Ci0 | | Co0 |
| `carry1` | `ufncl_th23_1` | X1 | Y1 | Ci1 | | Co1 |
| `sum0` | `ufncl_th34w2_1` | Co1 (weight 2) | X0 | Y0 | Ci0 | S0 |
| `sum1` | `ufncl_th34w2_1` | Co0 (weight 2) | X1 | Y1 | Ci1 | S1 |
| `propagate0` | `ufncl_th24comp_1` | X0 | Y1 | X1 | Y0 | P0 |
| `propagate1` | `ufncl_th24comp_1` | X0 | Y0 | X1 | Y1 | P1 |
| `complete_sc` | `ufncl_th24comp_1` | S0 | S1 | Co0 | Co1 | sum_carry_complete |
| `complete_ps` | `ufncl_th24comp_1` | P0 | P1 | S0 | S1 | propagate_sum_complete |
| `complete` | `ufncl_th22_1` | sum_carry_complete | propagate_sum_complete | | | ko |

A TH24comp asserts on AC + BC + AD + BD, which is (A + B)(C + D). So `propagate0` gives (X0 + Y1)(X1 + Y0) = X0 Y0 + X1 Y1 and `propagate1` gives (X0 + Y0)(X1 + Y1) = X0 Y1 + X1 Y0, since X0 X1 and Y0 Y1 never occur. `complete_sc` gives (S0 + S1)(Co0 + Co1) and `complete_ps` gives (P0 + P1)(S0 + S1). Each gate deasserts only when all its inputs are NULL, so `ko` deasserts only once every output is NULL.

## Bench

`make block-tb` compiles `fa_stage_tb.v` with the netlist and the committed models `verilog/ufncl_*_1.v` (Icarus, `-g2012 -gspecify`) into `build/block_tb/fa_stage/` and runs it. The target fails unless the last line is `fa_stage_tb: PASS 8 of 8 DATA vectors`. `make block-tb NETLIST=build/block/6_final.v` runs the same bench on the routed netlist into `build/block_tb/6_final/`, and `make test` runs both.

The bench applies each of the eight inputs of X, Y and Ci as DATA, one operand at a time, and waits for `ko`. It then applies NULL and waits for `ko` to deassert. A wait gives up after `WAIT_STEPS` steps of 0.01 ns (2000 by default), so a dead netlist fails and the run ends.

| check | when |
|---|---|
| S, Co and P against dual-rail truth | once `ko` asserts |
| every output NULL | once `ko` deasserts |
| no output asserts both rails | at any time |
| `ko` asserts only with S, Co and P all DATA | at any time |
| `ko` deasserts only with S, Co and P all NULL | at any time |
| no rail falls under DATA or rises under NULL | at any time |
| `ko` waits for each of S, Co and P | that output held by force through a whole wait, under DATA and under NULL |

The last check is needed because with the typical specify delays P completes before S and resets before S in every vector. A completion gate that leaves out P then passes all eight vectors, and only the held P shows it (`tests/cases/fa_stage/completion_without_propagate.patch`).

The bench prints one line per vector with the rails of S, Co and P (rail 1 first) and the time from the first operand to `ko`, one line per held output, and a last line. On a failure it calls `$fatal`.

## Place and route

`make block` routes this netlist on our own platform in `platform/ufncl/` with the settings of `config.mk` and `fa_stage.sdc`. The SDC holds only a virtual clock and input and output delays, because the block has no clock, and its STA reports are information only. The project's README describes the platform and gives the block's figures.

## Comparing with the routed netlist

`python3 -m ufncl.block.netcompare block/fa_stage.v ROUTED --lef lef/*.lef` compares the ports, instances and pin connections of the hand netlist with a routed one, such as the flow's `6_final.v`. Instances whose master has the LEF class CORE WELLTAP or CORE SPACER are left out. It exits with 0 when the two are equal, 1 with each difference printed, and 2 when a file cannot be read. A file cannot be read when it is garbled or truncated, holds a statement that the parser does not know, or names a master with no LEF or a pin that its LEF does not hold. `make block` makes the same comparison after every flow run.

| netlist construct | how it is compared |
|---|---|
| plain alias, `assign a = b;` with a net on each side | the two names become one net |
| any other assign | a difference, also when both files hold it |
| escaped name `\n[0] ` and bit `n[0]` of a vector | the same net `n[0]`, as OpenSTA writes either |
| both of those in one file | refused, since they would merge two nets |
| net used without a declaration | an implicit scalar wire, as in Verilog |
| internal net | matched by name, since the flow keeps the hand netlist's names |
| a net joined to ports | named by those ports |
| pin written as `.A()` | the same as a pin left out, unconnected |
