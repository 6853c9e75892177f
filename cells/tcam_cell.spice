.subckt tcam_cell BL BLB DWL MWL SL SLB ML VGND VDDD VDD VSS M MB D DB
* DATA CELL: the conventional 6T on standard devices, on the gated supply VDDD (wells on VDD)
XDPU1 D DB VDDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pull-up: weakest against the access device, easy write
XDPU2 DB D VDDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XDPU1
XDPD1 D DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ beta 1.55 over the access device: no flip on a word-line pulse
XDPD2 DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ matched to XDPD1
XDAX1 BL DWL D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access: overpowers the 0.42 um pull-up on a write
XDAX2 BLB DWL DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XDAX1
* SEARCH STACK (NOR-type comparison): ML - N8 (mask) - MID, then two branches to VGND:
* MID - data device (gate DB) - X - search device (gate SL), and MID - (gate D) - XB - (gate SLB)
XN8 ML M MID VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on the ML side: ~1 fF of drain on the ML; full VDD gate, carries the miss current
XNDA MID DB X VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ data device on the MID side: a match's branch is cut above its search device, so a rising SL shares no charge with the ML
XNSA X SL VGND VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ search device: rests off with VDD across (1.5 pA at sf_hot, a low bin); full-swing gate
XNDB MID D XB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XNDA
XNSB XB SLB VGND VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XNSA
* MASK CELL: 6T on VDD, always on
XMPU1 M MB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt 1.0/0.35: the lowest off-current of the hvt sizes measured at every corner
XMPU2 MB M VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMPU1
XMPD1 M MB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.2: 1.5 pA off at sf_hot against 10 at 0.65/0.15
XMPD2 MB M VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMPD1
XMAX1 BL MWL M VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ access: rests off with VDD across on the high side; writes against the hvt pull-up
XMAX2 BLB MWL MB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMAX1
.ends tcam_cell
