* FIGURES OF THE SEGMENT BENCH, read after its transient (the .control part of benches/segment.sp;
* tests/cases/segment_figures_known.sp runs it on signals with known answers).
* Needs: v(vdd); STB at the sense amplifier's pin (stb), six strobes; MATCH (the latch output,
* expected 1 0 1 0 1 1); the match line (ml); the data word line (dwl), two rises; SLB0 (search 2's
* missing cell) and SLB4 (search 4's); the segment's VDDD and VGND (xdut.vddd, xdut.vgnd); and the
* deck's timing, as variables with a unit (set before the include): seg_w2, the start (step 0) of
* write 2, and seg_s1 to seg_s4, the starts of searches 1 to 4. Idle levels are sampled 0.5 ns
* before a search starts: all-care before search 2, boundary before searches 3 and 4.
* Each measure goes into a name of its own: ngspice prints every measure, so a figure's name must
* come only from the lines at the end, which a failed measure stops.

set fail = 0
if ($?seg_w2 = 0) or ($?seg_s1 = 0) or ($?seg_s2 = 0) or ($?seg_s3 = 0) or ($?seg_s4 = 0)
  echo "segment: the deck sets no write or search starts"
  set fail = 1
end
let vv = -1
let vv = v(vdd)[0]
if vv le 0
  echo "segment: no supply level"
  set fail = 1
end
let vhalf = vv/2
let errors = 0

* STROBES: STB at the sense amplifier's pin, six searches
let tsf = vector(6)*0 - 1
let tsr = vector(6)*0 - 1
foreach k 1 2 3 4 5 6
  let tf = -1
  let tr = -1
  meas tran tf when v(stb)=$&vhalf fall=$k
  meas tran tr when v(stb)=$&vhalf rise=$k
  if tf < 0
    echo "segment: STB fall $k not found"
    set fail = 1
  end
  if tr < 0
    echo "segment: STB rise $k not found"
    set fail = 1
  end
  let kk = $k - 1
  set kks = "$&kk"
  let tsf[$kks] = tf
  let tsr[$kks] = tr
end

* MATCH 100 PS BEFORE EACH STB FALL, EXPECTED 1 0 1 0 1 1: a wrong bit is an error, and so is a bit
* between 10 and 90 % of VDD; then MATCH crossings of VDD/2 from this STB fall to the next STB rise
* (or the end)
let expect = vector(6)*0
let expect[0] = 1
let expect[2] = 1
let expect[4] = 1
let expect[5] = 1
let bm = v(match) gt vhalf
let nm1 = length(bm) - 1
let nm2 = length(bm) - 2
set nm1s = "$&nm1"
set nm2s = "$&nm2"
let dd = bm[1,$nm1s] - bm[0,$nm2s]
foreach k 0 1 2 3 4 5
  let kp = $k + 1
  let ts = tsf[$k] - 100p
  let mk = -1
  meas tran mk find v(match) at=$&ts
  if mk < -0.5
    echo "segment: MATCH not sampled at search $&kp"
    set fail = 1
  end
  let bit = mk gt vhalf
  if abs(mk - vhalf) lt 0.4*vv
    echo "segment: MATCH between levels at search $&kp"
    let errors = errors + 1
  else
    if bit ne expect[$k]
      echo "segment: search $&kp gave MATCH $&bit"
      let errors = errors + 1
    end
  end
  let tend = time[length(time) - 1] + 1n
  if $k < 5
    let kn = $k + 1
    set kns = "$&kn"
    let tend = tsr[$kns]
  end
  let win = (time gt tsf[$k]) and (time lt tend)
  let w2 = win[1,$nm1s]
  let nmove = mean(abs(dd)*w2)*length(dd)
  if nmove > 0
    echo "segment: MATCH moved $&nmove times after the STB fall of search $&kp"
  end
  let errors = errors + nmove
end

* DATA RAIL UP IN ALL-CARE AND BOUNDARY: at the data word-line rise of write 1 (before search 1) and
* of write 2 (after write 2 starts, before search 3), and at the strobes of searches 1 to 4; the
* lowest of these samples under 0.9 VDD is one error
let vddd_wake_v = -1
let t_dwl1 = -1
let t_dwl2 = -1
meas tran t_dwl1 when v(dwl)=$&vhalf rise=1
meas tran t_dwl2 when v(dwl)=$&vhalf rise=1 td=$seg_w2
if (t_dwl1 < 0) or (t_dwl1 > $seg_s1)
  echo "segment: data word line rise 1 not found"
  set fail = 1
end
if (t_dwl2 < 0) or (t_dwl2 > $seg_s3)
  echo "segment: data word line rise 2 not found"
  set fail = 1
end
let vd = -1
meas tran vd find v(xdut.vddd) at=$&t_dwl1
let vddd_wake_v = vd
let vddd_care_min_v = vd
let vd = -1
meas tran vd find v(xdut.vddd) at=$&t_dwl2
if vd lt vddd_care_min_v
  let vddd_care_min_v = vd
end
foreach k 0 1 2 3
  let ts = tsf[$k] - 100p
  let vd = -1
  meas tran vd find v(xdut.vddd) at=$&ts
  if vd lt vddd_care_min_v
    let vddd_care_min_v = vd
  end
end
if vddd_care_min_v < 0
  set fail = 1
end
if vddd_care_min_v < 0.9*vv
  echo "segment: VDDD fell to $&vddd_care_min_v V in a care mode"
  let errors = errors + 1
end

* SEARCH GROUND AT IDLE: held at VSS in all-care (0.5 ns before search 2's BYP rises); released in
* boundary (0.5 ns before searches 3 and 4): a clamped node sits microvolts from VSS, a released one
* wherever the last gate edges and the leakage left it
let vg_c = -1
let vg_b3 = -1
let vg_b4 = -1
let t_idle_c = $seg_s2 - 0.5n
let t_idle_b3 = $seg_s3 - 0.5n
let t_idle_b4 = $seg_s4 - 0.5n
meas tran vg_c find v(xdut.vgnd) at=$&t_idle_c
meas tran vg_b3 find v(xdut.vgnd) at=$&t_idle_b3
meas tran vg_b4 find v(xdut.vgnd) at=$&t_idle_b4
if vg_c = -1
  set fail = 1
end
if vg_b3 = -1
  set fail = 1
end
if vg_b4 = -1
  set fail = 1
end
let vgnd_care_idle_mv = vg_c*1e3
let vgnd_idle_mv = vg_b3*1e3
let vgnd_idle4_mv = vg_b4*1e3
if abs(vgnd_care_idle_mv) > 2
  echo "segment: all-care VGND not held at VSS"
  let errors = errors + 1
end
if abs(vgnd_idle_mv) < 0.5
  echo "segment: boundary VGND held at VSS before search 3"
  let errors = errors + 1
end
if abs(vgnd_idle4_mv) < 0.5
  echo "segment: boundary VGND held at VSS before search 4"
  let errors = errors + 1
end

* DATA RAIL CUT IN ALL-X: no longer held at VDD at search 6's strobe
let ts = tsf[5] - 100p
let vx_at = -1
meas tran vx_at find v(xdut.vddd) at=$&ts
if vx_at < 0
  set fail = 1
end
let vddd_x_v = vx_at
let vddd_x_dev_mv = (vddd_x_v - vv)*1e3
if abs(vddd_x_dev_mv) < 5
  echo "segment: all-X VDDD still held at VDD"
  let errors = errors + 1
end

* MISSES: the missing cell's SLB at VDD/2 to ML and to MATCH at VDD/2 (search 2: SLB0; search 4:
* SLB4; each after its search starts), each before the STB fall of its search
let t_sl2 = -1
let t_ml2 = -1
let t_m2 = -1
let t_sl4 = -1
let t_ml4 = -1
let t_m4 = -1
meas tran t_sl2 when v(slb0)=$&vhalf rise=1 td=$seg_s2
meas tran t_ml2 when v(ml)=$&vhalf fall=1 td=$seg_s2
meas tran t_m2 when v(match)=$&vhalf fall=1 td=$seg_s2
meas tran t_sl4 when v(slb4)=$&vhalf rise=1 td=$seg_s4
meas tran t_ml4 when v(ml)=$&vhalf fall=1 td=$seg_s4
meas tran t_m4 when v(match)=$&vhalf fall=1 td=$seg_s4
* each edge belongs to its search only if it comes before that search's STB fall
let tsf2 = tsf[1]
let tsf4 = tsf[3]
if (t_sl2 < 0) or (t_sl2 > tsf2)
  echo "segment: SLB0 did not rise in search 2"
  set fail = 1
end
if (t_sl4 < 0) or (t_sl4 > tsf4)
  echo "segment: SLB4 did not rise in search 4"
  set fail = 1
end
if (t_ml2 < t_sl2) or (t_ml2 > tsf2)
  echo "segment: the match line did not fall after SLB0 in search 2"
  set fail = 1
end
if (t_ml4 < t_sl4) or (t_ml4 > tsf4)
  echo "segment: the match line did not fall after SLB4 in search 4"
  set fail = 1
end
if (t_m2 < t_sl2) or (t_m2 > tsf2)
  echo "segment: MATCH did not fall after SLB0 in search 2"
  set fail = 1
end
if (t_m4 < t_sl4) or (t_m4 > tsf4)
  echo "segment: MATCH did not fall after SLB4 in search 4"
  set fail = 1
end
let ml_fall_ns_care = (t_ml2 - t_sl2)*1e9
let ml_fall_ns_bnd = (t_ml4 - t_sl4)*1e9
let delay_ns_care = (t_m2 - t_sl2)*1e9
let delay_ns_bnd = (t_m4 - t_sl4)*1e9

* BOUNDARY VGND 100 PS BEFORE SLB4 REACHES 10 % OF VDD in search 4: what BYP left before the miss
* current
let v10 = vv/10
let t_sl4a = -1
meas tran t_sl4a when v(slb4)=$&v10 rise=1 td=$seg_s4
if t_sl4a < 0
  set fail = 1
end
let t_pre = t_sl4a - 100p
let vg_e = -1
meas tran vg_e find v(xdut.vgnd) at=$&t_pre
if vg_e = -1
  set fail = 1
end
let vgnd_pre_mv = vg_e*1e3

if $fail = 0
  echo "errors = $&errors"
  echo "vddd_wake_v = $&vddd_wake_v"
  echo "vddd_care_min_v = $&vddd_care_min_v"
  echo "vgnd_care_idle_mv = $&vgnd_care_idle_mv"
  echo "vgnd_idle_mv = $&vgnd_idle_mv"
  echo "vgnd_idle4_mv = $&vgnd_idle4_mv"
  echo "vgnd_pre_mv = $&vgnd_pre_mv"
  echo "vddd_x_v = $&vddd_x_v"
  echo "vddd_x_dev_mv = $&vddd_x_dev_mv"
  echo "ml_fall_ns_care = $&ml_fall_ns_care"
  echo "ml_fall_ns_bnd = $&ml_fall_ns_bnd"
  echo "delay_ns_care = $&delay_ns_care"
  echo "delay_ns_bnd = $&delay_ns_bnd"
else
  echo "segment: a measure failed, no figures printed"
end
