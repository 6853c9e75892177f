ONALT sense bench: ml_sa alone on 105 fF of match line, pulled down by one cell's search stack
* Copies of ml_sa, all on the corner's supply, their inputs through kit buffers on a bench supply:
*  A: three searches in the sequencer's steps (2 ns a step): a match (S = 1), a single miss
*     (S = 0: SLB rises) through a tcam_cell stack in a boundary segment (M_LSB = 0, BYP pulsed),
*     and a match again (MATCH must rise).
*  B: evaluating (PRE_N = 1), ML forced by a source and swept: trip and I_REF at the trip.
*  C1, C0: idle all run (PRE_N = 0, STB = 0), latch holding 1 and 0: standby supply current.
* Prints trip_v, trip_frac (trip over VDD), iref_ua (I_REF into a line held at the trip),
* delay_ns (A's ML falling through the trip to MATCH at VDD/2), errors (wrong MATCH just before
* STB falls, over the three searches), after_stb (MATCH changes after STB falls, up to the next
* search's step 0 or the end), standby_pa (the larger of C1's and C0's supply current).
.option gmin=1e-15 abstol=1e-15
.control
set num_threads=1
set fail = 0
* TRIP AND I_REF: copy B, ML swept from 0 to 2.0 V (above every corner's VDD)
dc vmlb 0 2.0 5m
let vv = v(vdd)[0]
let vhalf = vv/2
set vvs = "$&vv"
set vhs = "$&vhalf"
let trip_v = -1
meas dc trip_v find v(mlb) when v(xsb.so)=$vhs
if trip_v < 0
  echo "sense: the sense output never crossed VDD/2 in the sweep"
  set fail = 1
end
set trips = "$&trip_v"
let iref_a = -1
meas dc iref_a find i(vmlb) at=$trips
if iref_a < 0
  echo "sense: no I_REF at the trip"
  set fail = 1
end
let iref_ua = iref_a*1e6
let trip_frac = trip_v/vv
set irefs = "$&iref_ua"
set tfs = "$&trip_frac"
* SEARCHES AND STANDBY: copies A, C1, C0
tran 10p 56n
let vhalf = $vhs
let t_ml = -1
let t_match = -1
let t_stb1 = -1
let t_stb2 = -1
let t_stb3 = -1
meas tran t_ml when v(mla)=$trips fall=1 td=20n
meas tran t_match when v(matcha)=$vhs fall=1 td=20n
meas tran t_stb1 when v(stb)=$vhs fall=1
meas tran t_stb2 when v(stb)=$vhs fall=2
meas tran t_stb3 when v(stb)=$vhs fall=3
if t_ml < 0
  echo "sense: the miss never pulled the ML through the trip"
  set fail = 1
end
if t_match < 0
  echo "sense: MATCH never fell on the miss"
  set fail = 1
end
if t_stb1 < 0
  echo "sense: STB edges not found"
  set fail = 1
end
if t_stb2 < 0
  echo "sense: STB edges not found"
  set fail = 1
end
if t_stb3 < 0
  echo "sense: STB edges not found"
  set fail = 1
end
let delay_ns = (t_match - t_ml)*1e9
* MATCH just before each STB fall: 1 for a match, 0 for the miss
let m1 = -1
let m2 = -1
let m3 = -1
meas tran m1 find v(matcha) at=9.9n
meas tran m2 find v(matcha) at=25.9n
meas tran m3 find v(matcha) at=41.9n
let errors = 0
if m1 < vhalf
  let errors = errors + 1
end
if m2 > vhalf
  let errors = errors + 1
end
if m3 < vhalf
  let errors = errors + 1
end
if m1 < -0.5
  set fail = 1
end
if m2 < -0.5
  set fail = 1
end
if m3 < -0.5
  set fail = 1
end
* MATCH CHANGES AFTER STB FALLS: crossings of VDD/2 from each STB fall to the next search's step 0
let bm = v(matcha) gt vhalf
let win = ((time gt t_stb1) and (time lt 18n)) or ((time gt t_stb2) and (time lt 34n)) or (time gt t_stb3)
let nm1 = length(bm) - 1
let nm2 = length(bm) - 2
set nm1s = "$&nm1"
set nm2s = "$&nm2"
let d = bm[1,$nm1s] - bm[0,$nm2s]
let w2 = win[1,$nm1s]
let after_stb = mean(abs(d)*w2)*length(d)
* STANDBY: the larger supply current of the idle copies over the run's last 8 ns
let isb1 = 1
let isb0 = 1
meas tran isb1 avg i(vddc1) from=48n to=56n
meas tran isb0 avg i(vddc0) from=48n to=56n
if isb1 > 0
  set fail = 1
end
if isb0 > 0
  set fail = 1
end
let standby_pa = -isb1*1e12
if -isb0*1e12 > standby_pa
  let standby_pa = -isb0*1e12
end
if $fail = 0
  echo "trip_v = $trips"
  echo "trip_frac = $tfs"
  echo "iref_ua = $irefs"
  echo "delay_ns = $&delay_ns"
  echo "errors = $&errors"
  echo "after_stb = $&after_stb"
  echo "standby_pa = $&standby_pa"
else
  echo "sense: a measure failed, no figures printed"
end
.endc
VDD vdd 0 {vdd}
VB vb 0 {vdd}
* SEQUENCE (A): match search, steps 0 to 6 from 2 ns; miss search from 18 ns; match from 34 ns. 100 ps edges.
VPRE pre_in 0 PWL(0 0 4n 0 4.1n {vdd} 14n {vdd} 14.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 36n 0 36.1n {vdd} 46n {vdd} 46.1n 0)
VSTB stb_in 0 PWL(0 0 4n 0 4.1n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd} 42n {vdd} 42.1n 0)
VSEN sen_in 0 PWL(0 0 4n 0 4.1n {vdd} 12n {vdd} 12.1n 0 20n 0 20.1n {vdd} 28n {vdd} 28.1n 0 36n 0 36.1n {vdd} 44n {vdd} 44.1n 0)
VBYP byp_in 0 PWL(0 0 2n 0 2.1n {vdd} 14n {vdd} 14.1n 0 18n 0 18.1n {vdd} 30n {vdd} 30.1n 0 34n 0 34.1n {vdd} 46n {vdd} 46.1n 0)
VS s_in 0 PWL(0 {vdd} 16n {vdd} 16.1n 0 32n 0 32.1n {vdd})
XBPRE pre_in 0 0 vb vb pre sky130_fd_sc_hd__buf_2
XBSTB stb_in 0 0 vb vb stb sky130_fd_sc_hd__buf_2
XBSEN sen_in 0 0 vb vb sen sky130_fd_sc_hd__buf_2
XBBYP byp_in 0 0 vb vb byp sky130_fd_sc_hd__buf_2
XBS s_in 0 0 vb vb s sky130_fd_sc_hd__buf_2
* COPY A: ml_sa on 105 fF of match line; one stored D = 1, care, in a boundary segment
XSA mla pre stb matcha vdd 0 ml_sa
CMLA mla 0 105f
XD s sen sla slba vdd 0 sl_driver
XC bla blba 0 0 sla slba mla vgnda vddda vdd 0 ma mba da dba tcam_cell
XM mba 0 byp vdd 0 vddda vgnda vdd 0 seg_mode
VBL bla 0 0
VBLB blba 0 0
* COPY B: evaluating, ML forced
VHI hi_in 0 {vdd}
VLO lo_in 0 0
XBHI hi_in 0 0 vb vb hi sky130_fd_sc_hd__buf_2
XBLO lo_in 0 0 vb vb lo sky130_fd_sc_hd__buf_2
XSB mlb hi lo matchb vdd 0 ml_sa
VMLB mlb 0 {vdd}
* COPIES C1, C0: idle, each on its own supply source
VDDC1 vddc1 0 {vdd}
VDDC0 vddc0 0 {vdd}
XSC1 mlc1 lo lo matchc1 vddc1 0 ml_sa
XSC0 mlc0 lo lo matchc0 vddc0 0 ml_sa
CMLC1 mlc1 0 105f
CMLC0 mlc0 0 105f
.ic v(da)={vdd} v(dba)=0 v(ma)={vdd} v(mba)=0 v(vddda)={vdd} v(mla)={vdd}
.ic v(xsa.l)={vdd} v(xsa.lb)=0 v(matcha)={vdd}
.ic v(xsc1.l)={vdd} v(xsc1.lb)=0 v(xsc0.l)=0 v(xsc0.lb)={vdd}
.end
