False-lock detector block bench

.param freq=3.2e9 per={1/freq}
.param dt=1.0 mode=0
.param tsrc=10p trc=10p

* tap k rises k*D/8 after tap 0, which rises with refc; mode 1 makes taps 2, 3 and 5 toggle every cycle,
* a quarter period after each refc edge
.param tp2={per/2 + (2*dt/8 - floor(2*dt/8))*per}
.param tp3={per/2 + (3*dt/8 - floor(3*dt/8))*per}
.param tp5={per/2 + (5*dt/8 - floor(5*dt/8))*per}
.param tp8={per/2 + (dt - floor(dt))*per}
.param td2={mode*0.75*per + (1-mode)*tp2}
.param td3={mode*0.75*per + (1-mode)*tp3}
.param td5={mode*0.75*per + (1-mode)*tp5}
.param ptap={(1+mode)*per}

* supplies
vsup vdd 0 {vdd}
vline vreg 0 0.6

* refc through the kit inverters of a clock buffer
vrefsrc refsrc 0 pulse(0 {vdd} {per/2} {trc} {trc} {per/2-trc} {per})
xclk1 0 vdd refsrc refb INVx1_ASAP7_75t_L
xclk2 0 vdd refb clk INVx2_ASAP7_75t_L
Cw_refb refb 0 {cwire}

* taps from the kit inverters on the 0.60 V line supply, loaded for line-like edges
vs2 s2 0 pulse(0.6 0 {td2} {tsrc} {tsrc} {ptap/2-tsrc} {ptap})
vs3 s3 0 pulse(0.6 0 {td3} {tsrc} {tsrc} {ptap/2-tsrc} {ptap})
vs5 s5 0 pulse(0.6 0 {td5} {tsrc} {tsrc} {ptap/2-tsrc} {ptap})
vs8 s8 0 pulse(0 0.6 {tp8-per/2} {tsrc} {tsrc} {per/2-tsrc} {per})
xd2 0 vreg s2 tk2 INVx1_ASAP7_75t_L
xd3 0 vreg s3 t3 INVx1_ASAP7_75t_L
xd5 0 vreg s5 t5 INVx1_ASAP7_75t_L
xd8 0 vreg s8 t8 INVx1_ASAP7_75t_L
Ct2 tk2 0 {2f*cfac}
Ct3 t3 0 {2f*cfac}
Ct5 t5 0 {2f*cfac}
Ct8 t8 0 {2f*cfac}

* ammeter at one flip-flop D pin
vq2 tk2 t2 0

* detector under test. Each output drives the D input stage of a retiming flip-flop, which in
* DFFHQNx1 is an inverter of three fins a side, so a kit INVx1 stands in for the whole flip-flop.
xdut clk t2 t3 t5 q2 q3 q5 vdd 0 dll_fld
xact t8 act vdd 0 dll_act
xr2 0 vdd q2 r2 INVx1_ASAP7_75t_L
xr3 0 vdd q3 r3 INVx1_ASAP7_75t_L
xr5 0 vdd q5 r5 INVx1_ASAP7_75t_L
xract 0 vdd act ract INVx1_ASAP7_75t_L

* Start state of the activity toggles: every output low with its internal nodes consistent, so the
* first tap-8 edge carries through all five. Without it the toggles start from all nodes at 0 and take
* tens of cycles to settle at ss and -40 C.
.ic v(xact.c1)=0 v(xact.a1n)={vdd} v(xact.a1m)={vdd} v(xact.a1s1)={vdd}
.ic v(xact.c2)=0 v(xact.a2n)={vdd} v(xact.a2m)={vdd} v(xact.a2s1)={vdd}
.ic v(xact.c3)=0 v(xact.a3n)={vdd} v(xact.a3m)={vdd} v(xact.a3s1)={vdd}
.ic v(xact.c4)=0 v(xact.a4n)={vdd} v(xact.a4m)={vdd} v(xact.a4s1)={vdd}
.ic v(xact.c5)=0 v(xact.a5n)={vdd} v(xact.a5m)={vdd} v(xact.a5s1)={vdd}

* The TSPC toggles leave nodes with no DC path, so the operating point does not converge at every
* corner; every run starts from the state above with all other nodes at 0 (uic) and reads only after
* the first edges.
.options method=trap noinit

.control
setplot const
let per = 0
let vd = 0
let half = 0
let tstop = 0
let errors = 0
let points = 0
let region = 0
let expected = 0
let worst_cq = 0
let cin_dff = 0
let act_half_cycles = 0
let ratio = 0
let index = 0

* decoded region over D/T: -1 too short, 0 window, 1 too long
* The sweep only reads logic levels, so it runs with a 2 ps step, still over 100 a cycle.
compose dts values 0.5 0.9 1.15 1.5 1.9
foreach f 3.2e9 4.8e9
  let per = 1/$f
  let tstop = 2*per
  alterparam freq = $f
  alterparam mode = 0
  if $f lt 4e9
    set fn = "3g2"
  else
    set fn = "4g8"
  end
  let index = 0
  while index lt length(dts)
    let ratio = dts[index]
    alterparam dt = $&ratio
    reset
    destroy all
    tran 2p $&tstop uic
    if length(v(clk)) lt 100
      echo "ERROR: a sweep transient did not run"
      quit 1
    end
    let vd = v(vdd)[length(v(vdd))-1]
    let half = vd/2
    let tread = 1.95*per
    meas tran v2 find v(q2) at=$&tread
    meas tran v3 find v(q3) at=$&tread
    meas tran v5 find v(q5) at=$&tread
    let b2 = v2 gt half
    let b3 = v3 gt half
    let b5 = v5 gt half
    let region = -1
    if b5
      let region = 0
    end
    if b2 | b3
      let region = 1
    end
    let x2 = 2*ratio/8 - floor(2*ratio/8)
    let x3 = 3*ratio/8 - floor(3*ratio/8)
    let x5 = 5*ratio/8 - floor(5*ratio/8)
    let expected = -1
    if x5 gt 0.5
      let expected = 0
    end
    if (x2 gt 0.5) | (x3 gt 0.5)
      let expected = 1
    end
    if region ne expected
      let errors = errors + 1
    end
    let points = points + 1
    let code = floor(100*ratio + 0.5)
    let bits = 100*b2 + 10*b3 + b5
    echo "q2q3q5_{$fn}_dt{$&code} = $&bits"
    echo "region_{$fn}_dt{$&code} = $&region"
    let index = index + 1
  end
end

* flip-flop clk-to-q and D pin charge at 4.8 GHz, taps 2, 3 and 5 toggling every cycle
let per = 1/4.8e9
let tstop = 3.9*per
alterparam freq = 4.8e9
alterparam mode = 1
alterparam dt = 1
reset
destroy all
tran 1p $&tstop uic
if length(v(clk)) lt 100
  echo "ERROR: the clk-to-q transient did not run"
  quit 1
end
let vd = v(vdd)[length(v(vdd))-1]
let half = vd/2
let c3 = -1
let c4 = -1
let e2 = -1
meas tran c3 when v(clk)=$&half rise=3
meas tran c4 when v(clk)=$&half rise=4
meas tran e2 when v(t2)=0.3 rise=2
if (c3 lt 0) | (c4 lt 0) | (e2 lt 0)
  echo "ERROR: a clock or tap edge is missing"
  quit 1
end
foreach q q2 q3 q5
  let d3 = -1
  let d4 = -1
  meas tran d3 when v($q)=$&half cross=1 td=$&c3
  meas tran d4 when v($q)=$&half cross=1 td=$&c4
  if (d3 lt 0) | (d4 lt 0)
    echo "ERROR: $q did not follow its tap"
    quit 1
  end
  let cq = d3 - c3
  if d4 - c4 gt cq
    let cq = d4 - c4
  end
  let cq_ps = 1e12*cq
  echo "clk_to_q_ps_$q = $&cq_ps"
  if cq_ps gt worst_cq
    let worst_cq = cq_ps
  end
end
let q_from = e2 - per/4
let q_to = e2 + per/4
meas tran q_d integ i(vq2) from=$&q_from to=$&q_to
meas tran lo find v(t2) at=$&q_from
meas tran hi find v(t2) at=$&q_to
let cin_dff = 1e15*q_d/(hi - lo)

* activity divider at 4.8 GHz; it checks function only, so a 2 ps step serves here too.
* Every node starts at 0, so the count starts two cycles in and two act edges can take 66 cycles.
let tstop = 68*per
reset
destroy all
tran 2p $&tstop uic
if length(v(act)) lt 100
  echo "ERROR: the activity transient did not run"
  quit 1
end
let a1 = -1
let a2 = -1
let settle = 2*per
meas tran a1 when v(act)=$&half cross=1 td=$&settle
meas tran a2 when v(act)=$&half cross=2 td=$&settle
if (a1 lt 0) | (a2 lt 0)
  echo "ERROR: act did not toggle twice"
  quit 1
end
* The first counted edge can still carry start-up ripple delay, so the count is rounded to whole cycles.
let act_half_cycles = floor((a2 - a1)/per + 0.5)

echo "region_errors = $&errors"
echo "region_points = $&points"
echo "clk_to_q_ps = $&worst_cq"
echo "act_half_period_cycles = $&act_half_cycles"
echo "cin_dff_d_ff = $&cin_dff"
.endc

.end
