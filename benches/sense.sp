ONALT sense bench: ml_sa alone on 105 fF of match line, pulled down by one cell's search stack
* Copies of ml_sa, all on the corner's supply, their inputs through kit buffers on a bench supply:
*  A: three searches in the sequencer's steps (4 ns a step): a match (S = 1), a single miss
*     (S = 0: SLB rises) through a tcam_cell stack in a boundary segment (M_LSB = 0, BYP pulsed),
*     and a match again (MATCH must rise).
*  B: evaluating (PRE_N = STB = 1: the reference is on), ML forced by a source and swept: trip and
*     I_REF at the trip.
*  C1, C0: idle all run (PRE_N = 0, STB = 0), latch holding 1 and 0: standby supply current.
* Prints, from benches/sense_figures.inc: trip_v (B's sense output falling through VDD/2 as the ML
* rises), trip_frac (trip over VDD), iref_ua (I_REF into a line held at the trip), delay_ns (A's ML
* falling through the trip to MATCH at VDD/2, both in the miss search before STB falls), errors
* (wrong MATCH 100 ps before STB falls, over the three searches; a MATCH between 10 and 90 % of VDD
* is wrong), after_stb (MATCH changes after STB falls, up to the next search's step 0 or the end),
* standby_pa (the larger of C1's and C0's supply current). A measure that fails prints a line and
* none of these.
.option gmin=1e-15 abstol=1e-15
.control
set num_threads=1
* TRIP AND I_REF: copy B, ML swept from 0 to 2.0 V (above every corner's VDD)
dc vmlb 0 2.0 5m
set sense_run = 1
.include sense_figures.inc
* SEARCHES AND STANDBY: copies A, C1, C0
tran 10p 78n
* the timing below, for the figures: searches 2 and 3 start (step 0) at 26 and 50 ns; the idle
* copies' current is read over the last 8 ns, after search 3
set sense_s2 = "26n"
set sense_s3 = "50n"
set sense_idle_from = "70n"
set sense_idle_to = "78n"
set sense_run = 2
.include sense_figures.inc
.endc
VDD vdd 0 {vdd}
VB vb 0 {vdd}
* SEQUENCE (A): match search, steps 0 to 4 from 2 ns (4 ns a step: (0) BYP up; (1) PRE_N, SEN, STB
* up; (2) STB down; (3) SEN down; (4) PRE_N and BYP down; (5) idle); miss search from 26 ns; match
* from 50 ns; S changes in the idle step before each. 100 ps edges.
VPRE pre_in 0 PWL(0 0 6n 0 6.1n {vdd} 18n {vdd} 18.1n 0 30n 0 30.1n {vdd} 42n {vdd} 42.1n 0 54n 0 54.1n {vdd} 66n {vdd} 66.1n 0)
VSTB stb_in 0 PWL(0 0 6n 0 6.1n {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd} 34n {vdd} 34.1n 0 54n 0 54.1n {vdd} 58n {vdd} 58.1n 0)
VSEN sen_in 0 PWL(0 0 6n 0 6.1n {vdd} 14n {vdd} 14.1n 0 30n 0 30.1n {vdd} 38n {vdd} 38.1n 0 54n 0 54.1n {vdd} 62n {vdd} 62.1n 0)
VBYP byp_in 0 PWL(0 0 2n 0 2.1n {vdd} 18n {vdd} 18.1n 0 26n 0 26.1n {vdd} 42n {vdd} 42.1n 0 50n 0 50.1n {vdd} 66n {vdd} 66.1n 0)
VS s_in 0 PWL(0 {vdd} 22n {vdd} 22.1n 0 46n 0 46.1n {vdd})
XBPRE pre_in 0 0 vb vb pre sky130_fd_sc_hd__buf_2
XBSTB stb_in 0 0 vb vb stb sky130_fd_sc_hd__buf_2
XBSEN sen_in 0 0 vb vb sen sky130_fd_sc_hd__buf_2
XBBYP byp_in 0 0 vb vb byp sky130_fd_sc_hd__buf_2
XBS s_in 0 0 vb vb s sky130_fd_sc_hd__buf_2
* COPY A: ml_sa on 105 fF of match line; one stored D = 1, care, in a boundary segment
XSA mla pre stb matcha vdd 0 ml_sa
CMLA mla 0 105f
XD s sen sla slba vdd 0 sl_driver
XC bla blba 0 0 sla slba mla vgnda vddda vdd 0 ma mba da dba tcam_cell
XM mba 0 byp vdd 0 vddda vgnda vdd 0 seg_mode
VBL bla 0 0
VBLB blba 0 0
* COPY B: evaluating, ML forced
VHI hi_in 0 {vdd}
VLO lo_in 0 0
XBHI hi_in 0 0 vb vb hi sky130_fd_sc_hd__buf_2
XBLO lo_in 0 0 vb vb lo sky130_fd_sc_hd__buf_2
XSB mlb hi hi matchb vdd 0 ml_sa
VMLB mlb 0 {vdd}
* COPIES C1, C0: idle, each on its own supply source
VDDC1 vddc1 0 {vdd}
VDDC0 vddc0 0 {vdd}
XSC1 mlc1 lo lo matchc1 vddc1 0 ml_sa
XSC0 mlc0 lo lo matchc0 vddc0 0 ml_sa
CMLC1 mlc1 0 105f
CMLC0 mlc0 0 105f
.ic v(da)={vdd} v(dba)=0 v(ma)={vdd} v(mba)=0 v(vddda)={vdd} v(mla)={vdd}
.ic v(xsa.l)={vdd} v(xsa.lb)=0 v(matcha)={vdd}
.ic v(xsc1.l)={vdd} v(xsc1.lb)=0 v(xsc0.l)=0 v(xsc0.lb)={vdd}
.end
