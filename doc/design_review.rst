Design review table
===================

This table lists every finding of the design review and every case found after it. Each row gives the failing case, its severity, the fix or the reason for none, and the test or signoff run that covers it. Findings 1 to 11 keep the numbers of the design review, and rows R2.1 and R2.2 come from a second reading of the plan.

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
     - Comes with the block (``platform/ufncl/`` and ``block/fa_stage.v``). A test compares the logic instances and connections of ``6_final.v`` with ``block/fa_stage.v``, and the block's lvs item in ``signoff/ufncl.toml`` judges the routed layout.
   * - 3\. TH22n has no arc for reset release
     - With A and B held asserted, RST falling makes Y rise. The plan measured only RST rising, so the Liberty check fails ``ufncl_th22n_1/<corner>/complete`` at both CI corners.
     - High
     - The characteriser measures RST falling to Y rising under ``when "A & B"``, the A and B arcs carry ``!RST`` in their ``when``, and the Verilog specify block gets the same arc.
     - Comes with the characteriser. ``signoff run signoff/ufncl.toml --only liberty,arcs`` judges the arcs, and a Liberty writer case expects both RST edges.
   * - 4\. The planted faults never reach the layout
     - Signoff copies the project together with its build before it applies a fault's patch. A patch to a cell source with no build step leaves the clean GDS in the copy, so LVS passes and the faults check fails.
     - High
     - Every ``[[fault]]`` entry has ``build = "make cells"``, which remakes only the GDS and .mag files.
     - Comes with the central cells, together with the ``[[fault]]`` entries and their patches in ``tests/faults/``. ``signoff run signoff/ufncl.toml --only faults`` must then show lvs catching each fault in under 5 minutes on two cores.
   * - 5\. Via stacks collide with gate contacts and neighbouring tracks
     - A two-cut mcon stack is 0.53 um long in li1. At the thick-oxide contacted pitch it comes within 0.04 to 0.13 um of the next gate contact's li1, where li.3 needs 0.17 um. An upright stack's met1 pad nearly touches both neighbouring tracks. The plan's constraint graph saw none of this, so TH34w2 and TH24comp would be drawn with violations or routed on a false density.
     - High
     - The router treats each stack as an obstacle of its real size and never puts two stacks with overlapping pads on adjacent tracks. The gate contacts stay in one band of the gap, and the contacted pitch comes from the rule table.
     - ``ufncl/assemble.py`` checks every stack and branch against the rule table while it assigns tracks (the ``fits`` predicate of ``ufncl/router/channel.py``) and checks the whole result again before the cell is written. ``tests/test_channel.py`` (the ``fits`` cases) tests that a refusal moves a trunk to another track. ``signoff run signoff/ufncl.toml`` runs drc (Magic full rules and the kit's KLayout deck) on ``ufncl_th22_1``. The TH34w2 routing case comes with the central cells.
   * - 6\. The N-row drains lose their second contact under relaxed rules
     - With the N diffusion starting at y = 0.20, a drain's li1 can start only at y = 0.41 to clear the VGND li1. The 0.63 um left must hold two contacts that need 0.55 um, and three relaxed margins share the remaining 0.08 um. Every ZN drain would drop to one contact and the yield invariant would fail in every gate.
     - Medium
     - The N diffusion starts at y = 0.30. The n-well edge and the gate contacts still fit in the gap.
     - ``rules/sky130_thick.toml`` sets ``n_row_bottom = 0.30``, and the template check of the rule loader (``ufncl/rules.py``) refuses a template whose N row cannot hold two contacts clear of the VGND li1. ``tests/test_rules.py`` (``test_n_row_without_two_contacts_fails``) loads a narrower N row and expects that refusal. TH22 is drawn with two contacts on every contacted N-row S/D column. The yield report on TH22 at the relaxed values comes with the yield checker.
   * - 7\. Liberty is written over its committed copy
     - The characteriser wrote straight into ``lib/``, so CI replaced the committed Liberty before signoff ran. The check of committed against rebuilt views then compared a file with itself or did not run, and a change that slows TH34w2 by 10 % would land with the old Liberty and the old specify delays.
     - Medium
     - Every generator writes under ``build/``, and ``make views`` copies the results into the committed folders. ``[[rebuilt]]`` entries hold LEF, Verilog, datasheets and the two CI Liberty files to the rebuilt ones. ``make corners`` has its own signoff configuration.
     - Every generator writes under ``build/``, and ``make views`` copies into ``lef/`` and ``models/``. The ``[[rebuilt]]`` entries in ``signoff/ufncl.toml`` hold the committed LEF and Verilog to the rebuilt ones. Liberty comes with the characteriser, together with the case that changes one committed tt delay by 2 % and expects ``make test`` to fail.
   * - 8\. Characterisation time depends on the step setting
     - A corner needs about 1,700 transient runs. On TH34w2 a corner takes about 4 minutes under ngspice's own step control, 29 minutes with a 5 ps maximum step and 134 minutes with a 1 ps step, which is past CI's limit. Loading the models through ``.lib`` takes 7.9 s, against 0.4 s with direct includes.
     - Medium
     - The plan gives each stage a budget. The decks run under ngspice's step control with stated tolerances and include the corner's model files directly. A one-cell target serves development, and ``make test`` prints the time of each stage.
     - Comes with the characteriser. ``taskset -c 0,1 make test`` is compared with the budget rows, and a pytest case counts the transient runs in each deck.
   * - 9\. Abutment outgrows signoff's 500 junctions
     - Signoff lays N(2N + 1) junctions for N row cells. Four fill widths would give 15 row cells and 465 junctions, and the next release 18 cells and 666 junctions, so 166 junctions would go unchecked on every landing.
     - Medium
     - Only ``ufncl_fill_1`` is planned, which gives 300 junctions now and 465 at the next release.
     - ``signoff run signoff/ufncl.toml`` lays the abutment rows of the two built cells today. The fill cell comes with the central cells, and ``signoff run signoff/ufncl.toml --only abutment`` must then lay every junction with no note of skipped ones.
   * - 10\. The comparison library is not installed
     - The plan compared our figures with the kit's published thick-oxide library. That library is not on this machine, so the comparison would be skipped silently or filled in from nothing.
     - Medium
     - No fix is needed, because the project makes no such comparison. The corners are chosen to match the published ones, and any comparison is made outside the project from published figures.
     - No test is needed, because nothing in the project reads that library. The corners come with the characteriser.
   * - 11\. A bench that runs nothing would pass
     - The full-adder bench prints mismatches and double-rail assertions, and both are bounded at 0. A bench whose handshake never starts prints two zeros and passes.
     - Medium
     - The bench also prints the number of DATA vectors completed, and the locked row ``fa_stage_vectors`` requires eight.
     - Comes with the full-adder bench. The row ``fa_stage_vectors`` already stands in ``signoff/ufncl.limits.toml``, and a fault that cuts the environment's acknowledge must fail it.
   * - R2.1. The TH23 hold row passes a gate without its hold network
     - A TH23 whose hold network is missing still passes the hold row. The floating ZN leaks slowly, so a bench that reads Y nanoseconds later still finds Y near its rail. The hold0 network has the same gap.
     - High
     - The hold bench, when it is built, pulls ZN towards the wrong rail with about 100 nA for 1 us in every hold state at Y = 0 and at Y = 1. Y must stay within 10 % of its rail.
     - Not built yet. It is listed in ``signoff/pending`` under the TH23 hold proof (``unbuilt:proof:th23_hold``).
   * - R2.2. TH24comp is not a weighted threshold
     - AC + BC + AD + BD cannot be written as a threshold over input weights. The nearest form (threshold 2 with unit weights) also asserts for AB and for CD.
     - High
     - The behaviour file states the set condition as a Boolean expression (``set = "..."``). Threshold and weights stay as a short form that must agree with it, and ``ufncl/behaviour.py`` refuses a file whose two forms disagree.
     - ``tests/test_behaviour.py`` (the TH24comp expression and threshold cases, and the case of a set expression that disagrees with its threshold).
   * - B1\. Stack pads block the neighbouring tracks
     - An upright two-cut stack has a met1 pad 0.65 um tall on tracks 0.37 um apart, so it reaches the trunk of the track above or below at any position. With every gap stack upright, TH22's four gap nets need seven tracks.
     - High
     - The gate pitch is 0.96 um, so every gate and S/D column lies on a vertical track and a column's neighbours are 0.48 um away. The cell wiring first shifts a stack up by 0.185 um, where it blocks only the track above, which is already filled and checked. It then tries a flat stack beside a column that holds no li1 in the gap, and shifts down last.
     - ``test_th22_stacks_keep_adjacent_tracks`` and ``test_th22_meets_relaxed_spacing`` in ``tests/test_assemble.py``, and drc on ``ufncl_th22_1`` in ``signoff run signoff/ufncl.toml``.
   * - B2\. The tap's n-tap lacks n-well at the end of a row
     - The n-tap of a two-site tap cell has only 0.155 um of n-well beside it. In a row its neighbours' wells cover that, but at the end of a row Magic reports diff/tap.19 (0.33 um).
     - Medium
     - The tap cell is three sites wide, which leaves 0.395 um of n-well on each side of its two-contact tap.
     - ``test_tap_cell`` in ``tests/test_assemble.py``, and drc and abutment in ``signoff run signoff/ufncl.toml``.
   * - B3\. A channel with a vertical constraint cycle
     - The router breaks a cycle with a dogleg at a free column, and the cell wiring draws the joint. In the small cycle cell ``tests/cases/cells/ufncl_dogleg_1.toml`` the two stacks of a top and a bottom net in one column need tracks two apart, so the three trunk pieces do not fit in four gap tracks.
     - Medium
     - None yet. A cell that meets this changes its placement hints, as the architecture asks.
     - ``test_cycle_cell_is_drawn_with_a_dogleg`` in ``tests/test_assemble.py`` fails as expected and stands in ``signoff/pending`` as ``miss:router:dogleg_cell``.
