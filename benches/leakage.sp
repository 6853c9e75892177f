ONALT leakage bench: one whole tile with the test table, mode control on and then held off, settled idle leakage (design review R1, R6, R8, R10 to R12)
* ONE TILE, RUN FOUR TIMES: mode control on (XT: MODE_EN = 1, the table in its mode-on state) at
* gmin 1e-16 and at 1e-17, then held off (XR: MODE_EN = 0, the conventional tile and the ratio's
* reference, the table with every data rail on) at 1e-16 and at 1e-17. Each run finds its own
* operating point and settles; nothing carries from one run to the next but the figures. One tile
* a deck holds half the memory of the two that the bench once held side by side (design notes, CI
* time). Every tile input rests at its standby level through a kit buffer on the bench supply
* (PRE_N = 0, SEN = WE = BYP = STB = 0, word lines 0, S = W = 0; MODE_EN from VME), every MATCH
* drives a buf_1 input.
* THE TABLE (two /16, one /20, one /24) is the final state of tests/cases/lpm4.case, as in its .ic
* files build/ic/lpm4_final_on_xt.spice (mode on) and lpm4_final_off_xt.spice (held off).
* ngspice applies .ic in every iteration of the operating point at a cost of (.ic nodes) x (circuit
* nodes), so the bench holds the table by forcing sources (build/ic/lpm4_final_push_xt.spice,
* generated from the mode-on .ic file by tools/ic_push.py): each holds one stored node at its level
* through 1 mS at the operating point and falls to exactly zero current at 1 ns. So each transient
* starts without uic from an operating point that holds the stored nodes and settles everything
* else (gated rails, raised grounds, nodes between off devices) at DC, and the stored nodes are free
* from 1 ns on. The same sources serve both states: they hold every mask node and every data node
* but the DB of a gated cell, which is left free; with the data rail on (held off) that cell's latch
* sets DB high from D = 0 at the operating point, which is the held-off state of the .ic file. The
* held-off state's check (build/ic/lpm4_leak_check_xr.spice, from lpm4_final_off_xt.spice: every
* stored node, those DBs too) counts its nodes on the wrong side in chk_xr; chk_xt counts the
* mode-on state's. Each ml_sa latch and each companion is held the same way (MATCH = 0).
* COMPANIONS, each on sources of its own, give the split by component: one tcam_cell care and one X
* (VDDD: data cell; VDD: mask cell and the data cell's n-well; ML: stack), the mask cell alone (care
* and X), one all-X and one boundary tcam_segment in XT's state (VDD: data cells through the header,
* their wells, mask cells; ML: stacks), and each periphery block at rest. Data cells include their
* n-wells (on VDD, not gated): xr_well_pa is that part in XR. Their currents (read in the first run;
* the same in every run) times the counts of the table are printed beside the tile's totals
* (*_sum_ratio, 1 when the split accounts for the tile).
* Each run: abstol = 1e-15, 5 s (steps up to 10 ms), its operating point by ngspice's transient
* method alone (100 ns steps at gmin 1e-16, 10 ns at 1e-17, 10 us each).
* Prints, from benches/leakage_figures.inc (read after each run; pass 1's figures after the third,
* pass 2's after the fourth): ratio (XT over XR), standby_nw (XT's supply current x VDD), xt_pa,
* xr_pa, the split of each (data, mask, stack, periph, sum_ratio; xr_well_pa), the periphery by block
* type for one tile (p_*_pa), data_share (XR's data cells over XR's total), vddd_x_mv, vgnd_x_mv
* (the six all-X segments, mean), vgnd_b_mv (the boundary segment: above ground with MODE_EN = 1,
* R8), drift_mv (largest move of a gated VDDD or VGND of XT over the last ten steps of its first
* run, drift_span_ms long), rail_dev_mv (largest distance of a stored node from its rail at the end
* of the first runs of XT and XR), state_errors (stored nodes that ended on the wrong side, all four
* runs), ratio_lowgmin and gmin_move_pct (R1). A measure that fails prints a line and none of its
* pass's figures, and pass 2 none when pass 1 failed.
.include cells/tcam_tile.spice
.include build/ic/lpm4_final_push_xt.spice
.include build/ic/lpm4_leak_check_xr.spice
* gmin 1e-16: at 1e-15 S the floor (gmin x V on each reverse-biased junction, ~10 pA a tile at
* ss_cold) moved the ratio by 3.3 % against a run at 1e-16 (design notes)
.option gmin=1e-16 abstol=1e-15 klu
.control
set num_threads=1
* LISTS FOR THE FIGURES (benches/leakage_figures.inc), which also set what is saved: XT's all-X
* segments and its boundary segment (their rails), every segment (mask nodes, both states), the
* segments whose data rail is on (data nodes: XT's all but its all-X ones, XR's all), the cells of a
* segment; each run ends at 5 s
set lk_gated = ( xt.xe0s0 xt.xe0s1 xt.xe1s0 xt.xe1s1 xt.xe2s0 xt.xe3s0 )
set lk_bnd = xt.xe2s1
set lk_segs_t = ( xt.xe0s0 xt.xe0s1 xt.xe0s2 xt.xe0s3 xt.xe1s0 xt.xe1s1 xt.xe1s2 xt.xe1s3 xt.xe2s0 xt.xe2s1 xt.xe2s2 xt.xe2s3 xt.xe3s0 xt.xe3s1 xt.xe3s2 xt.xe3s3 )
set lk_on_t = ( xt.xe0s2 xt.xe0s3 xt.xe1s2 xt.xe1s3 xt.xe2s1 xt.xe2s2 xt.xe2s3 xt.xe3s1 xt.xe3s2 xt.xe3s3 )
* held off: every segment's data rail is on, so both of XR's lists are the whole tile
set lk_segs_r = ( $lk_segs_t )
set lk_on_r = ( $lk_segs_t )
set lk_cells = ( 0 1 2 3 4 5 6 7 )
set lk_tstop = 5
* SAVE only what the figures read: the supply sources, the supply node, the state checks, the rails
* of the gated and boundary segments, the mask nodes of every segment and the data nodes of every
* segment (XR reads them all; XT those whose data rail is on)
save vdt#branch vcc_d#branch vcc_v#branch vcc_m#branch vcx_d#branch vcx_v#branch vcx_m#branch
save vsa_v#branch vsa_m#branch vsb_v#branch vsb_m#branch vp_sl#branch vp_wr#branch vp_wl#branch
save vp_sa#branch vp_cb#branch vp_mt#branch vp_mr#branch vmo1#branch vmo0#branch vdd_t chk_xt chk_xr
foreach s $lk_gated $lk_bnd
  save {$s}.vddd {$s}.vgnd
end
foreach s $lk_segs_r
  foreach i $lk_cells
    save {$s}.m{$i} {$s}.mb{$i} {$s}.d{$i} {$s}.db{$i}
  end
end
* OPERATING POINT OF EACH RUN: the transient method alone. At the cold corners the direct solve,
* gmin stepping and source stepping always failed (3.5 to 4 min a pass at ss_cold), and the state
* they left changed where the transient method landed; started straight away the method finds the
* same point in every run (design notes, CI time). At gmin 1e-17 it runs 10 ns steps: with 100 ns
* steps it failed at ss_cold (timestep too small).
* SETTLING: 5 s with steps up to 10 ms. At ss_cold the all-X segments' data rails fall toward their
* level with a time constant of seconds (after 1 s: 415 mV, still moving 18 mV/s); at 1 s the two
* passes, started from slightly different points, read ratios 1.07 % apart, at 5 s 0.39 %.
* RUN 1: mode control on, gmin 1e-16
optran 0 0 0 100n 10u 0
tran 10m 5 0 10m
set lk_run = 1
.include leakage_figures.inc
* RUN 2: mode control on, 10x lower gmin, the same start
option gmin=1e-17
optran 0 0 0 10n 10u 0
tran 10m 5 0 10m
set lk_run = 2
.include leakage_figures.inc
* RUN 3: mode control held off (MODE_EN = 0), gmin 1e-16
alter @vme[dc] = 0
option gmin=1e-16
optran 0 0 0 100n 10u 0
tran 10m 5 0 10m
set lk_run = 3
.include leakage_figures.inc
* RUN 4: held off, 10x lower gmin
option gmin=1e-17
optran 0 0 0 10n 10u 0
tran 10m 5 0 10m
set lk_run = 4
.include leakage_figures.inc
.endc
.param vdd=1.8
VB vb 0 {vdd}
VDT vdd_t 0 {vdd}
* MODE_EN's level: runs 3 and 4 alter it to 0
VME me_in 0 {vdd}
* STANDBY LEVELS THROUGH KIT BUFFERS ON THE BENCH SUPPLY (one buffer a group of inputs at one level)
VLO lo 0 0
XBST lo 0 0 vb vb s_t sky130_fd_sc_hd__buf_2
XBWT lo 0 0 vb vb w_t sky130_fd_sc_hd__buf_2
XBCT lo 0 0 vb vb c_t sky130_fd_sc_hd__buf_2
XBLT lo 0 0 vb vb wl_t sky130_fd_sc_hd__buf_2
XBMT me_in 0 0 vb vb me_t sky130_fd_sc_hd__buf_2
* THE TILE: S0..31 W0..31 PRE_N BYP SEN STB WE DWL0..3 MWL0..3 MODE_EN MATCH0..3 VDD VSS
XT
+ s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t
+ s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t s_t
+ w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t
+ w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t w_t
+ c_t c_t c_t c_t c_t wl_t wl_t wl_t wl_t wl_t wl_t wl_t wl_t
+ me_t match0_t match1_t match2_t match3_t vdd_t 0 tcam_tile
XLT0 match0_t 0 0 vb vb nc_t0 sky130_fd_sc_hd__buf_1
XLT1 match1_t 0 0 vb vb nc_t1 sky130_fd_sc_hd__buf_1
XLT2 match2_t 0 0 vb vb nc_t2 sky130_fd_sc_hd__buf_1
XLT3 match3_t 0 0 vb vb nc_t3 sky130_fd_sc_hd__buf_1
* each ml_sa latch held at MATCH = 0 (L = 0) at the operating point only, as the table's nodes, in
* both states
BLXT0 0 xt.xsa0.l I=1e-3*(0-v(xt.xsa0.l))*max(0,1-time/1e-9)
BLXT1 0 xt.xsa1.l I=1e-3*(0-v(xt.xsa1.l))*max(0,1-time/1e-9)
BLXT2 0 xt.xsa2.l I=1e-3*(0-v(xt.xsa2.l))*max(0,1-time/1e-9)
BLXT3 0 xt.xsa3.l I=1e-3*(0-v(xt.xsa3.l))*max(0,1-time/1e-9)
* COMPANION CELLS: write, word and search lines at 0; VGND on true ground
* care: M = 1, D = 1
VCC_D cc_vddd 0 {vdd}
VCC_V cc_vdd 0 {vdd}
VCC_M cc_ml 0 {vdd}
XCC 0 0 0 0 0 0 cc_ml 0 cc_vddd cc_vdd 0 cc_m cc_mb cc_d cc_db tcam_cell
BCC1 0 cc_m I=1e-3*({vdd}-v(cc_m))*max(0,1-time/1e-9)
BCC2 0 cc_mb I=1e-3*(0-v(cc_mb))*max(0,1-time/1e-9)
BCC3 0 cc_d I=1e-3*({vdd}-v(cc_d))*max(0,1-time/1e-9)
BCC4 0 cc_db I=1e-3*(0-v(cc_db))*max(0,1-time/1e-9)
* X: M = 0, D = 0
VCX_D cx_vddd 0 {vdd}
VCX_V cx_vdd 0 {vdd}
VCX_M cx_ml 0 {vdd}
XCX 0 0 0 0 0 0 cx_ml 0 cx_vddd cx_vdd 0 cx_m cx_mb cx_d cx_db tcam_cell
BCX1 0 cx_m I=1e-3*(0-v(cx_m))*max(0,1-time/1e-9)
BCX2 0 cx_mb I=1e-3*({vdd}-v(cx_mb))*max(0,1-time/1e-9)
BCX3 0 cx_d I=1e-3*(0-v(cx_d))*max(0,1-time/1e-9)
BCX4 0 cx_db I=1e-3*({vdd}-v(cx_db))*max(0,1-time/1e-9)
* the mask cell alone, its six devices copied from cells/tcam_cell.spice (tests/test_leakage_bench.py
* holds the copy to the cell): a tcam_cell's VDD current less this is its data cell's n-well
.subckt mask_only BL BLB MWL M MB VDD VSS
XMPU1 M MB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU2 MB M VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD1 M MB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 MB M VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAX1 BL MWL M VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAX2 BLB MWL MB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mask_only
VMO1 mo1_vdd 0 {vdd}
XMO1 0 0 0 mo1_m mo1_mb mo1_vdd 0 mask_only
BMO1 0 mo1_m I=1e-3*({vdd}-v(mo1_m))*max(0,1-time/1e-9)
BMO2 0 mo1_mb I=1e-3*(0-v(mo1_mb))*max(0,1-time/1e-9)
VMO0 mo0_vdd 0 {vdd}
XMO0 0 0 0 mo0_m mo0_mb mo0_vdd 0 mask_only
BMO3 0 mo0_m I=1e-3*(0-v(mo0_m))*max(0,1-time/1e-9)
BMO4 0 mo0_mb I=1e-3*({vdd}-v(mo0_mb))*max(0,1-time/1e-9)
* COMPANION SEGMENTS IN XT'S STATE (MODE_EN = 1, BYP = 0): all-X, and boundary (bits 12..15 care, data 0001 0000)
VSA_V sa_vdd 0 {vdd}
VSA_M sa_ml 0 {vdd}
XSA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sa_ml 0 sa_vdd 0 sa_vdd 0 tcam_segment
BSA0 0 xsa.m0 I=1e-3*(0-v(xsa.m0))*max(0,1-time/1e-9)
BSAB0 0 xsa.mb0 I=1e-3*({vdd}-v(xsa.mb0))*max(0,1-time/1e-9)
BSA1 0 xsa.m1 I=1e-3*(0-v(xsa.m1))*max(0,1-time/1e-9)
BSAB1 0 xsa.mb1 I=1e-3*({vdd}-v(xsa.mb1))*max(0,1-time/1e-9)
BSA2 0 xsa.m2 I=1e-3*(0-v(xsa.m2))*max(0,1-time/1e-9)
BSAB2 0 xsa.mb2 I=1e-3*({vdd}-v(xsa.mb2))*max(0,1-time/1e-9)
BSA3 0 xsa.m3 I=1e-3*(0-v(xsa.m3))*max(0,1-time/1e-9)
BSAB3 0 xsa.mb3 I=1e-3*({vdd}-v(xsa.mb3))*max(0,1-time/1e-9)
BSA4 0 xsa.m4 I=1e-3*(0-v(xsa.m4))*max(0,1-time/1e-9)
BSAB4 0 xsa.mb4 I=1e-3*({vdd}-v(xsa.mb4))*max(0,1-time/1e-9)
BSA5 0 xsa.m5 I=1e-3*(0-v(xsa.m5))*max(0,1-time/1e-9)
BSAB5 0 xsa.mb5 I=1e-3*({vdd}-v(xsa.mb5))*max(0,1-time/1e-9)
BSA6 0 xsa.m6 I=1e-3*(0-v(xsa.m6))*max(0,1-time/1e-9)
BSAB6 0 xsa.mb6 I=1e-3*({vdd}-v(xsa.mb6))*max(0,1-time/1e-9)
BSA7 0 xsa.m7 I=1e-3*(0-v(xsa.m7))*max(0,1-time/1e-9)
BSAB7 0 xsa.mb7 I=1e-3*({vdd}-v(xsa.mb7))*max(0,1-time/1e-9)
* gated cells: D held low, DB left free (as tools/ic_push.py holds the tile's gated cells)
BSAD0 0 xsa.d0 I=1e-3*(0-v(xsa.d0))*max(0,1-time/1e-9)
BSAD1 0 xsa.d1 I=1e-3*(0-v(xsa.d1))*max(0,1-time/1e-9)
BSAD2 0 xsa.d2 I=1e-3*(0-v(xsa.d2))*max(0,1-time/1e-9)
BSAD3 0 xsa.d3 I=1e-3*(0-v(xsa.d3))*max(0,1-time/1e-9)
BSAD4 0 xsa.d4 I=1e-3*(0-v(xsa.d4))*max(0,1-time/1e-9)
BSAD5 0 xsa.d5 I=1e-3*(0-v(xsa.d5))*max(0,1-time/1e-9)
BSAD6 0 xsa.d6 I=1e-3*(0-v(xsa.d6))*max(0,1-time/1e-9)
BSAD7 0 xsa.d7 I=1e-3*(0-v(xsa.d7))*max(0,1-time/1e-9)
VSB_V sb_vdd 0 {vdd}
VSB_M sb_ml 0 {vdd}
XSB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sb_ml 0 sb_vdd 0 sb_vdd 0 tcam_segment
BSBM0 0 xsb.m0 I=1e-3*(0-v(xsb.m0))*max(0,1-time/1e-9)
BSBMB0 0 xsb.mb0 I=1e-3*({vdd}-v(xsb.mb0))*max(0,1-time/1e-9)
BSBD0 0 xsb.d0 I=1e-3*(0-v(xsb.d0))*max(0,1-time/1e-9)
BSBDB0 0 xsb.db0 I=1e-3*({vdd}-v(xsb.db0))*max(0,1-time/1e-9)
BSBM1 0 xsb.m1 I=1e-3*(0-v(xsb.m1))*max(0,1-time/1e-9)
BSBMB1 0 xsb.mb1 I=1e-3*({vdd}-v(xsb.mb1))*max(0,1-time/1e-9)
BSBD1 0 xsb.d1 I=1e-3*(0-v(xsb.d1))*max(0,1-time/1e-9)
BSBDB1 0 xsb.db1 I=1e-3*({vdd}-v(xsb.db1))*max(0,1-time/1e-9)
BSBM2 0 xsb.m2 I=1e-3*(0-v(xsb.m2))*max(0,1-time/1e-9)
BSBMB2 0 xsb.mb2 I=1e-3*({vdd}-v(xsb.mb2))*max(0,1-time/1e-9)
BSBD2 0 xsb.d2 I=1e-3*(0-v(xsb.d2))*max(0,1-time/1e-9)
BSBDB2 0 xsb.db2 I=1e-3*({vdd}-v(xsb.db2))*max(0,1-time/1e-9)
BSBM3 0 xsb.m3 I=1e-3*(0-v(xsb.m3))*max(0,1-time/1e-9)
BSBMB3 0 xsb.mb3 I=1e-3*({vdd}-v(xsb.mb3))*max(0,1-time/1e-9)
BSBD3 0 xsb.d3 I=1e-3*(0-v(xsb.d3))*max(0,1-time/1e-9)
BSBDB3 0 xsb.db3 I=1e-3*({vdd}-v(xsb.db3))*max(0,1-time/1e-9)
BSBM4 0 xsb.m4 I=1e-3*({vdd}-v(xsb.m4))*max(0,1-time/1e-9)
BSBMB4 0 xsb.mb4 I=1e-3*(0-v(xsb.mb4))*max(0,1-time/1e-9)
BSBD4 0 xsb.d4 I=1e-3*({vdd}-v(xsb.d4))*max(0,1-time/1e-9)
BSBDB4 0 xsb.db4 I=1e-3*(0-v(xsb.db4))*max(0,1-time/1e-9)
BSBM5 0 xsb.m5 I=1e-3*({vdd}-v(xsb.m5))*max(0,1-time/1e-9)
BSBMB5 0 xsb.mb5 I=1e-3*(0-v(xsb.mb5))*max(0,1-time/1e-9)
BSBD5 0 xsb.d5 I=1e-3*(0-v(xsb.d5))*max(0,1-time/1e-9)
BSBDB5 0 xsb.db5 I=1e-3*({vdd}-v(xsb.db5))*max(0,1-time/1e-9)
BSBM6 0 xsb.m6 I=1e-3*({vdd}-v(xsb.m6))*max(0,1-time/1e-9)
BSBMB6 0 xsb.mb6 I=1e-3*(0-v(xsb.mb6))*max(0,1-time/1e-9)
BSBD6 0 xsb.d6 I=1e-3*(0-v(xsb.d6))*max(0,1-time/1e-9)
BSBDB6 0 xsb.db6 I=1e-3*({vdd}-v(xsb.db6))*max(0,1-time/1e-9)
BSBM7 0 xsb.m7 I=1e-3*({vdd}-v(xsb.m7))*max(0,1-time/1e-9)
BSBMB7 0 xsb.mb7 I=1e-3*(0-v(xsb.mb7))*max(0,1-time/1e-9)
BSBD7 0 xsb.d7 I=1e-3*(0-v(xsb.d7))*max(0,1-time/1e-9)
BSBDB7 0 xsb.db7 I=1e-3*({vdd}-v(xsb.db7))*max(0,1-time/1e-9)
* COMPANION PERIPHERY AT REST, one of each block on a supply of its own (outputs unloaded)
VP_SL p_sl 0 {vdd}
XPSL 0 0 psl_sl psl_slb p_sl 0 sl_driver
VP_WR p_wr 0 {vdd}
XPWR 0 0 pwr_bl pwr_blb p_wr 0 wr_driver
VP_WL p_wl 0 {vdd}
XPWL 0 pwl_wl p_wl 0 wl_driver
VP_SA p_sa 0 {vdd}
XPSA psa_ml 0 0 psa_match p_sa 0 ml_sa
BPSA 0 xpsa.l I=1e-3*(0-v(xpsa.l))*max(0,1-time/1e-9)
* the five control-line buffers with input 0, sizes as in tools/gen_tile.py (PRE_N, BYP, SEN, STB, WE)
VP_CB p_cb 0 {vdd}
XPCB1 0 pcb1 p_cb 0 ctrl_buf wn1=0.42 wp1=0.84 wn2=1.0 wp2=2.0
XPCB2 0 pcb2 p_cb 0 ctrl_buf wn1=0.42 wp1=0.84 wn2=0.42 wp2=2.0
XPCB3 0 pcb3 p_cb 0 ctrl_buf wn1=0.84 wp1=1.68 wn2=3.0 wp2=6.0
XPCB4 0 pcb4 p_cb 0 ctrl_buf wn1=0.42 wp1=0.84 wn2=1.0 wp2=2.0
XPCB5 0 pcb5 p_cb 0 ctrl_buf wn1=0.84 wp1=1.68 wn2=3.0 wp2=6.0
* MODE_EN's buffer and the MODE_EN_N inverter, as in tools/gen_tile.py, at MODE_EN = 1 and at 0
VP_MT p_mt 0 {vdd}
XPMT p_mt pmt_g p_mt 0 ctrl_buf wn1=0.42 wp1=0.84 wn2=1.0 wp2=2.0
XPMTP pmt_n pmt_g p_mt p_mt sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPMTN pmt_n pmt_g 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
VP_MR p_mr 0 {vdd}
XPMR 0 pmr_g p_mr 0 ctrl_buf wn1=0.42 wp1=0.84 wn2=1.0 wp2=2.0
XPMRP pmr_n pmr_g p_mr p_mr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPMRN pmr_n pmr_g 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.end
