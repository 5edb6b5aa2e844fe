Divide-by-8 block bench

.param freq=4.8e9 per={1/freq}
.param trc={min(10p, per/8)}
.param q1i=0 q2i=0 q3i=0

* supplies
vsup vdd 0 {vdd}

* refc through the kit inverters of a clock buffer
vrefsrc refsrc 0 pulse(0 {vdd} {per/2} {trc} {trc} {per/2-trc} {per})
xclk1 0 vdd refsrc refb INVx1_ASAP7_75t_L
xclk2 0 vdd refb clk INVx2_ASAP7_75t_L
Cw_refb refb 0 {cwire}

* divider under test, loaded by the controller clock tree
xdut clk lclk vdd 0 dll_div8
Cload lclk 0 {4f*cfac}

* power-up state of the stage outputs; the case runs start from these with every other node at 0
.ic v(xdut.q1)={q1i*vdd} v(xdut.q2)={q2i*vdd} v(xdut.q3)={q3i*vdd}

* measurement guard: a crossing that always comes, so a search run never fails a measure
.param tguard=1n
vguard guard 0 pwl(0 0 {tguard} 0 {tguard+1p} {2*vdd})

.options method=trap noinit

.control
setplot const
let per = 0
let vd = 0
let half = 0
let tstop = 0
let worst_ratio_error = 0
let worst_ratio = 0
let worst_duty_error = 0
let fl = 0
let fh = 0
let step = 0
let pass = 0
let ftry = 0
let tmax = 0
let periods = 0

* ratio and duty from four power-up states. The count starts four cycles in, because every node
* of the bench starts at 0 and the first lclk edges after that are not periodic.
let case = 0
foreach f 3.2e9 4.8e9 4.8e9 4.8e9
  let case = case + 1
  let per = 1/$f
  let periods = 8
  if case gt 2
    let periods = 4
  end
  let tstop = (8*periods + 19)*per
  alterparam freq = $f
  alterparam tguard = $&tstop
  if case eq 1
    alterparam q1i = 0
    alterparam q2i = 0
    alterparam q3i = 0
  end
  if case eq 2
    alterparam q1i = 1
    alterparam q2i = 0
    alterparam q3i = 1
  end
  if case eq 3
    alterparam q1i = 0
    alterparam q2i = 1
    alterparam q3i = 1
  end
  if case eq 4
    alterparam q1i = 0.5
    alterparam q2i = 0.5
    alterparam q3i = 0.5
  end
  reset
  destroy all
  tran 1p $&tstop uic
  if length(v(clk)) lt 100
    echo "ERROR: the transient of case $&case did not run"
    quit 1
  end
  let vd = v(vdd)[length(v(vdd))-1]
  let half = vd/2
  let c1 = -1
  let c2 = -1
  let r1 = -1
  let rl = -1
  let rn = -1
  let fl_edge = -1
  let last = periods + 1
  let clk_last = 8*periods + 1
  let settle = 4*per
  meas tran c1 when v(clk)=$&half rise=1 td=$&settle
  meas tran c2 when v(clk)=$&half rise=$&clk_last td=$&settle
  meas tran r1 when v(lclk)=$&half rise=1 td=$&settle
  meas tran rl when v(lclk)=$&half rise=$&last td=$&settle
  let last = last - 1
  meas tran rn when v(lclk)=$&half rise=$&last td=$&settle
  meas tran fl_edge when v(lclk)=$&half fall=1 td=$&rn
  meas tran lo_max max v(lclk) from=$&r1 to=$&tstop
  meas tran lo_min min v(lclk) from=$&r1 to=$&tstop
  if (c1 lt 0) | (c2 lt 0) | (r1 lt 0) | (rl lt 0) | (rn lt 0) | (fl_edge lt 0)
    echo "ERROR: a divider measure failed in case $&case"
    quit 1
  end
  let clk_per = (c2 - c1)/(8*periods)
  let ratio = (rl - r1)/(periods*clk_per)
  let duty = 100*(fl_edge - rn)/(rl - rn)
  let swing_ok = (lo_max gt 0.9*vd) & (lo_min lt 0.1*vd)
  if swing_ok eq 0
    echo "ERROR: lclk does not swing rail to rail in case $&case"
    quit 1
  end
  echo "ratio_case$&case = $&ratio"
  echo "duty_pct_case$&case = $&duty"
  if abs(ratio - 8) ge worst_ratio_error
    let worst_ratio_error = abs(ratio - 8)
    let worst_ratio = ratio
  end
  if abs(duty - 50) gt worst_duty_error
    let worst_duty_error = abs(duty - 50)
  end
end

* highest input frequency that still divides by 8, with clk and the first stage swinging rail to rail
let fl = 4.8e9
let fh = 40e9
let step = 0
while step lt 5
  let ftry = sqrt(fl*fh)
  let per = 1/ftry
  let tstop = 44*per
  let tmax = per/100
  if tmax gt 1p
    let tmax = 1p
  end
  alterparam freq = $&ftry
  alterparam tguard = $&tstop
  reset
  destroy all
  tran $&tmax $&tstop
  if length(v(clk)) lt 100
    echo "ERROR: a frequency search transient did not run"
    quit 1
  end
  let lclk_guarded = v(lclk) + v(guard)
  let clk_guarded = v(clk) + v(guard)
  meas tran c1 when clk_guarded=$&half rise=2
  meas tran c2 when clk_guarded=$&half rise=34
  meas tran r1 when lclk_guarded=$&half rise=2
  meas tran r5 when lclk_guarded=$&half rise=5
  let ratio = (r5 - r1)/(3*(c2 - c1)/32)
  let from = tstop/2
  meas tran clk_max max v(clk) from=$&from to=$&tstop
  meas tran clk_min min v(clk) from=$&from to=$&tstop
  meas tran q1_max max v(xdut.q1) from=$&from to=$&tstop
  meas tran q1_min min v(xdut.q1) from=$&from to=$&tstop
  let swing = (clk_max gt 0.9*vd) & (clk_min lt 0.1*vd) & (q1_max gt 0.9*vd) & (q1_min lt 0.1*vd)
  let pass = (abs(ratio - 8) lt 0.01) & swing
  if pass
    let fl = ftry
  else
    let fh = ftry
  end
  let step = step + 1
end

let duty_error = worst_duty_error
let fmax_ghz = 1e-9*fl
let fmax_at_ceiling = fh gt 39.9e9
echo "ratio = $&worst_ratio"
echo "duty_error_pct = $&duty_error"
echo "fmax_ghz = $&fmax_ghz"
echo "fmax_at_search_ceiling = $&fmax_at_ceiling"
.endc

.end
