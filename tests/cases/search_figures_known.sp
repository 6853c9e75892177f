Known answers for the search bench's figures (benches/search_figures.inc), without the tile
* Each node that the figures read is a source on the tile's node name, so that leaving a source out
* leaves no such node. Known answers (tests/test_search_figures.py), VDD = 1.8 V:
*   SLB12 at entry 2 rises 0 to 1.44 V from 4.0 to 4.4 ns (10 % at 4.05 ns, VDD/2 at 4.25 ns), then
*   to 1.8 V at 6.4 ns: 1.593 V 1 ns after the edge, compare_gate_v = 1.593;
*   MATCH2 falls through VDD/2 at 4.6 ns: delay_ns = 0.35;
*   D of the missing cell rises 1.7 to 1.8 V from 4.0 to 4.5 ns: data_gate_v = 1.75;
*   entry 2's boundary VGND: 200 mV to 2 ns, 4 mV at 3 ns, then 20 mV/ns: vgnd_b_idle_mv = 200
*   (1.9 ns), vgnd_b_pre_mv = 23 (3.95 ns), vgnd_b_mv = 29 (4.25 ns);
*   STB falls through VDD/2 at 10.1 ns, so MATCH is sampled at 10.0 ns: MATCH0 falls through VDD/2 at
*   10.05 ns, after the sample (1 error), MATCH3 bounces across VDD/2 at 6 to 7 ns (before STB falls:
*   none) and at 12 to 13 ns (after: 2 errors), MATCH1 and MATCH2 are low: errors = 3.
VDD vdd 0 1.8
VSL xt.slb12_2 0 PWL(0 0 4.0n 0 4.4n 1.44 6.4n 1.8 12.0n 1.8 12.2n 0)
VSTB xt.stb_g 0 PWL(0 0 4.0n 0 4.1n 1.8 10.0n 1.8 10.2n 0)
VD4 xt.xe2s1.d4 0 PWL(0 1.7 4.0n 1.7 4.5n 1.8)
VVG xt.xe2s1.vgnd 0 PWL(0 0.2 2.0n 0.2 3.0n 0.004 5.0n 0.044 14.0n 0.044 14.2n -0.01)
VM0 match0 0 PWL(0 1.8 10.0n 1.8 10.1n 0)
VM1 match1 0 PWL(0 1.8 4.8n 1.8 5.0n 0)
VM2 match2 0 PWL(0 1.8 4.5n 1.8 4.7n 0)
VM3 match3 0 PWL(0 1.8 5.0n 1.8 5.2n 0 6.0n 0 6.2n 1.8 7.0n 1.8 7.2n 0 12.0n 0 12.2n 1.8 13.0n 1.8 13.2n 0)
.control
set num_threads=1
tran 10p 18n
.include ../../benches/search_figures.inc
.endc
.end
