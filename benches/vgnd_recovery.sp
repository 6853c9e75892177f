ONALT boundary ground after a search: the undershoot below VSS when BYP falls, its recovery, and what it costs in idle current
* XDUT is a boundary tcam_segment (mask 11110000, data 00111100), started from .ic without uic: the
* operating point holds the .ic nodes and settles the rest, so its VGND starts at the settled idle
* level (vgnd_set_mv). The periphery is the segment bench's: one write and one search-line driver a
* bit, the entry's word-line drivers, ml_sa, kit buffers on the bench supply VB, and three all-care
* segments (XL1 to XL3) that load the match line, the word lines and BYP. One hit search (key
* 00110011) follows the sequencer's steps (doc/blocks.md), 4 ns a step: BYP rises at 2 ns, PRE_N, SEN
* and STB at 6 ns, STB falls at 10, SEN at 14, PRE_N and BYP at 18 ns. Then the segment stays idle.
* The figures come from benches/vgnd_figures.inc, read after each run; a measure that fails prints a
* line and none of them.
* Run 1 (tran 100p 50n): vgnd_under_mv, the lowest VGND from BYP's fall at the segment's pin to the
* end; vgnd_30ns_mv, VGND 30 ns after that fall; match_v, MATCH before STB falls (the hit, above 90 %
* of VDD).
* Run 2 (the same search, then 2 s of idle with steps up to 10 ms): vgnd_under2_mv, the lowest VGND
* after BYP's fall; t_rec_s, from BYP's fall to VGND back within 1 mV of vgnd_set_mv; vgnd_1us_mv to
* vgnd_1s_mv, VGND 1 us to 1 s after the fall; vgnd_end_mv at the end; drift_mv, the largest distance
* of a stored node of XDUT (mask and data nodes of cells 0, 2 and 4) from its rail at the end.
* Idle current against VGND: two more copies of the segment in the same state, XFS with VGND forced
* at vgnd_set_mv and XFU at vgnd_under_mv (set between the runs), each on its own VDD, match line
* (a source at VDD: the precharged line at idle) and VGND source, SL = SLB = BYP = 0. i_set_pa and
* i_under_pa: supply current of each (VDD pin and match line) at the end of run 2; i_ml_set_pa and
* i_ml_under_pa: the match line's share (the care stacks); i_cost: i_under / i_set.
* gmin and abstol 1e-15, as the gated-rail bench: at ngspice's default gmin (1e-12 S on every
* junction) the conductance added to VGND is larger than the off devices' that recover it. chgtol
* 1e-17 C: the charge that BYP's fall leaves on VGND is a few fC, under ngspice's default chgtol
* (1e-14 C), which let the step control pass it and moved the level by up to 8 mV with the step.
.option klu gmin=1e-15 abstol=1e-15 chgtol=1e-17
.control
set num_threads=1
save v(vdd) v(byp) v(stb) v(match) v(xdut.vgnd) i(vdds) i(vmls) i(vdduu) i(vmlu)
save v(xdut.m0) v(xdut.m4) v(xdut.mb0) v(xdut.mb4) v(xdut.d0) v(xdut.d2) v(xdut.db0) v(xdut.db2)
* RUN 1: THE SEARCH AND 30 NS AFTER IT, 100 PS STEPS; its figures set the forced copies' VGND
tran 100p 50n
set vgnd_run = 1
.include vgnd_figures.inc
* RUN 2: THE SAME SEARCH, THEN 2 S OF IDLE
tran 100p 2 0 10m
set vgnd_run = 2
.include vgnd_figures.inc
.endc
.include cells/sl_driver.spice
.include cells/wr_driver.spice
.include cells/wl_driver.spice
.include cells/ml_sa.spice
VDD vdd 0 {vdd}
VB vb 0 {vdd}
* SEQUENCE: one hit search, key 00110011, 100 ps edges; no writes
VS0 s0_in 0 PWL(0 0 2n 0 2.1n {vdd})
VS1 s1_in 0 PWL(0 0 2n 0 2.1n {vdd})
VS4 s4_in 0 PWL(0 0 2n 0 2.1n {vdd})
VS5 s5_in 0 PWL(0 0 2n 0 2.1n {vdd})
VBYP byp_in 0 PWL(0 0 2n 0 2.1n {vdd} 18n {vdd} 18.1n 0)
VPRE pre_in 0 PWL(0 0 6n 0 6.1n {vdd} 18n {vdd} 18.1n 0)
VSEN sen_in 0 PWL(0 0 6n 0 6.1n {vdd} 14n {vdd} 14.1n 0)
VSTB stb_in 0 PWL(0 0 6n 0 6.1n {vdd} 10n {vdd} 10.1n 0)
VLO lo_in 0 0
VHI hi_in 0 {vdd}
* KIT BUFFERS ON THE BENCH SUPPLY
XBW0 lo_in 0 0 vb vb w0 sky130_fd_sc_hd__buf_2
XBW1 lo_in 0 0 vb vb w1 sky130_fd_sc_hd__buf_2
XBW2 lo_in 0 0 vb vb w2 sky130_fd_sc_hd__buf_2
XBW3 lo_in 0 0 vb vb w3 sky130_fd_sc_hd__buf_2
XBW4 lo_in 0 0 vb vb w4 sky130_fd_sc_hd__buf_2
XBW5 lo_in 0 0 vb vb w5 sky130_fd_sc_hd__buf_2
XBW6 lo_in 0 0 vb vb w6 sky130_fd_sc_hd__buf_2
XBW7 lo_in 0 0 vb vb w7 sky130_fd_sc_hd__buf_2
XBS0 s0_in 0 0 vb vb s0 sky130_fd_sc_hd__buf_2
XBS1 s1_in 0 0 vb vb s1 sky130_fd_sc_hd__buf_2
XBS2 lo_in 0 0 vb vb s2 sky130_fd_sc_hd__buf_2
XBS3 lo_in 0 0 vb vb s3 sky130_fd_sc_hd__buf_2
XBS4 s4_in 0 0 vb vb s4 sky130_fd_sc_hd__buf_2
XBS5 s5_in 0 0 vb vb s5 sky130_fd_sc_hd__buf_2
XBS6 lo_in 0 0 vb vb s6 sky130_fd_sc_hd__buf_2
XBS7 lo_in 0 0 vb vb s7 sky130_fd_sc_hd__buf_2
XB_we lo_in 0 0 vb vb we sky130_fd_sc_hd__buf_2
XB_mwlr lo_in 0 0 vb vb mwlr sky130_fd_sc_hd__buf_2
XB_dwlr lo_in 0 0 vb vb dwlr sky130_fd_sc_hd__buf_2
XB_byp byp_in 0 0 vb vb byp sky130_fd_sc_hd__buf_2
XB_pre_n pre_in 0 0 vb vb pre_n sky130_fd_sc_hd__buf_2
XB_sen sen_in 0 0 vb vb sen sky130_fd_sc_hd__buf_2
XB_stb stb_in 0 0 vb vb stb sky130_fd_sc_hd__buf_2
XB_mode_en hi_in 0 0 vb vb mode_en sky130_fd_sc_hd__buf_2
XB_mode_en_n lo_in 0 0 vb vb mode_en_n sky130_fd_sc_hd__buf_2
* THE TILE'S PERIPHERY FOR ONE SEGMENT (as the segment bench)
XWR0 w0 we bl0 blb0 vdd 0 wr_driver
XWR1 w1 we bl1 blb1 vdd 0 wr_driver
XWR2 w2 we bl2 blb2 vdd 0 wr_driver
XWR3 w3 we bl3 blb3 vdd 0 wr_driver
XWR4 w4 we bl4 blb4 vdd 0 wr_driver
XWR5 w5 we bl5 blb5 vdd 0 wr_driver
XWR6 w6 we bl6 blb6 vdd 0 wr_driver
XWR7 w7 we bl7 blb7 vdd 0 wr_driver
XSD0 s0 sen sl0 slb0 vdd 0 sl_driver
XSD1 s1 sen sl1 slb1 vdd 0 sl_driver
XSD2 s2 sen sl2 slb2 vdd 0 sl_driver
XSD3 s3 sen sl3 slb3 vdd 0 sl_driver
XSD4 s4 sen sl4 slb4 vdd 0 sl_driver
XSD5 s5 sen sl5 slb5 vdd 0 sl_driver
XSD6 s6 sen sl6 slb6 vdd 0 sl_driver
XSD7 s7 sen sl7 slb7 vdd 0 sl_driver
XWLM mwlr mwl vdd 0 wl_driver
XWLD dwlr dwl vdd 0 wl_driver
XSA ml pre_n stb match vdd 0 ml_sa
* COLUMN LOADS: the other three rows of the tile on each bit and search line
CBL0 bl0 0 10f
CBL1 bl1 0 10f
CBL2 bl2 0 10f
CBL3 bl3 0 10f
CBL4 bl4 0 10f
CBL5 bl5 0 10f
CBL6 bl6 0 10f
CBL7 bl7 0 10f
CBLB0 blb0 0 10f
CBLB1 blb1 0 10f
CBLB2 blb2 0 10f
CBLB3 blb3 0 10f
CBLB4 blb4 0 10f
CBLB5 blb5 0 10f
CBLB6 blb6 0 10f
CBLB7 blb7 0 10f
CSL0 sl0 0 10f
CSL1 sl1 0 10f
CSL2 sl2 0 10f
CSL3 sl3 0 10f
CSL4 sl4 0 10f
CSL5 sl5 0 10f
CSL6 sl6 0 10f
CSL7 sl7 0 10f
CSLB0 slb0 0 10f
CSLB1 slb1 0 10f
CSLB2 slb2 0 10f
CSLB3 slb3 0 10f
CSLB4 slb4 0 10f
CSLB5 slb5 0 10f
CSLB6 slb6 0 10f
CSLB7 slb7 0 10f
* MATCH LOAD: a kit buf_1 and ~10 fF of wire
XLM match 0 0 vdd vdd ldm sky130_fd_sc_hd__buf_1
CLM match 0 10f
* THE SEGMENT UNDER TEST AND THE ENTRY'S OTHER THREE (all-care, D = 1, search lines low)
XDUT bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7
+ dwl mwl ml byp mode_en mode_en_n vdd 0 tcam_segment
XL1 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dwl mwl ml byp mode_en mode_en_n vdd 0 tcam_segment
XL2 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dwl mwl ml byp mode_en mode_en_n vdd 0 tcam_segment
XL3 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dwl mwl ml byp mode_en mode_en_n vdd 0 tcam_segment
* FORCED COPIES: idle, bit lines at VSS with the word lines off, VGND on a source (set by alter)
VDDS vdds 0 {vdd}
VMLS mls 0 {vdd}
VGS xfs.vgnd 0 0
XFS 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 mls 0 vdds 0 vdds 0 tcam_segment
VDDUU vddu 0 {vdd}
VMLU mlu 0 {vdd}
VGU xfu.vgnd 0 0
XFU 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 mlu 0 vddu 0 vddu 0 tcam_segment
* START: XDUT and the forced copies boundary (mask 11110000, data 00111100, data rail up), the others
* all-care with D = 1; match line precharged, latch at MATCH = 0
.ic v(xdut.m0)=0 v(xdut.m1)=0 v(xdut.m2)=0 v(xdut.m3)=0 v(xdut.m4)={vdd} v(xdut.m5)={vdd} v(xdut.m6)={vdd} v(xdut.m7)={vdd}
.ic v(xdut.mb0)={vdd} v(xdut.mb1)={vdd} v(xdut.mb2)={vdd} v(xdut.mb3)={vdd} v(xdut.mb4)=0 v(xdut.mb5)=0 v(xdut.mb6)=0 v(xdut.mb7)=0
.ic v(xdut.vddd)={vdd} v(xdut.d0)=0 v(xdut.d1)=0 v(xdut.d2)={vdd} v(xdut.d3)={vdd} v(xdut.d4)={vdd} v(xdut.d5)={vdd} v(xdut.d6)=0 v(xdut.d7)=0
.ic v(xdut.db0)={vdd} v(xdut.db1)={vdd} v(xdut.db2)=0 v(xdut.db3)=0 v(xdut.db4)=0 v(xdut.db5)=0 v(xdut.db6)={vdd} v(xdut.db7)={vdd}
.ic v(xl1.m0)={vdd} v(xl1.m1)={vdd} v(xl1.m2)={vdd} v(xl1.m3)={vdd} v(xl1.m4)={vdd} v(xl1.m5)={vdd} v(xl1.m6)={vdd} v(xl1.m7)={vdd}
.ic v(xl1.mb0)=0 v(xl1.mb1)=0 v(xl1.mb2)=0 v(xl1.mb3)=0 v(xl1.mb4)=0 v(xl1.mb5)=0 v(xl1.mb6)=0 v(xl1.mb7)=0
.ic v(xl1.vddd)={vdd} v(xl1.d0)={vdd} v(xl1.d1)={vdd} v(xl1.d2)={vdd} v(xl1.d3)={vdd} v(xl1.d4)={vdd} v(xl1.d5)={vdd} v(xl1.d6)={vdd} v(xl1.d7)={vdd}
.ic v(xl1.db0)=0 v(xl1.db1)=0 v(xl1.db2)=0 v(xl1.db3)=0 v(xl1.db4)=0 v(xl1.db5)=0 v(xl1.db6)=0 v(xl1.db7)=0
.ic v(xl2.m0)={vdd} v(xl2.m1)={vdd} v(xl2.m2)={vdd} v(xl2.m3)={vdd} v(xl2.m4)={vdd} v(xl2.m5)={vdd} v(xl2.m6)={vdd} v(xl2.m7)={vdd}
.ic v(xl2.mb0)=0 v(xl2.mb1)=0 v(xl2.mb2)=0 v(xl2.mb3)=0 v(xl2.mb4)=0 v(xl2.mb5)=0 v(xl2.mb6)=0 v(xl2.mb7)=0
.ic v(xl2.vddd)={vdd} v(xl2.d0)={vdd} v(xl2.d1)={vdd} v(xl2.d2)={vdd} v(xl2.d3)={vdd} v(xl2.d4)={vdd} v(xl2.d5)={vdd} v(xl2.d6)={vdd} v(xl2.d7)={vdd}
.ic v(xl2.db0)=0 v(xl2.db1)=0 v(xl2.db2)=0 v(xl2.db3)=0 v(xl2.db4)=0 v(xl2.db5)=0 v(xl2.db6)=0 v(xl2.db7)=0
.ic v(xl3.m0)={vdd} v(xl3.m1)={vdd} v(xl3.m2)={vdd} v(xl3.m3)={vdd} v(xl3.m4)={vdd} v(xl3.m5)={vdd} v(xl3.m6)={vdd} v(xl3.m7)={vdd}
.ic v(xl3.mb0)=0 v(xl3.mb1)=0 v(xl3.mb2)=0 v(xl3.mb3)=0 v(xl3.mb4)=0 v(xl3.mb5)=0 v(xl3.mb6)=0 v(xl3.mb7)=0
.ic v(xl3.vddd)={vdd} v(xl3.d0)={vdd} v(xl3.d1)={vdd} v(xl3.d2)={vdd} v(xl3.d3)={vdd} v(xl3.d4)={vdd} v(xl3.d5)={vdd} v(xl3.d6)={vdd} v(xl3.d7)={vdd}
.ic v(xl3.db0)=0 v(xl3.db1)=0 v(xl3.db2)=0 v(xl3.db3)=0 v(xl3.db4)=0 v(xl3.db5)=0 v(xl3.db6)=0 v(xl3.db7)=0
.ic v(xfs.m0)=0 v(xfs.m1)=0 v(xfs.m2)=0 v(xfs.m3)=0 v(xfs.m4)={vdd} v(xfs.m5)={vdd} v(xfs.m6)={vdd} v(xfs.m7)={vdd}
.ic v(xfs.mb0)={vdd} v(xfs.mb1)={vdd} v(xfs.mb2)={vdd} v(xfs.mb3)={vdd} v(xfs.mb4)=0 v(xfs.mb5)=0 v(xfs.mb6)=0 v(xfs.mb7)=0
.ic v(xfs.vddd)={vdd} v(xfs.d0)=0 v(xfs.d1)=0 v(xfs.d2)={vdd} v(xfs.d3)={vdd} v(xfs.d4)={vdd} v(xfs.d5)={vdd} v(xfs.d6)=0 v(xfs.d7)=0
.ic v(xfs.db0)={vdd} v(xfs.db1)={vdd} v(xfs.db2)=0 v(xfs.db3)=0 v(xfs.db4)=0 v(xfs.db5)=0 v(xfs.db6)={vdd} v(xfs.db7)={vdd}
.ic v(xfu.m0)=0 v(xfu.m1)=0 v(xfu.m2)=0 v(xfu.m3)=0 v(xfu.m4)={vdd} v(xfu.m5)={vdd} v(xfu.m6)={vdd} v(xfu.m7)={vdd}
.ic v(xfu.mb0)={vdd} v(xfu.mb1)={vdd} v(xfu.mb2)={vdd} v(xfu.mb3)={vdd} v(xfu.mb4)=0 v(xfu.mb5)=0 v(xfu.mb6)=0 v(xfu.mb7)=0
.ic v(xfu.vddd)={vdd} v(xfu.d0)=0 v(xfu.d1)=0 v(xfu.d2)={vdd} v(xfu.d3)={vdd} v(xfu.d4)={vdd} v(xfu.d5)={vdd} v(xfu.d6)=0 v(xfu.d7)=0
.ic v(xfu.db0)={vdd} v(xfu.db1)={vdd} v(xfu.db2)=0 v(xfu.db3)=0 v(xfu.db4)=0 v(xfu.db5)=0 v(xfu.db6)={vdd} v(xfu.db7)={vdd}
.ic v(ml)={vdd} v(xsa.l)=0 v(xsa.lb)={vdd}
.end
