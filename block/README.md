# fa_stage

`fa_stage.v` is the hand-written structural netlist of the block. It is one NCL pipeline stage: a dual-rail full adder between an input register and an output register. The carry and sum gates follow the full adder of the floating-point multiplier paper (section 4.1.2, equation 2). The half-adder sum P = X xor Y of the registered operands and its completion stand beside the stage.

Every data signal is dual-rail with rail 0 for a DATA 0 and rail 1 for a DATA 1. NULL is both rails deasserted, and a rail pair never asserts both. Each register rail is a `ufncl_th22n_1`, a C-element of the incoming rail and the register's gate, which `RST` forces to NULL. A `ufncl_nor2_1` over the two rails of each bit is 1 while the bit is NULL, and a tree of `ufncl_th22_1` over those gives the register's completion. It asserts once every bit is NULL, which asks for DATA, and deasserts once every bit is DATA, which asks for NULL.

The input register is gated by the output register's completion (`output_null`), so it takes a new DATA only once the output register is NULL and lets go of it only once the output register holds the sum. The output register is gated by `ki` from the next stage. The input register's completion is `ko`, the request to the stage before. `rst_n` goes through one `ufncl_inv_1` to every `RST`.

A typical cycle runs as follows. With both registers NULL and `ki` = 1, X, Y and Ci arrive as DATA and the input register takes them. `ko` falls once all three bits are DATA, the adder settles, and the output register takes S and Co. `output_null` then falls, so the input register takes the NULL that the stage before sends after `ko` fell. `ko` rises again, and the adder returns to NULL. Once the next stage lowers `ki`, the output register returns to NULL, `output_null` rises and the input register is ready for the next DATA.

`rst_n` must stay low until the NULL of the reset input register has passed the adder (the TH23 fall and then the TH34w2 fall). Otherwise the output register takes what the adder held before reset. In runs made once in the development checkout of the change that added the registers, with the committed models and their typical specify delays, the bench passed with `RESET_STEPS` = 205 (2.05 ns of reset) and failed with 204, where `outputs_complete` was still unknown when reset ended. The gates beside the registers have no reset and settle only once NULL has reached them. The bench holds reset for 500 steps (5 ns).

P and `outputs_complete` are not part of the handshake. The input register lets go of its DATA once the output register holds S and Co, so `complete_propagate_sum` sees P and S together only because the one propagate gate switches before the adder, the output register and its completion have let the input register go.

The netlist has no power ports, because the cell models tie their supplies without `USE_POWER_PINS`. Taps and fill are placed by the flow and are not in this netlist.

## Ports

| port | direction | rails | reset value | meaning |
|---|---|---|---|---|
| `X0`, `X1` | input | dual-rail | NULL, held by the stage before | operand X |
| `Y0`, `Y1` | input | dual-rail | NULL, held by the stage before | operand Y |
| `Ci0`, `Ci1` | input | dual-rail | NULL, held by the stage before | carry in |
| `ki` | input | single, 1 asks for DATA | 1, held by the next stage | gate of the output register |
| `rst_n` | input | single, active low | 0 | resets both registers to NULL |
| `S0`, `S1` | output | dual-rail | NULL | sum of X, Y and Ci, from the output register |
| `Co0`, `Co1` | output | dual-rail | NULL | carry out of X, Y and Ci, from the output register |
| `P0`, `P1` | output | dual-rail | NULL | P = X xor Y of the input register |
| `ko` | output | single, 1 asks for DATA | 1 | completion of the input register |
| `outputs_complete` | output | single | 0 | asserts once S, Co and P are all DATA and deasserts once all three are NULL |

## Instances

| cell | instances |
|---|---|
| `ufncl_th22n_1` | 10 |
| `ufncl_nor2_1` | 5 |
| `ufncl_th22_1` | 4 |
| `ufncl_th24comp_1` | 4 |
| `ufncl_th23_1` | 2 |
| `ufncl_th34w2_1` | 2 |
| `ufncl_inv_1` | 1 |
| all | 28 |

| instance | cell | A | B | C or RST | D | Y |
|---|---|---|---|---|---|---|
| `reset_inverter` | `ufncl_inv_1` | rst_n | | | | reset |
| `register_X0` | `ufncl_th22n_1` | X0 | output_null | reset | | input_X0 |
| `register_X1` | `ufncl_th22n_1` | X1 | output_null | reset | | input_X1 |
| `register_Y0` | `ufncl_th22n_1` | Y0 | output_null | reset | | input_Y0 |
| `register_Y1` | `ufncl_th22n_1` | Y1 | output_null | reset | | input_Y1 |
| `register_Ci0` | `ufncl_th22n_1` | Ci0 | output_null | reset | | input_Ci0 |
| `register_Ci1` | `ufncl_th22n_1` | Ci1 | output_null | reset | | input_Ci1 |
| `acknowledge_X` | `ufncl_nor2_1` | input_X0 | input_X1 | | | X_null |
| `acknowledge_Y` | `ufncl_nor2_1` | input_Y0 | input_Y1 | | | Y_null |
| `acknowledge_Ci` | `ufncl_nor2_1` | input_Ci0 | input_Ci1 | | | Ci_null |
| `complete_operands` | `ufncl_th22_1` | X_null | Y_null | | | operands_null |
| `complete_input` | `ufncl_th22_1` | operands_null | Ci_null | | | ko |
| `carry0` | `ufncl_th23_1` | input_X0 | input_Y0 | input_Ci0 | | adder_Co0 |
| `carry1` | `ufncl_th23_1` | input_X1 | input_Y1 | input_Ci1 | | adder_Co1 |
| `sum0` | `ufncl_th34w2_1` | adder_Co1 (weight 2) | input_X0 | input_Y0 | input_Ci0 | adder_S0 |
| `sum1` | `ufncl_th34w2_1` | adder_Co0 (weight 2) | input_X1 | input_Y1 | input_Ci1 | adder_S1 |
| `register_S0` | `ufncl_th22n_1` | adder_S0 | ki | reset | | S0 |
| `register_S1` | `ufncl_th22n_1` | adder_S1 | ki | reset | | S1 |
| `register_Co0` | `ufncl_th22n_1` | adder_Co0 | ki | reset | | Co0 |
| `register_Co1` | `ufncl_th22n_1` | adder_Co1 | ki | reset | | Co1 |
| `acknowledge_S` | `ufncl_nor2_1` | S0 | S1 | | | S_null |
| `acknowledge_Co` | `ufncl_nor2_1` | Co0 | Co1 | | | Co_null |
| `complete_output` | `ufncl_th22_1` | S_null | Co_null | | | output_null |
| `propagate0` | `ufncl_th24comp_1` | input_X0 | input_Y1 | input_X1 | input_Y0 | P0 |
| `propagate1` | `ufncl_th24comp_1` | input_X0 | input_Y0 | input_X1 | input_Y1 | P1 |
| `complete_sum_carry` | `ufncl_th24comp_1` | S0 | S1 | Co0 | Co1 | sum_carry_complete |
| `complete_propagate_sum` | `ufncl_th24comp_1` | P0 | P1 | S0 | S1 | propagate_sum_complete |
| `complete_outputs` | `ufncl_th22_1` | sum_carry_complete | propagate_sum_complete | | | outputs_complete |

A TH24comp asserts on AC + BC + AD + BD, which is (A + B)(C + D). So `propagate0` gives (X0 + Y1)(X1 + Y0) = X0 Y0 + X1 Y1 and `propagate1` gives (X0 + Y0)(X1 + Y1) = X0 Y1 + X1 Y0, since X0 X1 and Y0 Y1 never occur. `complete_sum_carry` gives (S0 + S1)(Co0 + Co1) and `complete_propagate_sum` gives (P0 + P1)(S0 + S1). Each gate deasserts only when all its inputs are NULL, so `outputs_complete` deasserts only once S, Co and P are all NULL.

## Bench

`make block-tb` compiles `tb/fa_stage_tb.v` with the netlist and the models `verilog/ufncl_*_1.v` (Icarus, `-g2012 -gspecify`) into `build/block_tb/fa_stage/` and runs it. The target fails unless the last line is `fa_stage_tb: PASS 8 of 8 DATA vectors`. `make block-tb NETLIST=build/block/6_final.v` runs the same bench on the routed netlist into `build/block_tb/6_final/`, and `make test` runs both. The bench reads the input register's rails by name inside the stage (`input_X0` and so on), which the flow keeps.

The bench models the stage before and the stage after. It holds `rst_n` low for 500 steps of 0.01 ns with the inputs NULL and `ki` = 1, then raises it. It then drives the eight inputs of X, Y and Ci in a fixed order, each as DATA once `ko` asks for DATA and then as NULL once `ko` asks for NULL. The operands arrive one at a time, 0.25 ns apart, with the first one turning with the vector. The next stage answers from S and Co after 1 ns, lowering `ki` once both are DATA and raising it once both are NULL. Every wait for a signal gives up after `WAIT_STEPS` steps of 0.01 ns (2000 by default), so a dead netlist fails and the run ends.

| check | when |
|---|---|
| S, Co, P, `ko` and `outputs_complete` at their reset values | at the end of reset and 500 steps after it |
| S and Co against dual-rail truth of the vector in turn | when both become DATA |
| P against dual-rail truth | when it becomes DATA |
| no output asserts both rails | at any time |
| `ko` asks for NULL only with every input register bit DATA, and for DATA only with every bit NULL | at every change of `ko` |
| an S or Co rail rises only while `ki` asks for DATA and falls only while it asks for NULL | at any time after reset |
| `outputs_complete` asserts for the k-th time only after S, Co and P have each been DATA k times, and deasserts likewise after each has been NULL k times | at any time |
| `outputs_complete` asserts and deasserts once for each vector | after the eight vectors |
| `ko` waits for each input register bit | that bit held by force through a whole wait, under DATA and under NULL |
| the input register waits for each output register bit, and `outputs_complete` for each of S, Co and P | that output held by force through a whole wait, under DATA and under NULL |
| S and Co wait for `ki` | the next stage stalled through a whole wait after DATA and after NULL |
| the run reaches its end | a `final` block fails a run that something else stopped |

A vector counts as complete when its S and Co arrive right and return to NULL with no failure since it was applied. The bench fails when fewer than eight complete.

The checks that hold a signal by force are needed because with the typical delays every gate settles before the bench moves on. A completion gate that leaves out Ci, Co or P, an input register rail gated by `ko` and an S0 rail gated by the output register's own completion all pass the eight vectors, and only a held signal or the stalled next stage shows them. `tests/test_fa_stage_tb.py` runs the bench on the netlist and on copies with the planted bugs of `tests/cases/fa_stage/`, each of which must fail.

| planted bug | caught by |
|---|---|
| `sum_rails_swapped` | S against truth |
| `carry_wrong_rail` | a stalled handshake and Co asserting both rails |
| `completion_without_propagate` | held P only |
| `input_gate_tied` (`register_Ci1` gated by 1) | a stalled handshake after the first vector with Ci = 1 |
| `sum_register_without_ki` | stalled next stage only |
| `carry_register_without_ki` | Co1 rising while `ki` asks for NULL |
| `input_register_gated_by_ko` | held S and held Co |
| `output_completion_without_carry` | held Co only |
| `input_completion_without_carry` | held Ci only |
| `reset_tied_off` | reset values |

The bench prints its settings, the reset values, one line per vector with the rails of S, Co and P (rail 1 first) and the times from the first operand to S and Co, one line per held signal and for the stall, and a last line. On a failure it calls `$fatal`.

## Place and route

`make block` routes this netlist on our own platform in `platform/ufncl/` with the settings of `config.mk` and `fa_stage.sdc`. The SDC holds only a virtual clock and input and output delays, because the block has no clock, and its STA reports are information only. The project's README describes the platform and gives the block's figures.

The core is 100 sites by 12 rows (48.0 by 48.84 um, 1200 sites), inside a margin of 10 sites and one row. The 28 gates take 562 sites (`ufncl_th22n_1` 25 sites, `ufncl_nor2_1` 7 and `ufncl_inv_1` 5). With one tap every 28.8 um of a row, staggered, we expect about 24 taps of 3 sites, so the core is about half full.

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
