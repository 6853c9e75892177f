# ONALT design notes

Design choices and each design failure met while building, with its cause and fix. Figures name
their run and are from the schematic unless stated otherwise.

## Cell choice: 8T XOR comparison kept (design review R2, R3)

Bench: benches/stack.sp as committed, one cell's search stack with its segment's mode switch (BYP on), a
105 fF match line and a 0.42/1.0 um pfet I_REF; `signoff sim signoff/onalt.toml stack --corner C`.

| corner | X level | I_pd at ML = 0.65 VDD | I_REF | C_ML dV_trip / 2 ns | margin |
|---|---|---|---|---|---|
| ss_cold | 0.899 V | 101.1 uA | 5.9 uA | 29.8 uA | +65.4 uA |
| fs_cold | 0.865 V | 79.6 uA | 8.1 uA | 29.8 uA | +41.8 uA |
| tt | 1.160 V | 278 uA | 10.3 uA | 33.1 uA | +234.6 uA |

I_pd >= 50 uA, I_pd >= 4 x I_REF and (I_pd - I_REF) >= C_ML dV_trip / 2 ns hold at both cold
corners with low-Vt pass devices (0.42 um) and a 2 um low-Vt N7, so the 8T XOR cell stays. The
NOR-type fallback is not needed.

## Failures met

- Stack bench, first run: the search-line edge was measured on SL, which stays low for a key bit
  of 0; the measure found nothing. Cause: the miss case (D = 1, S = 0) raises SLB. Fix: the edge
  is taken on SLB.
- Stack bench: `vdd` in the .control block is the node's vector, not the parameter, so the
  budget current printed as a vector. Fix: v(vdd)[0].
- Stack bench: `print` of several scalars in a transient plot writes a table that is not in
  "name = number" form. Fix: echo each figure.

## Not yet run

The tile has not been simulated whole. Open items are listed in signoff/pending.

The figures above come from the stack bench with the committed cells, run in a clean clone at
ss_cold, fs_cold and tt (schematic).

## Sense amplifier, search and hold-margin benches

### ml_sa on its own (benches/sense.sp)

ml_sa alone on 105 fF of match line, PRE_N, STB, SEN, BYP and the key bit through kit buffers
(sky130_fd_sc_hd__buf_2 on a bench supply, 100 ps edges), the line pulled down by one tcam_cell's
search stack in a boundary segment (M_LSB = 0, BYP pulsed), three searches in the sequencer's steps
(match, single miss, match). Trip and I_REF come from a DC sweep of a second copy with its line
forced; standby current from two idle copies holding MATCH = 1 and MATCH = 0.
`signoff sim signoff/onalt.toml sense --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 2`, schematic,
ml_sa as committed in b046b0b:

| corner | trip | trip / VDD | I_REF at the trip | ML at trip to MATCH 50 % | errors | MATCH changes after STB | standby |
|---|---|---|---|---|---|---|---|
| tt | 1.327 V | 0.737 | 6.18 uA | 0.395 ns | 0 | 0 | 1.74 pA |
| ss_cold | 1.082 V | 0.668 | 4.05 uA | 0.580 ns | 0 | 0 | 0.39 pA |
| ff_hot | 1.594 V | 0.805 | 7.08 uA | 0.314 ns | 0 | 0 | 35.8 pA |
| fs_cold | 1.270 V | 0.784 | 4.32 uA | 0.484 ns | 0 | 0 | 0.45 pA |
| sf_hot | 1.120 V | 0.691 | 3.96 uA | 0.496 ns | 0 | 0 | 10.5 pA |

The trip is above 0.65 VDD at every corner, with least room at ss_cold (0.668 VDD); no bias
current flows in standby.

Off-current of the ml_sa sizes that are not in the shared table (pA; op, gmin and abstol 1e-15,
|Vds| = the corner's supply, Vgs = 0, drain current; a one-off deck on the corner headers that
signoff writes, not kept in the repository):

| device W/L (um) | tt | ss_cold | fs_cold | sf_hot | ff_hot |
|---|---|---|---|---|---|
| pfet_01v8_hvt 0.84/0.15 | 1.48 | 0.34 | 0.41 | 0.53 | 26.1 |
| pfet_01v8_hvt 1.68/0.15 | 1.33 | 0.30 | 0.36 | 0.57 | 11.2 |
| pfet_01v8_hvt 6/0.15 | 0.72 | 0.12 | 0.20 | 0.80 | 14.3 |
| pfet_01v8_hvt 1.0/0.35 | 0.097 | 0.040 | 0.025 | 0.14 | 0.27 |
| pfet_01v8_lvt 4/0.35 | 8,340 | 56 | 90,100 | 2,440 | 664,000 |
| pfet_01v8 0.42/1.5 | 0.59 | 0.20 | 0.16 | 0.23 | 1.46 |
| pfet_01v8 0.84/0.15 | 240 | 1.7 | 216 | 285 | 21,000 |
| pfet_01v8 3/0.15 | 543 | 1.6 | 275 | 1,070 | 79,100 |
| nfet_01v8 0.84/0.15 | 0.20 | 0.005 | 0.005 | 11.2 | 17.3 |
| nfet_01v8 1.0/0.25 | 0.038 | 0.004 | 0.002 | 2.0 | 1.3 |
| nfet_01v8 0.42/2 | 0.098 | 0.009 | 0.005 | 3.0 | 2.0 |

None of these is a broken bin. The standard pfets (precharge 3/0.15, PRE_N inverter and NAND
0.84/0.15) leak much, but each is on in standby; the low-Vt sense pfet 4/0.35 sits in series with
the hvt header 6/0.15, which is off in standby.

### Failures met

- ml_sa first cut (sizes as written in bd0ce61): standby 30.2 pA at sf_hot and 86.0 pA at ff_hot
  for one sense amplifier (tt 4.48, ss_cold 1.00, fs_cold 1.26). Cause: short standard nfets
  that rest off with VDD across them (the output pull-down 0.84/0.15, 11 pA at sf_hot; the PRE_N
  inverter, keeper and LB inverter pull-downs 0.42/0.15, ~7.8 pA each), and hvt 0.84/0.15 and
  1.68/0.15 pull-ups that rest off (26 and 11 pA at ff_hot). Fix: those nfets on 1.0/0.25
  (2 pA at sf_hot), the EN, clocked-inverter enable and output pull-ups on hvt 1.0/0.35. The
  same run gives 10.5 pA at sf_hot and 35.8 pA at ff_hot. The delay from the trip to MATCH grew
  from 0.551 to 0.580 ns at ss_cold.
- ml_sa: a first try put the output pull-up on hvt 2/0.35; its gate load on LB, which rises on
  the miss path, took the ss_cold delay to 0.630 ns. Fix: hvt 1.0/0.35, which only drives the
  match edge (0.580 ns).
- Sense bench, first run: VDD / 2 was a vector made in the DC sweep's plot; the transient's `if`
  lines compared against a vector that was not there and ngspice only warned, so errors read 0
  unchecked. Fix: values pass between plots as shell variables, and the comparison reads them.
- Sense bench: `sum` is not an ngspice function. Fix: mean times length.

### Search bench (benches/search.sp)

The whole tile (cells/tcam_tile.spice) with the final test table from .ic
(benches/ic/lpm4_final_on_xt.spice; vddd_x, vgnd_x and vgnd_b set to 0.2 V), one search for
172.16.0.9, which misses entry 2 (172.16.16.0/20) in bit 12 alone, its last care bit, in its
boundary segment 1, and misses entries 0, 1 and 3 in several bits (expected MATCH3..0 = 0000). The
sense latches start at MATCH = 1. Every tile input comes from a PWL source through a kit buffer on a
bench supply; each MATCH drives a kit buf_1 and 10 fF. `signoff sim signoff/onalt.toml search
--corner C`, schematic, tree at d6d41d9 (periphery of 69c6eee, tcam_cell of 8a6f36e, ml_sa of
b046b0b):

| corner | delay_ns (SLB12 at entry 2 to MATCH2) | errors | SLB12 1 ns after its edge | D of the missing cell | boundary VGND 100 ps before the edge | at the edge |
|---|---|---|---|---|---|---|
| tt | 0.657 | 0 | 1.800 V | 1.787 V | -0.08 mV | 31.6 mV |
| ss_cold | 1.019 | 0 | 1.620 V | 1.616 V | -0.29 mV | 17.0 mV |
| ff_hot | 0.485 | 0 | 1.980 V | 1.958 V | -0.04 mV | 51.9 mV |
| fs_cold | 0.787 | 0 | 1.620 V | 1.619 V | -0.15 mV | 17.5 mV |
| sf_hot | 0.846 | 0 | 1.620 V | 1.609 V | -0.22 mV | 29.8 mV |

The worst is 1.02 ns at ss_cold, against the 4.0 ns limit and the 2.5 ns stretch row; the
extracted segment is not drawn yet (stage 2). BYP takes the boundary ground from 0.2 V to under
1 mV before the edge; at the edge VGND carries the miss current's drop over the bypass. With the
NOR-type comparison the cell has no XOR node, so the bench prints the gates of the conducting
branch (SLB12 and D) in place of an X level. vgnd_b_idle_mv reads the .ic value (200 mV): in 2 ns
the leakage-set node does not move, and its settled level is the leakage bench's.

Run time: each corner takes 6 to 9 min here, of which about 5 min is ngspice's subcircuit and
parameter expansion of the tile (`rusage all` on the same deck with `op` alone at tt: expansion
301 s, the operating point 1.7 s). The idle smoke deck of the tile reads 245 s of expansion on the
same day, so the 33 s noted for it earlier is not what this machine gives now.

### Mask-cell hold margin (benches/snm.sp, benches/snm_post.py)

One tcam_cell in hold as in standby (MWL = DWL = 0, bit and search lines low); each of M and MB has
a forcing source behind a resistor that alterparam sets to 1 ohm or 1e14 ohm, so both VTCs come
from one cell and one mismatch draw (a check run with the first sweep repeated after the reset gave
the same curve to the last digit). The post script takes, along each line of slope +1, the
difference between the curves, and reports the smaller lobe's largest square; tests/test_snm_post.py
holds its known answers (ideal steps and linear ramps), both lobe orders and bad input.
`signoff sim signoff/onalt.toml snm --corner C --samples 50` (the row's 50 fixed-seed samples),
schematic, tcam_cell of 8a6f36e:

| corner | hold_snm_mv, worst of 50 | best of 50 | sigma |
|---|---|---|---|
| tt | 654.8 | 690.4 | 8.3 |
| ss_cold | 579.8 | 615.0 | 8.1 |
| ff_hot | 692.8 | 727.9 | 8.7 |
| fs_cold | 639.5 | 674.1 | 7.9 |
| sf_hot | 538.2 | 573.4 | 8.2 |

The limit is 120 mV and the design budget 300 mV; the worst is sf_hot (slow p, fast n, hot).
