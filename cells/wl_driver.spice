* wl_driver: buffer of one word line (32 access gates of 0.42 um plus ~165 um of met1: ~50 fF).
* Ports: IN (in), WL (out), VDD VSS. Standby: IN = 0, WL = 0; the output pull-up rests off: high-Vt.
.subckt wl_driver IN WL VDD VSS
XP1 INB IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first stage: fan-out ~4 into the output stage
XN1 INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rests off (INB high)
XP2 WL INB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rests off: hvt; 50 fF and ~150 ohm of wire in < 0.5 ns at ss_cold
XN2 WL INB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closes the word line fast at the end of a write
.ends wl_driver
