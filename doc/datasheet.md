# ONALT: 4 x 32 ternary CAM tile with per-segment mode control, SKY130, 1.8 V

Datasheet of the tile as it stands in this tree. Every figure names the run that made it and
whether it comes from the schematic, the extracted segment (the drawn segment's extraction,
capacitance only, inside the schematic periphery and the floor plan's estimated wires) or the
model. The results tables are generated from one sign-off run by tools/datasheet_table.py
(`make datasheet`); figures quoted in the text from other runs say which.

## 1. What it is

ONALT is a transistor-level ternary CAM macro for the IPv4 longest-prefix lookup table of a router
chip: four entries of 32 bits, each bit a value and a mask (care or don't care, X), searched in
parallel against a 32-bit key, one match line and one MATCH output an entry. It runs at 1.8 V on
the SkyWater SKY130 kit's devices, with a SystemVerilog sequencer (rtl/tcam_seq.sv) that turns
search and write commands into the tile's control pulses on a 4 ns step clock.

Its point is idle leakage. Each entry is cut into four 8-bit segments (segment k holds bits
8k+7 .. 8k), and each segment's mode follows from its own MSB and LSB mask cells:

| segment mode | mask of the segment | idle state |
|---|---|---|
| all-care | LSB care (so every bit care) | search ground on true ground (a bypass held on by the LSB's M) |
| boundary | MSB care, LSB X | search ground raised by a diode-connected nfet_01v8; a bypass returns it to ground for each search |
| all-X | MSB X (so every bit X) | data supply cut by a header pfet: the data cells' channels stop leaking (their n-wells, on VDD, do not), and the cells lose their data |

A /16 entry has two all-care and two all-X segments, a /20 two all-care, one boundary and one all-X.
With mode control held off (MODE_EN = 0) every header and bypass is on: that is the conventional
array, the reference of the leakage ratio.

Use: write every entry (mask and value) before the first search, since the cells power up at
random; then issue searches and, as the table changes, writes. Each search returns the match
vector MATCH3..MATCH0 (1 = the entry matches the key); a priority encoder that picks the longest
prefix among several matches is not part of the tile.

```
            S[31:0]  W[31:0]                       bench clock
               |        |                               |
        +------v--------v--------+              +-------v--------+
        | 32 x sl_driver         |  SEN,WE      |  tcam_seq (SV) | PRE_N BYP SEN STB WE
        | 32 x wr_driver         |<-------------|  sequencer     | DWL[3:0] MWL[3:0]
        +--SL,SLB---BL,BLB-------+  ctrl_buf    +----------------+
               |        |
  DWL0 MWL0 +--v--------v-----------------------------------------------+   +--------+
 wl_driver->| seg3 (bits 31..24) | seg2 | seg1 | seg0 (bits 7..0)       |ML0| ml_sa  |-> MATCH0
            |  8 x tcam_cell + seg_mode (header, diode footer, bypass)  |-->| (race) |
            +-----------------------------------------------------------+   +--------+
            ... entries 1..3 alike ...                                           MATCH1..3
```

Each bit is a 17-transistor cell (cells/tcam_cell.spice): a 6T data cell on the segment's data
rail VDDD, a 6T mask cell on VDD, and a NOR-type search stack from the match line to the segment's
search ground VGND. Each match line is precharged high and sensed by a current-race sense amplifier
with an output latch (cells/ml_sa.spice). doc/blocks.md has every block's ports, standby state and
the sequencer's step tables.

### Limits of use

- **Contiguous prefix masks only.** The mode is decoded from the segment's MSB and LSB mask cells
  alone. For a contiguous prefix mask (care bits from bit 31 down, X below) this is exact. A
  non-contiguous mask, such as care at a segment's MSB and LSB with X between, reads as all-care
  and is searched correctly but saves nothing; X at the MSB with care below reads as all-X, which
  cuts the data supply of care bits: their data is lost and they then match any key. Such masks
  are not supported.
- **A gated segment loses its data.** In an all-X segment the data rail collapses (to 13 to 312 mV
  at idle over the five corners: leakage bench, the design notes' "Leakage bench") and the data
  cells forget their bits. Those bits are X, so no search reads them, but a write that turns such
  a segment care must first wake its rail and then write the data, in that order. The sequencer
  does exactly that on every write (section 4).
- **MODE_EN** is meant to be set once and held. Turning it on cuts the data rails of all-X
  segments (their data, being X, is lost); turning it off wakes them with data at random, which X
  bits do not read. A change of MODE_EN during a search or a write has not been simulated.
- No read port: the stored words can be written and searched, not read back.

## 2. Pins

### The tile (cells/tcam_tile.spice, subcircuit tcam_tile)

| pin | direction | function | standby |
|---|---|---|---|
| S0..S31 | in | search key, bit 31 = the address's first bit; gated by SEN in the search-line drivers | any (held) |
| W0..W31 | in | write word (mask word, then data word), gated by WE in the write drivers | any (held) |
| PRE_N | in | 0 = precharge the match lines (also closes the sense latch) | 0 |
| BYP | in | 1 = every segment's search ground on true ground (the search bypass) | 0 |
| SEN | in | 1 = drive the search lines from S (SL = S, SLB = !S); 0 = both low | 0 |
| STB | in | 1 = sense latch open (with PRE_N = 1), and the sense reference on | 0 |
| WE | in | 1 = drive the bit lines from W (BL = W, BLB = !W); 0 = both low | 0 |
| DWL0..DWL3 | in | data word line of entry 0..3 | 0 |
| MWL0..MWL3 | in | mask word line of entry 0..3 | 0 |
| MODE_EN | in | 1 = mode control on (per-segment gating); 0 = the conventional array | 1 |
| MATCH0..MATCH3 | out | 1 = entry matches; follows the sense while STB = 1 and PRE_N = 1, holds otherwise | last result |
| VDD, VSS | supply | 1.8 V nominal; each block type takes VDD through its own strap | |

The tile makes MODE_EN_N (the bypass gate of mode control off) from MODE_EN itself.

### The sequencer (rtl/tcam_seq.sv, module tcam_seq)

| pin | direction | function |
|---|---|---|
| clk | in | step clock, 4 ns (250 MHz) |
| rst_n | in | active low, asserted asynchronously: every output to its standby value |
| cmd_valid | in | a command is offered; taken at a rising edge where ready = 1 |
| cmd_write | in | 1 = write, 0 = search |
| cmd_entry[1:0] | in | the entry a write goes to |
| cmd_key[31:0] | in | the search key, or a write's data word (X bits stored as 0) |
| cmd_mask[31:0] | in | a write's mask word, 1 = care |
| mode_en_in | in | mode control enable, registered to mode_en |
| ready | out | 1 = a command is taken at the next edge if cmd_valid |
| search_busy | out | 1 from step 0 to the end of step 4 of a search |
| write_busy | out | 1 from step 0 to the end of step 9 of a write |
| pre_n, byp, sen, stb, we | out | the tile's controls, each from a flip-flop |
| dwl[3:0], mwl[3:0] | out | the tile's word lines, each from a flip-flop |
| mode_en | out | to the tile's MODE_EN |
| s[31:0], w[31:0] | out | the tile's S and W |

MATCH0..3 come from the tile itself: they are valid from search step 2 (STB's fall) on, while
search_busy is still 1, and hold until the next search's step 1.

## 3. Operating conditions

| item | min | typ | max | note |
|---|---|---|---|---|
| VDD | 1.62 | 1.80 | 1.98 V | the specification's range |
| temperature | 0 | 27 | 70 C | |
| process | ss, sf, fs | tt | ff | the kit's corners; in this kit fs is slow n, fast p and sf fast n, slow p |
| step clock | | 4 ns (250 MHz) | | the sequencer closes at ss_n40C_1v60 with a 5 % derate |

The five corners every row is judged at:

| corner | process | VDD | T | R, C | why |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | nominal | standby power, search energy, typical function |
| ss_cold | ss | 1.62 V | 0 C | high | search delay, pass-gate headroom, rail wake |
| ff_hot | ff | 1.98 V | 70 C | low | leakage, raised-ground level |
| fs_cold | fs | 1.62 V | 0 C | nominal | worst write, race against the pfet reference |
| sf_hot | sf | 1.62 V | 70 C | nominal | nfet-heavy leakage, hold margin |

Not run in CI: the crossings of supply and temperature that the corners do not hold (ff at 1.62 V
and 70 C, sf at 1.62 V and 0 C, ss at 1.98 V and 70 C, tt at 1.62 V and 0 C and at 1.98 V and
70 C) are a make target (`make crossings`: the stack, sense and search benches). Run on the tree of
a9e516b (the circuits and benches of the CI run of 19dea46; extracted compact segment in the
search), every row met: search delay 0.648 to 0.994 ns (worst sf at 1.62 V and 0 C), 0 errors,
sense trip at least 0.658 VDD (sf at 1.62 V and 0 C, against 0.65), race margin at least +77.4 uA
(tt at 1.62 V and 0 C); design notes, "Crossings and search with mismatch".

## 4. Sequences and timing

All times at the sequencer's 4 ns step. Step k of a command starts k steps after the edge after
the one that took it (the capture edge); the capture overlaps the previous command's last step.

### Search

| step | time from step 0 | tile controls |
|---|---|---|
| capture | -4 ns | the command taken (ready = 1, cmd_valid = 1) |
| 0 | 0 | BYP up (every boundary segment's search ground to true ground); S = key |
| 1 | 4 ns | PRE_N up, SEN up (the search-line edge), STB up: evaluation |
| 2 | 8 ns | STB down: the latch closes after a 4 ns window; MATCH valid from here |
| 3 | 12 ns | SEN down |
| 4 | 16 ns | PRE_N down, BYP down |
| 5 | 20 ns | idle; the next command's step 0 at 24 ns at the earliest |

MATCH follows the sense amplifier from the search-line edge (step 1) and is held from STB's fall
(step 2) until the next search's step 1: sample it from step 2 on. The search delay (the missing
bit's search line at VDD/2 to MATCH at VDD/2, a single miss in the last care bit of the /20
entry's boundary segment, the specification's worst case) is the results table's search_delay
row, against a 4 ns limit; the window from SEN up to STB down is a full 4 ns step. STB falls a full
step before SEN and two before PRE_N, so a precharge restart never reaches MATCH.

**Search rate:** one search every 6 steps back to back, 24 ns: **41.7 M searches/s**.

### Write

| step | time from step 0 | tile controls |
|---|---|---|
| 0 | 0 | W = mask word, WE up |
| 1 | 4 ns | MWL[e] up: the mask written |
| 2 | 8 ns | MWL[e] down |
| 3 | 12 ns | WE down |
| 4, 5 | 16, 20 ns | wait: a data rail that the mask write turned on wakes (budget <= 10 ns at ss_cold) |
| 6 | 24 ns | W = data word, WE up |
| 7 | 28 ns | DWL[e] up: the data written |
| 8 | 32 ns | DWL[e] down |
| 9 | 36 ns | WE down; the next command's step 0 at 40 ns at the earliest |

Every write writes the mask first, then waits 20 ns from MWL's fall to DWL's rise, then writes the
data: the order that a gated segment needs (section 1). The pattern bench includes a search 20 ns
after a write that turns an all-X segment care, and holds it to the function rows.

**Write rate:** one write every 10 steps back to back, 40 ns: **25 M writes/s**.

## 5. Results

The tables below are generated from one sign-off run's spec/values.csv, and from the logs of that
run's benches for the figures that no row holds:

    make datasheet VALUES=build/signoff/onalt/spec/values.csv RUN="CI run of abc1234"

Min and max are over the five corners (or the corners the row is set at), typ is tt. "Extracted
segment" is the tile with the drawn segment's extraction (capacitance only) inside the schematic
periphery; signoff's own tables call these figures "schematic", since its configuration is of kind
models. "Model" is the Python model of stage 3. A figure the run did not print is listed as not
in this run.

<!-- results table: begin (generated by tools/datasheet_table.py) -->
Generated by tools/datasheet_table.py from build/signoff/onalt/spec/values.csv of the CI run of af8cb28; do not edit by hand.
Min and max are over the corners the row ran at, typ is the figure at tt, worst names the
corner that sets the row against its limit.

| row | limit | unit | min | typ | max | worst (corner) | corners | source | run |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | <= 0 |  | 0 | 0 | 0 | 0 (tt) | 1 | extracted segment | CI run of af8cb28 |
| function | <= 0 |  | 0 | 0 | 0 | 0 (tt) | 5 | extracted segment | CI run of af8cb28 |
| search_delay | <= 4 | ns | 0.5389 | 0.7531 | 1.213 | 1.213 (ss_cold) | 5 | extracted segment | CI run of af8cb28 |
| search_delay_stretch | <= 2.5 (stretch) | ns | 0.5389 | 0.7531 | 1.213 | 1.213 (ss_cold) | 5 | extracted segment | CI run of af8cb28 |
| leakage_ratio | <= 0.85 |  | 0.6257 | 0.6371 | 0.7124 | 0.7124 (sf_hot) | 5 | extracted segment | CI run of af8cb28 |
| leakage_ratio_stretch | <= 0.75 (stretch) |  | 0.6257 | 0.6371 | 0.7124 | 0.7124 (sf_hot) | 5 | extracted segment | CI run of af8cb28 |
| standby_power | <= 200 | nW | 2.22 | 2.22 | 2.22 | 2.22 (tt) | 1 | extracted segment | CI run of af8cb28 |
| search_energy | <= 8 | pJ | 6.124 | 6.124 | 6.124 | 6.124 (tt) | 1 | extracted segment | CI run of af8cb28 |
| mask_hold_snm | >= 120 | mV | 538.1 | 654.8 | 692.8 | 538.1 (sf_hot) | 5 | schematic | CI run of af8cb28 |
| model_delay_agreement | <= 15 | % | 5.334 | 6.689 | 7.954 | 7.954 (sf_hot) | 5 | model | CI run of af8cb28 |
| sequencer_bench | <= 0 |  | 0 | 0 | 0 | 0 (tt) | 1 | configured | CI run of af8cb28 |
| sequencer_route | <= 0 |  | 0 | 0 | 0 | 0 (tt) | 1 | configured | CI run of af8cb28 |
| sequencer_setup_slack | >= 0 | ns | 0.6154 | 0.6154 | 0.6154 | 0.6154 (tt) | 1 | configured | CI run of af8cb28 |
| sequencer_hold_slack | >= 0 | ns | 0.2175 | 0.2175 | 0.2175 | 0.2175 (tt) | 1 | configured | CI run of af8cb28 |
| leakage_gmin_move | <= 1 | % | 0.0007172 | 0.02657 | 0.5539 | 0.5539 (ss_cold) | 5 | extracted segment | CI run of af8cb28 |
| leakage_state_errors | <= 0 |  | 0 | 0 | 0 | 0 (tt) | 5 | extracted segment | CI run of af8cb28 |
| leakage_rail_deviation | <= 100 | mV | 5.029e-06 | 0.0008583 | 0.1014 | 0.1014 (ff_hot) | 5 | extracted segment | CI run of af8cb28 |
| leakage_boundary_ground | >= 0.5 | mV | 3.307 | 6.817 | 10.77 | 3.307 (fs_cold) | 5 | extracted segment | CI run of af8cb28 |
| leakage_split_xt | >= 0.9, <= 1.1 |  | 0.9553 | 0.9988 | 1.017 | 0.9553 (ss_cold) | 5 | extracted segment | CI run of af8cb28 |
| leakage_split_xr | >= 0.9, <= 1.1 |  | 0.9743 | 0.9991 | 1.02 | 0.9743 (ss_cold) | 5 | extracted segment | CI run of af8cb28 |
| model_leakage_ratio | <= 0.85 |  | 0.6256 | 0.637 | 0.7188 | 0.7188 (sf_hot) | 5 | model | CI run of af8cb28 |
| search_errors | <= 0 |  | 0 | 0 | 0 | 0 (tt) | 5 | extracted segment | CI run of af8cb28 |
| budget_c_ml | <= 80 (stretch) | fF | 62.45 | 62.45 | 62.45 | 62.45 (tt) | 1 | model | CI run of af8cb28 |
| budget_c_ml_metal | <= 30 (stretch) | fF | 24.71 | 24.71 | 24.71 | 24.71 (tt) | 1 | model | CI run of af8cb28 |
| budget_search_energy | <= 6.5 (stretch) | pJ | 6.124 | 6.124 | 6.124 | 6.124 (tt) | 1 | extracted segment | CI run of af8cb28 |
| budget_search_delay | <= 1.5 (stretch) | ns | 1.213 | - | 1.213 | 1.213 (ss_cold) | 1 | extracted segment | CI run of af8cb28 |

Figures of the same run that no row holds, read from its benches' logs
(spec/BENCH/CORNER/run.log or command.log beside the values file):

| figure | what | unit | min | typ | max | corners | source | run |
|---|---|---|---|---|---|---|---|---|
| model.delay_error_pct | model's search delay against the transistors' | % | 5.334 | 6.689 | 7.954 | tt, ss_cold, ff_hot, fs_cold, sf_hot | model | CI run of af8cb28 |
| model.delay_model_ns | model's search delay (SLB at VDD/2 to MATCH at VDD/2) | ns | 0.5101 | 0.7027 | 1.121 | tt, ss_cold, ff_hot, fs_cold, sf_hot | model | CI run of af8cb28 |
| model.delay_tr_ns | the transistors' search delay it is compared with | ns | 0.5389 | 0.7531 | 1.213 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment, model bench | CI run of af8cb28 |
| model_leakage.ratio | model's leakage ratio, test table |  | 0.6256 | 0.637 | 0.7188 | tt, ss_cold, ff_hot, fs_cold, sf_hot | model | CI run of af8cb28 |
| model_leakage.tr_ratio | the same ratio from segment runs (sum over the table's segments) |  | 0.6256 | 0.6369 | 0.7123 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment, model bench | CI run of af8cb28 |
| model_leakage.ratio_vs_tr_pct | model's ratio against it | % | 0.000135 | 0.02632 | 0.9088 | tt, ss_cold, ff_hot, fs_cold, sf_hot | model | CI run of af8cb28 |
| model_leakage.model_only_saving_2000 | saving over a generated table of 2,000 prefixes (model only) |  | 0.1917 | 0.2467 | 0.2548 | tt, ss_cold, ff_hot, fs_cold, sf_hot | model | CI run of af8cb28 |
| model_leakage.seg_care_pa | one all-care segment, idle | pA | 5.668 | 118.8 | 1.579e+04 | tt, ss_cold, ff_hot, fs_cold, sf_hot | model | CI run of af8cb28 |
| model_leakage.seg_bnd_pa | one boundary segment, idle | pA | 5.662 | 118.7 | 1.579e+04 | tt, ss_cold, ff_hot, fs_cold, sf_hot | model | CI run of af8cb28 |
| model_leakage.seg_allx_pa | one all-X segment, idle | pA | 0.2236 | 1.308 | 38.12 | tt, ss_cold, ff_hot, fs_cold, sf_hot | model | CI run of af8cb28 |
| model_leakage.seg_off_pa | one all-X segment, mode control held off | pA | 5.658 | 118.6 | 1.579e+04 | tt, ss_cold, ff_hot, fs_cold, sf_hot | model | CI run of af8cb28 |
| model_leakage.tr_seg_care_pa | one all-care segment, idle | pA | 5.665 | 118.7 | 1.578e+04 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment, model bench | CI run of af8cb28 |
| model_leakage.tr_seg_bnd_pa | one boundary segment, idle | pA | 5.66 | 118.6 | 1.578e+04 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment, model bench | CI run of af8cb28 |
| model_leakage.tr_seg_allx_pa | one all-X segment, idle | pA | 0.227 | 1.259 | 33.03 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment, model bench | CI run of af8cb28 |
| model_leakage.tr_seg_off_pa | one all-X segment, mode control held off | pA | 5.656 | 118.6 | 1.578e+04 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment, model bench | CI run of af8cb28 |
| pattern.energy_pj | search energy, a search, averaged over the pattern | pJ | 4.745 | 6.124 | 7.844 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| pattern.energy_sl_pj | of it: search-line drivers | pJ | 2.232 | 2.84 | 3.611 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| pattern.energy_sa_pj | of it: sense amplifiers (precharge, I_REF) | pJ | 1.63 | 2.169 | 2.822 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| pattern.energy_cb_pj | of it: control buffers and the MODE_EN_N inverter | pJ | 0.8611 | 1.107 | 1.394 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| pattern.energy_array_pj | of it: the 16 segments | pJ | 0.00633 | 0.007539 | 0.01532 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| pattern.energy_rest_pj | of it: word-line and write drivers | pJ | 0.0004534 | 0.0004534 | 0.00146 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| pattern.split_sum_ratio | sum of the split over the total |  | 1 | 1 | 1 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| pattern.write_energy_pj | write energy, a write | pJ | 7.742 | 9.712 | 12.8 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| leakage.xt_pa | tile idle current, mode control on | pA | 69.05 | 1234 | 1.585e+05 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| leakage.xr_pa | tile idle current, mode control held off | pA | 100.7 | 1936 | 2.53e+05 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| leakage.xt_data_pa | mode on: data cells | pA | 54.28 | 1175 | 1.576e+05 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| leakage.xt_mask_pa | mode on: mask cells | pA | 3.097 | 17.07 | 403.5 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| leakage.xt_stack_pa | mode on: search stacks | pA | 0.1118 | 2.708 | 243.8 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| leakage.xt_periph_pa | mode on: periphery | pA | 7.817 | 37.1 | 537.3 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| leakage.xr_data_pa | mode off: data cells | pA | 86.74 | 1879 | 2.521e+05 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| leakage.xr_mask_pa | mode off: mask cells | pA | 3.097 | 17.07 | 403.5 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| leakage.xr_stack_pa | mode off: search stacks | pA | 0.1158 | 2.984 | 274.2 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| leakage.xr_periph_pa | mode off: periphery | pA | 7.484 | 35.23 | 481.8 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| leakage.data_share | data cells' share of the mode-off tile |  | 0.7647 | 0.9706 | 0.9984 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| leakage.vddd_x_mv | an all-X segment's data rail, idle | mV | 8.844 | 81.24 | 326.3 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
| leakage.vgnd_b_mv | the boundary segment's search ground, idle | mV | 3.307 | 6.817 | 10.77 | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted segment | CI run of af8cb28 |
<!-- results table: end -->

### The model

model/onalt_model.py fits the tile's idle leakage and its search delay from block runs that its
two benches simulate at each corner (figures above: source "model"; their transistor
counterparts: "extracted segment, model bench").

- Leakage (model_leakage bench): each segment mode is the sum of its blocks' parts (cells, mask
  cells, stacks, the mode switch's header, force device, footer diode and bypasses), taken at the
  levels where the floating rail's currents meet (the boundary segment's VGND, the all-X segment's
  VDDD), plus the periphery at rest. For the test table the model's ratio is within 0.91 % of the
  same ratio summed from runs of the extracted segment at every corner (0.7188 against 0.7123 at
  sf_hot), and within 2.0 % of the whole-tile leakage bench's (0.6723 against 0.6858 at ss_cold,
  0.7188 against 0.7124 at sf_hot), CI run of af8cb28. Its decks run at gmin 1e-16 and print their
  move at 1e-17, in the all-X segment's femtoampere currents and its rail (no row holds this move;
  the whole-tile bench's own move, 0.55 % at ss_cold in the same run, is held to 1 %).
- Over a generated table of 2,000 prefixes (lengths drawn with a fixed seed from a published
  distribution of IPv4 routing-table prefix lengths, 60 % of them /24), the model alone estimates
  a saving of mode control of 24.7 % at tt (19.2 % at sf_hot to 25.5 % at fs_cold; CI run of
  af8cb28). This estimate is the model's only: no transistor run holds such a table.
- Search delay (model bench): an edge term (the search line's rise and the match line's lift at
  it) plus C_ML dV / (I_pd - I_REF) plus the sense and latch delay, between the search bench's own
  points. C_ML is fitted from entry 2's extracted match line (59.5 to 65.3 fF over the corners,
  62.5 at tt, of which 24.7 fF is metal: four segments' 5.73 fF and the tile's 1.8 fF of joints),
  I_pd from a miss through the search bypass with its raised VGND printed beside it (147 uA with
  VGND 132 mV at tt), the sense delay from a copy of ml_sa on the fitted C_ML. The model is 5.3 to
  8.0 % faster than the transistors at every corner, against the 15 % of model_delay_agreement.
  Its three terms (model bench, CI run of af8cb28, ns; the sense term is now the largest):

  | corner | edge | match line | sense and latch | model | transistors | C_ML (fF) |
  |---|---|---|---|---|---|---|
  | tt | 0.095 | 0.173 | 0.434 | 0.703 | 0.753 | 62.5 |
  | ss_cold | 0.164 | 0.327 | 0.630 | 1.121 | 1.213 | 63.5 |
  | ff_hot | 0.067 | 0.090 | 0.353 | 0.510 | 0.539 | 63.5 |
  | fs_cold | 0.140 | 0.186 | 0.529 | 0.855 | 0.921 | 65.3 |
  | sf_hot | 0.125 | 0.233 | 0.544 | 0.902 | 0.980 | 59.5 |

## 6. Area

| item | size | source |
|---|---|---|
| bit cell, drawn | 2.67 x 9.60 um = 25.6 um2 (design budget 40, aim 30) | layout/tcam_segment.py as it prints it (`make gds`) |
| tcam_segment (8 bits and the mode switch), drawn | 24.96 x 9.60 um = 239.6 um2, 30.0 um2 a bit (design budget 45) | the same; signoff's area of the cell 239.62 um2, DRC clean in KLayout and Magic, LVS matched (CI run of af8cb28); implant enclosure (nsd.5a, psd.5a) 0 violations in the project's own check (tools/implant_enclosure.py, pytest in the same run) |
| mode switch | 3.00 x 9.60 um = 28.8 um2 a segment, between cells 3 and 4 | the same |
| tile floor plan | 125.84 x 54.40 um = 6,846 um2 (53.5 um2 a bit) | tools/gen_tile.py from the drawn segment's size (doc/blocks.md, floor plan); the periphery is placed on the plan, not drawn |

The bit cell is drawn as bit cells are: six diffusion strips along the row (mask p, mask n, N8,
the search stack, data n, data p) with the poly gates across them; each 6T mirrored about the
cell's axis, so that the data latch's gates run straight on into the search stack and the mask
latch's M gate into N8; neighbouring cells mirrored, sharing their VGND contacts; bit and search
lines on met2 along the column, word lines and rails on met1 along the row, the match line alone on
met3 (5.73 fF of wiring a segment, against 22.1 fF for the one-row cell of the specification's
stage). Rows are mirrored to share their edge rail and well; segments abut. The mode switch's taps
serve the eight cells of its segment.

The tile's floor plan: a driver row 16 um high above entry 0 (one sl_driver and one wr_driver for
each bit column, at the cell pitch) with the control block's buffers in its corner above the
word-line drivers (an 8 um column left of segment 3), the four entries' rows at a 9.60 um pitch with
segments 3, 2, 1, 0 left to right at a 24.96 um pitch, and the four sense amplifiers in a 14 um
column right of segment 0. Only the segment is drawn; the driver row's height and the sense
column's width are estimates until those blocks are drawn, and the wires between blocks are set
from this plan (tools/gen_tile.py) and carry estimated metal.

![The drawn tcam_segment: the whole segment on top, cell 0 and the mode switch enlarged below](tcam_segment_layout.png)

*The drawn segment: layout, not a simulation. Drawn by tools/segment_png.py (`make plot-layout`)
from the GDS that layout/tcam_segment.py wrote (`make gds`) on the tree of d2159fc, whose layout
is that of the CI run of af8cb28.*

## 7. Leakage by mode, and where it goes

The leakage bench (benches/leakage.sp) holds one whole tile with the test table (two /16, one
/20, one /24; six all-X, one boundary and nine all-care segments) and runs it with mode control on
and then held off, each 5 s idle at gmin 1e-16 and again at 1e-17 (the ratio's move between the
two is the leakage_gmin_move row), and prints the ratio of the two states' supply currents (the
leakage_ratio row), the standby power, the split of each state's current by component (data cells, mask cells, search stacks, periphery; generated table, figures
leakage.xt_* and leakage.xr_*), the data rail of an all-X segment and the boundary segment's
raised ground.

What the split showed in the last whole CI run (the run of af8cb28, extracted segment, the README's
Results): at sf_hot, the ratio's worst corner, data cells 2003 pA with mode control on against
3207 pA off, mask cells 403 / 403, search stacks 244 / 274, periphery 388 / 393. Mode control saves
only the data cells of the six all-X segments (and the boundary segment's stacks); every always-on
part (mask cells, care stacks, the periphery's ~140 outputs that rest low) leaks in both states, so
it sets the ratio's floor. The figures of the final run are in the generated table.

By mode, one segment at a time, the model bench (model_leakage) prints each mode's idle leakage
from the model (seg_care_pa, seg_bnd_pa, seg_allx_pa, and seg_off_pa for an all-X segment with
mode control held off) beside the transistors' (tr_seg_*_pa, runs of the extracted segment), and
the model's ratio for the test table beside the same ratio summed from segment runs; the generated
table lists them, and tools/plot_leakage.py draws them
(`make plot-leakage VALUES=... PLOT_RUN=...`) as doc/leakage_by_mode.png (section 10).

### What a data cell on high-Vt pull-ups would give (what-if, not the product)

The product's data cell is the conventional 6T on the kit's standard devices: the saving is read
against the cell a designer would use. To show how much of the saving rests on the data pull-ups'
leakage, one run was made with the data cell's two pull-ups on pfet_01v8_hvt of the same size
(tests/cases/whatif/data_cell_hvt.patch, applied to a scratch copy of the tree: the schematic cell
and the drawn segment's device type, then `make gds` and
`signoff sim signoff/onalt.toml leakage --corner tt`; the leakage bench simulates the extracted
segment). By the off-current table of "Known here: signoff, ngspice and the kits on this
machine" (section ngspice: op at gmin 1e-15, |Vds| = the corner's supply, Vgs = 0), a 0.42/0.15 um
pull-up leaks 2.3 pA at tt on pfet_01v8_hvt against 14.5 on pfet_01v8, 0.69 against 6.9 at sf_hot,
and no less at ss_cold (0.70 against 0.68).

The run (2026-12-23, `signoff sim` of the leakage bench at tt on the tree of 0e104b6 with the
patch applied, extracted segment with the 16 pull-ups on pfet_01v8_hvt; 674 s, 5.3 GB):

| figure (leakage bench, tt) | what-if: data pull-ups hvt | product: data pull-ups standard |
|---|---|---|
| leakage ratio (mode on / held off) | 0.687 | 0.638 |
| standby power, mode on | 0.454 nW | 2.22 nW |
| tile current, mode on / held off | 252 / 367 pA | 1235 / 1936 pA |
| data cells, mode on / held off | 194 / 310 pA | 1175 / 1879 pA |
| of the held-off data cells: their n-wells | 288 pA | 147 pA |
| data cells' share, mode held off | 0.845 | 0.971 |

The product's column is a run of the same bench at tt on the same cells (2026-12-23, `signoff
sim` on the tree of ac4fd3c, whose cells, layout and leakage bench are those of 0e104b6; 559 s,
5.4 GB). Both columns are of the bench's earlier form, two tiles side by side in one deck; its
one-tile form gives the product's ratio at tt as 0.637757 against that form's 0.637762 (CI runs
of 99d72c6, 9699afe and 9f30da2).
Both: extracted segment; the split's companions are schematic cells of the same tree.

With high-Vt pull-ups the tile leaks about 4.9 times less in standby, and the ratio rises from
0.638 to 0.687: part of what mode control saves on the conventional cell is the standard
pull-ups' channel leakage, which an hvt cell would not have had to save. With hvt pull-ups most of
the held-off data cells' current (288 of 310 pA) is their n-wells, which sit on VDD and which
mode control does not gate. This is a what-if from one run at tt only, not the product, and no
row judges it; it ran on the one-row segment of the specification's stage and was not rerun on
the compact segment.

## 8. Search energy and where it goes

The pattern bench integrates the tile's supply current times VDD over the 16 search windows of the
pattern (step 0 to the end of step 4), and the same current in each block type's supply strap
(search-line drivers, sense amplifiers, control buffers, the 16 segments, word-line and write
drivers); the split's sum over the total is printed beside it (pattern.split_sum_ratio). The
search_energy row is set at tt (8 pJ limit); the split at each corner it ran is in the generated
table.

The last measured run (the whole CI run of af8cb28, pattern bench at tt, extracted segment):
energy_pj 6.1238 a search (design budget 6.5) = search-line drivers 2.8398 + sense amplifiers
2.1685 + control buffers 1.1074 + array 0.0075 + word-line and write drivers 0.0005. The compact
segment took 1.68 pJ off the 7.81 of the one-row segment (CI run of 99d72c6): 0.79 from the sense
amplifiers (the match line from about 129 to 62 fF), 0.58 from the control buffers (lines from
about 600 to 105 um) and 0.31 from the search-line drivers. The search lines (32 of 64 rise in a
search, each the four drawn segments' line and its wire) and the sense amplifiers' precharge and
reference current through missed lines take more than three quarters; the array's own supply
almost none, since a search discharges match lines that the sense amplifiers' supply restores. A write takes
9.7 pJ (same run; 17.3 pJ on the one-row segment), outside the row.

## 9. Why it differs from the published design

The specification carries the multi-segment voltage self-controlled TCAM (Chang, Tsai, Cheng and
Lu, "Low-power ternary content-addressable memory design based on a voltage self-controlled fin
field-effect transistor segment", Computers and Electrical Engineering, 2019), published on
independent-gate FinFETs, to planar bulk CMOS. Two things change, each for a reason of the kit:

1. **A diode-raised virtual ground in place of the negative back-gate bias.** SKY130's planar
   devices have no independent back gate, so a boundary segment's search stacks cannot be turned
   harder off by biasing one. Instead the segment's search ground VGND rests on a
   diode-connected nfet_01v8: the care stacks' leakage lifts VGND until the diode's current
   balances it, and each off search device then sees a negative gate-source voltage and a smaller
   drain-source voltage. A raised ground would slow a miss and could let a single miss fail to
   discharge the match line, so a bypass nfet, set with BYP a full step before the search lines
   move, returns VGND to true ground for each search; all-care segments keep a bypass held on by
   their LSB's mask cell and sit on true ground always.
2. **A NOR-type comparison in place of the XOR data cell.** The conventional cell compares through
   an XOR of nMOS pass devices whose output gates one pull-down. On SKY130 the pass devices'
   threshold drop leaves that pull-down little overdrive, so it had to be low-Vt and wide to win
   the race against the sense reference at ss_cold and fs_cold; so sized, it leaked about 0.3 nA a
   care stack at sf_hot, and no size met both (design review R3 and R10). The
   NOR-type stack (mask device, then data device and search device in series, two branches) has
   every gate swing rail to rail; it costs one more transistor a bit and keeps a gated cell's
   comparison off, since its data and search gates all rest at 0.

## 10. Plots

![A single miss in the /20 entry's boundary segment: SLB12, ML2, MATCH2 and STB](search_waveforms.png)

*A search whose key misses entry 2 (the /20) only in its last care bit, bit 12, in the entry's
boundary segment: SLB12 rises, the match line ML2 falls through the sense trip and MATCH2 falls
0.753 ns after SLB12's VDD/2 crossing (the search_delay figure; the bench printed delay_ns 0.753072);
STB falls at 10.3 ns and MATCH2 holds. Search bench at tt, extracted segment, in the CI run of
af8cb28, which wrote search_waves.txt in the run's folder; drawn by tools/plot_search.py
(`make plot-search`).*

![Idle leakage of one segment by mode and corner, model beside transistors](leakage_by_mode.png)

*One segment's idle leakage in each mode (all-care, boundary, all-X, and all-X with mode control
held off) at the five corners: the model (hatched) beside the extracted segment's runs of the same
bench. model_leakage bench in the CI run of af8cb28; drawn by tools/plot_leakage.py (`make
plot-leakage`). Mode control cuts an all-X segment's leakage 6 to 7 times at sf_hot and about
2,000 times at fs_cold (transistors 7.0 and 2,160, model 6.2 and 2,190); a boundary segment's raised
ground changes little at rest, since its stacks leak little beside its cells.*

The drawn segment's picture is in section 6.

## 11. What was not run, and what is not built

- The model's saving over 2,000 generated prefixes is the model's alone: no transistor run holds
  such a table.
- The crossings (`make crossings`) and the search with mismatch (50 samples at ss_cold: worst
  1.275 ns, 0 errors; fs_cold's samples not run on the compact segment) ran outside CI on the tree
  of a9e516b, not in the CI run; mismatch was simulated for the search and the mask cell's hold
  margin only.
- The what-if of the high-Vt data cell was run once, at tt only.
- CI took 2,315 s (38.6 min, CI run of af8cb28), within the 45-minute goal but over the
  specification's aim of 30 min; the run of d2159fc on the same day, with the same circuits, took
  1,755 s (README, Results).
- Extraction is capacitance only; the segment's wire resistance is not simulated. The periphery is
  schematic, with estimated wires from the floor plan.
- No priority encoder, no read port, no valid bit per entry, no retention supply for the mask cells
  of all-X segments; the 16-entry tile is not built.
- The flow's `make lvs` fails as installed; the segment's LVS is signoff's (netgen).
