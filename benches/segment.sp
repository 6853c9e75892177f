ONALT segment bench: one tcam_segment written and searched in its three modes through the tile's periphery
* The segment XDUT sits in an entry whose other three segments (XL1 to XL3: all-care, D = 1 in every
* cell, search lines low, so they match and never pull the line) load its match line and its word
* lines as in the tile; once the segment is drawn all four are the extracted segment. XDUT's bit and
* search lines come from wr_driver and sl_driver, its word lines from wl_driver, its match line goes
* to ml_sa. Every bench input is a PWL source with 100 ps edges through a kit buffer on the bench
* supply VB. MODE_EN = 1. XDUT starts all-X (mask 0, data rail collapsed to 0.1 V). Each command
* follows the sequencer's steps, 4 ns a step (doc/blocks.md): a write takes steps 0 to 9 (40 ns), a
* search steps 0 to 5 (24 ns), and each command starts at the edge after the last one's end:
*  write 1 at 2 ns: mask 11111111, then data 10100101 (all-care; the mask write wakes the data rail)
*  search 1 at 42 ns: key 10100101, hit;  search 2 at 66 ns: key 10100100, miss in cell 0 (the LSB)
*  write 2 at 90 ns: mask 11110000, data 00111100 (boundary: cells 7..4 care)
*  search 3 at 130 ns: key 00110011, hit (the four X cells all differ)
*  search 4 at 154 ns: key 00100011, miss in cell 4 alone, the last care cell
*  write 3 at 178 ns: mask 00000000, data 11000011 (all-X: the header opens; every cell flips, drawing
*  its charge from the data rail that the open header no longer holds)
*  search 5 at 218 ns: key 00111100 (write 2's data), hit;  search 6 at 242 ns: key 10111100, hit
* MATCH is the latch output of ml_sa, sampled 100 ps before STB falls at its pin; the latch starts at
* MATCH = 0, so the first hit has to raise it, and the outcomes alternate up to search 5.
* The figures come from benches/segment_figures.inc; a measure that fails prints a line and none of
* them. errors counts: wrong MATCH samples over the six searches (a sample between 10 and 90 % of
* VDD counted wrong); MATCH crossings of VDD/2 from each STB fall to the next STB rise (or the end);
* VDDD under 0.9 VDD at the data word-line rise of writes 1 and 2 or at the strobes of searches 1 to
* 4 (all-care and boundary); an all-care VGND more than 2 mV from VSS at idle; a boundary VGND within
* 0.5 mV of VSS at idle (clamped, where the mode releases it); an all-X VDDD within 5 mV of VDD at
* search 6's strobe (still held by the header).
* Also prints vddd_wake_v (VDDD as write 1's data word line rises), vddd_care_min_v (the lowest of
* the care-mode VDDD samples), vgnd_care_idle_mv (all-care VGND at 65.5 ns, before search 2's BYP
* rise), vgnd_idle_mv and vgnd_idle4_mv (boundary VGND at 129.5 and 153.5 ns, before the BYP rise of
* searches 3 and 4),
* vgnd_pre_mv (boundary VGND 100 ps before SLB4 reaches 10 % of VDD in search 4), vddd_x_v and
* vddd_x_dev_mv (all-X VDDD at search 6's strobe, and its distance from VDD), ml_fall_ns_care and
* ml_fall_ns_bnd (the missing cell's SLB at VDD/2 to the match line at VDD/2, searches 2 and 4), and
* delay_ns_care and delay_ns_bnd (the same SLB edge to MATCH at VDD/2).
.option klu
.control
set num_threads=1
save v(vdd) v(match) v(ml) v(stb) v(dwl) v(slb0) v(slb4) v(xdut.vddd) v(xdut.vgnd)
tran 100p 266n
* the timing above, for the figures: write 2 starts at 90 ns, searches 1 to 4 at 42, 66, 130, 154 ns
set seg_w2 = "90n"
set seg_s1 = "42n"
set seg_s2 = "66n"
set seg_s3 = "130n"
set seg_s4 = "154n"
.include segment_figures.inc
.endc
.include cells/sl_driver.spice
.include cells/wr_driver.spice
.include cells/wl_driver.spice
.include cells/ml_sa.spice
VDD vdd 0 {vdd}
VB vb 0 {vdd}
* SEQUENCE: write word W, key S, and the sequencer's lines, 100 ps edges
VW0 w0_in 0 PWL(0 0 2n 0 2.1n {vdd} 90n {vdd} 90.1n 0 202n 0 202.1n {vdd})
VW1 w1_in 0 PWL(0 0 2n 0 2.1n {vdd} 26n {vdd} 26.1n 0 202n 0 202.1n {vdd})
VW2 w2_in 0 PWL(0 0 2n 0 2.1n {vdd} 90n {vdd} 90.1n 0 114n 0 114.1n {vdd} 178n {vdd} 178.1n 0)
VW3 w3_in 0 PWL(0 0 2n 0 2.1n {vdd} 26n {vdd} 26.1n 0 114n 0 114.1n {vdd} 178n {vdd} 178.1n 0)
VW4 w4_in 0 PWL(0 0 2n 0 2.1n {vdd} 26n {vdd} 26.1n 0 90n 0 90.1n {vdd} 178n {vdd} 178.1n 0)
VW5 w5_in 0 PWL(0 0 2n 0 2.1n {vdd} 178n {vdd} 178.1n 0)
VW6 w6_in 0 PWL(0 0 2n 0 2.1n {vdd} 26n {vdd} 26.1n 0 90n 0 90.1n {vdd} 114n {vdd} 114.1n 0 202n 0 202.1n {vdd})
VW7 w7_in 0 PWL(0 0 2n 0 2.1n {vdd} 114n {vdd} 114.1n 0 202n 0 202.1n {vdd})
VS0 s0_in 0 PWL(0 0 42n 0 42.1n {vdd} 66n {vdd} 66.1n 0 130n 0 130.1n {vdd} 218n {vdd} 218.1n 0)
VS1 s1_in 0 PWL(0 0 130n 0 130.1n {vdd} 218n {vdd} 218.1n 0)
VS2 s2_in 0 PWL(0 0 42n 0 42.1n {vdd} 130n {vdd} 130.1n 0 218n 0 218.1n {vdd})
VS3 s3_in 0 PWL(0 0 218n 0 218.1n {vdd})
VS4 s4_in 0 PWL(0 0 130n 0 130.1n {vdd} 154n {vdd} 154.1n 0 218n 0 218.1n {vdd})
VS5 s5_in 0 PWL(0 0 42n 0 42.1n {vdd})
VS6 s6_in 0 0
VS7 s7_in 0 PWL(0 0 42n 0 42.1n {vdd} 130n {vdd} 130.1n 0 242n 0 242.1n {vdd})
VWE we_in 0 PWL(0 0 2n 0 2.1n {vdd} 14n {vdd} 14.1n 0 26n 0 26.1n {vdd} 38n {vdd} 38.1n 0 90n 0 90.1n {vdd} 102n {vdd} 102.1n 0 114n 0 114.1n {vdd} 126n {vdd} 126.1n 0 178n 0 178.1n {vdd} 190n {vdd} 190.1n 0 202n 0 202.1n {vdd} 214n {vdd} 214.1n 0)
VMWL mwl_in 0 PWL(0 0 6n 0 6.1n {vdd} 10n {vdd} 10.1n 0 94n 0 94.1n {vdd} 98n {vdd} 98.1n 0 182n 0 182.1n {vdd} 186n {vdd} 186.1n 0)
VDWL dwl_in 0 PWL(0 0 30n 0 30.1n {vdd} 34n {vdd} 34.1n 0 118n 0 118.1n {vdd} 122n {vdd} 122.1n 0 206n 0 206.1n {vdd} 210n {vdd} 210.1n 0)
VBYP byp_in 0 PWL(0 0 42n 0 42.1n {vdd} 58n {vdd} 58.1n 0 66n 0 66.1n {vdd} 82n {vdd} 82.1n 0 130n 0 130.1n {vdd} 146n {vdd} 146.1n 0 154n 0 154.1n {vdd} 170n {vdd} 170.1n 0 218n 0 218.1n {vdd} 234n {vdd} 234.1n 0 242n 0 242.1n {vdd} 258n {vdd} 258.1n 0)
VPRE pre_in 0 PWL(0 0 46n 0 46.1n {vdd} 58n {vdd} 58.1n 0 70n 0 70.1n {vdd} 82n {vdd} 82.1n 0 134n 0 134.1n {vdd} 146n {vdd} 146.1n 0 158n 0 158.1n {vdd} 170n {vdd} 170.1n 0 222n 0 222.1n {vdd} 234n {vdd} 234.1n 0 246n 0 246.1n {vdd} 258n {vdd} 258.1n 0)
VSEN sen_in 0 PWL(0 0 46n 0 46.1n {vdd} 54n {vdd} 54.1n 0 70n 0 70.1n {vdd} 78n {vdd} 78.1n 0 134n 0 134.1n {vdd} 142n {vdd} 142.1n 0 158n 0 158.1n {vdd} 166n {vdd} 166.1n 0 222n 0 222.1n {vdd} 230n {vdd} 230.1n 0 246n 0 246.1n {vdd} 254n {vdd} 254.1n 0)
VSTB stb_in 0 PWL(0 0 46n 0 46.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 74n {vdd} 74.1n 0 134n 0 134.1n {vdd} 138n {vdd} 138.1n 0 158n 0 158.1n {vdd} 162n {vdd} 162.1n 0 222n 0 222.1n {vdd} 226n {vdd} 226.1n 0 246n 0 246.1n {vdd} 250n {vdd} 250.1n 0)
VLO lo_in 0 0
VHI hi_in 0 {vdd}
* KIT BUFFERS ON THE BENCH SUPPLY
XBW0 w0_in 0 0 vb vb w0 sky130_fd_sc_hd__buf_2
XBW1 w1_in 0 0 vb vb w1 sky130_fd_sc_hd__buf_2
XBW2 w2_in 0 0 vb vb w2 sky130_fd_sc_hd__buf_2
XBW3 w3_in 0 0 vb vb w3 sky130_fd_sc_hd__buf_2
XBW4 w4_in 0 0 vb vb w4 sky130_fd_sc_hd__buf_2
XBW5 w5_in 0 0 vb vb w5 sky130_fd_sc_hd__buf_2
XBW6 w6_in 0 0 vb vb w6 sky130_fd_sc_hd__buf_2
XBW7 w7_in 0 0 vb vb w7 sky130_fd_sc_hd__buf_2
XBS0 s0_in 0 0 vb vb s0 sky130_fd_sc_hd__buf_2
XBS1 s1_in 0 0 vb vb s1 sky130_fd_sc_hd__buf_2
XBS2 s2_in 0 0 vb vb s2 sky130_fd_sc_hd__buf_2
XBS3 s3_in 0 0 vb vb s3 sky130_fd_sc_hd__buf_2
XBS4 s4_in 0 0 vb vb s4 sky130_fd_sc_hd__buf_2
XBS5 s5_in 0 0 vb vb s5 sky130_fd_sc_hd__buf_2
XBS6 s6_in 0 0 vb vb s6 sky130_fd_sc_hd__buf_2
XBS7 s7_in 0 0 vb vb s7 sky130_fd_sc_hd__buf_2
XB_we we_in 0 0 vb vb we sky130_fd_sc_hd__buf_2
XB_mwlr mwl_in 0 0 vb vb mwlr sky130_fd_sc_hd__buf_2
XB_dwlr dwl_in 0 0 vb vb dwlr sky130_fd_sc_hd__buf_2
XB_byp byp_in 0 0 vb vb byp sky130_fd_sc_hd__buf_2
XB_pre_n pre_in 0 0 vb vb pre_n sky130_fd_sc_hd__buf_2
XB_sen sen_in 0 0 vb vb sen sky130_fd_sc_hd__buf_2
XB_stb stb_in 0 0 vb vb stb sky130_fd_sc_hd__buf_2
XB_mode_en hi_in 0 0 vb vb mode_en sky130_fd_sc_hd__buf_2
XB_mode_en_n lo_in 0 0 vb vb mode_en_n sky130_fd_sc_hd__buf_2
* THE TILE'S PERIPHERY FOR ONE SEGMENT: a write and a search-line driver a bit, the entry's word-line
* drivers and its sense amplifier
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
* COLUMN LOADS: each bit and search line also crosses the other three rows of the tile (three access or
* search gates and 24 um of met2, about 10 of the 15 fF in doc/blocks.md)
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
* MATCH LOAD: the next stage's input (a kit buf_1) and ~10 fF of wire
XLM match 0 0 vdd vdd ldm sky130_fd_sc_hd__buf_1
CLM match 0 10f
* THE SEGMENT UNDER TEST
XDUT bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7
+ dwl mwl ml byp mode_en mode_en_n vdd 0 tcam_segment
* THE ENTRY'S OTHER THREE SEGMENTS: all-care, D = 1, search lines low (so they match and never pull
* the line), bit lines held at the levels that write what they hold (BL = VDD, BLB = 0), so the
* shared word-line pulses leave them as they are; on the same match line, word lines and BYP
XL1 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dwl mwl ml byp mode_en mode_en_n vdd 0 tcam_segment
XL2 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dwl mwl ml byp mode_en mode_en_n vdd 0 tcam_segment
XL3 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dwl mwl ml byp mode_en mode_en_n vdd 0 tcam_segment
* START: XDUT all-X with its data rail collapsed; the others all-care with D = 1; match line
* precharged, latch at MATCH = 0
.ic v(xdut.m0)=0 v(xdut.m1)=0 v(xdut.m2)=0 v(xdut.m3)=0 v(xdut.m4)=0 v(xdut.m5)=0 v(xdut.m6)=0 v(xdut.m7)=0
.ic v(xdut.mb0)={vdd} v(xdut.mb1)={vdd} v(xdut.mb2)={vdd} v(xdut.mb3)={vdd} v(xdut.mb4)={vdd} v(xdut.mb5)={vdd} v(xdut.mb6)={vdd} v(xdut.mb7)={vdd}
.ic v(xdut.vddd)=0.1 v(xdut.d0)=0.02 v(xdut.db0)=0.02 v(xdut.d1)=0.02 v(xdut.db1)=0.02 v(xdut.d2)=0.02 v(xdut.db2)=0.02 v(xdut.d3)=0.02 v(xdut.db3)=0.02
.ic v(xdut.d4)=0.02 v(xdut.db4)=0.02 v(xdut.d5)=0.02 v(xdut.db5)=0.02 v(xdut.d6)=0.02 v(xdut.db6)=0.02 v(xdut.d7)=0.02 v(xdut.db7)=0.02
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
.ic v(ml)={vdd} v(xsa.l)=0 v(xsa.lb)={vdd}
.end
