.subckt wl_driver IN WL VDD VSS
* STAGE 1: rests high (IN = 0), its pull-up on at idle; fan-out ~4 into stage 2
XI1_P WLB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests on; off only during a word-line pulse
XI1_N WLB IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests off with VDD across: 1.0/0.2, 1.5 pA at sf_hot against 11.5 at 1.0/0.15
* STAGE 2: the word line rests low, so the pull-up rests off
XI2_P WL WLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6.0 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ hvt 6/0.25: 0.04 pA off at ss_cold against 0.25 at 4/0.15, about the same drive into 60 to 110 fF
XI2_N WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rests on; the fall ends the write and beats the bit lines' release a step later
.ends wl_driver
