* FIGURES OF THE PATTERN BENCH, read after its transient (the .control part of benches/pattern.sp;
* tests/cases/pattern_figures_known.sp runs it on signals with known answers).
* Needs: vddt and VTILE (the tile's supply), the stimulus's status levels a_swin a_wwin a_done,
* a_err0..7, a_ns0..7, a_nw0..5 (0 or 1 V), mwl3_t (MWL3 at the tile's pin), VDDD of entry 3's
* segments 3, 2, 1, the vector vddd_collapsed (.csparam), and the currents of the tile's supply
* straps @r.xt.rsup_<type>[i] for the types sl wd sa cb arr (tools/gen_tile.py, SUPPLY).

* STATUS FROM THE STIMULUS: each bit must sit at 0 or 1 V at the end
let tl = length(time) - 1
let run_ns = time[tl] * 1e9
let done = v(a_done)[tl] gt 0.5
let undef = 0
let stim_errors = 0
let searches = 0
let writes = 0
let wt = 1
foreach b 0 1 2 3 4 5 6 7
  let lv = v(a_err$b)[tl]
  let undef = undef + (abs(lv - 0.5) lt 0.4)
  let stim_errors = stim_errors + wt * (lv gt 0.5)
  let lv = v(a_ns$b)[tl]
  let undef = undef + (abs(lv - 0.5) lt 0.4)
  let searches = searches + wt * (lv gt 0.5)
  let wt = 2 * wt
end
let wt = 1
foreach b 0 1 2 3 4 5
  let lv = v(a_nw$b)[tl]
  let undef = undef + (abs(lv - 0.5) lt 0.4)
  let writes = writes + wt * (lv gt 0.5)
  let wt = 2 * wt
end

* DESIGN REVIEW C1: where entry 3 starts all-X (VDDD of its segment 3 collapsed at the start), VDDD of
* its segments 3, 2, 1 2 ns before MWL3 first rises at the tile's pin (inside step 0 of its first
* write, after WE rises); each not collapsed is an error, and so are all three if that write never
* comes.
let c1_errors = 0
let c1_checked = v(xt.xe3s3.vddd)[0] lt vddd_collapsed
if c1_checked
  let vhalf = v(vddt)[0] / 2
  let t_mwl3 = -1
  meas tran t_mwl3 when v(mwl3_t)=$&vhalf rise=1
  if t_mwl3 lt 0
    echo "pattern: MWL3 never rose: entry 3 was not written"
    let c1_errors = 3
  else
    let t_c1 = t_mwl3 - 2e-9
    meas tran c1_vddd_s3 find v(xt.xe3s3.vddd) at=$&t_c1
    meas tran c1_vddd_s2 find v(xt.xe3s2.vddd) at=$&t_c1
    meas tran c1_vddd_s1 find v(xt.xe3s1.vddd) at=$&t_c1
    let c1_errors = (c1_vddd_s3 ge vddd_collapsed) + (c1_vddd_s2 ge vddd_collapsed) + (c1_vddd_s1 ge vddd_collapsed)
  end
end

* ENERGY from the tile's supply in the search and in the write windows (VTILE's current is negative
* while it delivers power)
let vsup = v(vddt)[0]
let ptile = -vsup * i(vtile)
let e_search = integ(ptile * (v(a_swin) gt 0.5))
let e_write = integ(ptile * (v(a_wwin) gt 0.5))
let errors = stim_errors + c1_errors

* THE SPLIT BY BLOCK TYPE: each type's supply current, read in its strap resistor from the tile's VDD
* (positive into the block), times the supply level, in the search windows. sl: search-line
* drivers; sa: sense amplifiers; cb: control buffers and the MODE_EN_N inverter; arr: the 16
* segments; wd: what remains, the word-line and write drivers. A strap's current that is missing
* or not one value a time point fails the split; split_sum_ratio is the types' sum over the
* energy from VTILE in the same windows (1 when the straps carry the whole tile).
let split_ok = 1
let split_sum = 0
foreach q sl sa cb arr wd
  let i_$q = 0
  let i_$q = @r.xt.rsup_{$q}[i]
  if length(i_$q) ne length(time)
    echo "pattern: no current of the strap xt.rsup_$q"
    let split_ok = 0
    let e_$q = 0
  else
    let e_$q = integ(vsup * i_$q * (v(a_swin) gt 0.5))
    let split_sum = split_sum + e_{$q}[tl]
  end
end

echo "run_ns = $&run_ns"
echo "done = $&done"
echo "stim_errors = $&stim_errors"
echo "c1_checked = $&c1_checked"
echo "c1_errors = $&c1_errors"
if undef gt 0
  echo "pattern: $&undef status bits sit between 0 and 1 V at the end"
  echo "errors = failed"
  echo "searches = failed"
  echo "energy_pj = failed"
  echo "write_energy_pj = failed"
  echo "energy_sl_pj = failed"
  echo "energy_sa_pj = failed"
  echo "energy_cb_pj = failed"
  echo "energy_array_pj = failed"
  echo "energy_rest_pj = failed"
  echo "split_sum_ratio = failed"
else
  echo "errors = $&errors"
  echo "searches = $&searches"
  echo "writes = $&writes"
  if searches gt 0
    let energy_pj = e_search[tl] / searches * 1e12
    echo "energy_pj = $&energy_pj"
  else
    echo "energy_pj = failed"
  end
  if (searches gt 0) and split_ok and (e_search[tl] gt 0)
    let energy_sl_pj = e_sl[tl] / searches * 1e12
    let energy_sa_pj = e_sa[tl] / searches * 1e12
    let energy_cb_pj = e_cb[tl] / searches * 1e12
    let energy_array_pj = e_arr[tl] / searches * 1e12
    let energy_rest_pj = e_wd[tl] / searches * 1e12
    let split_sum_ratio = split_sum / e_search[tl]
    echo "energy_sl_pj = $&energy_sl_pj"
    echo "energy_sa_pj = $&energy_sa_pj"
    echo "energy_cb_pj = $&energy_cb_pj"
    echo "energy_array_pj = $&energy_array_pj"
    echo "energy_rest_pj = $&energy_rest_pj"
    echo "split_sum_ratio = $&split_sum_ratio"
  else
    echo "energy_sl_pj = failed"
    echo "energy_sa_pj = failed"
    echo "energy_cb_pj = failed"
    echo "energy_array_pj = failed"
    echo "energy_rest_pj = failed"
    echo "split_sum_ratio = failed"
  end
  if writes gt 0
    let write_energy_pj = e_write[tl] / writes * 1e12
    echo "write_energy_pj = $&write_energy_pj"
  else
    echo "write_energy_pj = failed"
  end
end
