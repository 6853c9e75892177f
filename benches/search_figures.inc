* FIGURES OF THE SEARCH BENCH, read after its transient (the .control part of benches/search.sp;
* tests/cases/search_figures_known.sp runs it on signals with known answers).
* Needs: v(vdd); SLB12 at entry 2 (xt.slb12_2); STB at the sense amplifiers (xt.stb_g); MATCH0 to
* MATCH3; VGND and D of cell 4 in entry 2's segment 1 (xt.xe2s1.vgnd, xt.xe2s1.d4). The expected
* vector MATCH3..MATCH0 is 0000.
* Each measure goes into a name of its own (t_*, *_at): ngspice prints every measure, so a figure's
* name must come only from the lines at the end, which a failed measure stops.

set fail = 0
set nodelay = 0
let vv = -1
let vv = v(vdd)[0]
if vv le 0
  echo "search: no supply level"
  set fail = 1
end
let vhalf = vv/2
let v10 = vv/10

* EDGES: SLB12 at entry 2 rising through VDD/2 and 10 % of VDD, STB falling at the sense amplifiers
let t_sl = -1
let t_sl10 = -1
let t_stb = -1
meas tran t_sl when v(xt.slb12_2)=$&vhalf rise=1
meas tran t_sl10 when v(xt.slb12_2)=$&v10 rise=1
meas tran t_stb when v(xt.stb_g)=$&vhalf fall=1
if t_sl < 0
  echo "search: SLB12 at entry 2 never rose"
  set fail = 1
end
if t_sl10 < 0
  echo "search: SLB12 at entry 2 never reached 10 % of VDD"
  set fail = 1
end
if t_stb < 0
  echo "search: STB never fell at the sense amplifiers"
  set fail = 1
end

* DELAY: SLB12's edge to MATCH2's first fall through VDD/2 after it. A search that leaves MATCH2
* high is a wrong vector, counted in errors, and prints no delay_ns.
let t_m2 = -1
let after_sl = time gt t_sl
let m2min = vecmin(v(match2) + 10*(1 - after_sl))
if m2min < vhalf
  meas tran t_m2 when v(match2)=$&vhalf fall=1 td=$&t_sl
end
if t_m2 le t_sl
  echo "search: MATCH2 never fell after the search-line edge"
  set nodelay = 1
end
let delay_ns = (t_m2 - t_sl)*1e9

* LEVELS AT THE SEARCH-LINE EDGE: SLB12 1 ns after it, D of the missing cell and the boundary VGND
* at it, the same VGND 100 ps before SLB12 reaches 10 % of VDD and at 1.9 ns (before BYP rises)
let t_sl1 = t_sl + 1n
let t_pre = t_sl10 - 100p
let slb_1ns_at = -1
let d4_edge_at = -1
let vgnd_edge_at = -1
let vgnd_idle_at = -1
let vgnd_pre_at = -1
meas tran slb_1ns_at find v(xt.slb12_2) at=$&t_sl1
meas tran d4_edge_at find v(xt.xe2s1.d4) at=$&t_sl
meas tran vgnd_edge_at find v(xt.xe2s1.vgnd) at=$&t_sl
meas tran vgnd_idle_at find v(xt.xe2s1.vgnd) at=1.9n
meas tran vgnd_pre_at find v(xt.xe2s1.vgnd) at=$&t_pre
if slb_1ns_at < -0.5
  set fail = 1
end
if d4_edge_at < -0.5
  set fail = 1
end
if vgnd_edge_at < -0.5
  set fail = 1
end
if vgnd_idle_at < -0.5
  set fail = 1
end
if vgnd_pre_at < -0.5
  set fail = 1
end
let compare_gate_v = slb_1ns_at
let data_gate_v = d4_edge_at
let vgnd_b_mv = vgnd_edge_at*1e3
let vgnd_b_idle_mv = vgnd_idle_at*1e3
let vgnd_b_pre_mv = vgnd_pre_at*1e3

* MATCH VECTOR 100 PS BEFORE STB FALLS: each bit not 0 is an error, and so is a bit between 10 and
* 90 % of VDD; then every crossing of VDD/2 after STB falls
let t_s = t_stb - 100p
let errors = 0
foreach k 0 1 2 3
  let mk = -1
  meas tran mk find v(match$k) at=$&t_s
  if mk < -0.5
    echo "search: MATCH$k not sampled"
    set fail = 1
  end
  if abs(mk - vhalf) lt 0.4*vv
    echo "search: MATCH$k between levels when sampled"
    let errors = errors + 1
  else
    let errors = errors + (mk gt vhalf)
  end
  let bm = v(match$k) gt vhalf
  let win = time gt t_stb
  let nm1 = length(bm) - 1
  let nm2 = length(bm) - 2
  set nm1s = "$&nm1"
  set nm2s = "$&nm2"
  let dd = bm[1,$nm1s] - bm[0,$nm2s]
  let w2 = win[1,$nm1s]
  let errors = errors + mean(abs(dd)*w2)*length(dd)
end

if $fail = 0
  if $nodelay = 0
    echo "delay_ns = $&delay_ns"
  end
  echo "errors = $&errors"
  echo "compare_gate_v = $&compare_gate_v"
  echo "data_gate_v = $&data_gate_v"
  echo "vgnd_b_mv = $&vgnd_b_mv"
  echo "vgnd_b_pre_mv = $&vgnd_b_pre_mv"
  echo "vgnd_b_idle_mv = $&vgnd_b_idle_mv"
else
  echo "search: a measure failed, no figures printed"
end
