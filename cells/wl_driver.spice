.subckt wl_driver IN WL VDD VSS
* STAGE 1: rests high (IN = 0), pull-up on at idle; fan-out ~4 into stage 2
XI1_P WLB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1_N WLB IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2: hvt pull-up 4 um gives a ~0.2 ns rise into 60 fF at ss_cold; nfet 2 um for the fall
* (the fall ends the write; it must beat the bit lines' release, which come a step later)
XI2_P WL WLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2_N WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wl_driver
