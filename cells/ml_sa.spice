* ml_sa: match-line precharge and current-race sense with an output latch, one per entry.
* Ports: ML (the entry's match line, ~105 fF at ss_cold), PRE_N (0 = precharge), STB (strobe),
* MATCH (1 = match = ML high; one kit buf_1 input and ~10 fF of wire), VDD VSS.
* Evaluation (PRE_N = 1): a switched long-channel pfet feeds I_REF into the ML; a match holds it
* high against 32 stacks' leakage, a miss (I_pd >= 4 x I_REF) pulls it through the skewed sense
* inverter (trip >= 0.65 VDD). MATCH follows while STB = 1 and PRE_N = 1 and holds otherwise, so a
* precharge restart never reaches it (design review R5). Standby: PRE_N = 0, ML at VDD, the I_REF
* device off with no voltage across it, STB = 0, latch holding: no bias current.
.subckt ml_sa ML PRE_N STB MATCH VDD VSS
* precharge
XPRE ML PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on at rest (standard Vt); restores 105 fF in ~0.5 ns at ss_cold
* PRE_N inverter: PNB low during evaluation turns I_REF on
XPNP PNB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rests on (PNB high)
XPNN PNB PRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; pulls the reference gate low
* reference: one sized device, gate switched, no mirror and no bias branch
XREF ML PNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=IREF_L ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets I_REF (see header figures); off with ML = VDD in standby
* sense: skewed inverter, output SO rests low (ML high)
XSH SH PNB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=SH_W l=0.15 ad=SH_AD as=SH_AD pd=SH_PD ps=SH_PD $ sense header: the pull-up path rests off through hvt (R6); on in evaluation, wide so it drops little
XSP SO ML SH VDD sky130_fd_pr__pfet_01v8 w=SP_W l=0.15 ad=SP_AD as=SP_AD pd=SP_PD ps=SP_PD $ standard Vt: an hvt input device cannot put the trip above 0.65 VDD; strong against XSN
XSN SO ML VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=SN_L ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow long pull-down lifts the trip above 0.65 VDD; only resets SO in precharge
* latch enable: ENB = !(STB & PRE_N), EN = STB & PRE_N
XEP1 ENB STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2, rests on
XEP2 ENB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2, rests on
XEN1 ENB STB EM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair: twice the unit
XEN2 EM PRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XEIP EN ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ EN rests low: hvt
XEIN EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* clocked inverter SO -> L (L = ML high), on while EN = 1
XTP1 TP SO VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L may rest low: hvt; drives one inverter
XTP2 L ENB TP VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable
XTN2 L EN TN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable; the miss edge (L falls) is the delay path
XTN1 TN SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data
* LB = !L, and the keeper LB -> L, on while EN = 0
XLIP LB L VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ LB may rest low: hvt
XLIN LB L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives keeper and output stage
XKP1 KP LB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: minimum, only holds
XKP2 L EN KP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper enable
XKN2 L ENB KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper enable
XKN1 KN LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: minimum
* output: MATCH = !LB, one buf_1 input and ~10 fF of wire
XOP MATCH LB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ MATCH may rest low: hvt; ~15 fF in ~0.1 ns
XON MATCH LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the miss edge: ~15 fF in ~0.1 ns
.ends ml_sa
