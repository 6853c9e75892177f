Known answers for the leakage bench's figures (benches/leakage_figures.inc), without the tile
* Each node and source that the figures read is a source on the bench's name, so that leaving one
* out leaves no such node or branch; each supply is a voltage source loaded by a current source that
* ramps over the run to its known value at 29 ms, the point before the last, and reads 6 % low at
* the last point (as the bench's supplies do at ss_cold, where ngspice shortens the last step), so
* that any other point reads another current. The bench's four runs, 30 ms each on a 1 ms grid
* (interpolated output), VDD = 1.6 V on vdd_t; alter sets each run's values. Short lists: gated
* segments xt.xe0s0 xt.xe1s0 xt.xe3s0, boundary xt.xe2s1; run 1 (XT) reads mask nodes of xt.xe0s0
* xt.xe2s1 and data nodes of xt.xe2s1; run 3 (XR) reads mask and data nodes of xr.xe3s3 (the bench's
* one tile is xt in every run; here the two runs' nodes have names of their own, so that a run that
* reads the other's list reads other levels); cells 0 and 5.
* Known answers (tests/test_leakage_figures.py):
* PASS 1, currents at 29 ms, voltages at 30 ms: XT 1240 pA (run 1), XR 2400 pA (run 3):
*   ratio = 0.5166667, standby_nw = 1.984, xt_pa = 1240, xr_pa = 2400; companions, pA: care cell
*   VDDD 10, VDD 2.2, ML 0.03; X cell 20, 3.1, 0.004; mask cell care 0.2, X 0.1; all-X segment VDD
*   9, ML 0.05; boundary segment VDD 12, ML 0.4; one sl_driver 0.5, wr_driver 0.4, wl_driver 0.2,
*   ml_sa 0.45; control buffers 5.1, MODE_EN at 1 3.2, at 0 1.3. So p_sl_pa = 16, p_wr_pa = 12.8,
*   p_wl_pa = 1.6, p_sa_pa = 1.8, p_cb_pa = 5.1, p_mode_on_pa = 3.2, p_mode_off_pa = 1.3; xt_data_pa
*   = 72 x 12 + 6 x 8.2 + 10.8 = 924, xt_mask_pa = xr_mask_pa = 76 x 0.2 + 52 x 0.1 = 20.4,
*   xt_stack_pa = 2.16 + 0.3 + 0.4 = 2.86, xt_periph_pa = 40.5, xt_sum_ratio = 987.76/1240 =
*   0.7965806; xr_data_pa = 912 + 1196 = 2108, xr_well_pa = 152 + 156 = 308, xr_stack_pa = 2.28 +
*   0.208 = 2.488, xr_periph_pa = 38.6, xr_sum_ratio = 2169.488/2400 = 0.9039533, data_share =
*   2108/2400 = 0.8783333.
*   Rails at 30 ms: VDDD 80.1, 84.9 and 90 mV: vddd_x_mv = 85; VGND 1, 2.7 and 2.3 mV: vgnd_x_mv = 2;
*   the boundary's VGND 3.7 mV: vgnd_b_mv = 3.7. Over the last ten steps (20 to 30 ms:
*   drift_span_ms = 10) xt.xe0s0's VDDD rises 0.1 mV and xt.xe1s0's VGND falls 0.3 mV: drift_mv =
*   0.3; xt.xe3s0's VDDD falls from 0.5 V to 90 mV until 20 ms, which must not count.
*   Stored nodes at 30 ms within 0.5 mV of their rails but xr.xe3s3's DB5 in run 3, 1.2 mV under
*   VDD: rail_dev_mv = 1.2; xt.xe0s0's D0 at 0.8 V is a gated data node and must not count; DB5 is
*   at VDD in runs 1 and 2, and xt.xe0s0's M0 at 0.9 V in runs 3 and 4, where it is not read.
*   State checks 1 mV (run 1) and 2 mV (run 3): three stored nodes on the wrong side.
* PASS 2, at 29 ms: XT 1250 pA (run 2), XR 2390 pA (run 4): ratio_lowgmin = 0.5230126,
*   gmin_move_pct = 1.228236; state checks 4 (run 2) and 8 mV (run 4): state_errors = 3 + 12 = 15.
* SUPPLIES: the tile's, and the companions' (I* loads on V*)
VDT vdd_t 0 1.6
IDT vdd_t 0 PWL(0 600p 29m 1240p 30m 1165.6p)
VCC_D cc_vddd 0 1.6
ICC_D cc_vddd 0 PWL(0 5p 29m 10p 30m 9.4p)
VCC_V cc_vdd 0 1.6
ICC_V cc_vdd 0 PWL(0 1p 29m 2.2p 30m 2.068p)
VCC_M cc_ml 0 1.6
ICC_M cc_ml 0 PWL(0 0.01p 29m 0.03p 30m 0.0282p)
VCX_D cx_vddd 0 1.6
ICX_D cx_vddd 0 PWL(0 10p 29m 20p 30m 18.8p)
VCX_V cx_vdd 0 1.6
ICX_V cx_vdd 0 PWL(0 1p 29m 3.1p 30m 2.914p)
VCX_M cx_ml 0 1.6
ICX_M cx_ml 0 PWL(0 0.001p 29m 0.004p 30m 0.00376p)
VMO1 mo1_vdd 0 1.6
IMO1 mo1_vdd 0 PWL(0 0.1p 29m 0.2p 30m 0.188p)
VMO0 mo0_vdd 0 1.6
IMO0 mo0_vdd 0 PWL(0 0.05p 29m 0.1p 30m 0.094p)
VSA_V sa_vdd 0 1.6
ISA_V sa_vdd 0 PWL(0 4p 29m 9p 30m 8.46p)
VSA_M sa_ml 0 1.6
ISA_M sa_ml 0 PWL(0 0.02p 29m 0.05p 30m 0.047p)
VSB_V sb_vdd 0 1.6
ISB_V sb_vdd 0 PWL(0 6p 29m 12p 30m 11.28p)
VSB_M sb_ml 0 1.6
ISB_M sb_ml 0 PWL(0 0.2p 29m 0.4p 30m 0.376p)
VP_SL p_sl 0 1.6
IP_SL p_sl 0 PWL(0 0.2p 29m 0.5p 30m 0.47p)
VP_WR p_wr 0 1.6
IP_WR p_wr 0 PWL(0 0.2p 29m 0.4p 30m 0.376p)
VP_WL p_wl 0 1.6
IP_WL p_wl 0 PWL(0 0.1p 29m 0.2p 30m 0.188p)
VP_SA p_sa 0 1.6
IP_SA p_sa 0 PWL(0 0.2p 29m 0.45p 30m 0.423p)
VP_CB p_cb 0 1.6
IP_CB p_cb 0 PWL(0 2p 29m 5.1p 30m 4.794p)
VP_MT p_mt 0 1.6
IP_MT p_mt 0 PWL(0 1p 29m 3.2p 30m 3.008p)
VP_MR p_mr 0 1.6
IP_MR p_mr 0 PWL(0 0.5p 29m 1.3p 30m 1.222p)
* STATE CHECKS, mV a stored node on the wrong side
VCHKT chk_xt 0 PWL(0 0 30m 0.001)
VCHKR chk_xr 0 PWL(0 0 30m 0.005)
* RAILS of the gated segments and the boundary segment
VG0V xt.xe0s0.vddd 0 PWL(0 0.08 20m 0.08 30m 0.0801)
VG0G xt.xe0s0.vgnd 0 0.001
VG1V xt.xe1s0.vddd 0 0.0849
VG1G xt.xe1s0.vgnd 0 PWL(0 0.003 20m 0.003 30m 0.0027)
VG3V xt.xe3s0.vddd 0 PWL(0 0.5 20m 0.09 30m 0.09)
VG3G xt.xe3s0.vgnd 0 0.0023
VBV xt.xe2s1.vddd 0 1.6
VBG xt.xe2s1.vgnd 0 PWL(0 0.0005 10m 0.0037 30m 0.0037)
* STORED NODES, each from its rail at 0 to its level at 30 ms
VS1 xt.xe0s0.m0 0 PWL(0 0 30m 0.0002)
VS2 xt.xe0s0.mb0 0 PWL(0 1.6 30m 1.5999)
VS3 xt.xe0s0.m5 0 0
VS4 xt.xe0s0.mb5 0 1.6
VS5 xt.xe2s1.m0 0 0
VS6 xt.xe2s1.mb0 0 1.6
VS7 xt.xe2s1.m5 0 1.6
VS8 xt.xe2s1.mb5 0 PWL(0 0 30m 0.0003)
VS9 xr.xe3s3.m0 0 0
VS10 xr.xe3s3.mb0 0 1.6
VS11 xr.xe3s3.m5 0 PWL(0 0 30m 0.0004)
VS12 xr.xe3s3.mb5 0 PWL(0 1.6 30m 1.5995)
VS13 xt.xe2s1.d0 0 PWL(0 0 30m 0.0005)
VS14 xt.xe2s1.db0 0 1.6
VS15 xt.xe2s1.d5 0 1.6
VS16 xt.xe2s1.db5 0 0
VS17 xr.xe3s3.d0 0 0
VS18 xr.xe3s3.db0 0 1.6
VS19 xr.xe3s3.d5 0 0
VS20 xr.xe3s3.db5 0 PWL(0 1.6 30m 1.6)
* a gated segment's data nodes, off the data list
VS21 xt.xe0s0.d0 0 0.8
VS22 xt.xe0s0.db0 0 0.3
.options interp
.control
set num_threads=1
set lk_gated = ( xt.xe0s0 xt.xe1s0 xt.xe3s0 )
set lk_bnd = xt.xe2s1
set lk_segs_t = ( xt.xe0s0 xt.xe2s1 )
set lk_on_t = ( xt.xe2s1 )
set lk_segs_r = ( xr.xe3s3 )
set lk_on_r = ( xr.xe3s3 )
set lk_cells = ( 0 5 )
set lk_tstop = 30e-3
tran 1m 30m 0 1m
set lk_run = 1
.include ../../benches/leakage_figures.inc
alter @idt[pwl] = [ 0 700p 29m 1250p 30m 1175p ]
alter @vchkt[pwl] = [ 0 0 30m 0.004 ]
tran 1m 30m 0 1m
set lk_run = 2
.include ../../benches/leakage_figures.inc
alter @idt[pwl] = [ 0 900p 29m 2400p 30m 2256p ]
alter @vchkr[pwl] = [ 0 0 30m 0.002 ]
alter @vs20[pwl] = [ 0 1.6 30m 1.5988 ]
alter @vs1[pwl] = [ 0 0 30m 0.9 ]
tran 1m 30m 0 1m
set lk_run = 3
.include ../../benches/leakage_figures.inc
alter @idt[pwl] = [ 0 1000p 29m 2390p 30m 2246.6p ]
alter @vchkr[pwl] = [ 0 0 30m 0.008 ]
tran 1m 30m 0 1m
set lk_run = 4
.include ../../benches/leakage_figures.inc
.endc
.end
