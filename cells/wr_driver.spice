.subckt wr_driver W WE BL BLB VDD VSS
* W INVERTER: either device may rest off with VDD across (W holds the last word)
XWI_P WB W VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests off when W = 1: hvt 1.0/0.35, the lowest off-current of the hvt sizes measured
XWI_N WB W VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests off when W = 0: 1.0/0.2, 1.5 pA at sf_hot
* NAND(W, WE) -> NA; RESTS HIGH (WE = 0): its pull-ups rest on; the WE device rests off with VDD across when W = 1
XNA_PW NA W VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rests on (or off beside an on XNA_PE)
XNA_PE NA WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rests on
XNA_NW NA W NA1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ at idle on, or off in series with the off WE device
XNA_NE NA1 WE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests off with VDD across when W = 1: 1.0/0.2, 1.5 pA at sf_hot
* NAND(WB, WE) -> NB
XNB_PW NB WB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNA_PW
XNB_PE NB WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNA_PE
XNB_NW NB WB NB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNA_NW
XNB_NE NB1 WE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests off with VDD across when W = 0
* OUTPUT INVERTERS: nfet 2 um holds the low bit line near 0 V against the cell's pull-up (write
* margin); both outputs rest low, so the pull-ups rest off
XBL_P BL NA VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hvt 4/0.25: 0.05 pA off at ss_cold against 0.30 at 2/0.15; only lifts the high side
XBL_N BL NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rests on; the strong side of a write
XBLB_P BLB NB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XBL_P
XBLB_N BLB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XBL_N
.ends wr_driver
