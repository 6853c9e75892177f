.subckt ml_sa ML PRE_N STB MATCH VDD VSS
* PRECHARGE
XPRE ML PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on at rest (standard Vt, no idle leakage); 3 um lifts a discharged 105 fF line to 0.9 VDD in ~1.1 ns at ss_cold
* PRE_N INVERTER: PNB low while PRE_N = 1 turns the sense header on
XPNP PNB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rests on (PNB high)
XPNN PNB PRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests off with VDD across: 1.0/0.25 leaks 2 pA at sf_hot against 7.8 for 0.42/0.15; pulls the header gate low
* REFERENCE: one sized device, gate switched by ENB (below), no mirror and no bias branch: I_REF flows only
* while the latch is open (PRE_N = STB = 1), so a missed line draws it from the search-line edge to STB's
* fall and not on to PRE_N's, 8 ns later in the sequence
XREF ML ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1.5 sets I_REF (~5 uA at fs_cold), far above 32 stacks' leakage and < I_pd / 4; off with ML = VDD in standby
* SENSE: skewed inverter, output SO rests low (ML high)
XSH SH PNB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sense header: the pull-up path rests off through hvt (R6); on in evaluation, wide so it drops little
XSP SO ML SH VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt (the kit's lvt pfet starts at L = 0.35): no hvt or standard pfet puts the trip above 0.65 VDD at ss_cold; 8 um (4 gave 0.630 VDD at sf 1.62 V 0 C) for the weak p corners
XSN SO ML VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow 2.5 um long pull-down lifts the trip above 0.65 VDD (0.658 at sf 1.62 V 0 C with XSP at 8 um); only resets SO in precharge
* LATCH AND REFERENCE ENABLE: ENB = !(STB & PRE_N), EN = STB & PRE_N
XEP1 ENB STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2, rests on
XEP2 ENB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2, rests on
XEN1 ENB STB EM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair: twice the unit
XEN2 EM PRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XEIP EN ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN rests low, so this rests off: hvt 1.0/0.35 leaks 0.1 pA at tt (0.84/0.15: 1.5, 26 at ff_hot); EN rises a step before the miss
XEIN EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* CLOCKED INVERTER SO -> L (L = ML HIGH), ON WHILE EN = 1
XTP1 TP SO VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L may rest low: hvt; drives one inverter
XTP2 L ENB TP VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable; rests off with VDD across after a miss (L = 0): hvt 1.0/0.35; pulls L up only on the match edge
XTN2 L EN TN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable; the miss edge (L falls) is the delay path
XTN1 TN SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data
* LB = !L, AND THE KEEPER LB -> L, ON WHILE EN = 0
XLIP LB L VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ LB may rest low: hvt
XLIN LB L VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests off after a miss (L = 0): 1.0/0.25 for sf_hot leakage; drives keeper and output stage
XKP1 KP LB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: minimum, only holds
XKP2 L EN KP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper enable
XKN2 L ENB KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper enable
XKN1 KN LB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper: rests off after a match (LB = 0) with L = VDD across its stack: 1.0/0.25 for sf_hot leakage
* OUTPUT: MATCH = !LB, one buf_1 input and ~10 fF of wire
XOP MATCH LB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rests off after a miss (MATCH = 0): hvt 1.0/0.35 leaks 0.1 pA at tt (1.68/0.15: 1.3); the match edge only, ~15 fF in ~0.5 ns; small gate keeps LB fast
XON MATCH LB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the miss edge, ~15 fF in ~0.15 ns; rests off after a match: 1.0/0.25 leaks 2 pA at sf_hot (0.84/0.15: 11 pA)
.ends ml_sa
