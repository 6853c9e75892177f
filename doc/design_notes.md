# ONALT design notes

The design as it stands, a short section a block; then each design failure met while building it,
with its symptom, cause, fix and the run that showed it. Every figure names its run and says whether
it is from the schematic, the extracted segment (the drawn segment's Magic extraction, capacitance
only, in the schematic periphery) or the model. The specification's rows: README, section "Results".

## The design as it stands

### Bit cell (cells/tcam_cell.spice)

A 17-transistor NOR-type TCAM bit. The data cell (D/DB) is the conventional 6T on standard devices
on the segment's gated rail VDDD, its n-wells on VDD; the mask cell (M/MB) is a 6T on VDD with hvt
1.0/0.35 pull-ups. The search stack is ML - N8 (gate M) - MID, then two branches to the segment's
VGND, MID - (gate DB) - X - (gate SL) and MID - (gate D) - XB - (gate SLB); a branch conducts on a
mismatch, and an X cell (M = 0) cuts its stack at N8. Every compare gate swings rail to rail, so
standard-Vt devices serve; why this comparison and not the 8T XOR is in "Design failures".

The sizes are chosen on off-current at the five corners, which one comment cannot hold. Op at gmin
1e-15, |Vds| = the corner's supply, Vgs = 0, drain current in pA (scratch decks on the corner
headers that signoff writes, not committed; schematic):

| device W/L (um) | tt | ss_cold | fs_cold | sf_hot | ff_hot | where it rests off |
|---|---|---|---|---|---|---|
| pfet_01v8 0.42/0.15 | 14.5 | 0.68 | 61 | 6.9 | 1950 | data cell pull-up |
| nfet_01v8 0.65/0.15 | 0.13 | 0.006 | 0.003 | 10.4 | 10.1 | data cell pull-down |
| nfet_01v8 0.42/0.15 | 0.04 | 0.002 | 0.002 | 7.8 | 6.3 | data cell access (high side) |
| nfet_01v8 1.0/0.2 | 0.020 | 0.002 | 0.002 | 1.51 | 1.05 | mask nfets, search devices, driver nfets |
| nfet_01v8 1.0/0.25 | 0.038 | 0.003 | 0.002 | 2.0 | 1.3 | ml_sa nfets |
| pfet_01v8_hvt 1.0/0.35 | 0.097 | 0.029 | 0.025 | 0.14 | 0.39 | mask pull-ups, header, force, input inverters |
| pfet_01v8_hvt 0.42/0.5 | 0.62 | 70,600 | 0.17 | 0.24 | 1.8 | none (broken ss bin) |
| pfet_01v8_hvt 4/0.25 | 0.21 | 0.051 | 0.051 | 0.38 | 1.02 | BL, BLB pull-ups |
| pfet_01v8_hvt 6/0.25 | 0.17 | 0.040 | 0.038 | 0.51 | 1.04 | word-line pull-up |

Bins matter more than W/L: hvt 1.0/0.35 leaks less than hvt 0.42/0.35 at every corner, and nfet
1.0/0.2 less than 0.42/0.5. No size in use sits on a broken bin. The data cell is left on standard
devices (design review R6): its leakage is what mode control removes. Its n-wells on VDD are not
gated, so at ss_cold, where the data pfet's off-current is mostly junction, the wells carry most of
the held-off data cells' current (80 of 87 pA, leakage bench of the cells of 69c6eee); a well on
VDDD would be an architecture change and is not made.

Figures: mask hold margin (largest square of the smaller lobe, 50 fixed-seed mismatch samples,
schematic cell, CI run of 19dea46, as in that of 99d72c6): worst 538 mV at sf_hot (sample 28); 655
tt, 580 ss_cold, 639 fs_cold, 693 ff_hot, against the specification's 120 mV and a design budget
of 300 mV. A mask write and a data write through wr_driver and wl_driver (15 fF bit lines, 50 fF
word lines; scratch decks, schematic, not committed) flip the cell 0.13 to 0.28 ns after the word
line's 50 % point at every corner, the slowest at ss_cold.

#### Bit cell: layout

Drawn as bit cells are (layout/tcam_segment.py, one klayout.db cell placed as mirrored instances):
2.67 x 9.60 um, 25.6 um2 (budget 40, aim 30), every device at the size of cells/tcam_cell.spice.
Six diffusion strips run along the row with the poly gates across them; bottom to top: mask p (hvt,
W 1.0), mask n, N8, the search stack, data n, data p. Each 6T has its supply contact (VDD, VSS,
VDDD) on the cell's axis and its two halves mirrored about it, with the cross-coupled gates inside;
so the D and DB gates run straight on from the data latch into the search stack (NDA, NDB) and the
M gate from the mask latch into N8, with no poly jog. The search strip is VGND | SL | X | DB | MID |
D | XB | SLB | VGND, its VGND contacts on the cell's edges, shared with the mirrored neighbour; MID
reaches N8 (MID | M | ML) on li1. The mask n strip (BL | MWL | M | MB | VSS | M | MB | MWL | BLB
and a 0.27 um gap) sets the pitch. Bit and search lines are met2 along the column; word lines and
rails met1 along the row; the match line has met3 to itself over the N8 strip, reached only by each
N8's via stack. Both n wells lie on the row's edges and the VDD rail on the bottom edge, shared with
the mirrored rows. The cell has no tap: the mode switch's substrate tap and two well taps are
within 12 um of every device (Magic's latch-up rules clean). The stored nodes M, MB, D and DB are
labelled on li1 under the schematic's names, so that the extraction carries them
(tests/test_forced_nodes.py).


### Mode switch (cells/seg_mode.spice)

One per 8-bit segment, decoded from the segment's MSB and LSB mask cells (contiguous prefix masks
only): MB of the MSB cell gates the hvt header, so an all-X segment loses VDDD and its data; a
diode-connected nfet 0.42/0.15 raises VGND in a boundary segment (MSB care, LSB X), and the search
bypass on BYP returns it to VSS for each search; the all-care bypass on M of the LSB keeps an
all-care segment on VSS; MODE_EN = 0 turns on the force pfet and the MODE_EN_N bypass, the
conventional tile. No bias current: every device is a switch or the diode.

Sizes beyond the cell file: the search bypass is 1 um for its channel charge (failure "Boundary VGND
below VSS after a search"); the all-care bypass stays 4 um, since it carries the all-care segment's
miss current and switches only on a mask write. The sequencer waits 20 ns for a gated rail to wake,
against a 10 ns budget at ss_cold (doc/blocks.md); the segment bench counts an error if VDDD is
under 0.9 VDD at the data word line's rise.

Figures (leakage bench, extracted compact segment, CI run of af8cb28): an all-X segment's data rail
settles at 8.8 (ff_hot) to 326 mV (ss_cold), 81.2 mV at tt; the boundary segment's raised ground at
3.31 mV (fs_cold) to 10.77 mV (sf_hot), 6.82 mV at tt (row leakage_boundary_ground, at least
0.5 mV). After a search the boundary VGND sits below VSS, further on the compact segment (-81 mV at
idle after search 3 of the segment bench at tt; failure note "The boundary ground dips further
after a search"); the recovery deck benches/vgnd_recovery.sp (outside CI) ran only on the one-row
segment (undershoot -13.3 mV at tt, back within 1 mV after 5.2 ms) and was not rerun.

### Segment (cells/tcam_segment.spice)

Eight tcam_cell (index 0 the segment's LSB) and seg_mode, which reads MB7 and M0. D0..7 and DB0..7
are named at the segment so that one name reaches a stored node in the schematic and in the
extraction. Its schematic carries no wire estimate: every tile bench runs the extracted segment.

Figures: segment_function (the segment bench, written and searched in its three modes through the
tile's periphery, with three more segments on its match line and word lines): 0 errors at tt,
ss_cold and ff_hot (extracted compact segment, CI run of 19dea46).

#### Segment: layout

A 0.30 um end margin, cells 0 to 3, the 3.00 um mode switch, cells 4 to 7 and the other margin
(odd cells mirrored): 24.96 x 9.60 um, 239.6 um2, 30.0 um2 a bit (budget 45). The mode switch sits
in the middle because it reads M0 and MB7: each runs over three cells, both on one met1 track; at
one end one of them would cross seven cells, and the middle switch's taps serve all eight cells, so
no strap column is needed. The margins hold half of the VGND contact shared at a cell edge and keep
neighbouring segments' rails apart. In the switch, FRC and HDR share VDDD in the bottom well; BLS
and BME are two 2.0/0.15 fingers each in one strip between the VSS and VGND rails; BPS and DIO sit
above the data VSS rail; BYP, MODE_EN and MODE_EN_N run on met2 along the column, edge to edge.
Planted layout fault: the li1 link from D's drains drawn at DB's height in every cell
(tests/cases/faults/layout_d_link_at_db_height.patch): DRC clean, LVS fails. The implant enclosure
of diffusion and tap (nsd.5a, psd.5a: 0.125 um, butting edges excepted), which neither the kit's
KLayout deck nor Magic's reports here, is the project's own check: tools/implant_enclosure.py in
pytest, 0 violations, with a planted tap 0.100 um inside its nsdm
(tests/cases/layout/tap_nsdm_short.patch). Not checked: antennas (signoff does not run them).

Wiring in the extraction (capacitance only, every capacitor that touches the net, fF a segment; the
segment of f5ca86a in brackets): ML 5.73 (22.06), SL0 2.04 (2.80), SLB0 2.07 (2.74), BL0 1.89
(7.08), BLB0 2.49 (6.86), DWL 8.54 (36.54), MWL 8.49 (39.81), VGND 10.27 (50.66), VDDD 6.28 (54.97);
144 devices. DRC 0 errors in KLayout and Magic, LVS match, signoff's area 239.62 um2, the
planted fault caught, and 0 implant enclosure violations (CI run of af8cb28).


### Periphery

Each block type takes VDD through a strap of its own, so the pattern bench splits the search energy
by block type. Idle budget of one tile's periphery (design review R12): 0.7 nA at sf_hot, 30 pA at
ss_cold; it draws 388 pA at sf_hot with mode control on (leakage bench, CI run of af8cb28). Search
energy by block type at tt (pattern bench, extracted compact segment, CI run of af8cb28, pJ a
search): search-line drivers 2.840, sense amplifiers 2.169, control buffers 1.107, array 0.008,
word-line and write drivers 0.0005, of 6.12 in all (limit 8, design budget 6.5; 7.81 on the one-row
segment, CI run of 99d72c6).

- sl_driver: SL = S & SEN, SLB = !S & SEN, both resting low. Its output pull-ups are hvt 2/0.35 and
  every device that is never off with voltage across is at minimum width, for the search energy (NA
  and NB are charged every search); that cost the search-line edge some speed (failure "Search
  energy over 8 pJ").
- wr_driver: BL = W & WE, BLB = !W & WE, both resting low so a gated cell's access devices see no
  voltage; the 2 um output nfets do the write through the cell's access nfet. Write energy 9.7 pJ a
  write at tt (pattern bench, CI run of 19dea46; 17.3 pJ on the one-row segment).
- wl_driver: two stages, the word line resting low; hvt 6/0.25 pull-up for 32 access gates.
- ctrl_buf: two stages for PRE_N, BYP, SEN, STB, WE and MODE_EN, each instance's sizes set beside
  its line in tools/gen_tile.py; BYP's weak pull-down slows its fall, off the delay path, for the
  boundary VGND. On the one-row segment's 630 um floor plan (one-off deck, not committed) BYP rose
  10 to 90 % in 1.75 ns at ss_cold and SEN reached its farthest driver 0.53 ns after its input; the
  compact tile's lines are about a sixth as long (not rerun alone). BYP rises a full step before
  SEN, so the boundary VGND is grounded before the search lines move (search bench at ss_cold, CI
  run of 19dea46: -1.54 mV 100 ps before the miss edge).
- ml_sa: precharge pfet 3/0.15; a reference pfet 0.42/1.5 switched by the latch's enable ENB = !(STB
  & PRE_N), so I_REF flows only while the latch is open; a skewed sense inverter (lvt XSP 8/0.35
  behind an hvt header, XSN 0.42/2.5); a latch that holds while STB or PRE_N is low (design review
  R5). Race budget (R2, R13): I_pd >= 50 uA and >= 4 x I_REF, the trip at 0.65 VDD or above, (I_pd -
  I_REF) >= C_ML dV / 2 ns, I_REF >= 20 x 32 stacks' idle leakage.

ml_sa and stack figures (schematic; neither bench holds the segment): race margin in the stack
bench (one cell's stack, 105 fF, ml_sa's reference) +59.7 uA at ss_cold to +145.6 at ff_hot (tree
of 10cebc8); sense bench at tt, trip 0.775 VDD, I_REF 5.62 uA at the trip, trip to MATCH 0.433 ns,
standby 1.74 pA (24991c2); trip 0.694 VDD (ss_cold) to 0.856 (ff_hot) over the corners, at least
0.658 VDD at the crossings, where I_REF is at least 90,701 times 32 care stacks' idle leakage.

### Tile (cells/tcam_tile.spice) and its wires

4 entries x 4 segments, generated by tools/gen_tile.py from the leaf cells and the drawn segment's
size, which it reads from the layout script (size_um()); tests/test_gen_tile.py holds the committed
tile to the generator's output. Every wire the extraction does not carry is a pi section of
estimated met1 or met2 (0.9 ohm/um, 0.2 fF/um), its length from the floor plan, none inside a
segment: search, bit and word lines and the match line get only the run from their driver and the
joints between rows or segments. Global lines are routed with each group of gates on its own tap.
Supply: five met4 straps (0.23 to 0.67 ohm), one a block type, no ideal source between blocks.

#### Tile: floor plan

A driver row 16 um high above entry 0 (one sl_driver and wr_driver pair a bit column at the 2.67 um
pitch), the control block in the driver row's corner above the word-line drivers, PRE_N's and
STB's buffers above the sense column, word-line drivers left of segment 3, one ml_sa 14 um wide
right of segment 0 in each row; rows abut, mirrored to share their edge rail and well, and so do
the segments (doc/blocks.md, tcam_tile). The driver row and the sense column are estimates until
those blocks are drawn. Tile 125.84 x 54.40 um (6,846 um2, 53.5 um2 a bit; 630.6 x 63.2 um with the
segment of f5ca86a); SEN and WE 104.2 um to the farthest gate (291.3 before), BYP, MODE_EN and
MODE_EN_N 101.4 um (356.1, the drawn segments carry each across their mode switch), PRE_N and STB
41.6 um; 8 um of estimated wire a search or bit line, 6 um a word line, 9 um a match line.


### Sequencer (rtl/tcam_seq.sv) and its flow

One command at a time on a 4 ns step (250 MHz): a search in steps 0 to 4 and an idle step (BYP up;
PRE_N, SEN, STB up; STB down; SEN down; PRE_N and BYP down), a write in 10 steps (mask word through
MWL, a 20 ns wake wait, data word through DWL). The step is one-hot, and every tile control, status
output and load enable is a flip-flop set a step ahead, so no decode glitch reaches the tile; a
command is captured the step before its step 0, overlapping the previous command's last step, so
back to back a search runs every 24 ns (41.7 M/s) and a write every 40 ns (25 M/s). The enables of
S, W and the command register are split in 4 copies, each in its own tcam_seq_copy instance (kept
apart from yosys). STB falls a full step before SEN and two before PRE_N (review row R5); WE and W
are set a step before each word-line pulse and held a step after (review case C2). A 2 ns step did
not close (failure "Sequencer at a 2 ns step").

Flow: the kit's stock OpenROAD flow (sky130hd, CORNERS slow fast, 4 ns clock, 0.4 ns ports, 5 %
derates), then sta on the routed block at each corner. CI run of 19dea46: route violations 0, setup
slack +0.615 ns (ss_n40C_1v60), hold slack +0.218 ns (ff_n40C_1v95). On the tree of 4681007 (RTL of
0976b90, the same worst slacks): setup 1.188 ns and hold 0.283 ns at ss_100C_1v60, setup 3.019 ns at
ff_n40C_1v95; the worst setup path is search step bit st[1] through an or4_4 and an or2_1 into
search_busy; 179 flip-flops, 607 cells, 8,861 um2 at 49 % utilisation.

### Benches

Plain ngspice decks. The decks keep their measures in includes (benches/*_figures.inc; the snm
bench's in benches/snm_post.py), each held by a known-answer deck in tests/cases/ and short tests:
answers that a factor of 2, a swapped edge or a sign would change, worst picks in both orders, each
source left out (no figures), and deliberate test bugs applied to a copy of the include.

- Blocks: stack (one cell's stack and mode switch racing ml_sa's reference on 105 fF, R2, R13);
  sense (ml_sa alone, three searches, a DC sweep for the trip); snm (both VTCs of one cell from one
  mismatch draw); gated_rail (an all-X and a boundary segment settled at idle, C1's start state);
  segment (tcam_segment.toml, its three modes); vgnd_recovery (outside CI, 2 to 9 min a corner).
- search (the tile): 172.16.0.9 misses entry 2 in its last care bit alone (bit 12, boundary segment
  1); the table held by forcing sources (tools/ic_push.py). Rows search_delay, search_errors.
- pattern (the tile with tcam_seq in d_cosim): 16 searches and 4 writes of tests/cases/lpm4.case;
  entry 3 starts all-X at its collapsed rail and its first write changes its mode (C1); MATCH moves
  after STB are errors (R5); energy over the search windows only, split by strap (R7).
- leakage (one tile run four times, mode control on and then held off, each 5 s idle at gmin 1e-16
  and 1e-17): ratio, standby, gmin move (R1), a split that must sum to the tile's current, states.
- model, model_leakage (below), sequencer_flow, tests/seq_tb.sv. Outside CI: `make crossings`
  (stack, sense and search at the five crossings of supply and temperature that the corners do not
  hold) and benches/crossings/onalt_search_mismatch.toml (50 fixed-seed samples, two corners).

The tile benches' figures at the five corners are the README's (section "Results", CI run of
19dea46, extracted compact segment).

#### Crossings and search with mismatch

On the tree of a9e516b (the circuits and benches of the CI run of 19dea46), extracted compact
segment in the search, outside CI: the crossings met every row (search 0.648 to 0.994 ns, worst sf
at 1.62 V and 0 C; trip at least 0.658 VDD; race margin +77.4 to +118.8 uA; I_pd / I_REF at least
17.2; the stack and sense figures are those of the one-row segment's tree of 5863601, since neither
bench holds the segment). The search with fixed-seed mismatch, 50 samples at ss_cold on the same
tree, met both rows on every sample (1.178 to 1.275 ns, 0 errors); fs_cold's samples were not in
that run.

### Model: mode leakage (model/onalt_model.py, MODE LEAKAGE)

A segment's idle current is the sum of its blocks' currents at the levels of its inner rails:
all-care at VDDD = VDD, VGND = 0; boundary at the v_b where the stacks' leakage into VGND meets the
diode's and the off bypasses' current; all-X at the u_x where the header's and force device's
off-current meets what the gated cells draw; held off with both rails at their supplies. A tile is
its 16 segments plus one periphery; the ratio is mode control on over held off. The parts come from
schematic block runs at the corner (tcam_cell as a care, an X and a gated cell over sweeps of VGND
and VDDD, seg_mode in each state, each periphery block at rest; linear between points), each a 20 ms
idle transient at gmin 1e-16 and again at 1e-17. seg_mode is read from its schematic, since a slip
only there would never reach the tile's extracted segment (R21). The transistors' side, tr_ratio,
sums the extracted segment's runs in each mode of the test table with the same periphery runs.

Figures (CI run of af8cb28): ratio 0.637 tt, 0.672 ss_cold, 0.627 ff_hot, 0.626 fs_cold, 0.719
sf_hot (model), within 2.0 % of the whole-tile leakage bench at every corner (0.672 against 0.686
at ss_cold, 0.7188 against 0.7124 at sf_hot); one all-care segment 118.8 pA at tt (model) against
118.7 pA (extracted segment). Over 2,000 prefix lengths drawn with a fixed seed from the shares of
"Prefix Lens Analysis", section "Prefix Length Distribution", the model alone estimates a saving of
24.7 % at tt (19.2 % sf_hot to 25.5 % fs_cold); no transistor run holds such a table. The bench
runs its four decks one after another (about 1 min a corner).

### Model: search delay (model/onalt_model.py, SEARCH DELAY)

From the missing cell's SLB rising through VDD/2 to MATCH falling through VDD/2, as the search bench
measures it (R19):

    t_search = t_edge + C_ML (VDD - V_trip) / (I_pd - I_REF) + t_sense
    t_edge   = T_r (1/2 - I_ramp / (I_pd - I_REF)) + C_ML dV_sl / (I_pd - I_REF)

Every parameter is fitted at the corner from block runs on the run's netlist (R20): I_pd, I_REF, the
trip and I_ramp from entry 2's boundary segment on a ramped match line (I_pd taken as measured, its
VGND printed beside it); C_ML and the lift dV_sl from entry 2's line as in the tile discharged by a
known current; t_sense and T_r from ml_sa on a copy loaded with that C_ML. A copy of the search deck
gives the transistors' delay.

| corner | model ns | tile ns | error % | C_ML fF | I_pd uA (VGND mV) | I_REF uA | trip V | t_edge ns | t_ml ns | t_sense ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.703 | 0.753 | 6.69 | 62.5 | 146.7 (131.8) | 2.86 | 1.402 | 0.095 | 0.173 | 0.434 |
| ff_hot | 0.510 | 0.539 | 5.33 | 63.5 | 200.4 (165.7) | 2.59 | 1.700 | 0.067 | 0.090 | 0.353 |
| ss_cold | 1.121 | 1.213 | 7.59 | 63.5 | 95.8 (101.2) | 2.22 | 1.138 | 0.164 | 0.327 | 0.630 |
| sf_hot | 0.902 | 0.980 | 7.95 | 59.5 | 112.0 (118.7) | 1.95 | 1.190 | 0.125 | 0.233 | 0.544 |
| fs_cold | 0.855 | 0.921 | 7.18 | 65.3 | 100.7 (99.6) | 1.79 | 1.338 | 0.140 | 0.186 | 0.529 |

CI run of 19dea46, model against the extracted compact segment (limit 15 %). C_ML holds 24.7 fF of
metal (c_ml_metal_ff: four segments' 5.73 fF of wiring on ML and the tile's 1.8 fF of joints); on
the one-row segment it was 125 to 132 fF and the delay at ss_cold 1.716 ns (CI run of 99d72c6). The
sense term is now the largest at every corner (R26), and it is what a faster search would shrink
next. The model is 5 to 8 % fast at every corner: its copy's SLB rises faster than the tile's, since
the copy takes SEN from a kit buffer and leaves out the tile's search-line wire; which of the two
makes the difference was not run.

### CI time

CI run of af8cb28 (`bash .ci/run`, fresh clone beside the shared folder, empty HOME, nothing else
running): 2,315 s, within the 45-minute goal but over the 30-minute aim; pytest 35 s, onalt.toml's
rows 2,012 s, its three planted faults 265 s. onalt.toml runs at -j 6 beside tcam_segment.toml at
-j 2: the five pattern runs (1,316 to 1,433 s, under half their 60-minute time-out) go in one
wave, and the leakage bench holds one tile (466 to 508 s a run, under half of 45 minutes). The same
benches took 1,755 s in the run of d2159fc that day (patterns 1,001 to 1,039 s) and 1,573 s in that
of 19dea46 (patterns 861 to 914 s); nothing in the tree explains that spread, which the one-row
segment's tree showed too (1,799 s in the CI run of 99d72c6, 2,550 s in that of 9699afe).

## Design failures

### Bit cell and mode switch

- **8T XOR comparison: no N7 met both the race and its idle budget** (review rows R3, R10). The
  first cut's XOR cell met the race at both cold corners with a low-Vt 2/0.15 N7, but each care
  stack then leaked 303 pA at sf_hot and the array ratio read 0.909. Cause: a low-Vt nfet leaks
  about 20 pA a micron of width at sf_hot at any length from 0.25 um (subthreshold, not junction),
  so the 25 pA budget allows about 1 um, which gave 36 uA at fs_cold against 50 uA; six N7 sizes,
  low-Vt and standard, each failed one side. Fix: the NOR-type comparison, whose full-swing gates
  let standard devices serve: 2.6 pA a care stack at sf_hot with +79.4 uA of margin at ss_cold
  (stack bench, schematic, cell of 8a6f36e).
- **Always-on devices leaking like data cells** (R11, R12). The mask pull-ups on pfet_01v8_hvt
  0.42/0.5, whose ss model leaks 70 nA, put the ratio at 1.00 at ss_cold; short mask nfets leaked
  about 18 pA a cell at sf_hot; the hvt 0.5/0.5 header and force devices leaked 7 % of the eight
  data cells they gate at ss_cold (budget 2 %). Fix: pull-ups, header and force on hvt 1.0/0.35,
  mask nfets on 1.0/0.2, every size checked at the five corners (table above): ratio 0.677 at
  ss_cold, about 3 pA a mask cell (leakage bench, cells of 69c6eee).
- **Boundary VGND below VSS after a search.** When BYP falls, the 4 um search bypass's channel
  charge and gate-drain coupling left a boundary VGND 28 to 39 mV below VSS, and below VSS the diode
  is off, so only subthreshold currents return it (7.2 ms at tt, 0.19 s at ss_cold); meanwhile each
  care stack's search device sees a positive Vgs. Attempts on the extracted segment: 2 um (a third
  less), a MOS capacitor on VGND (-28.2 against -33.1 mV), a slower BYP fall, a charge-compensating
  dummy on BYP's complement (needs a new line; not wired). Fix: the bypass at 1 um (7a176c9), -11 to
  -16 mV, a single miss 12 % slower at ss_cold (segment bench), area unchanged; then BYP's buffer
  with a 0.42 um pull-down, whose slower fall leaves less charge (563bbf1). The cost at the
  undershoot is under 0.1 % of a boundary segment's idle current (vgnd_recovery, extracted segment).

### Segment layout

- **DRC of the compact cell's first drawings** (LVS matched at the first run): npc boxes closer
  than 0.27 um (joined into one rectangle), tap contacts too close or too near the tap's end, an
  mcon 0.01 um from its neighbour in the mode switch (the tap joined to the VSS column on li1),
  li1 short of a contact's ends (0.08 um on two sides), BYP's met2 0.11 um from a via pad (moved
  40 nm), the ML via1's met1 enclosure (0.085 um), and in Magic only poly contacts within 0.235 um
  of p diffusion and a 0.805 um well (the p strips moved, the well grown to 0.84 um).
- **The mode switch's top well tap lay 0.100 um inside its nsdm's edge** on the side facing cell 4
  (nsd.5a asks 0.125 um), at (13.93, 9.20) um in the segment; the sign-off's DRC passed, as neither
  of its decks checks implant enclosure. Fix: the tap and the nsdm's left edge moved 25 nm to the
  left (0.125 um on both sides), and tools/implant_enclosure.py checks nsd.5a and psd.5a in pytest.
- **The segment bench's all-X check leaned on coupling.** Symptom: on the compact segment the
  segment bench counted 1 error at tt and ss_cold ("all-X VDDD still held at VDD": the data rail
  within 5 mV of VDD at search 6's strobe), 0 at ff_hot. Cause: the header did open (MB7 at VDD,
  no path from VDDD to VDD in the extraction), but the floating rail, which leaks away over seconds,
  had moved only by coupling; the old layout's VDDD track (55 fF of wiring beside the word-line
  tracks) lost about 120 mV when the mask word line fell, the compact segment's 6 fF about 3 mV.
  Write 3 wrote the same data as write 2, so no cell drew on the rail. Fix (benches/segment.sp):
  write 3 writes 11000011, so that every cell of the all-X segment flips and draws its charge from
  the rail that the open header no longer holds: VDDD 0.99, 0.78 and 1.22 V at search 6 (808, 837
  and 764 mV below VDD) at tt, ss_cold and ff_hot, 0 errors (`signoff sim signoff/tcam_segment.toml
  segment --corner C` on the tree of 13cc317, extracted segment). A header held on would leave the
  rail within microvolts of VDD.
- **The boundary ground dips further after a search.** The compact segment's VGND carries 10 fF of
  wiring in place of 51, so the channel charge that BYP's fall leaves on it takes it to -81 mV at
  idle at tt (-109 at ff_hot; -37 mV on the segment of f5ca86a), segment bench. It recovers through
  the stacks' leakage before the next idle measure; the search, leakage and pattern rows hold on
  the compact segment at the five corners (CI run of 19dea46). No change.
- **Match line of the first (one-row) drawing, 44 fF a segment**, 20 fF of it to the VGND track
  beside it; the compact cell keeps ML on met3 alone over the N8 strip: 5.73 fF.
- **Flat names of the extraction.** Inside the extracted segment a cell's net is xc4_d where the
  schematic has xc4.d, so the benches' .ic lines and probes stopped (".ic syntax error"). Fix: D and
  DB are ports of tcam_cell, named D0..7 and DB0..7 at the segment (89b70a6); the compact segment
  also labels M, MB, D, DB, VGND and VDDD on their metal, and tests/test_forced_nodes.py holds every
  node that the table's files force against the extraction (design review R27).
- **Stale segment picture**: drawn by hand at a1f6873, it still showed the 4 um bypass. Fix: the
  target `make plot-layout` draws it from a freshly built GDS; no test ties the picture to the
  layout.

### Periphery

- **ml_sa never run**: eight size parameters (IREF_L, SH_W and others) were left undefined, so every
  deck that used it stopped with "Undefined parameter". Fix: the sizes written in with their
  reasons, then mended on the sense bench.
- **ml_sa standby 30.2 pA at sf_hot and 86 pA at ff_hot** (first sizes). Cause: short standard nfets
  resting off with VDD across (about 8 to 11 pA each at sf_hot) and hvt 0.84/0.15 and 1.68/0.15
  pull-ups resting off (26 and 11 pA at ff_hot). Fix: those nfets at 1.0/0.25, the enable and output
  pull-ups at hvt 1.0/0.35: 10.5 pA at sf_hot, 35.8 pA at ff_hot (sense bench, schematic). An output
  pull-up of hvt 2/0.35 was tried first and slowed the miss path to 0.630 ns at ss_cold.
- **Sense trip 0.630 VDD at sf, 1.62 V, 0 C**, under the 0.65 VDD of the race budget (crossings).
  Cause: there the low-Vt XSP 4/0.35 is weakest against XSN 0.42/2. A longer XSN moves the trip
  slowly and slows the sense (0.42/4: 0.657 VDD, 0.598 ns against 0.495); a wider XSP moves it with
  less delay but loads the match line. Fix: XSP 8/0.35 with XSN 0.42/2.5 (71967cc): 0.658 VDD,
  0.519 ns; the tile's search a little faster for the smaller swing, the search energy 7.80 against
  7.71 pJ for the added gate (pattern at tt, extracted segment, in a copy of 8abf62b).
- **I_REF drawn until PRE_N fell.** With the reference on PNB, a missed line drew I_REF for the
  whole PRE_N pulse, 12 ns at the 4 ns step against 10 ns at 2 ns; the pattern read 7.974 pJ at tt,
  0.33 % under the limit. Fix: the reference on the latch's enable ENB: 7.808 pJ, trip, I_REF during
  evaluation and standby unchanged (24991c2, pattern at tt, extracted segment).
- **Periphery idle current over budget** (R12): 1.45 nA at sf_hot and 43 pA at ss_cold as landed.
  Cause: short nfets resting off with VDD across and standard or short hvt pull-ups resting off. Fix
  (69c6eee): those nfets at 1.0/0.2, input-inverter pull-ups at hvt 1.0/0.35, output pull-ups at hvt
  4/0.25 and 6/0.25: 0.40 nA and 9.5 pA (scratch op, schematic). It cost SEN-to-SL at ss_cold 168 to
  213 ps into 15 fF.
- **Search energy over 8 pJ on the extracted segment**: 8.782 pJ at tt, since the drawn match line
  carries 22 fF a segment and each search line 2.8 fF where the estimate had 8 and none. Fix, in
  three steps (pattern at tt, extracted segment): sl_driver's output pull-ups hvt 4/0.25 to 2/0.35
  (8.310 pJ; search at ss_cold 1.438 to 1.562 ns), its never-off devices at minimum width (7.977),
  the 1 um search bypass (7.777), then BYP's buffer for the lighter line. The wires and the 4 ns
  step then added about 0.09 pJ each, and the reference on ENB took it back (above).
- **Wire estimates of a 40 x 8 um segment** (R15): global lines 3 to 4 times too short, search, bit
  and word lines counted twice. Fix: gen_tile.py reads the drawn size and sets every wire from the
  floor plan: +0.087 pJ a search (pattern at tt, trees of 22ccd43 and 7593226), search at ss_cold
  1.735 to 1.717 ns (99460db).

### Sequencer and its flow

- **Sequencer at a 2 ns step** (R22): -3.12 ns of setup at ss_n40C_1v60 on the routed block; a
  flip-flop's clock-to-Q, one mux2 and setup alone take 2.0 ns. Fix: the 4 ns step with every output
  and load enable retimed (0976b90), +0.615 ns.
- **yosys merged the enable copies**: equal flip-flops in one module became one, (* keep *) on their
  nets notwithstanding. Fix: each copy in its own tcam_seq_copy instance, marked keep_hierarchy.
- **The bench's $fatal voided the planted logic fault's run** (CI run of d7f48bb): signoff read the
  FATAL line as a broken run, not a catch. Fix: the bench exits with its failure count; $fatal only
  on a time-out (c3f791c).
- **Writes miscounted at the 4 ns step**: the pattern stimulus counted a write at each fall of
  write_busy, which the retimed sequencer holds up between two writes. Fix: a write counts at each
  fall of a data word line.

### Benches and the simulator

- **d_cosim**: a port wider than 32 bits reads all zero (ngspice 45's Icarus shim), outputs start at
  0 before Icarus runs (MODE_EN would be 0 at the operating point), time 0's x-to-0 looks like a
  fall of STB, and Icarus 13's $isunknown of a concatenation is always true. Fixes: four ports of at
  most 32 bits; MODE_EN sent inverted and inverted back by its dac_bridge; a strobe is a fall after
  a rise; the check reads a wire.
- **Operating points paying for .ic**: ngspice applies each .ic node in every iteration over every
  circuit node, so the table's 1,060 nodes cost minutes (the search spent 6.3 of its 7.4 min there;
  the first two-tile leakage bench never finished). Fix: tools/ic_push.py turns the .ic files into
  forcing sources that release at 1 ns (the search 1 min 08 s, the same delay to 3 fs); kit buffers'
  inner nodes get .nodeset. In the pattern, forcing sources saved the operating point but cost as
  much at every time point (19:00 against 17:15 wall), so it keeps .ic.
- **Leakage ratio set by gmin** (R1): at 1e-15 the ratio at ss_cold moved 3.3 % against 1e-16, the
  floor (gmin x V on every junction) being about 10 pA a tile against 67 pA. Fix: gmin 1e-16,
  checked at 1e-17 (row leakage_gmin_move, 0.554 % at worst, ss_cold, in the CI run of af8cb28).
- **Supply currents read on the shortened last step.** ngspice ends each 5 s run of the leakage
  bench with a short step that lands on 5 s, and at that last point the tile's supply current read
  3.1 to 5.5 % below the points before it, which agree within 0.02 % (ss_cold; 1.6 ms last step in
  one run, 5.1 ms in the other three). The gmin move (R1) is the quotient of two such runs and read
  1.06 % at ss_cold against its limit of 1 % after the mode switch's tap moved 25 nm (whole CI run
  of d2159fc; 0.775 % before it). Fix (benches/leakage_figures.inc): currents are read at the last
  full step, the point before the last: gmin move 0.554 %, ratio 0.686 (0.671 at the last point) at
  ss_cold (`signoff sim signoff/onalt.toml leakage --corner ss_cold` on the tree of d2159fc with the
  fix, and the same in the whole CI run of af8cb28). The companion blocks' currents moved by under
  0.3 %. The model_leakage decks' last points agree with the points before them within 4 fA at
  ss_cold (read by hand on the same tree), so they are read as they were.
- **Leakage bench at ss_cold: no operating point at gmin 1e-17**, and runs of 23 min and more: the
  all-X rails settle over seconds and the stepping methods failed at the cold corners, leaving
  ngspice's transient fallback a start that changed from tree to tree (gmin and source steps,
  iteration limits, a lower-gmin resume, 1 ns fallback steps and 1 s passes were tried). Fix
  (d7f48bb): each pass finds its operating point by the transient method alone and settles 5 s
  (signoff notes that fallback; the state and rail rows hold every stored node).
- **A deck that stops measures nothing**: the planted precharge fault left MATCH2 high, the search
  bench's measure of its fall failed and no figure printed, which signoff counts as a failed run,
  not a catch. Fix: errors printed in either case, delay_ns only when measured.
- **Measures in the benches' own figure scripts** (found by the known-answer decks): falls taken
  as the first anywhere rather than the first after the search-line edge, samples between levels
  read by their side of VDD/2, a failed measure printed under its figure's name, a signed rail
  distance, a missing node keeping the last value, a supply of the wrong sign giving a negative
  ratio, a gmin move divided by an echoed ratio. Each is now a failure or the right pick; at tt
  every bench's figures were unchanged but the leakage bench's gmin move (0.00172 to 0.00165 %).
- **ngspice's control language**: `vdd` is the node's vector, not the parameter; `let` takes no
  unit suffix; `sum` is no function; a second `tran` or `reset` drops the last plot's vectors;
  `{$var}` is not expanded in an `if`; `@r.xt.rsup_$q[i]` reads `$q[i]` as an element of q (fix:
  `{$q}`). Each fix is in its deck or include.
- **Soft levels of floating nodes**: the charge on a boundary VGND is a few fC, under ngspice's
  default chgtol, so the undershoot moved with the step (-32.0 to -23.6 mV at ss_cold). Fix: chgtol
  1e-17 in vgnd_recovery; the bench counts release from VSS, not a value.
- **XSPICE lowers trtol to 1** for the whole circuit; `set xtrtol=7` keeps the usual value and
  reltol 1e-3 halves the pattern run (energy within 0.1 %).

### Model

- **Search delay without the edge term**: 17.2 % off at tt (0.857 against 1.036 ns; 7fa1619). Cause:
  the line leaves VDD 0.15 ns after SLB's VDD/2 point, since the search lines' edges lift it and SLB
  takes 0.37 ns to rise. Fix: t_edge, each parameter from a block run (31ae0d3: 5.3 %). The line run
  then read its lift before the search lines at ss_cold had risen; fix: the known currents from
  3.5 ns (76b969c), and the sense run to STB's fall at 10 ns (1865586).
- **The delay block run as a DC sweep** fell to a cell's metastable point (D = DB = 0.58 V). Fix: a
  200 ns ramp in a transient from .ic, 4 s.
- **model_leakage's first runs**: instances named X plus the segment's name left their .ic on no
  node (fix: named by the segment's name), and at ss_cold gmin stepping ran for minutes (fix: direct
  iteration, then the transient operating point, 58 s a deck).
- **Planted faults on the header not caught**: a rewired header leaves the extraction without the
  schematic's net names, so the bench gives no value; a leaky header size raises VDDD_x to 1 V but
  the ratio stays 0.674 at ss_cold. The fault kept is sl_driver's S-inverter pull-down as lvt
  2/0.15: ratio 0.943 at sf_hot (21030d7).

### CI and the datasheet

- **CI over 45 min**: 3,502 s at -j 4 in the CI run of 9f30da2, the pattern runs back to back and
  the two-tile leakage bench at 5.4 GB a run, so that -j 5 would have reached 27 GB. Fix: the
  leakage bench on one tile run in both states (9699afe), so -j 6 puts the five patterns in one
  wave: 2,550 s. Not kept: a 1 us fallback in pass 2 (move 2.1 %, over the row), a 400 ps step cap
  (design review R14 sets about 100 ps), `.option bypass=1` (not checked against the figures).
- **Datasheet figures that no row holds**: the first generator read only values.csv, which holds the
  configuration's rows, so the model's figures and the splits were never found. Fix:
  tools/run_figures.py reads each bench's log beside it; a name printed twice, a non-finite value or
  a corner with no log fails.
- **A dry-run test matched make's own lines.** The first whole CI run of the compact segment's tree
  (its pytest, 29 s in) failed tests/test_make_sim.py: under `make test`, `make -n pytest` prints
  "make[1]: Entering directory '/tmp/pytest-of-root/...'", whose path holds "pytest", so the test
  found the reader before the writer of build/ic/. Fix: make's directory lines left out of the steps,
  and the reader matched as "-m pytest" (19dea46).
