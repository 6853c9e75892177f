ONALT stack bench: one cell's search stack, segment bypass on, 105 fF match line (design review R2, R3)
* Two copies of the same cell, each with its segment's mode switch (BYP on) and its own sl_driver:
*  A: the race. ML starts precharged (105 fF), I_REF pfet on; a single miss (D = 1, S = 0: SLB rises) pulls it down.
*  B: the same miss with the ML held at the sense trip (0.65 VDD) by a source: I_pd from its current.
* Prints x_level_v (X of B 1 ns after the search-line edge), ipd_ua, iref_ua (I_REF into a ML at 0.65
* VDD), ml_fall_ns (A: SLB 50 % to ML at 0.65 VDD) need_ua (C_ML dV_trip / 2 ns) and race_margin_ua
* (I_pd - I_REF - need_ua: must be >= 0).
.control
set num_threads=1
tran 5p 4n uic
meas tran t_sl when v(slba)='vdd/2' rise=1 td=1n
meas tran t_ml when v(mla)='0.65*vdd' fall=1
meas tran x_level_v find v(xb.x) at=2.5n
meas tran ipd_a find i(vmlb) at=3.9n
meas tran iref_a find i(vref) at=3.9n
let ipd_ua = -ipd_a*1e6
let iref_ua = -iref_a*1e6
let ml_fall_ns = (t_ml - t_sl)*1e9
let need_ua = 105e-15*0.35*v(vdd)[0]/2e-9*1e6
let race_margin_ua = ipd_ua - iref_ua - need_ua
echo "ipd_ua = $&ipd_ua"
echo "iref_ua = $&iref_ua"
echo "ml_fall_ns = $&ml_fall_ns"
echo "need_ua = $&need_ua"
echo "race_margin_ua = $&race_margin_ua"
.endc
.param vdd=1.8
VDD vdd 0 {vdd}
VB vb 0 {vdd}
* search enable through a kit buffer on the bench supply, 100 ps edge
VSEN sen_in 0 PWL(0 0 1.4n 0 1.5n {vdd})
XBS sen_in 0 0 vb vb sen sky130_fd_sc_hd__buf_2
* copy A: race against I_REF
XDA s0 sen sla slba vdd 0 sl_driver
XA bla blba 0 0 sla slba mla vgnda vddda vdd 0 ma mba tcam_cell
XMA mba ma vdd vdd 0 vddda vgnda vdd 0 seg_mode
XREFA mla 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CMLA mla 0 105f
* copy B: ML held at 0.65 VDD
XDB s0 sen slb slbb vdd 0 sl_driver
XB blb blbb 0 0 slb slbb mlb vgndb vdddb vdd 0 mb mbb tcam_cell
XMB mbb mb vdd vdd 0 vdddb vgndb vdd 0 seg_mode
VMLB mlb 0 {0.65*vdd}
* I_REF alone into a line held at 0.65 VDD
XREFC mlc 0 vref_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VREF vref_top vdd 0
VMLC mlc 0 {0.65*vdd}
* key bit 0, write lines idle
VS0 s0 0 0
VBL bla 0 0
VBLB blba 0 0
VBL2 blb 0 0
VBLB2 blbb 0 0
* stored D = 1, mask care
.ic v(xa.d)={vdd} v(xa.db)=0 v(ma)={vdd} v(mba)=0 v(mla)={vdd} v(vddda)={vdd}
.ic v(xb.d)={vdd} v(xb.db)=0 v(mb)={vdd} v(mbb)=0 v(vdddb)={vdd}
.end
