Design review of ONALT
======================

The plan was reviewed once before design work, and a second set of cases came from a later reading
of the plan (C1, C2); neither was simulated by the reviewers. A third round reviewed the landed
tile with runs (R15 to R17, R22), read the drawn cell (R18) and read the plan of the model, the
sequencer's flow and CI (R19 to R21, R23). A fourth round read the plan beyond the
specification (R24 to R28). This table keeps each finding that
held for the plan, with the test or run that covers it. Where that part is not built yet, the
table names the stage, and signoff/pending carries the item.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - R1
     - Default gmin (1e-12 S) puts ~1.8 pA on every junction; the leakage ratio then reads 0.9 to 1.0 whatever the circuit does.
     - serious
     - Leakage bench with gmin and abstol <= 1e-15, a rerun at 10x lower gmin that fails on a > 1 % ratio move, VDDD and VGND from .ic, last drift printed; every device has ad, as, pd, ps (tests/test_netlists.py checks the last).
     - leakage bench (gmin 1e-16, rerun at 1e-17 in the same run): gmin_move_pct 0.554 % at ss_cold, <= 0.03 % elsewhere (CI run of af8cb28; supply currents read at each run's last full step), held by the project's row leakage_gmin_move; junction areas: pytest
   * - R2
     - Single miss in the /20 entry's boundary segment at ss_cold misses 4 ns with the plan's floors (90 fF, 30 uA, 7.5 uA).
     - serious
     - Budget (I_pd - I_REF) >= C_ML dV_trip / 2 ns at 105 fF; I_pd >= 50 uA.
     - benches/stack.sp at ss_cold and fs_cold (NOR-type cell: +79.4 and +82.5 uA of margin); search bench at every corner (worst 1.02 ns at ss_cold, schematic)
   * - R3
     - X level through nMOS pass devices at ss_cold leaves N7 little overdrive.
     - serious
     - Low-Vt pass devices and a wide low-Vt N7; measure before the tile.
     - benches/stack.sp: the XOR cell reached the race, but no N7 met both the race and its idle-leakage budget (R10), so the NOR-type comparison was taken; stack bench at ss_cold, fs_cold, sf_hot, ff_hot, tt
   * - R4
     - The kit's sf and fs are the reverse of its header comment.
     - serious
     - Corners fs_cold (slow n, fast p) and sf_hot (fast n, slow p) in the locked limits.
     - every row at fs_cold and sf_hot in CI (pattern, search, leakage, snm)
   * - R5
     - Latch closing on the edge that restarts precharge latches a false match.
     - serious
     - STB down a full step before SEN, SEN a step before PRE_N; the latch in ml_sa also holds while PRE_N = 0 (EN = STB and PRE_N).
     - sequencer bench (step table, passing); pattern bench's after-strobe count (0 at all five corners, part of errors); sense bench's MATCH changes after STB (0 at five corners)
   * - R6
     - Pfet-dominated leakage in the periphery pushes the ratio to ~0.9.
     - serious
     - Data cell on standard devices; mask cells, drivers resting low, header and force devices on high-Vt or long-channel pull-ups.
     - leakage bench's split by component at every corner (data share 0.75 at sf_hot, 0.88 to 1.00 elsewhere)
   * - R7
     - Search energy read over the whole run counts writes and the .ic start.
     - minor
     - Integrate over the search windows only; print write energy apart.
     - pattern bench: energy_pj over the 16 search windows (6.72 pJ at tt) and write_energy_pj apart
   * - R8
     - MODE_EN_N had no source.
     - minor
     - An inverter in the tile makes it from MODE_EN.
     - tests/test_netlists.py (the inverter is in the tile); leakage bench's boundary VGND with MODE_EN = 1 (1.4 to 7.5 mV over the corners), held by the project's row leakage_boundary_ground
   * - R9
     - CI time at the 30-minute aim with no margin.
     - minor
     - Compact pattern, .save only needed nodes, faults on the short search bench.
     - CI wall time printed by .ci/run and recorded in the README
   * - C1
     - The pattern never wakes a collapsed data rail: VDDD of a just-gated segment is still up when the mode-changing write comes, so a weak header or short wait passes.
     - serious
     - Pattern starts one entry all-X from .ic with VDDD and data nodes at their collapsed levels; its first write is the mode-changing one; an error counts if VDDD was not collapsed just before it.
     - pattern bench: entry 3 starts all-X from .ic (VDDD at its settled 0.09 V), an error counts if VDDD of its segments 3 to 1 is not below 0.5 V before its first write; the search 20 ns after it hits at all five corners
   * - C2
     - WE falling on the same edge as a word line lets idle bit lines (both low) erase an open cell.
     - serious
     - The sequencer raises WE and sets W one step before each word-line pulse and holds both one step after; every control output comes from a flip-flop.
     - sequencer bench (write ordering rules, passing)
   * - R10
     - With N7 a low-Vt 2/0.15 device each care stack leaks ~0.3 nA at sf_hot in both tiles; the array ratio reads 0.909 there.
     - serious
     - No XOR N7 met both the race and <= 25 pA at sf_hot (design notes, "Design failures", "Bit cell and mode switch"); the NOR-type comparison, whose compare gates swing rail to rail, leaves standard devices with 2.6 pA a care stack at sf_hot.
     - stack bench (race at ss_cold and fs_cold, one stack's idle leakage at sf_hot and ff_hot); leakage bench's split at every corner
   * - R11
     - The mask cell's pull-ups sat on pfet_01v8_hvt 0.42/0.5, whose ss model leaks ~70 nA: ratio 1.00 at ss_cold.
     - serious
     - Mask pull-ups on hvt 1.0/0.35; every size in use checked at five corners (table in the design notes).
     - leakage bench at ss_cold (ratio 0.677); off-current table in the design notes
   * - R12
     - At sf_hot the mask cells' and the periphery's off nfets leak like data cells; the tile lands near 0.86.
     - serious
     - Mask nfets at 1.0/0.2; periphery nfets that rest off at 1.0/0.2 or 1.0/0.25, resting-off hvt pull-ups at L = 0.25 or 0.35.
     - leakage bench's split with the periphery by block type (sf_hot: 402 pA a tile against a 0.7 nA budget)
   * - R13
     - I_REF's bounds were read at ff_hot and fs_cold only.
     - minor
     - I_REF (pfet 0.42/1.5) <= I_pd / 4 at fs_cold and >= 20 x 32 stacks' leakage at sf_hot and ff_hot.
     - stack bench prints I_REF beside I_pd and the stacks' leakage at fs_cold, sf_hot and ff_hot; sense bench prints I_REF at the trip
   * - R14
     - The whole-tile transient at a 10 ps tstep would take ~2 h a corner for the pattern.
     - serious
     - .option klu, tstep ~100 ps, reltol 1e-3 in the pattern; .save only what the measures need.
     - pattern bench run time and CI wall time in the README (Results, CI time)
   * - R15
     - The tile's wire estimates were those of a 40 x 8 um segment; the drawn one is 150.6 x 12.8 um. Global control lines were 3 to 4 times too short, and search, bit and word lines were counted twice (estimate plus the drawn segment's own metal).
     - serious
     - tools/gen_tile.py takes the segment's size from the layout script (size_um()) and sets every wire from the floor plan of doc/blocks.md, none where the extraction carries the line; each block type has its own supply strap, so the pattern bench splits the search energy by block type.
     - tests/test_gen_tile.py (the committed tile is the generator's output; wire lengths from the drawn size, with a doubled width and the old plan caught); pattern bench's energy split (energy_sl_pj, energy_sa_pj, energy_cb_pj, energy_array_pj, split_sum_ratio); every row at the five corners in CI
   * - R16
     - ``make sim`` in a fresh clone stopped: the GDS that the tile's benches extract was not built by that target.
     - serious
     - ``make sim`` depends on ``gds``.
     - tests/test_make_sim.py (``make -n sim`` in a clean copy of the tracked tree runs the layout script before the bench)
   * - R17
     - CI took 45.6 to 75 min; the cold leakage runs took 22 to 35 min of their 45 and started last; three leakage runs at once held 16 GB of 23.
     - serious
     - The cold leakage runs' operating point made faster with every check kept, vectors saved only where a measure reads them, the two configurations run side by side with -j set from each run's measured memory; the leakage bench on one tile run in both states (2.9 GB a run), so that onalt.toml runs at -j 6 with its five pattern runs in one wave; time-outs unchanged.
     - CI wall time and the longest run in the README (design notes, "CI time"): CI run of 99d72c6 1,799 s with the model (CI run of 9699afe 2,550 s), within the 45-minute goal; longest run the pattern at ss_cold, 1,007 s of its 3,600 (9699afe: tt, 1,585 s); leakage runs 332 to 407 s of their 2,700 (9699afe: 456 to 547 s)
   * - R18
     - The drawn cell was 17.82 x 12.8 um (228 um2 a bit), one row of devices with every net on its own track, where published 16T NOR TCAM cells in 130 nm take about 7 um2; its metal sets much of the match line's 175 fF and of the search energy.
     - minor for the specification, first after it
     - Redrawn once the specification stood, as a bit cell is drawn (architecture, Beyond the specification, B1): 2.67 x 9.60 um (25.6 um2), the segment 24.96 x 9.60 um (30.0 um2 a bit), its match line 5.73 fF of wiring a segment in place of 22.1; every row rerun at the five corners on it.
     - the sizes that layout/tcam_segment.py prints (``bit cell: 2.67 x 9.60 um (25.6 um2)``, ``tcam_segment: 24.96 x 9.60 um (239.6 um2, 30.0 um2 a bit)``); tests/test_gen_tile.py holds the tile to that size; every row of onalt.toml runs on the extracted segment; the model bench's c_ml_ff and c_ml_metal_ff (stretch rows budget_c_ml and budget_c_ml_metal)
   * - R19
     - The model's delay, if taken from the search-line driver's input, runs between other points than the search bench's (the missing cell's SLB at VDD/2 to MATCH at VDD/2); at ff_hot the transistors take 0.710 ns, so 0.1 ns from the driver alone uses up the 15 %.
     - serious
     - The model's delay starts and ends where the search bench's does: from the missing cell's SLB rising through VDD/2 to MATCH falling through VDD/2. The model bench prints both delays.
     - model bench (benches/model.sh): delay_model_ns, delay_tr_ns and delay_error_pct at the five corners, row model_delay_agreement
   * - R20
     - Double counting and a wrong load in the model's blocks: I_pd measured through the search bypass already holds the boundary ground's rise, so subtracting a typed 100 mV counts it twice; the stack and sense benches load 105 fF, the tile's extracted match line about 175 fF.
     - serious
     - I_pd is taken as measured through the bypass, with its VGND printed beside it (ipd_ua, vgnd_mv); C_ML is fitted from the extracted segment's match line, and the sense delay is taken on a copy loaded with that C_ML.
     - model bench (c_ml_ff, t_sense_ns); tests/test_model_delay.py (the fit's known answers, a swapped edge or sign, missing and garbled block results)
   * - R21
     - A planted circuit slip cannot fail the delay-agreement row, since the model refits from the patched blocks; a slip only in seg_mode never reaches the tile, which runs the extracted segment; and the model's leakage half had no check.
     - serious
     - A project row, model_leakage_ratio, holds the model's leakage ratio for the test table to <= 0.85 at every corner, printed beside the transistors' ratio from the bench's own segment runs; every leakage deck runs at gmin 1e-16 and prints its move at 1e-17. The planted slip is in a block that the bench simulates from its schematic (sl_driver); slips of the header did not fail the row (design notes, "Model: mode leakage").
     - model_leakage bench (ratio, tr_ratio, the gmin moves); the fault circuit_model_sl_driver, which fails model_leakage_ratio; tests/test_model_leakage.py
   * - R22
     - The sequencer could not close at a 2 ns step in sky130hd at ss_n40C_1v60 (setup -3.12 ns on the routed block).
     - serious
     - A 4 ns step with a one-hot, retimed tcam_seq (every control and load enable from a flip-flop set a step ahead, enable copies kept apart); the evaluation window 4 ns (was 6); ml_sa's reference on the latch's enable, so that the longer PRE_N pulse costs no I_REF.
     - sequencer_flow bench (route_violations, setup_slack_ns at ss_n40C_1v60 and ss_100C_1v60, hold_slack_ns), rows sequencer_route and the two slack rows; sequencer bench; pattern bench's energy and function at five corners in CI
   * - R23
     - "No run above half its time-out" could be met by raising a time-out; the model bench and its fault's reruns add about 40 CPU-minutes.
     - serious
     - Time-outs stay as they were (pattern 60, leakage 45 min); one model-bench run was timed at each corner before the fault was added (model 137 to 194 s, 2.7 GB; model_leakage 30 to 81 s, 1.6 GB).
     - CI wall time and the longest run in the README: CI runs of 99d72c6 (1,799 s) and 9699afe (2,550 s), within 45 min, no run above half its time-out
   * - R24
     - The encoder was to answer the lowest-numbered valid matching entry; the test table holds its /24 at entry 3 and a /16 at entry 1, and 192.168.1.9 matches both (MATCH 1010), so it would answer 1, the shorter prefix.
     - serious
     - The highest-numbered valid matching entry wins; longer prefixes go at higher entries (the datasheet states it).
     - open: the encoder is part of the two-step search, not built yet (signoff/pending, lookup_encoder)
   * - R25
     - In a burst the key had no step of its own: loaded on the R edge, the next key's search lines rise while SEN still falls at the far drivers and the latch still closes (a false miss); loaded on the E edge, the near drivers search with the old key.
     - serious
     - The key register loads on the falling clock edge in the middle of R; the sequencer bench checks that S moves only while SEN is low; the logic's planted fault becomes S loaded on the E edge.
     - open: part of the two-step search, not built yet (signoff/pending, two_step_search)
   * - R26
     - The delay budget of 1.4 ns at ss_cold could not follow from C_ML <= 80 fF: the model gave edge 0.21 + line 0.67 + sense 0.75 = 1.62 ns (transistors 1.716); at 80 fF, 1.45 ns.
     - serious
     - Delay budget 1.5 ns at ss_cold, C_ML <= 80 fF with at most 30 fF of metal; the model prints its three terms at every corner, so that the sense term, now the largest, is seen.
     - model bench at the five corners: t_edge_ns, t_ml_ns, t_sense_ns, c_ml_ff and c_ml_metal_ff (the extracted segment's wiring on ML read from the netlist it simulates; tests/test_model_delay.py); the stretch rows budget_c_ml, budget_c_ml_metal and budget_search_delay of signoff/onalt.toml print each budget beside its figure
   * - R27
     - "Every tile bench simulates the extracted tile" would break the benches: a flat, capacitance-only extraction loses the hierarchical names that benches/ic/ forces (xt.xe0s0.m0 and so on) and the strap resistors that the energy split reads.
     - serious
     - Tile benches keep the hierarchy with the drawn segment's extraction in place; the stored nodes (M, MB, D, DB of each bit) and VGND and VDDD are labelled in the drawn segment under the schematic's names.
     - tests/test_forced_nodes.py: every node that a file of benches/ic/ forces, sets or reads inside a segment is a net of the extracted tcam_segment (``signoff extract``), with a planted missing node caught; the assembled tile's own configuration and the printed strap lengths come with the drawn periphery (signoff/pending, drawn_periphery)
   * - R28
     - Minor. The energy budget's named savings left about 6.7 pJ, since search-line wire (about 1.2 of 3.15 pJ) was dismissed; in bursts BYP's edges fall outside the per-search windows but count; the encoder must not register MATCH where the latch reopens.
     - minor
     - The budget's basis counts search-line wire and a lower row; BYP's edges counted in a burst's energy; MATCH registered at the middle of R.
     - the budget's basis: pattern bench's energy split on the compact segment (stretch row budget_search_energy); BYP in bursts and the MATCH register: open with the two-step search (signoff/pending, two_step_search, lookup_encoder)
