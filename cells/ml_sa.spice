* ml_sa: match-line precharge and current-race sense amplifier with an output latch.
* Ports: ML (inout, the entry's match line, ~90 fF), PRE_N (in, 0 = precharge), STB (in, strobe),
* MATCH (out, 1 = match; drives one kit buffer and ~10 fF of wire), VDD VSS.
* Evaluation (PRE_N = 1): a switched reference pfet feeds I_REF into the ML; a match holds it high
* against the leakage of 32 stacks, a miss (>= 4 x I_REF) wins and pulls it through the skewed sense
* inverter (trip above 0.65 VDD). MATCH follows while STB = 1 and PRE_N = 1 and holds otherwise, so a
* precharge restart never reaches it (design review R5). Standby: PRE_N = 0, ML high, I_REF off,
* STB = 0, the latch holds; no bias current.
.subckt ml_sa ML PRE_N STB MATCH VDD VSS
XPRE ML PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge: ~105 fF back to VDD well inside a 2 ns step at ss_cold
* I_REF: a long-channel pfet switched on by the inverse of PRE_N during evaluation
XPNI PNB PRE_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PRE_N inverter: PNB high in standby (I_REF off), low in evaluation
XNNI PNB PRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XREF ML PNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ I_REF source: L = 1 um sets a few uA, far above 32 stacks' leakage, far below one miss
* skewed sense inverter: strong pfet, weak nfet, trip near 0.7 VDD
XSP SO ML VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up: trip up at ~0.7 VDD
XSN SO ML VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, long pull-down
* latch enable: EN = STB & PRE_N, ENB its inverse
XEP1 ENB STB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2
XEP2 ENB PRE_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2
XEN1 ENB STB EM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 series pair
XEN2 EM PRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 series pair
XEIP EN ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rests off (EN low in standby): hvt
XEIN EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* clocked inverter SO -> MATCH, on while EN = 1 (MATCH = ML high)
XTP1 TP SO VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives MATCH's ~15 fF in ~0.2 ns
XTP2 MATCH ENB TP VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XTN2 MATCH EN TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable
XTN1 TN SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ data
* keeper: MATCH -> MX -> clocked inverter back to MATCH, on while EN = 0
XKIP MX MATCH VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper inverter, minimum
XKIN MX MATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper inverter, minimum
XKP1 KP MX VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak: only holds
XKP2 MATCH EN KP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper enable
XKN2 MATCH ENB KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper enable
XKN1 KN MX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
.ends ml_sa
