* ctrl_buf: non-inverting fan-out buffer of one global control line, sized per instance.
* Ports: IN (in), OUT (out), VDD VSS. Parameters: wn1 wp1 (first stage), wn2 wp2 (output stage), um.
* Sizes used in the tile (tools/gen_tile.py): PRE_N, STB, MODE_EN 0.42/0.84, 1/2; BYP 0.84/1.68, 4/8;
* SEN, WE 0.84/1.68, 3/6. The pull-ups are high-Vt: most lines rest low (design review R6).
.subckt ctrl_buf IN OUT VDD VSS wn1=0.42 wp1=0.84 wn2=1.0 wp2=2.0
XP1 INB IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp1} l=0.15 ad={wp1*0.29} as={wp1*0.29} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)} $ first stage: fan-out ~4 into the output stage
XN1 INB IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 ad={wn1*0.29} as={wn1*0.29} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)} $ half the pull-up width: balanced edges with hvt
XP2 OUT INB VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp2} l=0.15 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)} $ output stage: sized to the line's load
XN2 OUT INB VSS VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)} $ same
.ends ctrl_buf
