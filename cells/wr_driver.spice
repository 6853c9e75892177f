* wr_driver: differential write driver of one bit column. BL = W & WE, BLB = !W & WE.
* Ports: W (in, write bit), WE (in, write enable), BL BLB (out, ~15 fF each: 4 rows of access-device
* diffusion and ~32 um of met2), VDD VSS. Standby: WE = 0, BL = BLB = 0, so a gated cell's access devices see no voltage.
* Outputs rest low, so their pull-ups are high-Vt (design review R6); the NAND outputs rest high,
* where the off devices are nfets in series.
.subckt wr_driver W WE BL BLB VDD VSS
XIP WN W VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data inverter: one NAND gate load
XIN WN W VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* NAND(W, WE) -> inverter -> BL
XAP1 A W VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output stage's 4 um of gate
XAP2 A WE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XAN1 A WE AM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series: twice the unit width
XAN2 AM W VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XOP1 BL A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rests off: hvt; pulls a bit line up against the cell on a write
XON1 BL A VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds BL low in standby
* NAND(!W, WE) -> inverter -> BLB
XBP1 B WN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XAP1
XBP2 B WE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XAP2
XBN1 B WE BM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XAN1
XBN2 BM WN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XAN2
XOP2 BLB B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XOP1
XON2 BLB B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XON1
.ends wr_driver
