* FIGURES OF THE STACK BENCH, read after its transient (the .control part of benches/stack.sp;
* tests/cases/stack_figures_known.sp runs it on signals with known answers).
* Needs: v(vdd); SLB at copies A and B (slba, slbb), rising after 1 ns; A's match line (mla); the
* branch currents of the sources that hold B's and C's match lines at the trip and D's at VDD
* (vmlb, vmlc, vmld), read at 4.9 ns. A line pulled down draws current out of its source (a
* negative branch current), I_REF pushes current into C's.
* Each measure goes into a name of its own: ngspice prints every measure, so a figure's name must
* come only from the lines at the end, which a failed measure stops.

set fail = 0
set noml = 0
let vv = -1
let vv = v(vdd)[0]
if vv le 0
  echo "stack: no supply level"
  set fail = 1
end
let vhalf = vv/2
let vtrip = 0.65*vv

* EDGES: SLB at A and at B rising through VDD/2 after 1 ns
let t_sl = -1
let t_slb = -1
meas tran t_sl when v(slba)=$&vhalf rise=1 td=1n
meas tran t_slb when v(slbb)=$&vhalf rise=1 td=1n
if t_sl < 0
  echo "stack: SLB at A never rose"
  set fail = 1
end
if t_slb < 0
  echo "stack: SLB at B never rose"
  set fail = 1
end

* THE RACE (A): the match line's first fall through 0.65 VDD after SLB's edge. A line that does not
* fall after the edge lost the race: no ml_fall_ns.
let t_ml = -1
if t_sl > 0
  meas tran t_ml when v(mla)=$&vtrip fall=1 td=$&t_sl
end
if t_ml le t_sl
  echo "stack: A's match line never fell through 0.65 VDD after the search-line edge"
  set noml = 1
end
let ml_fall_ns = (t_ml - t_sl)*1e9

* GATE OF THE COMPARE DEVICE (B): SLB 1 ns after its edge
let t_gate = t_slb + 1n
let slbb_1ns_at = -1
meas tran slbb_1ns_at find v(slbb) at=$&t_gate
if slbb_1ns_at < -0.5
  set fail = 1
end

* CURRENTS AT 4.9 NS: out of B's line (I_pd), into C's (I_REF), out of D's (one care stack idle)
let ipd_a = 1
let iref_a = -1
let leak_a = 1
meas tran ipd_a find i(vmlb) at=4.9n
meas tran iref_a find i(vmlc) at=4.9n
meas tran leak_a find i(vmld) at=4.9n
if ipd_a ge 0
  echo "stack: no pull-down current out of B's match line"
  set fail = 1
end
if iref_a le 0
  echo "stack: no I_REF into C's match line"
  set fail = 1
end
if leak_a ge 0
  echo "stack: no leakage out of D's match line"
  set fail = 1
end

let compare_gate_v = slbb_1ns_at
let ipd_ua = -ipd_a*1e6
let iref_ua = iref_a*1e6
let need_ua = 105e-15*0.35*vv/2e-9*1e6
let race_margin_ua = ipd_ua - iref_ua - need_ua
let ipd_over_iref = ipd_ua/iref_ua
let stack_leak_pa = -leak_a*1e12
let iref_over_leak32 = iref_ua*1e6/(32*stack_leak_pa)

if $fail = 0
  echo "compare_gate_v = $&compare_gate_v"
  echo "ipd_ua = $&ipd_ua"
  echo "iref_ua = $&iref_ua"
  if $noml = 0
    echo "ml_fall_ns = $&ml_fall_ns"
  end
  echo "need_ua = $&need_ua"
  echo "race_margin_ua = $&race_margin_ua"
  echo "ipd_over_iref = $&ipd_over_iref"
  echo "stack_leak_pa = $&stack_leak_pa"
  echo "iref_over_leak32 = $&iref_over_leak32"
else
  echo "stack: a measure failed, no figures printed"
end
