# ONALT blocks: ports, states and sequences

The cells in cells/ carry only their devices, with the reason for each size beside it. What each
block's ports mean, its state in standby and the sequencer's steps are kept here.

## tcam_cell

One ternary CAM bit, 17T: a 6T data cell on the segment's data rail VDDD (wells on VDD), a 6T mask
cell on VDD, and the NOR-type search stack: ML - N8 (gate M) - MID, then two branches to VGND, MID -
(gate DB) - X - (gate SL) and MID - (gate D) - XB - (gate SLB). The XOR form of the first cut was
left for leakage (design notes, R10).

| port | direction | meaning |
|---|---|---|
| BL, BLB | inout | write bit lines |
| DWL, MWL | in | data and mask word lines |
| SL, SLB | in | search lines |
| ML | inout | the entry's match line |
| VGND | inout | the segment's search ground |
| VDDD | inout | the segment's data supply |
| VDD, VSS | supply | |
| M, MB | out | mask cell nodes, read by the segment's mode switch |
| D, DB | out | data cell nodes, named at the segment (D0..7, DB0..7) so that a bench reaches them by one name in the schematic and in the extracted segment; nothing else connects them |

D is the stored bit; M = 1 is care, M = 0 don't care. A branch conducts on a mismatch (D = 0 and
S = 1 through SL, or D = 1 and S = 0 through SLB). Standby: SL = SLB = 0, so both search devices are
off. In an all-X segment VDDD collapses and D, DB sit near ground; N8 is off (M = 0) in every cell.
Junctions: one finger, ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29) um.

## seg_mode

| port | direction | meaning |
|---|---|---|
| MB_MSB | in | MB of the segment's MSB mask cell (header gate) |
| M_LSB | in | M of the segment's LSB mask cell (all-care bypass gate) |
| BYP | in | bypass pulse of a search |
| MODE_EN, MODE_EN_N | in | 1 = mode control on, and its inverse |
| VDDD | out | the segment's data supply |
| VGND | out | the segment's search ground |
| VDD, VSS | supply | |

Modes (contiguous prefix masks only): LSB care: all-care, VGND held at VSS by the M_LSB bypass.
MSB care and LSB X: boundary, VGND raised by the diode while idle and pulled to VSS by BYP in a
search. MSB X: all-X, header off, VDDD collapses and the segment's data is lost. MODE_EN = 0 forces
every header and every bypass on: the conventional tile. No bias current: every device is a switch
or the diode.

## tcam_segment

Ports: BL0..7, BLB0..7 (inout, bit lines), SL0..7, SLB0..7 (in, search lines), DWL, MWL (in, word
lines), ML (inout, the entry's match line), BYP, MODE_EN, MODE_EN_N (in), VDD, VSS. Index 0 is the
segment's LSB (bit 8k), 7 its MSB (bit 8k+7). The mode switch reads MB of the MSB cell and M of the
LSB cell. The segment is drawn (layout/tcam_segment.py); its schematic carries no wire estimate,
since every tile bench simulates the extracted segment, whose capacitance holds its wires.

## Periphery

Each block type takes its VDD from the tile's VDD through its own supply strap (tcam_tile below),
so that the pattern bench reads where the search energy goes.

- sl_driver (S SEN SL SLB VDD VSS): SL = S & SEN, SLB = !S & SEN; both rest low (SEN = 0). Load per
  output: the four drawn segments' search line (extracted: a met3 line over the cell, the met2 track
  and two search-device gates' worth each), 5.5 um of estimated met2 from the driver row to entry 0
  and three 0.5 um joints between rows.
- wr_driver (W WE BL BLB VDD VSS): BL = W & WE, BLB = !W & WE; both rest low (WE = 0), so a gated
  cell's access devices see no voltage. The low side does the write through the cell's nfet
  access device, so the output nfets are the strong devices. Load: the four drawn segments' bit
  line and the same 7 um of estimated wire as a search line.
- wl_driver (IN WL VDD VSS): non-inverting word-line buffer for 32 access gates: the four drawn
  segments' word-line track (extracted), 6 um of estimated wire to segment 3 and three 2 um joints.
  The word line rests low.
- ctrl_buf (IN OUT VDD VSS, sizes wn1 wp1 wn2 wp2 in um by parameters, never m=): two-stage
  non-inverting buffer for the global lines PRE_N, BYP, SEN, STB, WE and MODE_EN; the sizes of
  each instance are in tools/gen_tile.py with the line it drives, from the floor plan below.
- ml_sa (ML PRE_N STB MATCH VDD VSS): match-line precharge (PRE_N = 0) and current-race sense with
  an output latch, one per entry. In evaluation, while the latch is open (PRE_N = 1 and STB = 1), a
  switched long-channel pfet feeds I_REF into the ML; a match holds it high against 32 stacks'
  leakage, a miss pulls it through the skewed sense inverter (trip >= 0.65 VDD). MATCH (1 = match)
  follows while STB = 1 and PRE_N = 1 and holds otherwise, so a precharge restart never reaches it
  (design review R5). The reference shares the latch's enable: once STB falls a missed line draws
  no more current until precharge restores it (PRE_N = 0). Standby:
  PRE_N = 0, ML at VDD, the I_REF device off with no voltage across it, STB = 0, latch holding:
  no bias current.

## tcam_tile

Generated by tools/gen_tile.py. Ports: S0..S31 search key (in), W0..W31 write word (in), PRE_N,
BYP, SEN, STB, WE (in, from the sequencer), DWL0..3, MWL0..3 word-line requests (in), MODE_EN
(in, 1 = mode control on), MATCH0..3 (out, 1 = the entry matches), VDD, VSS. Standby: PRE_N = 0
(match lines high), SEN = WE = BYP = STB = 0, word lines low, MODE_EN = 1. Entry e, segment k is
the instance XE<e>S<k>; k = 3 holds bits 31..24.

### Floor plan

The segment's size comes from the script that draws it (layout/tcam_segment.py, size_um()):
150.64 x 12.80 um, eight cells at a 17.82 um pitch (cell 0, the segment's LSB, on the left) and the
8.08 um mode switch at the right end. gen_tile.py reads these figures and nothing else of the
segment. x runs right along the word lines, y down along the bit lines, from the tile's top-left
corner (um):

| block | where | size |
|---|---|---|
| driver row | y 0 to 10, above entry 0: one sl_driver and one wr_driver side by side in each bit column, at the cell pitch above the column they drive | 10 high |
| control block | in the driver row's slot above segment 2's mode switch and the gap after it (x 305.20 to 315.28), the middle of the array: the SEN, WE, BYP and MODE_EN buffers and the MODE_EN_N inverter | about 10 x 10 |
| PRE_N and STB buffers | in the driver row above the sense column (x 625.56) | |
| word-line drivers | column x 0 to 8, left of segment 3: an entry's DWL and MWL drivers in its row | 8 wide |
| array | rows of entries 0 to 3 from y 10.5, 0.5 um apart (13.3 um row pitch); segments 3, 2, 1, 0 left to right from x 10, 2 um apart (152.64 um pitch) | 608.56 x 52.70 |
| sense amplifiers | column x 620.56 to 630.56, right of segment 0: one ml_sa in each entry's row | 10 wide |
| tile outline | | 630.56 x 63.20 |

Rows sit 0.5 um apart: a segment's outline holds 0.12 um beyond its outermost met2 track, so the
tracks of neighbouring rows are 0.74 um apart. Segments sit 2 um apart, room for the word-line and
match-line joints and a mode-switch drop.

### Wires

Each wire the extraction does not carry is a pi section of estimated metal (0.14 um met1 or met2,
0.125 ohm/sq by the kit's Magic technology rules, extract section: 0.9 ohm/um, and 0.2 fF/um with
fringe), its length from the plan; gen_tile.py writes
each beside its reason. Inside a segment the extraction carries every line, so nothing there is
estimated.

| line | route | estimated um |
|---|---|---|
| SL, SLB, BL, BLB (each of 32 columns) | driver to entry 0's top edge, then the joints between rows | 5.5 + 3 x 0.5 = 7.0 |
| DWL, MWL (each entry) | driver to segment 3, then the joints between segments | 6 + 3 x 2 = 12 |
| ML (each entry) | the joints between segments, then segment 0 to its ml_sa | 3 x 2 + 7 = 13 |
| SEN, WE | along the driver row both ways from the control block; segment k's eight drivers hang at its column farthest from the block | 291.33 to the farthest gate, 582.66 of metal |
| BYP, MODE_EN, MODE_EN_N | along the driver row both ways to the four mode-switch columns, then down each column through entries 0 to 3 | 356.08 to the farthest gate, 665.12 of metal |
| PRE_N, STB | down the sense column from the driver row; the four ml_sa at its far end (lumped there) | 51.8 |

Supply: each block type's VDD comes from the tile's VDD through its own met4 strap (0.047 ohm/sq,
4 um wide), taken as its resistance over half its span: search-line drivers and write drivers (with
the word-line drivers) along the driver row, 3.58 ohm each; sense amplifiers down the sense column
and the array down its rows, 0.31 ohm each; the control block's buffers and the MODE_EN_N inverter,
on to PRE_N's and STB's buffers, 1.85 ohm. The segments' own VDD rails are in the extraction.

## tcam_seq (rtl/tcam_seq.sv)

One command at a time, one 4 ns clock (250 MHz) a step. Every control output to the tile, each
status output and each load enable is a flip-flop whose next value is an OR of step bits (or one
step bit and one entry bit), set a step ahead: no decode sits between a flip-flop and the tile, so
no decoding glitch reaches a word line, a search line or the sense latch. The step is one-hot: a
search chain of 4 flip-flops and a write chain of 9, each a shift of the captured command.

Command interface (valid/ready): a command is taken on a rising clock edge where cmd_valid = 1 and
ready = 1 (the capture edge); its step 0 starts at the next edge. ready is 1 while idle, and from
search step 4 and write step 8 on, so that the capture overlaps the last step of the command
before: a search every 6 steps (24 ns, 41.7 M searches/s), a write every 10 (40 ns, 25 M writes/s);
a command taken while idle starts one step after it was taken. cmd_write = 0: search, cmd_key is
the search key (loaded into the key register S at step 0). cmd_write = 1: write of entry
cmd_entry; cmd_mask is the mask word (1 = care), cmd_key the data word; both are taken into the
command register at the capture edge and held there for the whole write (the command register
follows the interface while ready; the tile sees only S and W). mode_en_in is registered to
MODE_EN. search_busy is 1 from step 0 to the end of step 4 of a search, write_busy from step 0 to
the end of step 9 of a write (it stays 1 between two writes back to back).

Search, step k starting at the k-th edge after the capture edge:

| step | action |
|---|---|
| 0 | BYP up, S = key (S is gated by SEN in the search-line drivers) |
| 1 | PRE_N up, SEN up (search-line edge), STB up: evaluation |
| 2 | STB down: the sense latch closes after a 4 ns evaluation window, a full step before the search lines fall |
| 3 | SEN down |
| 4 | PRE_N down, BYP down |
| 5 | idle; the next command's step 0 at edge 6 at the earliest (captured at edge 5) |

PRE_N is high 12 ns, SEN 8 ns, STB 4 ns. STB falls a full step before SEN and two before PRE_N
(design review R5).

Write:

| step | action |
|---|---|
| 0 | W = mask, WE up |
| 1 | MWL[e] up |
| 2 | MWL[e] down |
| 3 | WE down |
| 6 | W = data, WE up |
| 7 | DWL[e] up |
| 8 | DWL[e] down |
| 9 | WE down, idle; the next command's step 0 at edge 10 at the earliest (captured at edge 9) |

Each word-line pulse is one step (4 ns). MWL falls 5 steps (20 ns) before DWL rises: the data rail
of a segment that the mask write turned from all-X to care wakes in <= 10 ns at ss_cold
(architecture budget), and the sequencer waits >= 20 ns. WE and W are set one step before each
word-line pulse and held one step after it.

Load enables: S loads while ld_s (the captured search), W while ld_wm (the captured write: mask) or
ld_wd (write step 5: data); the command register while ready. Each of these enables is split in 4
copies (8 bits of S or W, or 16 bits of the command register, each), each copy a flip-flop in its
own instance of tcam_seq_copy, a module marked keep_hierarchy: yosys merges equal flip-flops in one
module even where their nets carry (* keep *). The flow's synthesised netlist (1_2_yosys.v) keeps
the 16 copies.

Reset (rst_n low, asynchronous assert; released away from a clock edge) puts every output in the
standby state: PRE_N = 0, BYP = SEN = STB = WE = 0, DWL = MWL = 0, MODE_EN = 1, S = W = 0, ready = 1,
search_busy = write_busy = 0. S and W keep their last word between commands; the drivers gate them
with SEN and WE.

### Its self-checking bench (tests/seq_tb.sv)

Prints "failures: N" at the end, the verdict that the row sequencer_bench holds at 0, and exits
non-zero ($fatal) only when it did not reach its end (a time-out), which voids the run. It checks:

1. Reset: with every command input unknown, asserting rst_n (no clock edge yet) puts every output
   at a known standby value; any x or z on an output at a sampled moment after reset fails.
2. Search: the outputs (controls, search_busy, ready) in the capture step, at each step against
   the search table above, and in the idle step after; S = key from step 0.
3. Write: the outputs at each step against the write table; and on every step, from the outputs
   alone: WE = 1 and W unchanged one step before, during and one step after each word-line pulse,
   each pulse 1 step long, >= 5 steps (20 ns) from the fall of MWL to the rise of DWL, one word
   line at most.
4. On every step: no search control during a write and no WE during a search; STB only with PRE_N
   and SEN; SEN only with BYP and PRE_N; STB falls a step before SEN and SEN a step before PRE_N
   (never on one edge), and STB is low in the step before PRE_N falls (R5); outputs change only at
   a rising clock edge.
5. Back pressure and repetition: a command held valid while busy starts nothing; a second search
   held valid starts its step 0 6 steps after the first's, a second write 10 steps after; a random
   command stream (both orders of search and write, back to back) keeps every rule above.

### Its flow (flow/)

flow/run.sh runs the kit's stock OpenROAD flow ($FLOW_HOME, sky130hd, flow/config.mk) to a routed
block, with CORNERS = slow fast (ss_n40C_1v60 and ff_n40C_1v95), the SDC flow/tcam_seq.sdc (4 ns
clock, 0.4 ns input and output delays counted from the mean clock arrival at the registers, 5 %
derates early and late), the flow's timing repair after the clock tree done in flow/post_cts.tcl
with the SDC read again against the built tree (SKIP_CTS_REPAIR_TIMING = 1). It then times the
routed block (6_final.odb with the flow's 6_final.spef) in openroad, one corner a session
(flow/sta.tcl): ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95, setup and hold at each.
benches/sequencer_flow.sh (the command bench sequencer_flow) reads the detailed router's last
violation count and the three corners' slacks through flow/figures.py (tests:
tests/test_flow_figures.py) and prints route_violations, setup_slack_ns and hold_slack_ns, each
the worst over the three corners.
