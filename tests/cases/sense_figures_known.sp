Known answers for the sense bench's figures (benches/sense_figures.inc), without ml_sa
* Each node that the figures read is a source on the bench's node name, so that leaving a source out
* leaves no such node. The DC sweep and the transient are the bench's own. Known answers
* (tests/test_sense_figures.py), VDD = 1.8 V:
*   DC: copy B's sense output is 1.8 V up to ML = 1.0 V, falls to 0 V at 1.4 V and stays there, so it
*   crosses VDD/2 at ML = 1.2 V (1.14 V at 0.65 VDD): trip_v = 1.2, trip_frac = 0.666667; 200 kohm from
*   2.6 V into the line: 7 uA at 1.2 V (8.5 uA at VDD/2): iref_ua = 7;
*   STB falls through VDD/2 at 10.15, 26.15 and 42.15 ns, so MATCH is sampled at 10.05, 26.05 and
*   42.05 ns;
*   A's match line dips to 1.0 V at 8 ns (search 1, before the miss's evaluation), then falls from
*   1.8 V at 21.0 ns at 3 V/ns, through the trip at 21.2 ns (VDD/2 at 21.3 ns); MATCH falls through
*   VDD/2 at 21.6 ns: delay_ns = 0.4;
*   MATCH: 0 V at the start, rises through VDD/2 at 10.1 ns, after search 1's sample (1 error); dips
*   across VDD/2 at 12.1 and 13.1 ns (after STB fell: 2); falls at 21.6 ns (search 2, before STB
*   fell: none); rises to 1.2 V only at 38.1 ns, between levels when search 3 is sampled (1 error);
*   falls through VDD/2 at 50.1 ns (after the last STB fall: 1): errors = 2, after_stb = 3;
*   idle supply currents from 48 to 56 ns: C1 1.2 pA rising to 2.2 pA (5 pA before 47 ns), C0 0.5 pA:
*   standby_pa = 1.7.
VDD vdd 0 1.8
VMLB mlb 0 0
VTOP top 0 2.6
RREF top mlb 200k
BSO xsb.so 0 V = pwl(v(mlb), 0, 1.8, 1.0, 1.8, 1.4, 0, 2.0, 0)
VSTB stb 0 PWL(0 0 4.0n 0 4.1n 1.8 10.1n 1.8 10.2n 0 20.0n 0 20.1n 1.8 26.1n 1.8 26.2n 0 36.0n 0 36.1n 1.8 42.1n 1.8 42.2n 0)
VMLA mla 0 PWL(0 1.8 7.9n 1.8 8.0n 1.0 8.1n 1.8 21.0n 1.8 21.6n 0 30.1n 0 30.2n 1.8)
VMATCH matcha 0 PWL(0 0 10.05n 0 10.15n 1.8 12.05n 1.8 12.15n 0 13.05n 0 13.15n 1.8 21.55n 1.8 21.65n 0 38.05n 0 38.15n 1.2 50.05n 1.2 50.15n 0)
VDDC1 vddc1 0 1.8
IC1 vddc1 0 PWL(0 5p 47n 5p 48n 1.2p 56n 2.2p)
VDDC0 vddc0 0 1.8
IC0 vddc0 0 0.5p
.control
set num_threads=1
dc vmlb 0 2.0 5m
set sense_run = 1
.include ../../benches/sense_figures.inc
tran 10p 56n
* the known answers' timing: searches 2 and 3 start at 18 and 34 ns, the idle window 48 to 56 ns
* (quoted: a number set unquoted comes back rounded and moved the idle average by 3e-4)
set sense_s2 = "18n"
set sense_s3 = "34n"
set sense_idle_from = "48n"
set sense_idle_to = "56n"
set sense_run = 2
.include ../../benches/sense_figures.inc
.endc
.end
