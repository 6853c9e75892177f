ONALT stack bench: one cell's search stack against ml_sa's reference, 105 fF match line (design review R2, R3, R10, R13)
* Four copies, each cell with its own segment's mode switch and its own sl_driver; ml_sa as committed.
*  A: the race. A boundary segment (LSB X, so only BYP grounds VGND), the ML precharged by ml_sa with
*     105 fF added; PRE_N rises, then STB (I_REF on) and a single miss (D = 1, S = 0: SLB rises) pulls the ML
*     through the sense trip against I_REF.
*  B: the same miss with the ML held at the sense trip (0.65 VDD) by a source: I_pd.
*  C: ml_sa in evaluation with its ML held at 0.65 VDD by a source: I_REF, the only current into it.
*  D: a care cell at rest in an all-care segment (VGND on true ground), ML held at VDD: the idle
*     leakage of one care stack (gmin and abstol 1e-15, read at its operating point's level).
* Prints, from benches/stack_figures.inc: compare_gate_v (SLB at B's cell 1 ns after its edge: the
* gate level of the compare device that conducts), ipd_ua, iref_ua, ml_fall_ns (A: SLB at 50 % to
* the ML's first fall through 0.65 VDD after it; not printed if the ML does not fall), need_ua
* (C_ML dV_trip / 2 ns), race_margin_ua (I_pd - I_REF - need_ua, >= 0), ipd_over_iref (>= 4 at
* fs_cold), stack_leak_pa (D) and iref_over_leak32 (I_REF over the leakage of 32 stacks, >= 20).
* Currents are read at 4.9 ns. A measure that fails prints a line and none of these.
.option gmin=1e-15 abstol=1e-15
.control
set num_threads=1
tran 5p 5n
.include stack_figures.inc
.endc
.param vdd=1.8
VDD vdd 0 {vdd}
VB vb 0 {vdd}
* CONTROL: kit buffers on the bench supply, 100 ps edges. Precharge ends at 1.0 ns; search enable
* and strobe at 1.5 ns (I_REF on: the reference is on while PRE_N = STB = 1). Copy D's search enable stays low.
VPRE pre_in 0 PWL(0 0 0.95n 0 1.05n {vdd})
XBP pre_in 0 0 vb vb pre_n sky130_fd_sc_hd__buf_2
VSEN sen_in 0 PWL(0 0 1.45n 0 1.55n {vdd})
XBS sen_in 0 0 vb vb sen sky130_fd_sc_hd__buf_2
XBT sen_in 0 0 vb vb stb sky130_fd_sc_hd__buf_2
VIDLE idle_in 0 0
XBI idle_in 0 0 vb vb sen_idle sky130_fd_sc_hd__buf_2
* A: THE RACE (boundary segment: M_LSB = 0, BYP = 1)
XDA s0 sen sla slba vdd 0 sl_driver
XA bla blba 0 0 sla slba mla vgnda vddda vdd 0 ma mba da dba tcam_cell
XMA mba 0 vdd vdd 0 vddda vgnda vdd 0 seg_mode
XSAA mla pre_n stb matcha vdd 0 ml_sa
XLA matcha 0 0 vb vb matcha_l sky130_fd_sc_hd__buf_1
CMLA mla 0 105f
* B: ML HELD AT THE TRIP
XDB s0 sen slb slbb vdd 0 sl_driver
XB blb blbb 0 0 slb slbb mlb vgndb vdddb vdd 0 mb mbb db_b dbb tcam_cell
XMB mbb 0 vdd vdd 0 vdddb vgndb vdd 0 seg_mode
VMLB mlb 0 {0.65*vdd}
* C: I_REF INTO A LINE HELD AT THE TRIP
XSAC mlc pre_n stb matchc vdd 0 ml_sa
VMLC mlc 0 {0.65*vdd}
* D: ONE CARE STACK AT REST (all-care segment: M_LSB = M = 1, BYP = 0)
XDD s0 sen_idle sld slbd vdd 0 sl_driver
XD bld blbd 0 0 sld slbd mld vgndd vdddd vdd 0 md mbd dd dbd tcam_cell
XMD mbd md 0 vdd 0 vdddd vgndd vdd 0 seg_mode
VMLD mld 0 {vdd}
* KEY BIT 0, WRITE LINES IDLE
VS0 s0 0 0
VBLA bla 0 0
VBLBA blba 0 0
VBLB blb 0 0
VBLBB blbb 0 0
VBLD bld 0 0
VBLBD blbd 0 0
* STORED D = 1, MASK CARE; A's ML precharged
.ic v(da)={vdd} v(dba)=0 v(ma)={vdd} v(mba)=0 v(mla)={vdd}
.ic v(db_b)={vdd} v(dbb)=0 v(mb)={vdd} v(mbb)=0
.ic v(dd)={vdd} v(dbd)=0 v(md)={vdd} v(mbd)=0
.end
