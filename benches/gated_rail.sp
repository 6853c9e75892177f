ONALT gated rail bench: an all-X and a boundary tcam_segment at idle, the settled levels of their floating rails
* XS: all eight mask cells hold X (M = 0), so the header is off. XB: the /20 entry's segment 1 (bits
* 15..12 care with data 0001, bits 11..8 X), a boundary segment whose VGND the diode raises. Both: MODE_EN
* = 1, BYP = 0, SL = SLB = BL = BLB = 0, word lines low, ML held at VDD. The settled state is the operating point of a short transient with
* the mask nodes held by .ic (gmin and abstol 1e-15, design review R1; a plain .op let the mask cell sit
* between its states at ss_cold); it is taken again at ngspice's default gmin (1e-12 S), which
* whole-tile transients use.
* Prints, from benches/gated_rail_figures.inc: vddd_x_v (VDDD of XS), data_x_v and datab_x_v (D and
* DB of cell 0; every cell is alike), vgnd_x_v (VGND of XS), vgnd_b_v (VGND of XB), mask_low_v (M7 of
* XS, which must sit below 10 % of VDD), idle_pa (XS's supply current at the settled point) and
* drift_mv (VDDD's move over the 10 ns after it); after the second run vddd_x_gmin12_v and
* data_x_gmin12_v. A measure that fails prints a line and none of its run's figures.
.option gmin=1e-15 abstol=1e-15
.param vdd=1.8
VDD vdd 0 {vdd}
VME men 0 {vdd}
VXS vdds 0 {vdd}
XS 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 men 0 vdds 0 tcam_segment
.ic v(xs.m0)=0 v(xs.m1)=0 v(xs.m2)=0 v(xs.m3)=0 v(xs.m4)=0 v(xs.m5)=0 v(xs.m6)=0 v(xs.m7)=0
.ic v(xs.mb0)={vdd} v(xs.mb1)={vdd} v(xs.mb2)={vdd} v(xs.mb3)={vdd} v(xs.mb4)={vdd} v(xs.mb5)={vdd}
.ic v(xs.mb6)={vdd} v(xs.mb7)={vdd}
XB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 men 0 vdd 0 tcam_segment
.ic v(xb.m0)=0 v(xb.m1)=0 v(xb.m2)=0 v(xb.m3)=0 v(xb.m4)={vdd} v(xb.m5)={vdd} v(xb.m6)={vdd} v(xb.m7)={vdd}
.ic v(xb.mb0)={vdd} v(xb.mb1)={vdd} v(xb.mb2)={vdd} v(xb.mb3)={vdd} v(xb.mb4)=0 v(xb.mb5)=0 v(xb.mb6)=0 v(xb.mb7)=0
.ic v(xb.d0)=0 v(xb.d1)=0 v(xb.d2)=0 v(xb.d3)=0 v(xb.d4)={vdd} v(xb.d5)=0 v(xb.d6)=0 v(xb.d7)=0
.ic v(xb.db0)={vdd} v(xb.db1)={vdd} v(xb.db2)={vdd} v(xb.db3)={vdd} v(xb.db4)=0 v(xb.db5)={vdd}
.ic v(xb.db6)={vdd} v(xb.db7)={vdd}
.control
set num_threads=1
* SAVE only what benches/gated_rail_figures.inc reads: the supply node, XS's rails, D, DB of cell 0
* and M7, XB's VGND, XS's supply current
save vdd xs.vddd xs.vgnd xs.d0 xs.db0 xs.m7 xb.vgnd vxs#branch
tran 1n 10n
set gr_run = 1
.include gated_rail_figures.inc
option gmin=1e-12
tran 1n 10n
set gr_run = 2
.include gated_rail_figures.inc
.endc
.end
