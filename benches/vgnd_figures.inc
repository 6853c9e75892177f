* FIGURES OF THE BOUNDARY-GROUND BENCH, read after each of its two transients (the .control part of
* benches/vgnd_recovery.sp, which includes this file after run 1 with vgnd_run = 1 and after run 2
* with vgnd_run = 2; tests/cases/vgnd_figures_known.sp runs it on signals with known answers).
* Needs: v(vdd); BYP and STB at the segment (byp, stb), one search; MATCH (a hit); the segment's VGND
* (xdut.vgnd) and its stored nodes m0 mb4 d0 db2 (at VSS) and m4 mb0 d2 db0 (at VDD); the forced
* copies' VGND sources VGS and VGU (set here after run 1), their supply sources VDDS and VDDUU and
* their match-line sources VMLS and VMLU.
* Each measure goes into a name of its own: ngspice prints every measure, so a figure's name must
* come only from the lines at the end, which a failed measure stops.

if $vgnd_run = 1
* RUN 1: the settled level (the operating point), the lowest VGND from BYP's fall to the end,
* VGND 30 ns after that fall, MATCH 100 ps before STB falls (a hit: above 90 % of VDD)
  set fail = 0
  let vv = -1
  let vv = v(vdd)[0]
  if vv le 0
    echo "vgnd_recovery: no supply level"
    set fail = 1
  end
  let vhalf = vv/2
  let vset = -10
  let vset = v(xdut.vgnd)[0]
  if vset < -1
    echo "vgnd_recovery: no VGND in run 1"
    set fail = 1
  end
  let tbf = -1
  meas tran tbf when v(byp)=$&vhalf fall=1
  if tbf < 0
    echo "vgnd_recovery: BYP fall not found in run 1"
    set fail = 1
  end
  let tstbf = -1
  meas tran tstbf when v(stb)=$&vhalf fall=1
  if tstbf < 0
    echo "vgnd_recovery: STB fall not found"
    set fail = 1
  end
  let ts = tstbf - 100p
  let match_at = -1
  meas tran match_at find v(match) at=$&ts
  if match_at < 0.9*vv
    echo "vgnd_recovery: the hit search gave MATCH = $&match_at V"
    set fail = 1
  end
  let vmin = 10
  let after = time ge tbf
  let vmin = vecmin(v(xdut.vgnd)*after + 10*(1 - after))
  let t30 = tbf + 30n
  let v30 = -10
  meas tran v30 find v(xdut.vgnd) at=$&t30
  if v30 < -1
    set fail = 1
  end
  let vgnd_under_mv = vmin*1e3
  let vgnd_30ns_mv = v30*1e3
* run 1's figures as strings: run 2 makes a new current plot
  set vv_s = "$&vv"
  set vset_s = "$&vset"
  set m1_s = "$&vgnd_under_mv"
  set m2_s = "$&vgnd_30ns_mv"
  set m3_s = "$&match_at"
* FORCED COPIES: VGND at the settled level and at the undershoot
  alter vgs dc = $&vset
  alter vgu dc = $&vmin
end

if $vgnd_run = 2
* RUN 2: the lowest VGND after BYP's fall; the time from that fall to VGND back within 1 mV of the
* settled level, rising (0 if it never went 1 mV below); VGND at decades after the fall and at the
* end; the stored nodes' largest distance from their rails at the end; the forced copies' currents
* at the end
  let vv = $vv_s
  let vset = $vset_s
  let vhalf = vv/2
  let tbf2 = -1
  meas tran tbf2 when v(byp)=$&vhalf fall=1
  if tbf2 < 0
    echo "vgnd_recovery: BYP fall not found in run 2"
    set fail = 1
  end
  let vmin2 = 10
  let after2 = time ge tbf2
  let vmin2 = vecmin(v(xdut.vgnd)*after2 + 10*(1 - after2))
  if vmin2 > 1
    echo "vgnd_recovery: no VGND in run 2"
    set fail = 1
  end
  let vgnd_under2_mv = vmin2*1e3
  let vtarget = vset - 1e-3
  let t_rec_s = 0
  if vmin2 < vtarget
    let trc = -1
    meas tran trc when v(xdut.vgnd)=$&vtarget rise=1 td=$&tbf2
    if trc < 0
      echo "vgnd_recovery: VGND not back within 1 mV of its settled level by the end of the run"
      set fail = 1
    end
    let t_rec_s = trc - tbf2
  end
* VGND at decades after the fall
  compose tdec values 1e-6 1e-5 1e-4 1e-3 1e-2 1e-1 1
  let vdec_mv = vector(7)
  let kd = 0
  foreach d 1us 10us 100us 1ms 10ms 100ms 1s
    set kds = "$&kd"
    let td = tbf2 + tdec[$kds]
    let vd = -10
    meas tran vd find v(xdut.vgnd) at=$&td
    if vd < -1
      echo "vgnd_recovery: VGND not found $d after the fall"
      set fail = 1
    end
    let vdec_mv[$kds] = vd*1e3
    let kd = kd + 1
  end
  let nend = length(time) - 1
  let vgnd_end_mv = v(xdut.vgnd)[nend]*1e3
* STORED NODES AT THE END: distance from the rail each should hold
  let drift = 0
  foreach nd m0 mb4 d0 db2
    let dn = -1
    let dn = abs(v(xdut.$nd)[nend])
    if dn < 0
      echo "vgnd_recovery: stored node $nd not found"
      set fail = 1
    end
    if dn gt drift
      let drift = dn
    end
  end
  foreach nd m4 mb0 d2 db0
    let dn = -1
    let dn = abs(vv - v(xdut.$nd)[nend])
    if dn < 0
      echo "vgnd_recovery: stored node $nd not found"
      set fail = 1
    end
    if dn gt drift
      let drift = dn
    end
  end
  let drift_mv = drift*1e3
* IDLE CURRENT OF THE FORCED COPIES AT THE END (a source's current is negative while it delivers)
  let i_set_pa = -1
  let i_under_pa = -1
  let i_set_pa = -(i(vdds)[nend] + i(vmls)[nend])*1e12
  let i_under_pa = -(i(vdduu)[nend] + i(vmlu)[nend])*1e12
  let i_ml_set_pa = -i(vmls)[nend]*1e12
  let i_ml_under_pa = -i(vmlu)[nend]*1e12
  if i_set_pa le 0
    echo "vgnd_recovery: no supply current in the forced copy"
    set fail = 1
  end
  if i_under_pa le 0
    echo "vgnd_recovery: no supply current in the copy forced at the undershoot"
    set fail = 1
  end

  if $fail = 0
    let kd = 0
    foreach d 1us 10us 100us 1ms 10ms 100ms 1s
      set kds = "$&kd"
      let vd_mv = vdec_mv[$kds]
      echo "vgnd_{$d}_mv = $&vd_mv"
      let kd = kd + 1
    end
    let i_cost = i_under_pa/i_set_pa
    let vgnd_set_mv = vset*1e3
    echo "vgnd_set_mv = $&vgnd_set_mv"
    echo "vgnd_under_mv = $m1_s"
    echo "vgnd_under2_mv = $&vgnd_under2_mv"
    echo "vgnd_30ns_mv = $m2_s"
    echo "t_rec_s = $&t_rec_s"
    echo "vgnd_end_mv = $&vgnd_end_mv"
    echo "drift_mv = $&drift_mv"
    echo "match_v = $m3_s"
    echo "i_set_pa = $&i_set_pa"
    echo "i_under_pa = $&i_under_pa"
    echo "i_ml_set_pa = $&i_ml_set_pa"
    echo "i_ml_under_pa = $&i_ml_under_pa"
    echo "i_cost = $&i_cost"
  else
    echo "vgnd_recovery: a measure failed, no figures printed"
  end
end
