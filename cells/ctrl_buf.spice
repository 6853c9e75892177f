.subckt ctrl_buf IN OUT VDD VSS wn1=0.5 wp1=1 wn2=1.5 wp2=3
* STAGE 1: drives stage 2 only
XI1_P MID IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp1} l=0.15 ad={wp1*0.29} as={wp1*0.29} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}
XI1_N MID IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 ad={wn1*0.29} as={wn1*0.29} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
* STAGE 2: drives the line; wp2 = 2 x wn2 for near-equal edges with the hvt pull-up
XI2_P OUT MID VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp2} l=0.15 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
XI2_N OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
.ends ctrl_buf
