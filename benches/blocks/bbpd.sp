BBPD block bench

.param freq=3.2e9 per={1/freq}
.param sa=0 sb=0
.param tsrc=10p trc=10p

* supplies
vsup vdd 0 {vdd}
vline vreg 0 0.6

* refc through the kit inverters of a clock buffer
vrefsrc refsrc 0 pulse(0 {vdd} {per/2} {trc} {trc} {per/2-trc} {per})
xclk1 0 vdd refsrc refb INVx1_ASAP7_75t_L
xclk2 0 vdd refb clk INVx2_ASAP7_75t_L
Cw_refb refb 0 {cwire}

* tap 8, one edge per clk edge: early, sa, late, sb, sb
vt8src t8src 0 pwl(0 0.6
+ {0.5*per-per/8} 0.6 {0.5*per-per/8+tsrc} 0 {0.5*per-per/8+per/2} 0 {0.5*per-per/8+per/2+tsrc} 0.6
+ {1.5*per+sa} 0.6 {1.5*per+sa+tsrc} 0 {1.5*per+sa+per/2} 0 {1.5*per+sa+per/2+tsrc} 0.6
+ {2.5*per+per/8} 0.6 {2.5*per+per/8+tsrc} 0 {2.5*per+per/8+per/2} 0 {2.5*per+per/8+per/2+tsrc} 0.6
+ {3.5*per+sb} 0.6 {3.5*per+sb+tsrc} 0 {3.5*per+sb+per/2} 0 {3.5*per+sb+per/2+tsrc} 0.6
+ {4.5*per+sb} 0.6 {4.5*per+sb+tsrc} 0 {4.5*per+sb+per/2} 0 {4.5*per+sb+per/2+tsrc} 0.6)
vt8nsrc t8nsrc 0 pwl(0 0
+ {0.5*per-per/8} 0 {0.5*per-per/8+tsrc} 0.6 {0.5*per-per/8+per/2} 0.6 {0.5*per-per/8+per/2+tsrc} 0
+ {1.5*per+sa} 0 {1.5*per+sa+tsrc} 0.6 {1.5*per+sa+per/2} 0.6 {1.5*per+sa+per/2+tsrc} 0
+ {2.5*per+per/8} 0 {2.5*per+per/8+tsrc} 0.6 {2.5*per+per/8+per/2} 0.6 {2.5*per+per/8+per/2+tsrc} 0
+ {3.5*per+sb} 0 {3.5*per+sb+tsrc} 0.6 {3.5*per+sb+per/2} 0.6 {3.5*per+sb+per/2+tsrc} 0
+ {4.5*per+sb} 0 {4.5*per+sb+tsrc} 0.6 {4.5*per+sb+per/2} 0.6 {4.5*per+sb+per/2+tsrc} 0)

* tap drivers on the 0.60 V line supply, loaded for line-like edges
xdrvp 0 vreg t8src tkp INVx1_ASAP7_75t_L
xdrvn 0 vreg t8nsrc tkn INVx1_ASAP7_75t_L
Ctap_p tkp 0 {2f*cfac}
Ctap_n tkn 0 {2f*cfac}

* ammeter at the detector input
vqp tkp inp 0
vqn tkn inn 0

* measurement guard: a crossing that always comes, so a search run never fails a measure
vguard guard 0 pwl(0 0 {4.55*per} 0 {4.55*per+1p} {2*vdd})

* detector under test, loaded by a retiming flip-flop
xdut clk inp inn early vdd 0 dll_bbpd
xretime 0 vdd clk early retq DFFHQNx1_ASAP7_75t_L

.options method=trap noinit

.control
* persistent values live in the const plot
setplot const
let per = 0
let sa = 0
let sb = 0
let tstop = 0
let vd = 0
let half = 0
let fall_delay = 0
let rise_delay = 0
let skew_shift = 0
let held = 0
let al = 0
let ah = 0
let bl = 0
let bh = 0
let ul = 0
let uh = 0
let vl = 0
let vh = 0
let step = 0
let late_fall = 0
let late_rise = 0
let worst_offset = 0
let worst_window = 0
let worst_delay = 0
let worst_hysteresis = 0
let held_all = 1

foreach f 3.2e9 4.8e9
  let per = 1/$f
  alterparam freq = $f

  * far skews: nominal delays and hold through a repeated decision
  let sa = per/8
  let sb = -per/8
  let tstop = 5.3*per
  alterparam sa = $&sa
  alterparam sb = $&sb
  reset
  destroy all
  tran 0.5p $&tstop
  let vd = v(vdd)[0]
  let half = vd/2
  let tc1 = -1
  let tc2 = -1
  let tc3 = -1
  let tc4 = -1
  let tx1 = -1
  let te1 = -1
  let te3 = -1
  meas tran tc1 when v(clk)=$&half rise=2
  meas tran tc2 when v(clk)=$&half rise=3
  meas tran tc3 when v(clk)=$&half rise=4
  meas tran tc4 when v(clk)=$&half rise=5
  meas tran tx1 when v(inp)=v(inn) rise=2
  meas tran te1 when v(early)=$&half fall=1 td=$&tc1
  meas tran te3 when v(early)=$&half rise=1 td=$&tc3
  if (tc1 lt 0) | (tc2 lt 0) | (tc3 lt 0) | (tc4 lt 0) | (tx1 lt 0) | (te1 lt 0) | (te3 lt 0)
    echo "ERROR: a measure at the far skews failed"
    quit 1
  end
  let fall_delay = te1 - tc1
  let rise_delay = te3 - tc3
  let skew_shift = (tx1 - tc1) - sa
  let low_from = tc2 - per/8
  let high_from = tc4 - per/8
  let tend = tstop - 1p
  meas tran low_max max v(early) from=$&low_from to=$&tc3
  meas tran high_min min v(early) from=$&high_from to=$&tend
  let held = (low_max lt 0.1*vd) & (high_min gt 0.9*vd)

  * flip points: bisection on the pin skew from both prior decisions at once
  let al = -2p
  let ah = 2p
  let bl = -2p
  let bh = 2p
  let tstop = 4.6*per
  let step = 0
  while step lt 7
    let sa = (al + ah)/2 - skew_shift
    let sb = (bl + bh)/2 - skew_shift
    alterparam sa = $&sa
    alterparam sb = $&sb
    reset
    destroy all
    tran 1p $&tstop
    meas tran ea find v(early) when v(clk)=$&half rise=3
    meas tran eb find v(early) when v(clk)=$&half rise=5
    if ea lt half
      let ah = (al + ah)/2
    else
      let al = (al + ah)/2
    end
    if eb gt half
      let bl = (bl + bh)/2
    else
      let bh = (bl + bh)/2
    end
    let step = step + 1
  end

  * window edges: log search for the skew past each flip point where the decision stops being late
  let late_fall = 2*fall_delay
  let late_rise = 2*rise_delay
  let ul = -1.3
  let uh = 0.5
  let vl = -1.3
  let vh = 0.5
  let step = 0
  while step lt 5
    let sa = (al + ah)/2 + 1e-12*10^((ul + uh)/2) - skew_shift
    let sb = (bl + bh)/2 - 1e-12*10^((vl + vh)/2) - skew_shift
    alterparam sa = $&sa
    alterparam sb = $&sb
    reset
    destroy all
    tran 1p $&tstop
    meas tran t1 when v(clk)=$&half rise=2
    meas tran t3 when v(clk)=$&half rise=4
    let early_down = v(early) - v(guard)
    let early_up = v(early) + v(guard)
    meas tran ta when early_down=$&half fall=1 td=$&t1
    meas tran tb when early_up=$&half rise=1 td=$&t3
    let delay_a = ta - t1
    let delay_b = tb - t3
    if delay_a gt late_fall
      let ul = (ul + uh)/2
    else
      let uh = (ul + uh)/2
    end
    if delay_b gt late_rise
      let vl = (vl + vh)/2
    else
      let vh = (vl + vh)/2
    end
    let step = step + 1
  end

  * window edges, measured at the pins
  let sa = (al + ah)/2 + 1e-12*10^uh - skew_shift
  let sb = (bl + bh)/2 - 1e-12*10^vh - skew_shift
  alterparam sa = $&sa
  alterparam sb = $&sb
  reset
  destroy all
  tran 1p $&tstop
  let tc1 = -1
  let tc3 = -1
  let tx1 = -1
  let tx3 = -1
  meas tran tc1 when v(clk)=$&half rise=2
  meas tran tc3 when v(clk)=$&half rise=4
  meas tran tx1 when v(inp)=v(inn) rise=2
  meas tran tx3 when v(inp)=v(inn) rise=4
  if (tc1 lt 0) | (tc3 lt 0) | (tx1 lt 0) | (tx3 lt 0)
    echo "ERROR: a measure at the window edges failed"
    quit 1
  end
  let early_down = v(early) - v(guard)
  let early_up = v(early) + v(guard)
  meas tran te1 when early_down=$&half fall=1 td=$&tc1
  meas tran te3 when early_up=$&half rise=1 td=$&tc3
  let skew_a = (tx1 - tc1) - 1e-12*10^uh
  let skew_b = (tx3 - tc3) + 1e-12*10^vh
  let offset = (skew_a + skew_b)/2
  let hysteresis = skew_a - skew_b
  let window = (tx1 - tc1) - (tx3 - tc3)
  let late = ((te1 - tc1) gt 1.1*late_fall) | ((te3 - tc3) gt 1.1*late_rise)

  * input charge on the tap-8 rising edge near lock
  let q_from = tx1 - per/4
  let q_to = tx1 + per/4
  meas tran q_in integ i(vqp) from=$&q_from to=$&q_to
  meas tran tap_lo find v(inp) at=$&q_from
  meas tran tap_hi find v(inp) at=$&q_to
  let cin = q_in/(tap_hi - tap_lo)

  * report
  let offset_ps = 1e12*offset
  let hysteresis_ps = 1e12*hysteresis
  let window_ps = 1e12*window
  let fall_ps = 1e12*fall_delay
  let rise_ps = 1e12*rise_delay
  let cin_ff = 1e15*cin
  if $f lt 4e9
    set fn = "3g2"
  else
    set fn = "4g8"
  end
  echo "offset_ps_$fn = $&offset_ps"
  echo "hysteresis_ps_$fn = $&hysteresis_ps"
  echo "window_ps_$fn = $&window_ps"
  echo "late_at_window_edge_$fn = $&late"
  echo "clk_to_early_rise_ps_$fn = $&rise_ps"
  echo "clk_to_early_fall_ps_$fn = $&fall_ps"
  echo "early_held_$fn = $&held"
  echo "cin_ff_$fn = $&cin_ff"
  if abs(offset_ps) gt worst_offset
    let worst_offset = abs(offset_ps)
  end
  if abs(hysteresis_ps) gt worst_hysteresis
    let worst_hysteresis = abs(hysteresis_ps)
  end
  if window_ps gt worst_window
    let worst_window = window_ps
  end
  if fall_ps gt worst_delay
    let worst_delay = fall_ps
  end
  if rise_ps gt worst_delay
    let worst_delay = rise_ps
  end
  if (held eq 0) | (late eq 1)
    let held_all = 0
  end
end

echo "offset_ps = $&worst_offset"
echo "hysteresis_ps = $&worst_hysteresis"
echo "window_ps = $&worst_window"
echo "clk_to_early_ps = $&worst_delay"
echo "early_held = $&held_all"
.endc

.end
