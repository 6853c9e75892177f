ONALT search bench: the whole tile, test table from forcing sources, one search with a single miss in a boundary segment
* The final test table (two /16, the /20, the /24; tools/tcam_table.py, state final, mode on) is
* held at the operating point by forcing sources that fall to zero by 1 ns (tools/ic_push.py, as in
* the leakage bench): .ic on the table's 1,060 stored nodes cost about 6 of a run's 7 minutes of
* operating point; the rails of gated and boundary segments start at their operating-point levels.
* Key 172.16.0.9 misses entry 2 (172.16.16.0/20) in bit 12 alone, its last care bit, in its boundary
* segment 1; entries 0, 1 and 3 miss in several bits: the expected vector is 0000.
* One search in the sequencer's steps, 4 ns a step from 2 ns: (0) BYP up, S = key; (1) PRE_N, SEN,
* STB up (evaluate); (2) STB down; (3) SEN down; (4) PRE_N and BYP down; then 4 ns idle (step 5).
* Every tile input comes from a PWL source through a kit buffer on a bench supply of its own.
* The sense latches start holding MATCH = 1, so each expected 0 has to be made by this search.
* Prints, from benches/search_figures.inc: delay_ns (SLB12 at entry 2 crossing VDD/2 to MATCH2's
* first fall through VDD/2 after it; not printed if MATCH2 never falls after that edge, which errors
* counts), errors (wrong MATCH bits sampled 100 ps before STB falls at the sense amplifiers, a bit
* between 10 and 90 % of VDD counted wrong, plus every MATCH crossing of VDD/2 after that fall),
* compare_gate_v (SLB12 at entry 2, 1 ns after its edge: the gate of the compare device that
* conducts), data_gate_v (D of the missing cell at the edge: the gate of the data device in series
* with it), vgnd_b_mv (entry 2's boundary VGND at the edge), vgnd_b_pre_mv (the same node 100 ps
* before SLB12 reaches 10 % of VDD: what BYP left before the miss current) and vgnd_b_idle_mv (the
* same node just before BYP rises). A measure that fails prints a line and none of these.
.option klu
.control
set num_threads=1
save v(vdd) v(xt.slb12_2) v(match0) v(match1) v(match2) v(match3) v(xt.stb_g) v(xt.xe2s1.vgnd) v(xt.xe2s1.d4) v(xt.ml2)
tran 100p 22n
* waveforms for the datasheet's plot (tools/plot_search.py), written into the run's folder
set wr_singlescale
set wr_vecnames
wrdata search_waves.txt v(xt.slb12_2) v(xt.ml2) v(match2) v(xt.stb_g)
.include search_figures.inc
.endc
.include cells/tcam_tile.spice
.include build/ic/lpm4_final_push_xt.spice
VDD vdd 0 {vdd}
VB vb 0 {vdd}
* SEQUENCE: one search, 100 ps edges
VS1 s1_in 0 PWL(0 0 2n 0 2.1n {vdd})
VS0 s0_in 0 0
VPRE pre_in 0 PWL(0 0 6n 0 6.1n {vdd} 18n {vdd} 18.1n 0)
VBYP byp_in 0 PWL(0 0 2n 0 2.1n {vdd} 18n {vdd} 18.1n 0)
VSEN sen_in 0 PWL(0 0 6n 0 6.1n {vdd} 14n {vdd} 14.1n 0)
VSTB stb_in 0 PWL(0 0 6n 0 6.1n {vdd} 10n {vdd} 10.1n 0)
VLO lo_in 0 0
VHI hi_in 0 {vdd}
* KIT BUFFERS ON THE BENCH SUPPLY: the key, bit by bit (172.16.0.9: bits 0, 3, 20, 26, 27, 29, 31 set)
XBS0 s1_in 0 0 vb vb s0 sky130_fd_sc_hd__buf_2
XBS1 s0_in 0 0 vb vb s1 sky130_fd_sc_hd__buf_2
XBS2 s0_in 0 0 vb vb s2 sky130_fd_sc_hd__buf_2
XBS3 s1_in 0 0 vb vb s3 sky130_fd_sc_hd__buf_2
XBS4 s0_in 0 0 vb vb s4 sky130_fd_sc_hd__buf_2
XBS5 s0_in 0 0 vb vb s5 sky130_fd_sc_hd__buf_2
XBS6 s0_in 0 0 vb vb s6 sky130_fd_sc_hd__buf_2
XBS7 s0_in 0 0 vb vb s7 sky130_fd_sc_hd__buf_2
XBS8 s0_in 0 0 vb vb s8 sky130_fd_sc_hd__buf_2
XBS9 s0_in 0 0 vb vb s9 sky130_fd_sc_hd__buf_2
XBS10 s0_in 0 0 vb vb s10 sky130_fd_sc_hd__buf_2
XBS11 s0_in 0 0 vb vb s11 sky130_fd_sc_hd__buf_2
XBS12 s0_in 0 0 vb vb s12 sky130_fd_sc_hd__buf_2
XBS13 s0_in 0 0 vb vb s13 sky130_fd_sc_hd__buf_2
XBS14 s0_in 0 0 vb vb s14 sky130_fd_sc_hd__buf_2
XBS15 s0_in 0 0 vb vb s15 sky130_fd_sc_hd__buf_2
XBS16 s0_in 0 0 vb vb s16 sky130_fd_sc_hd__buf_2
XBS17 s0_in 0 0 vb vb s17 sky130_fd_sc_hd__buf_2
XBS18 s0_in 0 0 vb vb s18 sky130_fd_sc_hd__buf_2
XBS19 s0_in 0 0 vb vb s19 sky130_fd_sc_hd__buf_2
XBS20 s1_in 0 0 vb vb s20 sky130_fd_sc_hd__buf_2
XBS21 s0_in 0 0 vb vb s21 sky130_fd_sc_hd__buf_2
XBS22 s0_in 0 0 vb vb s22 sky130_fd_sc_hd__buf_2
XBS23 s0_in 0 0 vb vb s23 sky130_fd_sc_hd__buf_2
XBS24 s0_in 0 0 vb vb s24 sky130_fd_sc_hd__buf_2
XBS25 s0_in 0 0 vb vb s25 sky130_fd_sc_hd__buf_2
XBS26 s1_in 0 0 vb vb s26 sky130_fd_sc_hd__buf_2
XBS27 s1_in 0 0 vb vb s27 sky130_fd_sc_hd__buf_2
XBS28 s0_in 0 0 vb vb s28 sky130_fd_sc_hd__buf_2
XBS29 s1_in 0 0 vb vb s29 sky130_fd_sc_hd__buf_2
XBS30 s0_in 0 0 vb vb s30 sky130_fd_sc_hd__buf_2
XBS31 s1_in 0 0 vb vb s31 sky130_fd_sc_hd__buf_2
* the sequencer's control lines, one buffer each
XBPRE pre_in 0 0 vb vb pre_n sky130_fd_sc_hd__buf_2
XBBYP byp_in 0 0 vb vb byp sky130_fd_sc_hd__buf_2
XBSEN sen_in 0 0 vb vb sen sky130_fd_sc_hd__buf_2
XBSTB stb_in 0 0 vb vb stb sky130_fd_sc_hd__buf_2
XBWE lo_in 0 0 vb vb we sky130_fd_sc_hd__buf_2
XBME hi_in 0 0 vb vb mode_en sky130_fd_sc_hd__buf_2
* lines that rest through this search: the write word and the word lines, one buffer a group
XBW lo_in 0 0 vb vb wlo sky130_fd_sc_hd__buf_2
XBWL lo_in 0 0 vb vb wllo sky130_fd_sc_hd__buf_2
* THE TILE
XT s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo
+ pre_n byp sen stb we wllo wllo wllo wllo wllo wllo wllo wllo mode_en match0 match1 match2 match3 vdd 0 tcam_tile
* MATCH LOADS: the next stage's input (a kit buf_1) and ~10 fF of wire each
XL0 match0 0 0 vdd vdd ld0 sky130_fd_sc_hd__buf_1
XL1 match1 0 0 vdd vdd ld1 sky130_fd_sc_hd__buf_1
XL2 match2 0 0 vdd vdd ld2 sky130_fd_sc_hd__buf_1
XL3 match3 0 0 vdd vdd ld3 sky130_fd_sc_hd__buf_1
CL0 match0 0 10f
CL1 match1 0 10f
CL2 match2 0 10f
CL3 match3 0 10f
* SENSE LATCHES START AT MATCH = 1, MATCH LINES PRECHARGED
.ic v(xt.xsa0.l)={vdd} v(xt.xsa0.lb)=0 v(xt.xsa1.l)={vdd} v(xt.xsa1.lb)=0
.ic v(xt.xsa2.l)={vdd} v(xt.xsa2.lb)=0 v(xt.xsa3.l)={vdd} v(xt.xsa3.lb)=0
.ic v(xt.ml0)={vdd} v(xt.ml1)={vdd} v(xt.ml2)={vdd} v(xt.ml3)={vdd}
.end
