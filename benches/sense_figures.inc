* FIGURES OF THE SENSE BENCH, read after each of its two analyses (the .control part of
* benches/sense.sp, which includes this file after the DC sweep with sense_run = 1 and after the
* transient with sense_run = 2; tests/cases/sense_figures_known.sp runs it on signals with known
* answers).
* Needs, run 1 (ML of copy B swept upward by its source vmlb): v(vdd); copy B's sense output
* (xsb.so); the branch current of vmlb (I_REF flows into the source). Run 2: v(vdd); STB (stb),
* falling once in each search; copy A's match line (mla) and MATCH (matcha), expected 1 0 1, the
* miss being search 2; the idle copies' supply sources vddc1 and vddc0; and the deck's timing, as
* variables with a unit (set before the transient): sense_s2 and sense_s3, the starts (step 0) of
* searches 2 and 3, and sense_idle_from, sense_idle_to, the window of the idle copies' current.
* Each measure goes into a name of its own: ngspice prints every measure, so a figure's name must
* come only from the lines at the end, which a failed measure stops.

if $sense_run = 1
* RUN 1: TRIP AND I_REF. The sense output must swing from above 90 % of VDD (ML at the sweep's
* start) to below 10 % (at its end) and fall through VDD/2 on the way: the trip is the ML there.
  set fail = 0
  let vv = -1
  let vv = v(vdd)[0]
  if vv le 0
    echo "sense: no supply level"
    set fail = 1
  end
  let vhalf = vv/2
  let so_first = -1
  let so_last = 10
  let so_first = v(xsb.so)[0]
  let so_last = v(xsb.so)[length(v(xsb.so)) - 1]
  if so_first < 0.9*vv
    echo "sense: the sense output does not start high in the sweep"
    set fail = 1
  end
  if so_last > 0.1*vv
    echo "sense: the sense output does not end low in the sweep"
    set fail = 1
  end
  let trip_at = -1
  meas dc trip_at find v(mlb) when v(xsb.so)=$&vhalf fall=1
  if trip_at < 0
    echo "sense: the sense output never fell through VDD/2 in the sweep"
    set fail = 1
  end
  let iref_at = -1
  meas dc iref_at find i(vmlb) at=$&trip_at
  if iref_at le 0
    echo "sense: no I_REF at the trip"
    set fail = 1
  end
  let iref_ua = iref_at*1e6
  let trip_frac = trip_at/vv
* run 1's figures as strings: run 2 makes a new current plot
  set vvs = "$&vv"
  set trips = "$&trip_at"
  set irefs = "$&iref_ua"
  set tfs = "$&trip_frac"
end

if $sense_run = 2
* RUN 2: SEARCHES AND STANDBY
  if ($?sense_s2 = 0) or ($?sense_s3 = 0) or ($?sense_idle_from = 0) or ($?sense_idle_to = 0)
    echo "sense: the deck sets no search starts or idle window"
    set fail = 1
  end
  let vv = $vvs
  let vhalf = vv/2
  let vtrip = $trips

* STB FALLS, one in each search's window
  let t_stb1 = -1
  let t_stb2 = -1
  let t_stb3 = -1
  meas tran t_stb1 when v(stb)=$&vhalf fall=1
  meas tran t_stb2 when v(stb)=$&vhalf fall=2
  meas tran t_stb3 when v(stb)=$&vhalf fall=3
  if (t_stb1 le 0) or (t_stb1 ge $sense_s2)
    echo "sense: STB fall 1 not found in search 1"
    set fail = 1
  end
  if (t_stb2 le $sense_s2) or (t_stb2 ge $sense_s3)
    echo "sense: STB fall 2 not found in search 2"
    set fail = 1
  end
  if t_stb3 le $sense_s3
    echo "sense: STB fall 3 not found in search 3"
    set fail = 1
  end

* THE MISS (search 2): the ML's first fall through the trip and MATCH's first fall through VDD/2
* after search 2 starts, each before STB falls
  let t_ml = -1
  let t_match = -1
  meas tran t_ml when v(mla)=$&vtrip fall=1 td=$sense_s2
  meas tran t_match when v(matcha)=$&vhalf fall=1 td=$sense_s2
  if (t_ml le 0) or (t_ml ge t_stb2)
    echo "sense: the miss never pulled the ML through the trip before STB fell"
    set fail = 1
  end
  if (t_match le 0) or (t_match ge t_stb2)
    echo "sense: MATCH never fell on the miss before STB fell"
    set fail = 1
  end
  let delay_ns = (t_match - t_ml)*1e9

* MATCH 100 PS BEFORE EACH STB FALL: 1 for a match, 0 for the miss; a sample between 10 and 90 %
* of VDD is wrong
  let ts1 = t_stb1 - 100p
  let ts2 = t_stb2 - 100p
  let ts3 = t_stb3 - 100p
  let m1 = -1
  let m2 = -1
  let m3 = -1
  meas tran m1 find v(matcha) at=$&ts1
  meas tran m2 find v(matcha) at=$&ts2
  meas tran m3 find v(matcha) at=$&ts3
  if (m1 < -0.5) or (m2 < -0.5) or (m3 < -0.5)
    echo "sense: MATCH not sampled"
    set fail = 1
  end
  let mid = 0.4*vv
  let errors = (abs(m1 - vhalf) lt mid) + (abs(m2 - vhalf) lt mid) + (abs(m3 - vhalf) lt mid)
  let errors = errors + ((abs(m1 - vhalf) ge mid) and (m1 lt vhalf))
  let errors = errors + ((abs(m2 - vhalf) ge mid) and (m2 gt vhalf))
  let errors = errors + ((abs(m3 - vhalf) ge mid) and (m3 lt vhalf))

* MATCH CHANGES AFTER STB FALLS: crossings of VDD/2 from each STB fall to the next search's step 0
  let bm = v(matcha) gt vhalf
  let win = ((time gt t_stb1) and (time lt $sense_s2)) or ((time gt t_stb2) and (time lt $sense_s3)) or (time gt t_stb3)
  let nm1 = length(bm) - 1
  let nm2 = length(bm) - 2
  set nm1s = "$&nm1"
  set nm2s = "$&nm2"
  let d = bm[1,$nm1s] - bm[0,$nm2s]
  let w2 = win[1,$nm1s]
  let after_stb = mean(abs(d)*w2)*length(d)

* STANDBY: the larger supply current of the idle copies over the deck's idle window
  let isb1 = 1
  let isb0 = 1
  meas tran isb1 avg i(vddc1) from=$sense_idle_from to=$sense_idle_to
  meas tran isb0 avg i(vddc0) from=$sense_idle_from to=$sense_idle_to
  if isb1 ge 0
    echo "sense: no supply current into idle copy C1"
    set fail = 1
  end
  if isb0 ge 0
    echo "sense: no supply current into idle copy C0"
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
end
