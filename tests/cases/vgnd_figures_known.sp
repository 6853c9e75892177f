Known answers for the boundary-ground bench's figures (benches/vgnd_figures.inc), without the segment
* Each node that the figures read is a source on the bench's node name, so that leaving a source out
* leaves no such node; the forced copies are current loads on their sources, and their match-line
* current grows as their VGND source goes down. Both runs of the bench, VDD = 1.8 V. Known answers
* (tests/test_vgnd_figures.py):
*   BYP falls through VDD/2 at 14.05 ns, STB at 10.05 ns; MATCH reads 1.695 V at 9.95 ns: match_v;
*   VGND settles at 5 mV (the first point): vgnd_set_mv = 5; before BYP's fall it dips to -20 mV
*   (3.2 ns) and rises through 4 mV (4.1 ns), neither of which counts; after it, -13 mV at 14.3 ns
*   and -10 mV at 18 ns: vgnd_under_mv = -13, -11 mV at 44.05 ns: vgnd_30ns_mv = -11, -15 mV at 100
*   ns, after run 1's end: vgnd_under2_mv = -15; at 1 us, 10 us, 100 us, 1 ms, 10 ms, 100 ms and
*   1 s after the fall -12, -10, -6, -1, 5.0, 4.9 and 4.8 mV, 4.7 mV at the end (2 s): from -1 mV
*   at 1 ms to 5 mV at 10 ms it passes 4 mV (1 mV under the settled level) rising 8.5 ms after the
*   fall: t_rec_s = 8.5e-3;
*   stored nodes from their rails at 1 s to 2, 0.5, 4 and 1 mV above VSS (m0, mb4, d0, db2) and 3,
*   1, 7 and 0 mV under VDD (m4, mb0, d2, db0) at 2 s: drift_mv = 7;
*   forced copies: 100 pA from each supply source, and 1 nS times (20 mV - VGND) from each match-line
*   source: at 5 mV 15 pA, at -13 mV 33 pA: i_set_pa = 115, i_under_pa = 133, i_ml_set_pa = 15,
*   i_ml_under_pa = 33, i_cost = 133/115 = 1.156522.
VDD vdd 0 1.8
VBYP byp 0 PWL(0 0 2.0n 0 2.1n 1.8 14.0n 1.8 14.1n 0)
VSTB stb 0 PWL(0 0 4.0n 0 4.1n 1.8 10.0n 1.8 10.1n 0)
VMATCH match 0 PWL(0 0 5n 0 5.2n 1.6 9n 1.6 11n 1.8)
VVGND xdut.vgnd 0 PWL(0 0.005 2.0n 0.005 3.0n 0.0001 3.2n -0.02 3.4n 0.0001 4.0n 0.0001 4.2n 0.006 5.0n 0.0001
+ 14.0n 0.0001 14.3n -0.013 16n -0.008 18n -0.010 44.05n -0.011 100n -0.015 1.01405u -0.012 10.01405u -0.010
+ 100.01405u -0.006 1.00001405m -0.001 10.00001405m 0.005 100.00001405m 0.0049 1.00000001405 0.0048 2 0.0047)
VM0 xdut.m0 0 PWL(0 0 1 0 2 0.002)
VMB4 xdut.mb4 0 PWL(0 0 1 0 2 0.0005)
VD0 xdut.d0 0 PWL(0 0 1 0 2 0.004)
VDB2 xdut.db2 0 PWL(0 0 1 0 2 0.001)
VM4 xdut.m4 0 PWL(0 1.8 1 1.8 2 1.797)
VMB0 xdut.mb0 0 PWL(0 1.8 1 1.8 2 1.799)
VD2 xdut.d2 0 PWL(0 1.8 1 1.8 2 1.793)
VDB0 xdut.db0 0 1.8
* FORCED COPIES: VGS and VGU are set by the figures after run 1
VREF vref 0 0.02
VDDS vdds 0 1.8
IS vdds 0 100p
VMLS mls 0 1.8
GMS mls 0 vref xfs.vgnd 1n
VGS xfs.vgnd 0 0
VDDUU vddu 0 1.8
IU vddu 0 100p
VMLU mlu 0 1.8
GMU mlu 0 vref xfu.vgnd 1n
VGU xfu.vgnd 0 0
.control
set num_threads=1
tran 100p 45n
set vgnd_run = 1
.include ../../benches/vgnd_figures.inc
tran 100p 2 0 10m
set vgnd_run = 2
.include ../../benches/vgnd_figures.inc
.endc
.end
