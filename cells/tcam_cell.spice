.subckt tcam_cell BL BLB DWL MWL SL SLB ML VGND VDDD VDD VSS M MB
* DATA CELL: the conventional 6T on standard devices, on the gated supply VDDD (wells on VDD)
XDPU1 D DB VDDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pull-up: weakest against the access device, easy write
XDPU2 DB D VDDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XDPU1
XDPD1 D DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ beta 1.55 over the access device: no flip on a word-line pulse
XDPD2 DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ matched to XDPD1
XDAX1 BL DWL D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access: overpowers the 0.42 um pull-up on a write
XDAX2 BLB DWL DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XDAX1
* XOR: X = D ? SLB : SL. Low-Vt pass devices raise the X level (design review R3)
XN5 X D SLB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt: X reaches VDD - Vt(lvt); minimum lvt width, it only charges N7's gate
XN6 X DB SL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XN5
* SEARCH STACK: ML - N8 (mask) - MID - N7 (compare) - VGND
XN8 ML M MID VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on the ML side: ~1 fF of drain on the ML; full VDD gate, carries the miss current
XN7 MID X VGND VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide lvt: its gate sees only the X level; off the ML, so width costs no ML load
* MASK CELL: 6T on VDD, always on; long-channel high-Vt pull-ups (standby leakage, hold margin)
XMPU1 M MB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, L = 0.5: always-on pull-up leaks little; weak, so the access device writes it
XMPU2 MB M VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMPU1
XMPD1 M MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pull-down stronger than the access device: hold and read-free margin
XMPD2 MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ matched to XMPD1
XMAX1 BL MWL M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access: beats the weak long-channel pull-up on a write
XMAX2 BLB MWL MB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMAX1
.ends tcam_cell
