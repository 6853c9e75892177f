Known answers for the gated-rail bench's figures (benches/gated_rail_figures.inc), without the segments
* Each node that the figures read is a source on the bench's node name, so that leaving a source out
* leaves no such node. Each source ramps over the run, so that the last point reads another level;
* between the two runs VDDD and D of XS move, as the bench's gmin change moves them. Known answers
* (tests/test_gated_rail_figures.py), VDD = 1.8 V, run 1 (its first point):
*   XS: VDDD 0.09 V (0.0905 V at 10 ns): vddd_x_v = 0.09, drift_mv = 0.5; D 0.02 V and DB 0.025 V:
*   data_x_v = 0.02, datab_x_v = 0.025; VGND 2.8 mV: vgnd_x_v = 0.0028; M7 10 mV (0.1 V at 10 ns):
*   mask_low_v = 0.01; 0.96 pA out of XS's supply source: idle_pa = 0.96;
*   XB: VGND 5.2 mV: vgnd_b_v = 0.0052;
* run 2: VDDD 0.4 V, D 0.19 V: vddd_x_gmin12_v = 0.4, data_x_gmin12_v = 0.19.
VDD vdd 0 1.8
VVD xs.vddd 0 PWL(0 0.09 10n 0.0905)
VD0 xs.d0 0 PWL(0 0.02 10n 0.03)
VDB0 xs.db0 0 PWL(0 0.025 10n 0.015)
VVGX xs.vgnd 0 PWL(0 0.0028 10n 0.004)
VVGB xb.vgnd 0 PWL(0 0.0052 10n 0.006)
VM7 xs.m7 0 PWL(0 0.01 10n 0.1)
VXS vdds 0 1.8
IXS vdds 0 PWL(0 0.96p 10n 2p)
.control
set num_threads=1
tran 1n 10n
set gr_run = 1
.include ../../benches/gated_rail_figures.inc
alter @vvd[pwl] = [ 0 0.4 10n 0.41 ]
alter @vd0[pwl] = [ 0 0.19 10n 0.2 ]
tran 1.0n 10n
set gr_run = 2
.include ../../benches/gated_rail_figures.inc
.endc
.end
