* ctrl_buf: non-inverting two-stage fan-out buffer for the tile's global control lines.
* Both stages use high-Vt pull-ups: stage 2's pull-up rests off on every line that rests low
* (PRE_N, BYP, SEN, STB, WE), stage 1's on the line that rests high (MODE_EN) (design review R6).
* Ports: IN OUT VDD VSS. Sizes (um) by parameters, one finger each, never m=.
* Suggested sets (load estimates; stage 1 about a quarter of stage 2):
*   PRE_N   4 ml_sa (precharge pfet gates + local inverter), ~40 fF : wn1=0.5 wp1=1   wn2=1.5 wp2=3
*   BYP     16 segment bypass gates + wire, ~170 fF                   : wn1=1   wp1=2   wn2=4   wp2=8
*   SEN     32 sl_drivers (two NAND inputs each) + wire, ~150 fF      : wn1=1   wp1=2   wn2=4   wp2=8
*   STB     4 ml_sa (one NAND input each), ~15 fF                     : wn1=0.42 wp1=0.84 wn2=0.84 wp2=1.68
*   WE      32 wr_drivers (two NAND inputs each) + wire, ~150 fF      : wn1=1   wp1=2   wn2=4   wp2=8
*   MODE_EN 16 seg_mode force gates + one inverter, ~50 fF            : wn1=0.5 wp1=1   wn2=1.5 wp2=3
* Defaults are the PRE_N set.
.subckt ctrl_buf IN OUT VDD VSS wn1=0.5 wp1=1 wn2=1.5 wp2=3
* stage 1: drives stage 2 only
XI1_P MID IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp1} l=0.15 ad={wp1*0.29} as={wp1*0.29} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}
XI1_N MID IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 ad={wn1*0.29} as={wn1*0.29} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
* stage 2: drives the line; wp2 = 2 x wn2 for near-equal edges with the hvt pull-up
XI2_P OUT MID VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp2} l=0.15 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
XI2_N OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
.ends ctrl_buf
