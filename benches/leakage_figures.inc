* FIGURES OF THE LEAKAGE BENCH, read after each of its four runs of one tile (the .control part of
* benches/leakage.sp, which includes this file after each run with lk_run set; the known-answer deck
* tests/cases/leakage_figures_known.sp runs it on signals with known answers):
*   lk_run = 1: mode control on (XT), gmin 1e-16    lk_run = 2: XT, gmin 1e-17
*   lk_run = 3: mode control held off (XR), 1e-16   lk_run = 4: XR, 1e-17
* Pass 1's figures (runs 1 and 3) print after run 3, pass 2's (runs 2 and 4) after run 4.
* Needs: v(vdd_t) (VDD); the branch current of the tile's supply source vdt, and of the companions'
* sources vcc_d vcc_v vcc_m vcx_d vcx_v vcx_m vmo1 vmo0 vsa_v vsa_m vsb_v vsb_m vp_sl vp_wr vp_wl vp_sa
* vp_cb vp_mt vp_mr (negative: a source delivers; read in run 1); the state checks chk_xt (runs 1 and
* 2) and chk_xr (runs 3 and 4), 1 mV for each stored node on the wrong side (tools/ic_push.py); the
* rails VDDD and VGND of each segment in lk_gated (XT's all-X segments) and lk_bnd (XT's boundary
* segment), read in run 1; the mask nodes m<i> mb<i> of each segment in lk_segs_t (run 1) and
* lk_segs_r (run 3), the data nodes d<i> db<i> of each segment in lk_on_t (run 1: the segments
* whose data rail is on) and lk_on_r (run 3), for each cell i in lk_cells. lk_tstop is each run's
* end time (s). The bench sets these lists whole; the known-answer deck sets short ones.
* Currents are taken at each run's last full step, the point before its last: ngspice shortens the
* last step to land on the end time, and at ss_cold the tile's supply current at that last point read
* 3 to 6 % below the points before it, which agree within 0.02 % (design notes). Voltages are taken
* at the last point; drift_mv over run 1's last ten steps.
* A measure that fails (a source or node missing, a run that stopped early or made no new plot, a
* supply or a component of the split that draws no current, a state check that is no count) prints
* a line and none of its pass's figures; pass 2 prints none when pass 1 failed.

* EVERY RUN: a new plot that reaches lk_tstop, and the supply level
set lk_ok = 1
if $?lk_last = 0
  set lk_last = "none"
end
strcmp lk_same "$lk_last" "$curplot"
if $lk_same = 0
  echo "leakage: run $lk_run made no new plot"
  set lk_ok = 0
end
set lk_last = "$curplot"
let n = 0
let n = length(time)
let tend = -1
if n > 10
  let tend = time[n-1]
else
  echo "leakage: run $lk_run has fewer than 11 points"
  set lk_ok = 0
end
if tend < $lk_tstop*(1 - 1e-6)
  echo "leakage: run $lk_run stopped before $lk_tstop s"
  set lk_ok = 0
end
let vd = -1
let vd = v(vdd_t)[0]
if vd le 0
  echo "leakage: no supply level in run $lk_run"
  set lk_ok = 0
end
let i_tile = 1e30
let i_tile = -vdt#branch[n-2]*1e12
if (i_tile > 1e29) or (i_tile le 0)
  echo "leakage: the tile's supply source is missing or delivers no current in run $lk_run"
  set lk_ok = 0
end

if $lk_run = 1
* RUN 1 (XT): total, standby, the split by component, rail levels and drift, XT's stored nodes
  set lk_plot1 = "$curplot"
  set lk_ok1 = $lk_ok
* SUPPLY CURRENTS of the companions at the last full step, pA, into i_<source less its v>
  foreach q cc_d cc_v cc_m cx_d cx_v cx_m mo1 mo0 sa_v sa_m sb_v sb_m p_sl p_wr p_wl p_sa p_cb p_mt p_mr
    let i_{$q} = 1e30
    let i_{$q} = -v{$q}#branch[n-2]*1e12
    if i_$q > 1e29
      echo "leakage: no current of source v{$q} in run 1"
      set lk_ok1 = 0
    end
  end
  let xt_pa = i_tile
  let standby_nw = xt_pa*vd*1e-3
* THE SPLIT: companions times the counts of the table. XT: 9 all-care segments (72 care cells),
* 1 boundary (4 care, 4 X), 6 all-X; XR: 76 care cells and 52 X cells, all on VDDD = VDD and
* VGND = 0. A care cell's data cell is its VDDD current and its VDD current less a care mask cell
* (the n-well); an all-X segment's data cells are its VDD current less eight X mask cells.
* Periphery: 32 sl_driver, 32 wr_driver, 8 wl_driver, 4 ml_sa, the five control buffers (one
* source), MODE_EN's buffer and inverter at MODE_EN = 1 (XT) or 0 (XR). The companions are the same
* in every run; XR's split takes them from run 1 and is summed over XR's total in run 3.
  let p_sl_pa = 32*i_p_sl
  let p_wr_pa = 32*i_p_wr
  let p_wl_pa = 8*i_p_wl
  let p_sa_pa = 4*i_p_sa
  let p_cb_pa = i_p_cb
  let p_mt_pa = i_p_mt
  let p_mr_pa = i_p_mr
  let xt_data_pa = 72*(i_cc_d + i_cc_v - i_mo1) + 6*(i_sa_v - 8*i_mo0) + (i_sb_v - 4*i_mo1 - 4*i_mo0)
  let xt_mask_pa = 76*i_mo1 + 52*i_mo0
  let xt_stack_pa = 72*i_cc_m + 6*i_sa_m + i_sb_m
  let xt_periph_pa = p_sl_pa + p_wr_pa + p_wl_pa + p_sa_pa + p_cb_pa + p_mt_pa
  let xr_data_pa = 76*(i_cc_d + i_cc_v - i_mo1) + 52*(i_cx_d + i_cx_v - i_mo0)
  let xr_well_pa = 76*(i_cc_v - i_mo1) + 52*(i_cx_v - i_mo0)
  let xr_mask_pa = 76*i_mo1 + 52*i_mo0
  let xr_stack_pa = 76*i_cc_m + 52*i_cx_m
  let xr_periph_pa = p_sl_pa + p_wr_pa + p_wl_pa + p_sa_pa + p_cb_pa + p_mr_pa
  let xt_sum_ratio = (xt_data_pa + xt_mask_pa + xt_stack_pa + xt_periph_pa)/xt_pa
  let xr_parts_pa = xr_data_pa + xr_mask_pa + xr_stack_pa + xr_periph_pa
  foreach c xt_data_pa xt_mask_pa xt_stack_pa xt_periph_pa xr_data_pa xr_well_pa xr_mask_pa xr_stack_pa xr_periph_pa p_sl_pa p_wr_pa p_wl_pa p_sa_pa p_cb_pa p_mt_pa p_mr_pa
    if $c le 0
      echo "leakage: {$c} draws no current in run 1"
      set lk_ok1 = 0
    end
  end
* RAILS: the all-X segments' VDDD and VGND (mean), the boundary segment's VGND, and the largest move
* of any of these rails (and the boundary's VDDD) over the last ten steps
  let n9 = n - 11
  let drift_span_ms = -1
  if n > 10
    let drift_span_ms = (time[n-1] - time[n9])*1e3
  end
  let k_g = 0
  let lv_vx = 0
  let lv_gx = 0
  foreach s $lk_gated
    let x = 1e30
    let y = 1e30
    let x = v({$s}.vddd)[n-1]
    let y = v({$s}.vgnd)[n-1]
    if (x > 1e29) or (y > 1e29)
      echo "leakage: no VDDD or VGND of {$s} in run 1"
      set lk_ok1 = 0
    else
      let lv_vx = lv_vx + x
      let lv_gx = lv_gx + y
    end
    let k_g = k_g + 1
  end
  if k_g = 0
    echo "leakage: no all-X segment listed"
    set lk_ok1 = 0
    let k_g = 1
  end
  let vddd_x_mv = lv_vx/k_g*1e3
  let vgnd_x_mv = lv_gx/k_g*1e3
  let lv_gb = 1e30
  let lv_gb = v({$lk_bnd}.vgnd)[n-1]
  if lv_gb > 1e29
    echo "leakage: no VGND of $lk_bnd in run 1"
    set lk_ok1 = 0
  end
  let vgnd_b_mv = lv_gb*1e3
  let drift = 0
  foreach s $lk_gated $lk_bnd
    foreach r vddd vgnd
      let x = -1
      let x = abs(v({$s}.{$r})[n-1] - v({$s}.{$r})[n9])
      if x < 0
        echo "leakage: no {$r} of {$s} over the last ten steps of run 1"
        set lk_ok1 = 0
      end
      if x > drift
        let drift = x
      end
    end
  end
  let drift_mv = drift*1e3
  set lk_segs = ( $lk_segs_t )
  set lk_on = ( $lk_on_t )
end

if $lk_run = 3
* RUN 3 (XR): its total, and its stored nodes
  set lk_plot3 = "$curplot"
  set lk_ok3 = $lk_ok
  set lk_segs = ( $lk_segs_r )
  set lk_on = ( $lk_on_r )
end

if ($lk_run = 1) or ($lk_run = 3)
* STORED NODES of the run's tile: the largest distance of a stored node from its nearer rail (below
* VSS and above VDD count too); mask nodes in every segment, data nodes where the data rail is on
  set lk_bad = 0
  let dev = 0
  foreach s $lk_segs
    foreach i $lk_cells
      foreach nd m mb
        let y = 1e30
        let y = v({$s}.{$nd}{$i})[n-1]
        if y > 1e29
          echo "leakage: stored node {$s}.{$nd}{$i} not found in run $lk_run"
          set lk_bad = 1
        else
          let a = abs(y)
          let b = abs(vd - y)
          let x = 0.5*(a + b - abs(a - b))
          if x > dev
            let dev = x
          end
        end
      end
    end
  end
  foreach s $lk_on
    foreach i $lk_cells
      foreach nd d db
        let y = 1e30
        let y = v({$s}.{$nd}{$i})[n-1]
        if y > 1e29
          echo "leakage: stored node {$s}.{$nd}{$i} not found in run $lk_run"
          set lk_bad = 1
        else
          let a = abs(y)
          let b = abs(vd - y)
          let x = 0.5*(a + b - abs(a - b))
          if x > dev
            let dev = x
          end
        end
      end
    end
  end
  if $lk_bad = 1
    if $lk_run = 1
      set lk_ok1 = 0
    else
      set lk_ok3 = 0
    end
  end
end

* STATE CHECK at the end of every run: the run's check a whole number of mV, not negative
let chk = -1
if ($lk_run = 1) or ($lk_run = 2)
  let chk = v(chk_xt)[n-1]*1e3
else
  let chk = v(chk_xr)[n-1]*1e3
end
if (chk < -1e-3) or (abs(chk - floor(chk + 0.5)) > 0.01)
  echo "leakage: the state check of run $lk_run is missing or no count"
  set lk_ok = 0
  if $lk_run = 1
    set lk_ok1 = 0
  end
  if $lk_run = 3
    set lk_ok3 = 0
  end
end

if $lk_run = 2
  set lk_plot2 = "$curplot"
  set lk_ok2 = $lk_ok
end

if $lk_run = 3
* PASS 1: the ratio and XR's split, from runs 1 and 3 (run 1's at full precision, by name)
  set lk_fail = 0
  if $?lk_plot1 = 0
    echo "leakage: run 1's figures were not taken"
    set lk_fail = 1
  else
    if $lk_ok1 = 0
      echo "leakage: run 1 failed"
      set lk_fail = 1
    end
  end
  if $lk_ok3 = 0
    set lk_fail = 1
  end
  if $lk_fail = 0
    foreach f xt_pa standby_nw xt_data_pa xt_mask_pa xt_stack_pa xt_periph_pa xt_sum_ratio xr_data_pa xr_well_pa xr_mask_pa xr_stack_pa xr_periph_pa xr_parts_pa p_sl_pa p_wr_pa p_wl_pa p_sa_pa p_cb_pa p_mt_pa p_mr_pa vddd_x_mv vgnd_x_mv vgnd_b_mv drift_mv drift_span_ms
      let {$f} = {$lk_plot1}.{$f}
    end
    let dev_xt = {$lk_plot1}.dev
    let chk_xt1 = {$lk_plot1}.chk
    let xr_pa = i_tile
    let ratio = xt_pa/xr_pa
    let xr_sum_ratio = xr_parts_pa/xr_pa
    let data_share = xr_data_pa/xr_pa
    let rail_dev_mv = 0.5*(dev_xt + dev + abs(dev_xt - dev))*1e3
    let errs1 = chk_xt1 + chk
    echo "ratio = $&ratio"
    echo "standby_nw = $&standby_nw"
    echo "xt_pa = $&xt_pa"
    echo "xr_pa = $&xr_pa"
    echo "xt_data_pa = $&xt_data_pa"
    echo "xt_mask_pa = $&xt_mask_pa"
    echo "xt_stack_pa = $&xt_stack_pa"
    echo "xt_periph_pa = $&xt_periph_pa"
    echo "xt_sum_ratio = $&xt_sum_ratio"
    echo "xr_data_pa = $&xr_data_pa"
    echo "xr_well_pa = $&xr_well_pa"
    echo "xr_mask_pa = $&xr_mask_pa"
    echo "xr_stack_pa = $&xr_stack_pa"
    echo "xr_periph_pa = $&xr_periph_pa"
    echo "xr_sum_ratio = $&xr_sum_ratio"
    echo "data_share = $&data_share"
    echo "p_sl_pa = $&p_sl_pa"
    echo "p_wr_pa = $&p_wr_pa"
    echo "p_wl_pa = $&p_wl_pa"
    echo "p_sa_pa = $&p_sa_pa"
    echo "p_cb_pa = $&p_cb_pa"
    echo "p_mode_on_pa = $&p_mt_pa"
    echo "p_mode_off_pa = $&p_mr_pa"
    echo "vddd_x_mv = $&vddd_x_mv"
    echo "vgnd_x_mv = $&vgnd_x_mv"
    echo "vgnd_b_mv = $&vgnd_b_mv"
    echo "drift_mv = $&drift_mv"
    echo "drift_span_ms = $&drift_span_ms"
    echo "rail_dev_mv = $&rail_dev_mv"
  else
    echo "leakage: a measure failed, no figures of pass 1 printed"
  end
end

if $lk_run = 4
* PASS 2 (10x lower gmin, the same start): the ratio again, its move from pass 1's (both at full
* precision, by name from run 3's plot), and the state checks of all four runs
  set lk_fail2 = 0
  if ($?lk_plot2 = 0) or ($?lk_plot3 = 0)
    echo "leakage: pass 1's figures or run 2 were not taken"
    set lk_fail2 = 1
  else
    if ($lk_fail = 1) or ($lk_ok2 = 0)
      echo "leakage: pass 1 or run 2 failed"
      set lk_fail2 = 1
    end
  end
  if $lk_ok = 0
    set lk_fail2 = 1
  end
  if $lk_fail2 = 0
    let ratio1 = {$lk_plot3}.ratio
    let errs1_p1 = {$lk_plot3}.errs1
    let i2_dt = {$lk_plot2}.i_tile
    let chk_xt2 = {$lk_plot2}.chk
    let ratio_lowgmin = i2_dt/i_tile
    let state_errors = errs1_p1 + chk_xt2 + chk
    let gmin_move_pct = abs(ratio_lowgmin/ratio1 - 1)*100
    echo "state_errors = $&state_errors"
    echo "ratio_lowgmin = $&ratio_lowgmin"
    echo "gmin_move_pct = $&gmin_move_pct"
  else
    echo "leakage: a measure failed, no figures of pass 2 printed"
  end
end
