Design review table
===================

This table lists every finding of the design review and every case found after it. Each row gives the failing case, its severity, the fix or the reason for none, and the test or signoff run that covers it. Findings 1 to 17 keep the numbers of the design review, rows R2.1 and R2.2 come from a second reading of the plan, rows B1 to B3 from the work on the first cell, rows C1 to C6 from the work on the whole-cell channel, rows D1 to D4 from the work on TH34w2 and TH24comp, rows E1 to E6 from the work on the characteriser, rows F1 to F10 from a trial of the build as a new user would make it, with bad input and broken tools, rows G1 to G6 from the work on the platform and the routed block, rows H1 to H5 from the work on the register cells and the registered stage, rows I1 to I5 from the work on the hold and quiescent bench, rows J1 to J9 from the repair of the Liberty against the routed stage, row K1 from TH22n's reset under load, and row K2 from the step control of the arcs.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 27 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1\. Lone primitives cannot pass the sweep's sign-off
     - A single thick-oxide FET with no body tie breaks Magic's latch-up and well-tap rules (LU.2, LU.3, nwell.4), and LVS finds no label on its floating body. Kind ``analog`` also refuses an entry without a device and needs three corners and a binding row.
     - High
     - Every sweep entry holds one FET with its own butting tap or guard ring, and the body is labelled on met1. Taps, rings, via stacks and yield cases are swept inside such entries. ``signoff/pcells.toml`` gives tt, ss and ff corners and one binding row per entry.
     - Comes with the primitive sweep (``signoff/pcells.toml``). ``signoff validate signoff/pcells.toml`` and then ``signoff run signoff/pcells.toml`` must pass on the W 0.42 um NFET and PFET, the smallest ring and a via stack.
   * - 2\. The flow rewrites the hand netlist
     - In its default settings OpenROAD-flow-scripts removes the hand-placed buffers and adds new ones at the ports and in its repair steps. The routed ``fa_stage`` would then hold cells that its schematic lacks, so the block's LVS fails.
     - High
     - The platform sets ``DONT_BUFFER_PORTS``, turns off timing-driven placement and every repair step, and marks all instances and nets ``dont_touch`` as soon as the netlist is read.
     - ``make block`` compares the ports, instances, masters and pin connections of ``6_final.v`` with ``block/fa_stage.v`` after every flow run (``ufncl/block/netcompare.py``, taps and fill left out by their LEF class) and publishes nothing when they differ. ``tests/test_netcompare.py`` holds the cases on a hand-made sample and on a ``6_final.v`` that the flow wrote (``tests/fixtures/block/``): a missing instance, an added buffer, swapped connections and a garbled file each fail, in both orders. ``tests/test_block.py`` checks that a changed netlist stops ``make block``. The ``routed`` check of ``signoff run signoff/ufncl.toml`` judges the merged GDS (every row cell as drawn, drc and lvs), and it passed in the ``.ci/run`` of this change.
   * - 3\. TH22n has no arc for reset release
     - With A and B held asserted, RST falling makes Y rise. The plan measured only RST rising, so the Liberty check fails ``ufncl_th22n_1/<corner>/complete`` at both CI corners.
     - High
     - The characteriser measures RST falling to Y rising under ``when "A & B"``, the A and B arcs carry ``!RST`` in their ``when``, and the Verilog specify block gets the same arc.
     - The characteriser runs RST rising from each held state with Y at 1 (A B = 11, 10, 01) and, from A B = 11, RST falling again. The A and B groups carry ``when`` and ``sdf_cond`` ``!RST``. RST has one group per held state under its own ``when`` (``A&B`` with both edges, ``A&!B`` and ``!A&B`` with the fall only) and ``timing_type : combinational`` (row E6). The kit's form for RESET_B of ``sky130_fd_sc_hd__dlrtp_1``, one ``clear`` group with ``cell_fall`` from the slowest held state and ``cell_rise`` from the release, passed ``signoff run --only liberty,arcs,logic`` on a copy of ``signoff/ufncl.toml`` that read ``build/lib`` at both CI corners, ``ufncl_th22n_1/<corner>/complete`` included, and so did the form kept, written from the same runs. The whole signoff run of ``.ci/run`` judges the form kept. ``tests/test_characterise.py``: ``test_liberty_of_a_reset_pin_cell_has_both_reset_pin_edges`` on a case gate with a reset pin that the library does not ship, with the runs, waveforms and leakage routes of that gate.
   * - 4\. The planted faults never reach the layout
     - Signoff copies the project together with its build before it applies a fault's patch. A patch to a cell source with no build step leaves the clean GDS in the copy, so LVS passes and the faults check fails.
     - High
     - Every ``[[fault]]`` entry has ``build = "make cells"``, which remakes only the GDS and .mag files.
     - The four ``[[fault]]`` entries of ``signoff/ufncl.toml`` with their patches in ``tests/faults/``. Three are caught by lvs. ``th23_hold1_removed`` changes the source and the schematic alike, so lvs passes and ``spec:th23_hold`` catches it. In the ``signoff run signoff/ufncl.toml`` of 2026-12-19 that first judged the Liberty, the faults check took 12 s.
   * - 5\. Via stacks collide with gate contacts and neighbouring tracks
     - A two-cut mcon stack is 0.53 um long in li1. At the thick-oxide contacted pitch it comes within 0.04 to 0.13 um of the next gate contact's li1, where li.3 needs 0.17 um. An upright stack's met1 pad nearly touches both neighbouring tracks. The plan's constraint graph saw none of this, so TH34w2 and TH24comp would be drawn with violations or routed on a false density.
     - High
     - The router treats each stack as an obstacle of its real size and never puts two stacks with overlapping pads on adjacent tracks. The gate contacts stay in one band of the gap, and the contacted pitch comes from the rule table.
     - ``ufncl/assemble.py`` checks every stack and branch against the rule table while it assigns tracks (the ``fits`` predicate of ``ufncl/router/channel.py``) and checks the whole result again before the cell is written. ``tests/test_channel.py`` (the ``fits`` cases) tests that a refusal moves a trunk to another track. ``signoff run signoff/ufncl.toml`` runs drc (Magic full rules and the kit's KLayout deck) on every cell. TH34w2 and TH24comp are routed by the generator with no hand edit and pass drc and abutment there (row C6).
   * - 6\. The N-row drains lose their second contact under relaxed rules
     - With the N diffusion starting at y = 0.20, a drain's li1 can start only at y = 0.41 to clear the VGND li1. The 0.63 um left must hold two contacts that need 0.55 um, and three relaxed margins share the remaining 0.08 um. Every ZN drain would drop to one contact and the yield invariant would fail in every gate.
     - Medium
     - The N diffusion starts at y = 0.30. The n-well edge and the gate contacts still fit in the gap.
     - ``rules/sky130_thick.toml`` sets ``n_row_bottom = 0.30``, and the template check of the rule loader (``ufncl/rules.py``) refuses a template whose N row cannot hold two contacts clear of the VGND li1. ``tests/test_rules.py`` (``test_n_row_without_two_contacts_fails``) loads a narrower N row and expects that refusal. TH22 is drawn with two contacts on every contacted N-row S/D column. The yield report on TH22 at the relaxed values comes with the yield checker.
   * - 7\. Liberty is written over its committed copy
     - The characteriser wrote straight into ``lib/``, so CI replaced the committed Liberty before signoff ran. The check of committed against rebuilt views then compared a file with itself or did not run, and a change that slows TH34w2 by 10 % would land with the old Liberty and the old specify delays.
     - Medium
     - Every generator writes under ``build/``, and ``make views`` copies the results into the committed folders. ``[[rebuilt]]`` entries hold LEF, Verilog, datasheets and the two CI Liberty files to the rebuilt ones. ``make corners`` has its own signoff configuration.
     - Every generator writes under ``build/``, and ``make views`` copies into ``lef/``, ``verilog/`` and ``lib/``. The ``[[rebuilt]]`` entries in ``signoff/ufncl.toml`` hold the committed LEF, Verilog models, blackboxes and both CI Liberty files to the rebuilt ones, judged by signoff's own rebuilt check. Datasheets are not built yet (``unbuilt:views:datasheets``). Row F4 makes ``make views`` characterise again after a change to any input of the Liberty.
   * - 8\. Characterisation time depends on the step setting
     - A corner needs about 1,700 transient runs. On TH34w2 a corner takes about 4 minutes under ngspice's own step control, 29 minutes with a 5 ps maximum step and 134 minutes with a 1 ps step, which is past CI's limit. Loading the models through ``.lib`` takes 7.9 s, against 0.4 s with direct includes.
     - Medium
     - The plan gives each stage a budget. The decks run under ngspice's step control with stated tolerances and include the corner's model files directly. A one-cell target serves development, and ``make test`` prints the time of each stage.
     - ``tests/test_characterise.py`` (``test_transient_runs_per_corner``) counts 1,035 transient runs in each corner's deck against the number that the grid, the side states and the stable states give. ``make test`` prints the characterisation stage's time. The decks run at ``reltol=1e-4`` and ``trtol=1`` with the output step at a fiftieth of each run, and each corner took 80 to 93 s, with the two corners in parallel on two cores, in the four clean-clone runs of ``.ci/run`` made for this change (row E2).
   * - 9\. Abutment outgrows signoff's 500 junctions
     - Signoff lays N(2N + 1) junctions for N row cells. Four fill widths would give 15 row cells and 465 junctions, and the next release 18 cells and 666 junctions, so 166 junctions would go unchecked on every landing.
     - Medium
     - Only ``ufncl_fill_1`` is planned, which gives 300 junctions now and 465 at the next release.
     - ``signoff run signoff/ufncl.toml`` lays the abutment rows of the two built cells today. The fill cell comes with the central cells, and ``signoff run signoff/ufncl.toml --only abutment`` must then lay every junction with no note of skipped ones.
   * - 10\. The comparison library is not installed
     - The plan compared our figures with the kit's published thick-oxide library. That library is not on this machine, so the comparison would be skipped silently or filled in from nothing.
     - Medium
     - No fix is needed, because the project makes no such comparison. The corners are chosen to match the published ones, and any comparison is made outside the project from published figures.
     - No test is needed, because nothing in the project reads that library. The characteriser writes ``tt_025C_3v30`` and ``ss_100C_3v00``.
   * - 11\. A bench that runs nothing would pass
     - The full-adder bench prints mismatches and double-rail assertions, and both are bounded at 0. A bench whose handshake never starts prints two zeros and passes.
     - Medium
     - The bench also prints the number of DATA vectors completed, and the locked row ``fa_stage_vectors`` requires eight.
     - Comes with the full-adder bench. The row ``fa_stage_vectors`` already stands in ``signoff/ufncl.limits.toml``, and a fault that cuts the environment's acknowledge must fail it.
   * - R2.1. The TH23 hold row passes a gate without its hold network
     - A TH23 whose hold network is missing still passes the hold row. The floating ZN leaks slowly, so a bench that reads Y nanoseconds later still finds Y near its rail. The hold0 network has the same gap.
     - High
     - The hold bench pulls ZN towards the wrong rail with 100 nA for 1 us in every hold state at Y = 0 and at Y = 1. Y must stay within 10 % of its rail.
     - The bench ``th23_hold`` (``benches/th23_hold.sp``) judges the row, and the fault ``th23_hold1_removed`` (``tests/faults/th23_hold1_removed.patch``) removes the hold1 network from the source and the schematic and must fail ``spec:th23_hold``. Both pass in ``signoff run signoff/ufncl.toml``.
   * - R2.2. TH24comp is not a weighted threshold
     - AC + BC + AD + BD cannot be written as a threshold over input weights. The nearest form (threshold 2 with unit weights) also asserts for AB and for CD.
     - High
     - The behaviour file states the set condition as a Boolean expression (``set = "..."``). Threshold and weights stay as a short form that must agree with it, and ``ufncl/behaviour.py`` refuses a file whose two forms disagree.
     - ``tests/test_behaviour.py`` (the TH24comp expression and threshold cases, and the case of a set expression that disagrees with its threshold).
   * - B1\. Stack pads block the neighbouring tracks
     - An upright two-cut stack has a met1 pad 0.65 um tall on tracks 0.37 um apart, so it reaches the trunk of the track above or below at any position. With every gap stack upright, TH22's four gap nets need seven tracks.
     - High
     - The gate pitch is 0.96 um, so every gate and S/D column lies on a vertical track and a column's neighbours are 0.48 um away. Since the whole-cell channel (findings 12 to 17), a stack is shifted by half a track up or down and covers its own track and one beside it, and the density check counts it as two tracks. A flat stack covers one track and is drawn only beside an empty column.
     - ``test_stack_figures_against_hand_count`` in ``tests/test_wiring.py``, ``test_th22_stacks_keep_adjacent_tracks`` and ``test_th22_meets_relaxed_spacing`` in ``tests/test_assemble.py``, and drc on every cell in ``signoff run signoff/ufncl.toml``.
   * - B2\. The tap's n-tap lacks n-well at the end of a row
     - The n-tap of a two-site tap cell has only 0.155 um of n-well beside it. In a row its neighbours' wells cover that, but at the end of a row Magic reports diff/tap.19 (0.33 um).
     - Medium
     - The tap cell is three sites wide, which leaves 0.395 um of n-well on each side of its two-contact tap.
     - ``test_tap_cell`` in ``tests/test_assemble.py``, and drc and abutment in ``signoff run signoff/ufncl.toml``.
   * - B3\. A channel with a vertical constraint cycle
     - The router breaks a cycle with a dogleg at a free column, and the cell wiring draws the joint. In the small cycle cell ``tests/cases/cells/ufncl_dogleg_1.toml`` the two stacks of a top and a bottom net in one column need tracks two apart, so the three trunk pieces do not fit in four gap tracks.
     - Medium
     - Fixed by the whole-cell channel. Each dogleg piece takes the window of its own terminals, and a flat stack no longer reaches into a column that holds a joint. The cell routes with P doglegged at the empty column 3, and ``miss:router:dogleg_cell`` is dropped from ``signoff/pending``.
     - ``test_cycle_cell_is_drawn_with_a_dogleg`` in ``tests/test_assemble.py`` (now strict) and ``test_terminal_windows_meet_in_the_trunk`` in ``tests/test_channel.py``.
   * - 12\. Gap tracks alone cannot hold three- and four-input gates
     - A three-input gate whose inputs all carry pins, and every four-input gate, fail on the four gap tracks.
     - High
     - One channel over tracks 1 to 9. Every terminal reaches the tracks through li1 in its column, and a pin is every li1 and met1 shape of its net.
     - ``ufncl_th23_1`` routed and signed off by ``signoff run signoff/ufncl.toml``. ``test_six_crossing_nets_route_on_nine_tracks`` and ``test_ten_crossing_nets_stop_with_the_density_error`` in ``tests/test_channel.py`` (cases ``six_nets`` and ``ten_nets`` in ``tests/cases/channels/``).
   * - 13\. Track windows ignore the other row's strip
     - An N net's stack on track 6 meets a P strip above it in its column, and a P net's stack on track 3 meets an N strip.
     - High
     - ``ufncl/wiring.py`` works out each terminal's window by drawing its stack on every track against the cell's shapes. The router gives each trunk piece the tracks that all its terminals reach, and its constraint graph holds a top and a bottom trunk of one column the stack gap apart (two tracks, worked out from the rule table).
     - ``test_windows_against_hand_count``, ``test_th23_zn_reaches_only_tracks_4_and_5``, ``test_stack_figures_against_hand_count`` and ``test_contacts_of_two_nets_in_one_column_keep_the_gap`` in ``tests/test_wiring.py``. ``test_net_that_reaches_only_tracks_4_and_5`` and ``test_top_and_bottom_contacts_keep_the_stated_gap`` in ``tests/test_channel.py`` (cases ``window_4_5`` and ``stack_gap``).
   * - 14\. A stack covers more than its track
     - An upright pad also covers the next track, and a flat pad comes within 0.12 um of an upright pad on the next track in the next column.
     - High
     - The density check counts each stack by the tracks that it covers (two, or one where it may lie flat). Flat stacks are drawn only beside an empty column or the cell edge. The forms of the stacks of each column are solved together against every trunk that passes the column, and solved again when a new trunk passes it.
     - ``test_stacks_make_the_densest_column`` (both orders) and ``test_flat_columns_count_one_track_a_stack`` in ``tests/test_channel.py`` (case ``stacks_densest``). ``test_stacks_in_neighbouring_columns_on_neighbouring_tracks`` and ``test_flat_stack_beside_an_upright_one_is_refused`` in ``tests/test_wiring.py``. drc on ``ufncl_th23_1``.
   * - 15\. First fit from the top sends one-row nets to the far row
     - An N-only net scanned from track 9 takes a track that the nets crossing the channel need.
     - Medium
     - A net whose S/D contacts all lie in the N row tries its tracks from track 1 upwards. Every other net tries from track 9 downwards.
     - ``test_one_row_net_takes_a_row_track`` in ``tests/test_channel.py`` (case ``one_row``).
   * - 16\. The final check rejects a net's own touching shapes
     - TH22 on nine tracks puts ZN's stack li1 0.08 um from ZN's N strip, both inside ZN's straight li1, and the old check reported the pair.
     - High
     - ``geometry.merged_faults`` merges each net's touching shapes and reports two shapes of one net only where the merged shape leaves the gap between them open, which is a notch. The wiring runs the same check on the stacks of each column before it accepts them.
     - ``test_shapes_joined_through_a_third_pass``, ``test_the_same_shapes_without_the_join_fail`` and ``test_a_notch_within_one_net_fails`` in ``tests/test_geometry.py`` (cases ``joined`` and ``notch`` in ``tests/cases/shapes/``), and ``test_th22_meets_relaxed_spacing`` in ``tests/test_assemble.py``.
   * - 17\. The hints cannot set a device's orientation
     - A lone device is laid with its source on the left, which can put two nets over each other in a column where they leave no track.
     - Medium
     - The placement hints take a ``flip`` list. A flipped device gets the sides that it would have had without the mark exchanged, and a flip that breaks the shared diffusion of its row stops with the device named.
     - ``test_cell_routes_only_with_its_flip_mark`` in ``tests/test_wiring.py`` (case ``tests/cases/cells/ufncl_flip_1.toml``), and the flip cases in ``tests/test_placer.py``.
   * - C1\. Stack forms fixed with their trunk block later trunks
     - The first whole-cell router chose each stack's form when its trunk was placed. In TH23, ZN's stack in column 8 then covered track 3, which the inputs needed later, and the search could not move it.
     - High
     - The search places trunks only. The forms of all stacks of a column are chosen together whenever a trunk that ends in or passes the column is placed, and again after a backtrack.
     - ``ufncl_th23_1`` routes (``make cells``). ``test_backtrack_moves_an_earlier_trunk`` in ``tests/test_channel.py``.
   * - C2\. Flat stacks meet across an empty column
     - In TH23 with many breaks, two stacks of one net lay flat into one empty column from both sides, 0.07 um apart. The spacing test during wiring skipped shapes of the same net, so only the final check caught it.
     - Medium
     - The column solve also sees the stacks two columns away, and it runs the merged check on its own stacks.
     - A run of 100 random TH23 row orders (``/tmp`` script, not kept) ended in no final-check failure after the fix, against two before it. ``test_a_notch_within_one_net_fails`` in ``tests/test_geometry.py``.
   * - C3\. A tap beside a cell of the next row leaves an hvntm notch
     - The tap cell had no hvntm. With TH23 in the library, the abutment array put a tap diagonally beside a row cell's hvntm edge, 0.48 um apart where hvntm.2 asks 0.7 um.
     - High
     - The tap cell carries the same full-width hvntm strip as the row cells. The kit's hvntm.6a applies only to taps outside hvi, and Magic makes its own hvntm.
     - abutment in ``signoff run signoff/ufncl.toml``, and ``test_tap_cell_carries_the_row_hvntm_strip`` in ``tests/test_assemble.py``.
   * - C4\. The error text placed a blocker at its centre
     - A probe with unseen gates found blockers placed at the middle of a rail or a long trunk, far from the column in question.
     - Low
     - The error places a blocking shape at its point nearest the refused shape, and it ends with the channel's density and its densest column.
     - ``test_refused_trunk_names_each_track_and_its_blocker`` in ``tests/test_wiring.py`` (case ``tests/cases/cells/ufncl_refused_1.toml``).
   * - C5\. The placement error named every device of a row
     - A row order that breaks shared diffusion was reported with all the devices of the strip.
     - Low
     - The error names the pair where the chain breaks and the devices before it.
     - ``test_order_without_shared_diffusion_fails`` in ``tests/test_assemble.py``.
   * - C6\. TH34w2 placements fill all nine tracks
     - A probe that wrote TH34w2 as a new user would found channel density 9 on nine tracks for every aligned placement with one break, and three tries did not route. TH24comp routed on its second try, and TH33, TH44, TH23w2, TH12, an inverter and a NOR2 routed on their first.
     - High
     - The hints changed, as the Risks section of the architecture asks first; the gate pitch and the cell height did not. The networks were written in series-parallel orders that let each row chain with one break, and the row orders were taken from an enumeration of the orders whose N and P gates line up, with at most seven nets open at any column. Of those, the orders with the lowest channel density were built, and the one kept has density 8 on six tracks at 31 sites. A random search without that bound found none in 120 draws. The search scripts lay in ``/tmp`` and were not kept.
     - ``ufncl_th34w2_1`` routes in ``make cells`` and passes drc, abutment, lvs, pex, lef, logic, original and rebuilt in ``signoff run signoff/ufncl.toml``. ``test_four_input_figures_against_hand_count`` in ``tests/test_wiring.py``.
   * - D1\. Two taps in neighbouring rows meet corner to corner
     - With TH34w2 and TH24comp in the library, signoff's abutment array put two tap cells diagonally across a row edge. The tap's psdm and nsdm ran to its edges, opposite to the row cells', so the two taps' implants met at one point and broke nsdm.1, nsdm.2, psdm.1 and psdm.2.
     - High
     - As in the kit's own tap cell, the tap keeps the row cells' implant in a band at each edge (nsdm at the bottom, psdm at the top), each as wide as the implant width rule, and its own implant lies inside around its tap. The taps moved inwards to keep their implant enclosure.
     - abutment in ``signoff run signoff/ufncl.toml``. ``test_tap_cell_edges_carry_the_row_implants`` in ``tests/test_assemble.py``.
   * - D2\. A W other than the row's was drawn at the row's W
     - A device with W = 0.42 um in its source was drawn 0.84 um wide with no message, and its L was drawn as the longest L of its column. LVS against a CDL written from the same source would then fail with no hint of the cause.
     - Medium
     - The assembler refuses a W other than its row's and an L other than the 0.5 um that the gate pitch holds, with an error naming the device. A wider device is listed as parallel devices, one a column.
     - ``test_w_of_042_is_refused_with_the_device_named``, ``test_w_just_over_the_p_row_is_refused`` and ``test_l_other_than_the_pitch_length_is_refused`` in ``tests/test_devices.py``.
   * - D3\. One of two contacts of a node removed
     - The specification asks that removing one of the two contacts of a node changes no signoff result, while removing every contact is caught (fault ``contacts_removed``).
     - Low
     - None needed. A copy of the project with ``tests/cases/yield/one_contact_th22.patch`` applied (TH22's N-row ZN node keeps one of its two contacts; the GDS held 35 contacts against 36) gave the same status, the same items and the same figures for every check as the clean project, including pex's 11.05 fF on TH22. Only faults differed: there the ``contacts_removed`` patch could not apply, since both patches change the same lines. The yield checker must flag this case.
     - The run on the patched copy of 2026-12-19 (``signoff run signoff/ufncl.toml``, compared item by item with the clean run of the same day). The yield checker's case is ``tests/cases/yield/one_contact_th22.patch``.
   * - D4\. The hand CDLs lacked the kit's header lines
     - The kit's CDL gives each subcircuit a ``*.PININFO`` line and a named ``.ENDS``. Ours had neither, so a flow that reads pin directions from the CDL saw none.
     - Low
     - Each CDL carries both, and ``make cells`` checks them against the cell source (ports, direction of each, the name after ``.ENDS``).
     - ``tests/test_cdl.py``.
   * - E1\. Side states held for 1 ns give fast arcs
     - The first decks held each side state for 1 ns before the measured edge. signoff's arcs check then found TH34w2's reset from A at ``ss_100C_3v00`` (0.432 ns slew, 0.05 pF) at 2,164 ps against our 2,008 ps (7.2 % short, in the run of 2026-12-19 that first judged our Liberty). The floating nodes of the set and hold networks keep charging for hundreds of ns, so the delay grows with the time spent in the state. With a 1 ns lead the reset also moved by up to 8 % with the inputs asserted before it.
     - High
     - Every state is held for 1 us before its measured edge (``lead_ns`` in ``rules/characterisation.toml``). TH34w2's reset at that point then reads 2.22 ns after each of six histories, within 0.1 % of one another, and the tables hold the settled state, which is the slowest.
     - ``signoff run signoff/ufncl.toml``, whose arcs check passes every item at both corners. A second characterisation with a 15 ns lead gave delays within 2.0 % (tt) and 2.6 % (ss) of the committed tables.
   * - E2\. One circuit for every cell triples the run time
     - The plan loaded the kit's models once a corner into one circuit. In a trial deck run on 2026-12-19 with all four cells in that circuit, ten TH34w2 transients took 4.6 s against 1.4 s with TH34w2 alone, because ngspice evaluates every device at every step. A corner would take about 7 minutes, past its budget of 5.
     - Medium
     - Each cell is a circuit of its own, sourced in turn by the one ngspice session of the corner, so the kit's files load once a cell (0.25 s).
     - ``tests/test_characterise.py`` (``test_transient_runs_per_corner``) expects one ``source`` a cell in the deck. ``make test`` prints the stage's time.
   * - E3\. A DC sweep leaves the held branch
     - Leakage of a held state cannot come from an operating point, which may land on either branch. A DC sweep of TH22's B from 0 V to 3.3 V with A low ended at Y = 3.3 V and passed through a solution at 1.46 V, and a sweep of a forcing resistor flipped the state as well.
     - Medium
     - Each state is reached by a transient from every input low (states at Y = 0) or every input high (states at Y = 1), with the inputs that move switched together, and its supply current is read after 1 ms. A transient read 5 to 10 ns after the edge gave 8.5 nA where the settled value is 22 pA.
     - ``tests/test_characterise.py`` (``test_settled_leakage_equals_operating_point``) compares the settled value with an operating point on the two states that have one solution, within 1 %. signoff's arcs check simulates three leakage states of each cell again.
   * - E4\. The reader of a session trusted what ngspice printed
     - A failed ``meas`` in ngspice prints an error and leaves its value out, so a run with a missed edge would shift every later value of its line.
     - Medium
     - Each run echoes its values under its own index, and the reader requires every index once with exactly its count of numbers. It also requires Y at 0 before the set edge, at 1 before the reset edge and back at 0 at the end, and every grid point for every arc. Each failure names the cell, the arc and the grid point.
     - ``tests/test_characterise.py``: a garbled value, a truncated printout, a missing grid point, an output that did not hold, a negative leakage and an extra run each fail.
   * - E5\. An inverting cell's delay can be negative
     - The first characterisation of ``ufncl_inv_1`` stopped on its fall from A at 1.296 ns slew and 0.001 pF, where Y crossed 50 % of VDD 43 ps before A did. The reader took every delay at or below zero as a failed measurement.
     - Low
     - The reader accepts any delay that ngspice measured and still requires every slew to be positive. Negative delays appear only where Y falls in INV and NOR2 at the two slowest slews and the smallest loads, and signoff's arcs check matched one of them (NOR2 B at the typical corner, 1.296 ns, 0.001 pF, -32.7 ps against -32.0 ps).
     - ``tests/test_characterise.py`` (``test_negative_delay_is_kept_and_a_slew_of_zero_fails``).
   * - E6\. OpenSTA keeps no release arc from a ``clear`` group
     - OpenSTA's ``report_lib_cell`` on our typical Liberty lists RST to Y only as a set or clear arc from RST rising. The ``cell_rise`` of the ``clear`` group, which holds the release, is read by signoff's checks but gives OpenSTA no arc, so the timing of a block does not see RST falling with A and B asserted.
     - Medium
     - The reset pin gets one ``combinational`` group per held state under its own ``when``, and the release sits in the group of the state that sets Y. OpenSTA lists RST falling to Y rising under ``when A*B`` from that form, and signoff passes it.
     - ``tests/test_characterise.py`` (``test_liberty_of_a_reset_pin_cell_has_both_reset_pin_edges``: seven RST groups of a case gate, the release only in those of states that set Y). The whole signoff run of ``.ci/run``.
   * - F1\. No kit gives a silent empty build
     - With ``PDK_ROOT`` unset or naming a folder that holds no kit, Magic started without the kit's start-up file and saved every cell as an empty 41-byte .mag of the technology ``minimum``. ``make cells`` exited 0, because its check only asked for a file that was not empty.
     - High
     - ``make cells`` looks for the kit's Magic start-up file before it draws or writes anything and stops with the missing file named. Each .mag Magic saves must name the kit's technology and hold at least one painted layer, or it is removed and the cell fails.
     - ``tests/test_build.py``: ``test_unset_kit_stops_before_anything_is_written`` and ``test_wrong_kit_stops_and_names_the_missing_file`` (``PDK_ROOT`` naming a folder ``nokit``) run ``make cells`` in a scratch copy and expect no ``build/``. ``test_magic_that_writes_an_empty_cell_fails`` and the ``mag.check`` cases refuse a .mag without the kit's technology or without paint.
   * - F2\. A missing or failing Magic hides its error
     - With ``magic`` off the PATH, ``make cells`` stopped with only ``Error 1``, and "command not found" was left in a log.
     - Medium
     - ``make cells`` checks that Magic is on the PATH before the first cell is drawn. When Magic fails on a cell, the build prints the cell, the reason and the last 15 lines of the cell's Magic log.
     - ``tests/test_build.py``: ``test_missing_magic_stops_before_the_first_cell`` and ``test_failing_magic_names_the_cell_and_its_log``, with a stand-in ``magic`` that exits 3.
   * - F3\. A failed cell build leaves its old outputs
     - After a cell source stopped parsing, its previous GDS, LEF, report and .mag stayed in ``build/``, and ``signoff run --only drc,lvs`` passed the old layout. The LEF of a deleted cell stayed too and failed the rebuilt check with "5 files are committed and 6 built".
     - High
     - A cell whose build fails loses its GDS, LEF, report, .mag and extracted netlist, and the build stamp ``build/cells.done`` is written only when every cell built. Files of a cell that has no source are removed from every folder of ``build/`` at the start of each build. A view is rewritten only when its bytes change, and then the cell's extracted netlist is removed.
     - ``tests/test_build.py``: ``test_failed_cell_leaves_none_of_its_outputs`` and ``test_cell_without_a_source_loses_its_outputs``.
   * - F4\. Stale Liberty goes into the committed views
     - ``make views`` copied whatever stood in ``build/lib``, even after a cell changed or a characterisation was cut short, because the Liberty had no prerequisites.
     - High
     - Each Liberty is a make target that depends on the extracted netlists, the cell reports, every file in ``cells/``, ``rules/characterisation.toml``, the corner list and the characteriser's code. The characteriser removes its Liberty or ``partial.lib`` and ``results.json`` when it starts and writes them through a temporary name when it ends.
     - ``tests/test_makefile.py`` runs the Makefile in a scratch copy with a stub that logs each call (``test_views_after_a_change_characterise_again`` for nine inputs, and three unrelated files that must not). ``tests/test_characterise.py``: a failed ngspice, a printout cut short, a missing netlist and an interrupted write leave no Liberty, ``partial.lib`` or results.
   * - F5\. The rule table is not checked as a whole
     - A removed rule that the code reads ended in a bare ``KeyError``, and a removed rule that the code never reads gave no error. A cell source's W written as a string (``"0.84"``) was accepted. The rule table itself already refused string values at 6c41d9a.
     - Medium
     - ``ufncl/rules.py`` lists every rule the table must hold, and the loader refuses a missing, extra or repeated rule and any value that is not a number, with the file and the rule named. A look-up of a rule outside the table names the file. The cell source reader checks the type of every key, including W, L and fingers, with the file and the device or key named. ``make cells`` reports a bad rule table or source on one line.
     - ``tests/test_rules.py`` (the rule list, a scan of every rule name the code reads, and each refusal) and ``tests/test_cell.py`` (each key with each wrong type, missing keys, and random edits of a source and a CDL with fixed seeds, each of which must load or raise the source error).
   * - F6\. A device placed twice is reported as ``missing []``
     - A device listed twice in a row passed the count check on names and failed with an empty list of missing devices.
     - Low
     - The reader names the device placed twice and the rows it stands in.
     - ``tests/test_cell.py``: a device placed twice in one row and across both rows.
   * - F7\. A failure inside the router's search aborts the cell
     - On a four-input gate, a backtrack made the wiring solve the stack forms of two columns again in a new order. A flat stack of the first then reached into the empty column where the second's stack lay, so the second no longer solved, and ``Wiring._refresh`` raised an error that stopped the whole route instead of refusing the track.
     - Medium
     - A column that no longer solves is the refusal of the track being tried, with the blocking shape named, and the search goes on or backs up further. That column and the stale ones after it stay out of the cache, so the next try solves them again. Once the search has accepted every trunk, a column that does not solve is a fault of the wiring and stops the cell with a message that says so. The order in which stale columns are solved again is unchanged, so a state refused this way might route in another order. This is left as it is, because the search then backs up and finds another track.
     - ``tests/test_wiring.py`` on two TH44 sources in ``tests/cases/channels/``, found by building generated four-input gates with fixed seeds. ``ufncl_backtrack_1`` meets the failure in its search and then routes, with HN1 moved from track 2 to track 3. ``ufncl_backtrack_2`` meets it and still does not route, and its error names the net, every track and the shape that blocked it. A test of ``fits`` alone and a test of the final check complete the row.
   * - F8\. The README section on the TH23 hold bench was cut off
     - The section stopped at "HOLD_" and seven rows of the characterisation table followed it.
     - Low
     - The section is mended and a section on adding a cell is added, tried on a new two-input cell in a scratch copy.
     - Read in the README.
   * - F9\. Views differ from the kit's and between builds
     - The Verilog models always listed the supplies as ports, so a gate-level netlist without supplies left them floating. Two builds of one source gave different GDS bytes, because gdstk stores the time of writing.
     - Medium
     - The models and blackboxes list the supplies as ports only under ``USE_POWER_PINS`` and otherwise declare them as supply nets, as the kit's models do. The GDS carries a fixed timestamp.
     - ``tests/test_verilog.py``: a full-adder netlist of TH23 and TH34w2 models with no supplies simulates with its supplies driven, and the supply ports appear only with the define. ``tests/test_build.py``: ``test_two_builds_of_one_source_give_the_same_bytes``.
   * - F10\. ``make test`` draws the cells three times
     - The cells, characterise and signoff stages each drew every cell, and ``make test`` after ``make`` characterised again, because every target was phony.
     - Low
     - Each step after ``make cells`` is a file target with its inputs as prerequisites, and the build rewrites a view only when its bytes change, so an unchanged layout is not extracted or characterised again.
     - ``tests/test_makefile.py``: ``test_make_test_runs_each_step_once`` and ``test_make_test_after_make_draws_once_and_characterises_nothing``.
   * - G1\. ``dont_touch`` cuts the supplies
     - ``global_connect`` skips an instance or a net marked ``dont_touch``. With every instance marked when the netlist was read, no cell's VPWR, VGND, VPB or VNB was connected. With every net marked after the supplies existed, the taps were left unconnected too, and the PDN stage stopped.
     - High
     - ``platform/ufncl/dont_touch.tcl`` takes the netlist's nets first, connects the supplies, and then marks every instance and those nets. The supply nets are never marked, so the taps and fill placed later are still connected.
     - The ``routed`` check of ``signoff run signoff/ufncl.toml`` (lvs of the merged GDS with every body compared) in the ``.ci/run`` of this change.
   * - G2\. The routed block fails the n-well spacing at every gap
     - A trial route of six gates without a fill cell failed nwell.8 three times and nwell.2a once in Magic, and nwell.2a once in the kit's KLayout deck, at the gaps between cells.
     - High
     - ``ufncl_fill_1`` continues every row cell's well, marker, implant and rail strips, and the flow fills every gap with it after detailed routing.
     - ``tests/test_assemble.py``: the fill's strips have the row cells' and the tap's edges, and fill beside TH22 in every flip and row leaves no well gap. The ``routed`` check's drc in the ``.ci/run`` of this change.
   * - G3\. The core corner is moved by the floorplan
     - A core lower-left corner at y = 4.81 um (a whole met1 track but not a whole row) was moved to 8.14 um (IFP-0028), so the block's margins were not those of ``block/config.mk``.
     - Low
     - The core starts and ends on whole rows (4.07 um) and whole sites (0.48 um), and ``make block`` refuses a die or core corner off them before the flow starts.
     - ``tests/test_block.py``: a corner 0.005 um off a site or a row and the old corner at 4.81 um are refused, the block's own floorplan passes, and a refused floorplan stops ``make block`` before the flow.
   * - G4\. A completion gate without P passes the bench
     - With the typical specify delays P completes before S and resets before S in every vector, so a completion gate that leaves out P passed all eight vectors.
     - Medium
     - The bench holds each of S, Co and P by force through a whole wait, under DATA and under NULL, and ``ko`` must wait for it.
     - ``tests/test_fa_stage_tb.py``: the planted ``completion_without_propagate`` patch fails the held-P check.
   * - G5\. A source with devices and taps, or with devices and sites
     - Such a source drew only the logic cell, while its LEF said CORE WELLTAP, and ``sites`` was ignored without a word.
     - Low
     - The source reader refuses devices beside taps and ``sites`` beside devices.
     - ``tests/test_cell.py``: ``test_devices_beside_taps_are_refused`` and ``test_sites_beside_devices_are_refused``.
   * - G6\. A change to the block's code redraws every cell
     - The layout step took every module of ``ufncl/`` as its input, so a change to the block's driver or comparator drew every cell again.
     - Low
     - Both live in the package ``ufncl/block/``, which the layout step does not read, as ``ufncl/characterise/`` is not read.
     - ``tests/test_makefile.py``: ``test_block_code_does_not_redraw_the_cells``.
   * - H1\. A register model never leaves x
     - The Verilog model of ``ufncl_th22n_1`` starts with Y unknown. Its table gave rows only for a known state, so with B still unknown RST did not clear it. The two registers gate each other, so the stage stayed at x after reset in Icarus.
     - High
     - Where the inputs decide the next value from both states, the table row takes state ``?``, which covers an unknown state too, so a reset pin clears a model that starts unknown.
     - ``tests/test_verilog.py`` (``test_reset_pin_clears_an_unknown_output``, ``test_reset_pin_rows_clear_any_state``, ``test_th23_row_decided_from_both_states_takes_any_state``). The stage's bench leaves reset in ``make test``.
   * - H2\. A next stage that always answers hides wiring faults
     - With ``ki`` answering after a fixed 1 ns, six planted faults passed all eight vectors, among them completion trees that leave out Y, Ci or Co and register gates wired to the wrong signal, because every bit happened to arrive before the one that was left out.
     - High
     - The bench also holds each input-register bit and each of S, Co and P by force through a whole wait, under DATA and under NULL, and stalls the next stage through a whole wait after DATA and after NULL.
     - ``tests/test_fa_stage_tb.py``: each patch of ``tests/cases/fa_stage/`` must fail the bench with its named message, and ``test_every_planted_bug_is_run``.
   * - H3\. Icarus gives an uncovered edge no delay
     - With no specify path enabled for an edge, Icarus 13 applies zero delay without a warning, and with two enabled paths it takes the shorter, also without a warning. A one-delay path gives both edges the same value.
     - Medium
     - ``make verilog`` stops when an input can move Y in a state where no group of that input holds, when the group that holds lacks the table of that edge, and when two groups of one input can hold together.
     - ``tests/test_verilog.py`` (``test_edge_without_group_fails``, ``test_overlapping_whens_fail``, ``test_one_table_group_where_other_edge_can_happen_fails``, ``test_conditional_paths_in_icarus``).
   * - H4\. The stage needs a reset longer than the adder's NULL
     - ``rst_n`` must stay low until NULL has passed the adder and the gates beside the registers, which have no reset. In runs made once in the development checkout, with the committed models and their typical specify delays, the bench passed with a reset of 2.05 ns and failed at 2.04 ns, where ``outputs_complete`` was still unknown.
     - Low
     - None in the stage, since a reset is held far longer than a gate delay. The bench holds ``rst_n`` low for 5 ns, and ``block/README.md`` says so.
     - ``tests/test_fa_stage_tb.py`` (``test_reset_shorter_than_the_adder_fails``).
   * - H5\. Pin access takes most of the routed block's flow
     - In the ``.ci/run`` of commit 17d4f8c the flow of the registered stage took 216.7 s from netlist to merged GDS, of which pin access took about 85 s in global routing and 100 s in detailed routing. A study in a scratch folder timed ``pin_access`` on one instance of each master. TH34w2 took 25.3 s (R0) and 21.8 s (MX), TH24comp 11.9 and 11.0 s, TH23 9.0 and 8.7 s, TH22n 3.2 and 4.4 s, and NOR2 and INV under 0.2 s. Each pin is every li1 and met1 shape of its net, which gives 20 to 36 access points on a TH34w2 pin, and OpenROAD checks every pair of points on neighbouring pins. A rerun of the first version's nine gates in the same study spent 56 s in pin access in each routing step, so the 54.3 s of that version's run was not reproduced here.
     - Low
     - None yet. The block routes with no violation and the stage keeps well within the CI budget. In the study, LEF copies with one met1 landing pad per pin, the other shapes written as obstruction, cut pin access to 2.5 s and still routed with no violation, with 18 % more wire. Writing a few landing places as the pin and the rest as obstruction is a change to the generator for every cell, left for its own issue.
     - The ``make block`` stage time printed by ``make test``.
   * - I1\. Hysteresis and quiescent current are unseen outside TH23
     - Only TH23 had a hold bench, and signoff's logic check sees only what reaches Y once a state has settled. Two random draws of design bugs, each made in a cell source and its CDL alike so that LVS still matches, left twelve survivors in TH22, TH22n, TH23, TH24comp and TH34w2. Some lose a held state under a 100 nA pull of ZN, some leave ZN floating, and some draw 44 to 100 uA between the rails or 160 to 246 uA from an input while Y stays right.
     - High
     - The bench ``benches/hold/hold.sp``, written by ``python3 -m ufncl.hold deck`` from the behaviour files and cell sources with no code that names a cell, takes every threshold gate through every stable state at both CI corners. It reads the supply current, each input's current, ZN's distance from its rail and, where Y is held by hysteresis, Y after the pull. Rows ``hold_ratio``, ``hold_zn_margin``, ``hold_supply_current`` and ``hold_input_current`` of ``signoff/ufncl.toml`` bound the worst state of each. No one row catches all twelve at both corners. The hold ratio misses five of them at one corner or both, and at the typical corner only the input current catches the case that loads input B.
     - The twelve ``[[fault]]`` entries of ``signoff/ufncl.toml``, patches in ``tests/fixtures/survivors/``, each with the row it must fail, judged by signoff's faults check in ``.ci/run``. ``tests/test_hold.py`` covers the deck, the settings and the summary (a figure just past each bound and just inside, the worst state in both orders, missing, garbled and cut printouts), and runs the deck on TH22's schematic with and without its hold0 network.
   * - I2\. A diode-connected hold device keeps Y right under the pull
     - In ``th34w2_hold0_diode_connected`` the gate of MP9 is on its own drain. With A B C D = 0110 and Y held at 0, Y does not flip under the 100 nA pull, so the hold ratio passes. Before the pull ZN lay at 0.96 of VDD at the typical corner, inside the 10 % bound, and at 0.876 at the slow one.
     - Medium
     - The ZN margin of a held state is the worse of its readings before the pull and at the end of it. Under the pull that ZN lay at 0.748 of VDD at both corners, where the clean cells' worst was 0.9989.
     - The fault ``th34w2_hold0_diode_connected`` with ``fails = "spec:hold_zn_margin"``. ``tests/test_hold.py`` (``test_zn_margin_at_its_bound`` with ZN past the bound only under the pull, ``test_worst_zn_margin_under_the_pull_in_both_orders``).
   * - I3\. ngspice's default gmin hides the quiescent current
     - At the default gmin of 1e-12 S the typical Liberty gives TH22 38 to 72 pW in its six states. With the same netlist and timeline at 1e-15 S the bench read 4.5 to 24 pW, so gmin carried 57 to 88 % of the figure.
     - Medium
     - The bench reads its currents at the gmin of its ``[hold]`` table, 1e-15 S, and its deck states it. The Liberty's leakage is left to the characteriser's own settings.
     - ``tests/flow/test_hold_leakage.py``, run by ``make hold-check`` after characterisation in ``make test``. It runs the bench's deck for TH22 at the characteriser's leakage options on the extracted netlist, and every state must lie within 5 % of the typical Liberty's ``leakage_power`` of the same ``when``. In the development checkout the six states agreed within 0.004 %.
   * - I4\. A summary that reads nothing would pass
     - The rows judge figures that the summary prints after the deck has run. A deck that stopped early, or a summary that skipped unreadable lines, would judge only the states that it read.
     - Medium
     - The summary recomputes every state from the behaviour files, fails when one is missing or read twice, when a value is not a finite number, when a decided state carries a pull or a held state lacks one, and when ``@hold-supply`` or ``@hold-end`` is missing, and then prints no figure, so every row fails.
     - ``tests/test_hold.py`` (``test_garbled_printout_fails``, ``test_truncated_printout_names_the_first_missing_state``, ``test_misnamed_state_fails``, ``test_summary_of_a_missing_or_broken_log_fails_and_prints_no_figure``).
   * - I5\. Each state is reached by one route only
     - A held state is reached from every input low or from every data input high, never by dropping one input at a time. A defect whose effect depends on the charge left on a floating node by another route (TH23 with A alone and Y at 1, reached from A B rather than from A B C) is not exercised, and neither is a defect that draws current only while an input moves.
     - Low
     - None yet. The bench reaches each state by the route whose result the behaviour decides, and each state settles for 1 ms, which drains such charge through leakage at both corners. The twelve survivors need no other route.
     - None. It would need a case that only another route shows, and none is known.
   * - J1\. The routed stage's nets lie past the load index
     - Every output's load index stopped at 0.05 pF and its ``max_capacitance`` was that last load. In the routed stage ``complete_output/Y`` drives 58.4 fF at the typical corner and 58.8 fF at the slow one, ``reset_inverter/Y`` 52.4 fF, and two input-register outputs 50.3 to 50.9 fF, so STA extrapolated past the tables.
     - High
     - The load index reaches 0.2 pF in seven points. ``[limits]`` of ``rules/characterisation.toml`` gives one ``max_transition`` of 2.5 ns, written on every output, and each corner's Liberty gives each output its own ``max_capacitance``, the largest load at which no arc's slew passes that limit.
     - ``tests/test_characterise.py`` (``test_max_capacitance_between_two_loads`` with a slew just inside and just past the limit, the worst pin, edge and side state in both orders, input slews past the limit left out, a cell whose least load already passes the limit). ``make block`` holds the routed stage to both limits at both CI corners (row J2). Signoff's arcs check compares the new table points with ngspice.
   * - J2\. Nothing held the routed stage to the Liberty's limits
     - Signoff's ``routed`` check of a cell library leaves loads and slews out, and the flow's own final report counted two ``max_capacitance`` violations at each corner where four cell outputs were over 50 fF.
     - High
     - ``ufncl/block/loads.py`` runs OpenSTA on ``6_final.odb`` with the platform's wire parasitics, once for each CI corner with that corner's Liberty and with no arc disabled. It holds every driving pin's load to its ``max_capacitance`` and its slew to its ``max_transition``, and ``make block`` publishes nothing on a violation.
     - ``tests/test_loads.py`` (a net just past each limit and one just inside, the worst net in both orders, a missing Liberty and routed database, cut and unreadable printouts, a pin with no finite slew), run on a printout that OpenSTA wrote for the routed stage. ``tests/test_block.py`` checks that a violation leaves no ``6_final`` file.
   * - J3\. A disabled arc hides its pin's slew
     - Finding 23 of the design review. A loop cut by ``set_disable_timing`` leaves its output's slew unknown, and a slew report then drops that pin. The OpenROAD on this machine gives such an output a slew of 0 rather than ``INF``.
     - High
     - The load check runs in a session with no cut, and it fails on a cell output whose slew is 0, infinite, not a number or missing.
     - ``tests/test_loads.py`` (the cases of a pin with an ``INF``, missing or zero slew).
   * - J4\. The leakage was mostly gmin
     - At ngspice's default gmin of 1e-12 S, TH22 with A, B and Y low read 38 pW against 4.5 pW at 1e-15 S, and INV with A high read 10.9 pW, which is gmin times VDD squared. Even at 1e-15 S the off PMOS of that INV state leaked 6.5 fA at the typical corner against 3.3 fA of gmin.
     - Medium
     - Leakage is read at the gmin of ``[leakage]``, 1e-16 S, which the hold bench shares. Signoff's leakage items compare the Liberty with its own runs at its configured gmin, so ``signoff/ufncl.toml`` gives them the same value under ``[spice]``, and a test holds the two files to one number.
     - ``tests/flow/test_inv_leakage.py``, run by ``make liberty-check``. Each INV state's off device alone in an ``.op`` must lie within 10 % of the Liberty's figure, and the gmin current of every junction with a voltage across it must stay under a tenth of it. ``tests/test_characterise.py`` (``test_signoff_simulates_at_the_leakage_gmin``, and a gmin over 1e-15 S refused).
   * - J5\. TH22n's reset pulse had no stated width
     - Nothing stated how long RST must stay high to reset TH22n. In a scan made once on its extracted netlist at the typical corner, from A = 0, B = 1 and Y = 1, a pulse of 0.24 ns reset it with 0.4 % more delay than a long pulse, 0.22 ns with 2.3 % more, and 0.18 ns did not reset it at all.
     - Medium
     - The characteriser searches, from every held state with Y at 1, for the shortest RST pulse after which Y falls with at most 1 % more delay than after a long pulse and stays at 0, and writes the longest of them with a 5 % margin as a ``min_pulse_width`` timing group on RST. The Verilog model gives it as a ``$width`` check. Signoff runs the cell at that width and 30 % short of it. A state with A = B = 1 is left out, because the set network sets Y again as RST falls, so no pulse can leave Y at 0 there.
     - ``tests/test_characterise.py`` (the held states of the search, a search that never fails or never works, a cut or garbled result, the written width in both orders of two held states), ``tests/test_libread.py`` and ``tests/test_verilog.py`` (the pulse group read back into ``$width``, garbled groups refused). Signoff's arcs check runs the width at both CI corners.
   * - J6\. Input edges that leave Y as it is spend energy that no table held
     - Energy was written only for edges where Y switches. Most input edges of a threshold gate leave Y as it is, and each still moves charge in the set, hold and reset networks, as does TH22n's RST while Y stays at 0, so a block's power report left them all out.
     - Medium
     - The characteriser runs every input with every side state in which both its edges leave Y as it is (103 side states in the library), at each input slew, and writes the supply energy of each edge, less the cell's mean leakage, as ``internal_power`` of the input pin under that side state's ``when``. One group stands for each side state, so no slowest or mean is taken.
     - ``tests/test_characterise.py`` (the side states against a hand count of each cell, the route and the edges of a run, a run whose Y moved or is missing, the groups written under their ``when``). ``tests/flow/test_input_energy.py``, run by ``make liberty-check``, toggles TH22's A with B and Y low in a deck written in the test with a 5 ps step, and both edges must lie within 5 % of the typical Liberty.
   * - J7\. ngspice's own steps misread the charge of a sharp input edge
     - With ngspice's own step control, TH22's A edges with B and Y low read −38.4 and 42.8 fJ, where a run at a 5 ps step gave −43.6 and 46.8 fJ. The deck also wrote its times with six digits, which puts a run near 1 us on a 10 ps grid, so the fastest ramp of 0.043 ns was drawn as 0.040 ns.
     - Medium
     - An edge whose energy is read is drawn through 20 collinear points with breakpoints after it whose spacing grows by a quarter each, which gave −43.5 and 47.1 fJ at no cost in time, and the deck writes its times with ten digits. The arcs draw their edges the same way since row K2.
     - ``tests/test_characterise.py`` (``test_dense_edge_is_the_straight_ramp_with_breakpoints_until_its_window_ends``, and distinct times along a run's edges). ``tests/flow/test_input_energy.py``.
   * - J8\. The README miscounted TH22n's devices
     - The README gave TH22n as TH22 with three more devices and the RST inverter, while its schematic holds 16 devices, two more than TH22's 12 and the inverter's two.
     - Low
     - The README counts the devices of TH22n's schematic.
     - Signoff's lvs check holds the layout to the devices of the schematic.
   * - J9\. Signoff misreads the input energy of states whose edges nearly cancel
     - Signoff's arcs check takes one ``when`` of each input's ``internal_power``. For TH34w2's A with B and C high, D low and Y at 1 at the typical corner, and three like states of A, B and D at the slow one, it read 25.7 to 34.2 fJ for rise plus fall, against 1.2 to 1.9 fJ in the Liberty. In those states each edge moves 19 to 30 fJ through the gate overlap and the two nearly cancel. Runs of the same states at a 5 ps step gave each edge within 1.5 % of the Liberty and sums of 1.0 to 2.1 fJ. Signoff's decks step at up to 0.27 ns over a 26 ps ramp, as ours did before row J7.
     - Medium
     - None in the library, since its figures are right. The four items stand in ``signoff/pending`` as ``tool:`` rows with what was seen.
     - ``tests/flow/test_input_energy.py`` runs TH34w2's A in the first of those states at a 5 ps step and holds both edges of the typical Liberty to it within 5 %.
   * - K1\. TH22n's reset failed under load
     - With 20 fF or more on Y, the written width left Y at VDD.
     - High
     - The hold networks are gated by a feedback inverter on ZN.
     - Row ``reset_pulse_loaded`` at both CI corners.
   * - K2\. Slow-edge delays missed a 1 ps run
     - INV's fall at 2.5 ns and 0.001 pF read 5.28 ps, not 9.00 ps.
     - High
     - Measured edges drawn through points, and ``chgtol`` lowered to 1e-15.
     - Rows ``fine_step_inv`` and ``fine_step_nor2``.
