Known answers for the stack bench's figures (benches/stack_figures.inc), without the cells
* Each node that the figures read is a source on the bench's node name, so that leaving a source out
* leaves no such node; each match line held by the bench's source carries a current source whose
* value ramps, so that another time reads another current. Known answers (tests/test_stack_figures.py),
* VDD = 1.8 V:
*   SLB at A rises through VDD/2 at 1.7 ns; A's match line dips to 0.9 V at 1.3 ns, before that
*   edge (not the fall), then falls from 1.8 V at 2.0 ns at 3.15 V/ns, through 0.65 VDD (1.17 V) at
*   2.2 ns: ml_fall_ns = 0.5;
*   SLB at B rises through VDD/2 at 1.8 ns (1.44 V at 1.95 ns), then 0.18 V/ns to 1.8 V at 3.95 ns:
*   1.593 V at 2.8 ns (1.557 V at the bench's old fixed 2.6 ns, 1.575 V 1 ns after A's edge):
*   compare_gate_v = 1.593;
*   at 4.9 ns, 148 uA out of B's line, 7.6 uA into C's, 0.054 pA out of D's: ipd_ua = 148,
*   iref_ua = 7.6, need_ua = 105 fF x 0.35 x 1.8 V / 2 ns = 33.075, race_margin_ua = 107.325,
*   ipd_over_iref = 19.47368, stack_leak_pa = 0.054, iref_over_leak32 = 7.6e6 / (32 x 0.054) = 4398148.
VDD vdd 0 1.8
VSLA slba 0 PWL(0 0 1.6n 0 1.8n 1.8)
VMLA mla 0 PWL(0 1.8 1.2n 1.8 1.3n 0.9 1.4n 1.8 2.0n 1.8 2.4n 0.54 4.0n 0.54)
VSLB slbb 0 PWL(0 0 1.55n 0 1.95n 1.44 3.95n 1.8)
VMLB mlb 0 1.17
IB mlb 0 PWL(0 0 4.0n 0 4.5n 140u 5.0n 150u)
VMLC mlc 0 1.17
IC 0 mlc PWL(0 0 4.0n 0 4.5n 6u 5.0n 8u)
VMLD mld 0 1.8
ID mld 0 PWL(0 0 4.5n 0.05p 5.0n 0.055p)
.control
set num_threads=1
tran 5p 5n
.include ../../benches/stack_figures.inc
.endc
.end
