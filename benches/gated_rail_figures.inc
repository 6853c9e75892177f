* FIGURES OF THE GATED-RAIL BENCH, read after each of its two transients (the .control part of
* benches/gated_rail.sp, which includes this file after the run at gmin 1e-15 with gr_run = 1 and
* after the run at gmin 1e-12 with gr_run = 2; tests/cases/gated_rail_figures_known.sp runs it on
* signals with known answers).
* Needs: v(vdd); the all-X segment XS's VDDD, VGND, D and DB of cell 0 and mask node M7 (xs.vddd,
* xs.vgnd, xs.d0, xs.db0, xs.m7); the boundary segment XB's VGND (xb.vgnd); the branch current of
* XS's supply source vxs (negative: the segment draws current). The settled state is each run's
* first point (its operating point); drift_mv runs from it to the last point of run 1.
* Each measure goes into a name of its own: ngspice prints every measure, so a figure's name must
* come only from the lines at the end, which a failed measure stops.

if $gr_run = 1
* RUN 1 (gmin 1e-15): the settled levels, XS's supply current, VDDD's drift over the run
  set fail = 0
  set gr_plot = "$curplot"
  let vv = -1
  let vv = v(vdd)[0]
  if vv le 0
    echo "gated_rail: no supply level"
    set fail = 1
  end
  let vddd_at = -10
  let d0_at = -10
  let db0_at = -10
  let vgnd_x_at = -10
  let vgnd_b_at = -10
  let m7_at = -10
  let vddd_end = -10
  let isup_at = 1
  let vddd_at = v(xs.vddd)[0]
  let d0_at = v(xs.d0)[0]
  let db0_at = v(xs.db0)[0]
  let vgnd_x_at = v(xs.vgnd)[0]
  let vgnd_b_at = v(xb.vgnd)[0]
  let m7_at = v(xs.m7)[0]
  let vddd_end = v(xs.vddd)[length(time) - 1]
  let isup_at = i(vxs)[0]
  if (vddd_at < -1) or (d0_at < -1) or (db0_at < -1) or (vgnd_x_at < -1) or (vgnd_b_at < -1) or (vddd_end < -1)
    echo "gated_rail: a rail or data node missing from run 1"
    set fail = 1
  end
* X held: XS's mask node at its low rail, not between its states
  if (m7_at < -1) or (m7_at > 0.1*vv)
    echo "gated_rail: XS's mask node M7 not low in run 1"
    set fail = 1
  end
  if isup_at ge 0
    echo "gated_rail: no supply current into XS"
    set fail = 1
  end
  let vddd_x_v = vddd_at
  let data_x_v = d0_at
  let datab_x_v = db0_at
  let vgnd_x_v = vgnd_x_at
  let vgnd_b_v = vgnd_b_at
  let mask_low_v = m7_at
  let idle_pa = -isup_at*1e12
  let drift_mv = (vddd_end - vddd_at)*1e3
  if $fail = 0
    echo "vddd_x_v = $&vddd_x_v"
    echo "data_x_v = $&data_x_v"
    echo "datab_x_v = $&datab_x_v"
    echo "vgnd_x_v = $&vgnd_x_v"
    echo "vgnd_b_v = $&vgnd_b_v"
    echo "mask_low_v = $&mask_low_v"
    echo "idle_pa = $&idle_pa"
    echo "drift_mv = $&drift_mv"
  else
    echo "gated_rail: a measure failed, no figures printed"
  end
end

if $gr_run = 2
* RUN 2 (gmin 1e-12): VDDD and D of XS at the settled point of a new run
  strcmp gr_same "$gr_plot" "$curplot"
  if $gr_same = 0
    echo "gated_rail: no new run at gmin 1e-12"
    set fail = 1
  end
  let vv2 = -1
  let vv2 = v(vdd)[0]
  let vddd2_at = -10
  let d02_at = -10
  let m72_at = -10
  let vddd2_at = v(xs.vddd)[0]
  let d02_at = v(xs.d0)[0]
  let m72_at = v(xs.m7)[0]
  if (vv2 le 0) or (vddd2_at < -1) or (d02_at < -1)
    echo "gated_rail: a rail or data node missing from run 2"
    set fail = 1
  end
  if (m72_at < -1) or (m72_at > 0.1*vv2)
    echo "gated_rail: XS's mask node M7 not low in run 2"
    set fail = 1
  end
  let vddd_x_gmin12_v = vddd2_at
  let data_x_gmin12_v = d02_at
  if $fail = 0
    echo "vddd_x_gmin12_v = $&vddd_x_gmin12_v"
    echo "data_x_gmin12_v = $&data_x_gmin12_v"
  else
    echo "gated_rail: a measure failed, no figures of the run at gmin 1e-12 printed"
  end
end
