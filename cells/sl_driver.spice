* sl_driver: search-line pair of one bit column. SL = S & SEN, SLB = !S & SEN.
* Ports: S (in, key bit), SEN (in, search enable), SL SLB (out, ~15 fF each: 4 rows of pass-device
* diffusion and ~32 um of met2), VDD VSS. Standby: SEN = 0, SL = SLB = 0.
* Outputs rest low, so their pull-ups are high-Vt (design review R6); the NAND outputs rest high,
* where the off devices are nfets in series.
.subckt sl_driver S SEN SL SLB VDD VSS
XIP SN S VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ key inverter: one NAND gate load
XIN SN S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* NAND(S, SEN) -> inverter -> SL
XAP1 A S VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output stage's 4 um of gate
XAP2 A SEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XAN1 A SEN AM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series: twice the unit width
XAN2 AM S VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XOP1 SL A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rests off: hvt; 15 fF rise in ~0.15 ns at ss_cold
XON1 SL A VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds SL low in standby
* NAND(!S, SEN) -> inverter -> SLB
XBP1 B SN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XAP1
XBP2 B SEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XAP2
XBN1 B SEN BM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XAN1
XBN2 BM SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XAN2
XOP2 SLB B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XOP1
XON2 SLB B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XON1
.ends sl_driver
