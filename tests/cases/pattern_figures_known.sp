Known answers for the pattern bench's figures (benches/pattern_figures.inc), without the tile
* A 1.8 V supply VTILE feeds a PWL current load and, through "the tile's" five supply straps (1 ohm
* each, as xt.rsup_<type>), a PWL current a block type; the stimulus's status levels, MWL3 and three
* data rails of "entry 3" are sources. Known answers (tests/test_pattern_figures.py):
*   search windows 9-15 ns and 29-35 ns. ILOAD holds 1 mA for 2 ns in each (1 mA for 1 ns at 20 ns
*   lies outside every window); behind the straps, 1 ns in each window: sl 1 mA, sa 0.5 mA,
*   cb 0.25 mA, arr 2 mA, wd 0.125 mA (arr also 2 mA at 20-21 ns, outside). A search:
*   energy_sl_pj = 1.8, energy_sa_pj = 0.9, energy_cb_pj = 0.45, energy_array_pj = 3.6,
*   energy_rest_pj = 0.225, energy_pj = 3.6 + 6.975 = 10.575, split_sum_ratio = 6.975/10.575;
*   write window 40-50 ns: ILOAD 2 mA for 2 ns and wd 1 mA for 1 ns: 9.0 pJ over 1 write,
*   write_energy_pj = 9.0;
*   err = 5, ns = 2, nw = 1; MWL3 rises at 44 ns, so C1 reads the rails at 42 ns, where segment 1's
*   has risen to 0.8 V: c1_errors = 1, errors = 6.
.param vddd_collapsed=0.5
.csparam vddd_collapsed=vddd_collapsed
VTILE vddt 0 1.8
ILOAD vddt 0 PWL(0 0 10n 0 10.01n 1m 12n 1m 12.01n 0 20n 0 20.01n 1m 21n 1m 21.01n 0
+ 30n 0 30.01n 1m 32n 1m 32.01n 0 42n 0 42.01n 2m 44n 2m 44.01n 0)
VSW a_swin 0 PWL(0 0 9n 0 9.01n 1 15n 1 15.01n 0 29n 0 29.01n 1 35n 1 35.01n 0)
VWW a_wwin 0 PWL(0 0 40n 0 40.01n 1 50n 1 50.01n 0)
VDN a_done 0 PWL(0 0 55n 0 55.01n 1)
VM3 mwl3_t 0 PWL(0 0 44n 0 44.1n 1.8 46n 1.8 46.1n 0)
VE0 a_err0 0 1
VE1 a_err1 0 0
VE2 a_err2 0 1
VE3 a_err3 0 0
VE4 a_err4 0 0
VE5 a_err5 0 0
VE6 a_err6 0 0
VE7 a_err7 0 0
VN0 a_ns0 0 0
VN1 a_ns1 0 1
VN2 a_ns2 0 0
VN3 a_ns3 0 0
VN4 a_ns4 0 0
VN5 a_ns5 0 0
VN6 a_ns6 0 0
VN7 a_ns7 0 0
VW0 a_nw0 0 1
VW1 a_nw1 0 0
VW2 a_nw2 0 0
VW3 a_nw3 0 0
VW4 a_nw4 0 0
VW5 a_nw5 0 0
* "entry 3": segment rails reached as xt.xe3s<k>.vddd, as in the tile
.subckt rail in
RR in vddd 1
RL vddd 0 1meg
.ends rail
.subckt entry3 r3 r2 r1 vdd
XE3S3 r3 rail
XE3S2 r2 rail
XE3S1 r1 rail
RSUP_SL vdd n_sl 1
ISL n_sl 0 PWL(0 0 10n 0 10.01n 1m 11n 1m 11.01n 0 30n 0 30.01n 1m 31n 1m 31.01n 0)
RSUP_SA vdd n_sa 1
ISA n_sa 0 PWL(0 0 10n 0 10.01n 0.5m 11n 0.5m 11.01n 0 30n 0 30.01n 0.5m 31n 0.5m 31.01n 0)
RSUP_CB vdd n_cb 1
ICB n_cb 0 PWL(0 0 10n 0 10.01n 0.25m 11n 0.25m 11.01n 0 30n 0 30.01n 0.25m 31n 0.25m 31.01n 0)
RSUP_ARR vdd n_arr 1
IARR n_arr 0 PWL(0 0 10n 0 10.01n 2m 11n 2m 11.01n 0 20n 0 20.01n 2m 21n 2m 21.01n 0 30n 0 30.01n 2m 31n 2m 31.01n 0)
RSUP_WD vdd n_wd 1
IWD n_wd 0 PWL(0 0 10n 0 10.01n 0.125m 11n 0.125m 11.01n 0 30n 0 30.01n 0.125m 31n 0.125m 31.01n 0 45n 0 45.01n 1m 46n 1m 46.01n 0)
.ends entry3
XT r3 r2 r1 vddt entry3
VR3 r3 0 0.15
VR2 r2 0 0.15
VR1 r1 0 PWL(0 0.15 30n 0.15 31n 0.8)
.control
set num_threads=1
save all @r.xt.rsup_sl[i] @r.xt.rsup_sa[i] @r.xt.rsup_cb[i] @r.xt.rsup_arr[i] @r.xt.rsup_wd[i]
stop when v(a_done) > 0.5
tran 10p 100n
.include ../../benches/pattern_figures.inc
.endc
.end
