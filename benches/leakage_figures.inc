* FIGURES OF THE LEAKAGE BENCH, read after each of its two passes (the .control part of
* benches/leakage.sp, which includes this file after pass 1 with lk_pass = 1 and after pass 2 with
* lk_pass = 2; tests/cases/leakage_figures_known.sp runs it on signals with known answers).
* Needs: v(vdd_t) (VDD); the branch currents of the tiles' supply sources vdt (XT, mode control on)
* and vdr (XR, held off) and of the companions' sources vcc_d vcc_v vcc_m vcx_d vcx_v vcx_m vmo1 vmo0
* vsa_v vsa_m vsb_v vsb_m vp_sl vp_wr vp_wl vp_sa vp_cb vp_mt vp_mr (negative: a source delivers);
* the state checks chk_xt and chk_xr (1 mV for each stored node on the wrong side, tools/ic_push.py);
* the rails VDDD and VGND of each segment in lk_gated (XT's all-X segments) and lk_bnd (XT's
* boundary segment); the mask nodes m<i> mb<i> of each segment in lk_segs and the data nodes d<i>
* db<i> of each segment in lk_on (the segments whose data rail is on), for each cell i in lk_cells.
* lk_tstop is each pass's end time (s). The bench sets these lists whole; the known-answer deck sets
* short ones.
* Figures are taken at each pass's last point; drift_mv over its last ten steps.
* A measure that fails (a source or node missing, a pass that stopped early or made no new plot, a
* supply or a component of the split that draws no current, a state check that is no count) prints
* a line and none of its pass's figures; pass 2 prints none when pass 1 failed.

if $lk_pass = 1
* PASS 1: totals, ratio, the split by component, rail levels and drift, stored nodes from their rails
  set lk_fail = 0
  set lk_plot1 = "$curplot"
  let n = 0
  let n = length(time)
  let tend = -1
  if n > 10
    let tend = time[n-1]
  else
    echo "leakage: pass 1 has fewer than 11 points"
    set lk_fail = 1
  end
  if tend < $lk_tstop*(1 - 1e-6)
    echo "leakage: pass 1 stopped before $lk_tstop s"
    set lk_fail = 1
  end
  let vd = -1
  let vd = v(vdd_t)[0]
  if vd le 0
    echo "leakage: no supply level"
    set lk_fail = 1
  end
* SUPPLY CURRENTS at the last point, pA, into i_<source less its v>
  foreach q dt dr cc_d cc_v cc_m cx_d cx_v cx_m mo1 mo0 sa_v sa_m sb_v sb_m p_sl p_wr p_wl p_sa p_cb p_mt p_mr
    let i_{$q} = 1e30
    let i_{$q} = -v{$q}#branch[n-1]*1e12
    if i_$q > 1e29
      echo "leakage: no current of source v{$q} in pass 1"
      set lk_fail = 1
    end
  end
  if (i_dt le 0) or (i_dr le 0)
    echo "leakage: a tile's supply source delivers no current in pass 1"
    set lk_fail = 1
  end
  let xt_pa = i_dt
  let xr_pa = i_dr
  let ratio = xt_pa/xr_pa
  let standby_nw = xt_pa*vd*1e-3
* THE SPLIT: companions times the counts of the table. XT: 9 all-care segments (72 care cells),
* 1 boundary (4 care, 4 X), 6 all-X; XR: 76 care cells and 52 X cells, all on VDDD = VDD and
* VGND = 0. A care cell's data cell is its VDDD current and its VDD current less a care mask cell
* (the n-well); an all-X segment's data cells are its VDD current less eight X mask cells.
* Periphery: 32 sl_driver, 32 wr_driver, 8 wl_driver, 4 ml_sa, the five control buffers (one
* source), MODE_EN's buffer and inverter at MODE_EN = 1 (XT) or 0 (XR).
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
  let xr_sum_ratio = (xr_data_pa + xr_mask_pa + xr_stack_pa + xr_periph_pa)/xr_pa
  let data_share = xr_data_pa/xr_pa
  foreach c xt_data_pa xt_mask_pa xt_stack_pa xt_periph_pa xr_data_pa xr_well_pa xr_mask_pa xr_stack_pa xr_periph_pa p_sl_pa p_wr_pa p_wl_pa p_sa_pa p_cb_pa p_mt_pa p_mr_pa
    if $c le 0
      echo "leakage: {$c} draws no current in pass 1"
      set lk_fail = 1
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
      echo "leakage: no VDDD or VGND of {$s} in pass 1"
      set lk_fail = 1
    else
      let lv_vx = lv_vx + x
      let lv_gx = lv_gx + y
    end
    let k_g = k_g + 1
  end
  if k_g = 0
    echo "leakage: no all-X segment listed"
    set lk_fail = 1
    let k_g = 1
  end
  let vddd_x_mv = lv_vx/k_g*1e3
  let vgnd_x_mv = lv_gx/k_g*1e3
  let lv_gb = 1e30
  let lv_gb = v({$lk_bnd}.vgnd)[n-1]
  if lv_gb > 1e29
    echo "leakage: no VGND of $lk_bnd in pass 1"
    set lk_fail = 1
  end
  let vgnd_b_mv = lv_gb*1e3
  let drift = 0
  foreach s $lk_gated $lk_bnd
    foreach r vddd vgnd
      let x = -1
      let x = abs(v({$s}.{$r})[n-1] - v({$s}.{$r})[n9])
      if x < 0
        echo "leakage: no {$r} of {$s} over the last ten steps of pass 1"
        set lk_fail = 1
      end
      if x > drift
        let drift = x
      end
    end
  end
  let drift_mv = drift*1e3
* STORED NODES: the largest distance of a stored node from its nearer rail (below VSS and above VDD
* count too); mask nodes in every segment, data nodes where the data rail is on
  let dev = 0
  foreach s $lk_segs
    foreach i $lk_cells
      foreach nd m mb
        let y = 1e30
        let y = v({$s}.{$nd}{$i})[n-1]
        if y > 1e29
          echo "leakage: stored node {$s}.{$nd}{$i} not found in pass 1"
          set lk_fail = 1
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
          echo "leakage: stored node {$s}.{$nd}{$i} not found in pass 1"
          set lk_fail = 1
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
  let rail_dev_mv = dev*1e3
* STATE CHECK at the end: each of chk_xt and chk_xr a whole number of mV, not negative
  let c_xt = -1
  let c_xr = -1
  let c_xt = v(chk_xt)[n-1]*1e3
  let c_xr = v(chk_xr)[n-1]*1e3
  if (c_xt < -1e-3) or (c_xr < -1e-3) or (abs(c_xt - floor(c_xt + 0.5)) > 0.01) or (abs(c_xr - floor(c_xr + 0.5)) > 0.01)
    echo "leakage: a state check of pass 1 is missing or no count"
    set lk_fail = 1
  end
  let errs1 = c_xt + c_xr
  if $lk_fail = 0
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

if $lk_pass = 2
* PASS 2 (10x lower gmin, the same start): the ratio again, its move from pass 1's (both at full
* precision, from pass 1's plot), and the state checks of both passes
  set lk_fail2 = 0
  if $?lk_plot1 = 0
    echo "leakage: pass 1's figures were not taken"
    set lk_fail2 = 1
    set lk_plot1 = "none"
  else
    if $lk_fail = 1
      echo "leakage: pass 1 failed"
      set lk_fail2 = 1
    end
  end
  strcmp lk_same "$lk_plot1" "$curplot"
  if $lk_same = 0
    echo "leakage: no new plot for pass 2"
    set lk_fail2 = 1
  end
  let n2 = 0
  let n2 = length(time)
  let tend2 = -1
  if n2 > 0
    let tend2 = time[n2-1]
  end
  if tend2 < $lk_tstop*(1 - 1e-6)
    echo "leakage: pass 2 stopped before $lk_tstop s"
    set lk_fail2 = 1
  end
  let i2_dt = 1e30
  let i2_dr = 1e30
  let i2_dt = -vdt#branch[n2-1]*1e12
  let i2_dr = -vdr#branch[n2-1]*1e12
  if (i2_dt > 1e29) or (i2_dr > 1e29) or (i2_dt le 0) or (i2_dr le 0)
    echo "leakage: a tile's supply source is missing or delivers no current in pass 2"
    set lk_fail2 = 1
    let i2_dr = 1
  end
  let c2_xt = -1
  let c2_xr = -1
  let c2_xt = v(chk_xt)[n2-1]*1e3
  let c2_xr = v(chk_xr)[n2-1]*1e3
  if (c2_xt < -1e-3) or (c2_xr < -1e-3) or (abs(c2_xt - floor(c2_xt + 0.5)) > 0.01) or (abs(c2_xr - floor(c2_xr + 0.5)) > 0.01)
    echo "leakage: a state check of pass 2 is missing or no count"
    set lk_fail2 = 1
  end
  let ratio1 = -1
  let errs1_p1 = -1
  let ratio1 = {$lk_plot1}.ratio
  let errs1_p1 = {$lk_plot1}.errs1
  if (ratio1 le 0) or (errs1_p1 < 0)
    echo "leakage: no ratio or state check of pass 1"
    set lk_fail2 = 1
    let ratio1 = 1
  end
  let ratio_lowgmin = i2_dt/i2_dr
  let state_errors = errs1_p1 + c2_xt + c2_xr
  let gmin_move_pct = abs(ratio_lowgmin/ratio1 - 1)*100
  if $lk_fail2 = 0
    echo "state_errors = $&state_errors"
    echo "ratio_lowgmin = $&ratio_lowgmin"
    echo "gmin_move_pct = $&gmin_move_pct"
  else
    echo "leakage: a measure failed, no figures of pass 2 printed"
  end
end
