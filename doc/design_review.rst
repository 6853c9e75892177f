Design review of ONALT
======================

The plan was reviewed once before design work, and a second set of cases came from a later reading
of the plan (C1, C2); neither was simulated by the reviewers. This table keeps each finding that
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
     - leakage bench: not written yet (pending); junction areas: pytest
   * - R2
     - Single miss in the /20 entry's boundary segment at ss_cold misses 4 ns with the plan's floors (90 fF, 30 uA, 7.5 uA).
     - serious
     - Budget (I_pd - I_REF) >= C_ML dV_trip / 2 ns at 105 fF; I_pd >= 50 uA.
     - benches/stack.sp at ss_cold and fs_cold (run: +65.4 and +41.8 uA of margin); search bench: not written yet
   * - R3
     - X level through nMOS pass devices at ss_cold leaves N7 little overdrive.
     - serious
     - Low-Vt pass devices and a wide low-Vt N7; measure before the tile.
     - benches/stack.sp: X = 0.90 V (ss_cold), 0.86 V (fs_cold); the XOR cell is kept
   * - R4
     - The kit's sf and fs are the reverse of its header comment.
     - serious
     - Corners fs_cold (slow n, fast p) and sf_hot (fast n, slow p) in the locked limits.
     - every row at fs_cold and sf_hot in CI, once its bench exists
   * - R5
     - Latch closing on the edge that restarts precharge latches a false match.
     - serious
     - STB down a full step before SEN, SEN a step before PRE_N; the latch in ml_sa also holds while PRE_N = 0 (EN = STB and PRE_N).
     - sequencer bench (step table, passing); pattern bench's after-strobe count: not written yet
   * - R6
     - Pfet-dominated leakage in the periphery pushes the ratio to ~0.9.
     - serious
     - Data cell on standard devices; mask cells, drivers resting low, header and force devices on high-Vt or long-channel pull-ups.
     - leakage bench's split: not written yet (pending)
   * - R7
     - Search energy read over the whole run counts writes and the .ic start.
     - minor
     - Integrate over the search windows only; print write energy apart.
     - pattern bench: not written yet
   * - R8
     - MODE_EN_N had no source.
     - minor
     - An inverter in the tile makes it from MODE_EN.
     - tests/test_netlists.py (the inverter is in the tile); leakage bench's boundary VGND: not written yet
   * - R9
     - CI time at the 30-minute aim with no margin.
     - minor
     - Compact pattern, .save only needed nodes, faults on the short search bench.
     - CI wall time printed by .ci/run
   * - C1
     - The pattern never wakes a collapsed data rail: VDDD of a just-gated segment is still up when the mode-changing write comes, so a weak header or short wait passes.
     - serious
     - Pattern starts one entry all-X from .ic with VDDD and data nodes at their collapsed levels; its first write is the mode-changing one; an error counts if VDDD was not collapsed just before it.
     - pattern bench: not written yet (pending item review_case_rail_wake)
   * - C2
     - WE falling on the same edge as a word line lets idle bit lines (both low) erase an open cell.
     - serious
     - The sequencer raises WE and sets W one step before each word-line pulse and holds both one step after; every control output comes from a flip-flop.
     - sequencer bench (write ordering rules, passing)
