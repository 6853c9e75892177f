.subckt sl_driver S SEN SL SLB VDD VSS
* S INVERTER: only loads one NAND; either device may rest off with VDD across (S holds the last key)
XSI_P SB S VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests off when S = 1: hvt 1.0/0.35, the lowest off-current of the hvt sizes measured
XSI_N SB S VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests off when S = 0: 1.0/0.2 leaks 1.5 pA at sf_hot against 7.8 at 0.42/0.15
* NAND(S, SEN) -> NA; RESTS HIGH (SEN = 0): its pull-ups rest on; the SEN device rests off with VDD across when S = 1
XNA_PS NA S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rests on (or off beside an on XNA_PE): never off with voltage across at idle; minimum width, its drain is on NA, charged every search
XNA_PE NA SEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rests on; minimum width, its gate is SEN: NA's rise ends the search, off the delay path
XNA_NS NA S NA1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ at idle on, or off in series with the off SEN device: short for the SL edge
XNA_NE NA1 SEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests off with VDD across when S = 1: 1.0/0.2, 1.5 pA at sf_hot
* NAND(SB, SEN) -> NB
XNB_PS NB SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNA_PS
XNB_PE NB SEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNA_PE
XNB_NS NB SB NB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNA_NS
XNB_NE NB1 SEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests off with VDD across when S = 0
* OUTPUT INVERTERS: both outputs rest low, so the pull-ups rest off
XSL_P SL NA VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt 2/0.35: 0.03 to 0.6 pA off over the corners; its gate is NA, which every search charges, so it is no wider than the SL edge needs
XSL_N SL NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rests on; the fall ends the search, off the delay path: minimum width, its gate is on NA
XSLB_P SLB NB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSL_P
XSLB_N SLB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSL_N
.ends sl_driver
