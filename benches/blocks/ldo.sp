* dll_ldo bench: regulator under the whole IP's load at 4.8 and 3.2 GHz
.options method=trap
.include ../loads/analog_fixed.sp

.param per=208.333p edge=15p
.param coarse=8 fine=50

vdd vdd 0 {vdd}
vdd_ck vdd_ck 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vdd_ldo vdd_ldo 0 {vdd}
vdd_line vdd_line 0 {vdd}
vdd_dig vdd_dig 0 {vdd}
vvref vref 0 0.6
iiref iref 0 20u

* clock through kit inverters
vckp ckp_src 0 pulse(0 {vdd} 0.1n {edge} {edge} {per/2-edge} {per})
vckn ckn_src 0 pulse({vdd} 0 0.1n {edge} {edge} {per/2-edge} {per})
xckp1 0 vdd ckp_src ckp_mid INVx2_ASAP7_75t_L
xckp2 0 vdd ckp_mid ckp INVx4_ASAP7_75t_L
xckn1 0 vdd ckn_src ckn_mid INVx2_ASAP7_75t_L
xckn2 0 vdd ckn_mid ckn INVx4_ASAP7_75t_L
Cw_ckp_mid ckp_mid 0 {cwire}
Cw_ckn_mid ckn_mid 0 {cwire}

.ic v(vdd)={vdd} v(vref)=0.6

.save v(refp) v(refn) v(t8p) v(t8n) v(vreg) v(xldo.vrep) @n.xldo.nmain[ids] @n.xldo.nrep[ids]

.control
* The starting state comes from a deck of its own: the DAC and the regulator with DC loads on vreg
* and on the replica node, because a DCVSL line at rest draws nothing and the whole IP has no
* operating point. Its fine banks and flip-flops leave no DC operating point at ff either, so the
* deck runs from rest with the clock stopped for 30 ns. It takes the corner's models and cells
* from the head of this run's deck, which signoff writes as run.sp.
shell grep -m 1 -B 1000 cells.spice run.sp | tee ldo_op.cir | wc -l | tail -n 0
shell echo .include ldo_op_body.inc | tee -a ldo_op.cir | wc -l | tail -n 0
shell echo .end | tee -a ldo_op.cir | wc -l | tail -n 0

* codes near lock, by corner
let vsupply = @vdd[dc]
set coarse48 = 9
set fine48 = 32
set coarse32 = 2
set fine32 = 32
if vsupply < 0.68
  set coarse48 = 8
end
if vsupply > 0.72
  set coarse48 = 11
  set coarse32 = 0
end

foreach ghz 4.8 3.2
  if $ghz > 4
    set label = "4g8"
    set period = 208.333e-12
    set coarse = $coarse48
    set fine = $fine48
  else
    set label = "3g2"
    set period = 312.5e-12
    set coarse = $coarse32
    set fine = $fine32
  end

  * Loads of 28 fF a stage at vref, near what a switching stage draws. They and iref ramp
  * up, and the step stays at 5 ps, to avoid "timestep too small" at iref.
  echo vdd vdd 0 $&vsupply > ldo_op_body.inc
  echo ven en 0 $&vsupply >> ldo_op_body.inc
  echo vrefp refp 0 $&vsupply >> ldo_op_body.inc
  echo vrefn refn 0 0 >> ldo_op_body.inc
  echo vvref vref 0 0.6 >> ldo_op_body.inc
  echo iiref iref 0 pwl(0 0 100p 20u) >> ldo_op_body.inc
  let code = $coarse
  let level = vsupply*(floor(code/1)-2*floor(code/2))
  echo vc0 cd0 0 $&level >> ldo_op_body.inc
  let level = vsupply*(floor(code/2)-2*floor(code/4))
  echo vc1 cd1 0 $&level >> ldo_op_body.inc
  let level = vsupply*(floor(code/4)-2*floor(code/8))
  echo vc2 cd2 0 $&level >> ldo_op_body.inc
  let level = vsupply*(floor(code/8)-2*floor(code/16))
  echo vc3 cd3 0 $&level >> ldo_op_body.inc
  let level = vsupply*(floor(code/16)-2*floor(code/32))
  echo vc4 cd4 0 $&level >> ldo_op_body.inc
  let code = $fine
  let level = vsupply*(floor(code/1)-2*floor(code/2))
  echo vf0 f0 0 $&level >> ldo_op_body.inc
  let level = vsupply*(floor(code/2)-2*floor(code/4))
  echo vf1 f1 0 $&level >> ldo_op_body.inc
  let level = vsupply*(floor(code/4)-2*floor(code/8))
  echo vf2 f2 0 $&level >> ldo_op_body.inc
  let level = vsupply*(floor(code/8)-2*floor(code/16))
  echo vf3 f3 0 $&level >> ldo_op_body.inc
  let level = vsupply*(floor(code/16)-2*floor(code/32))
  echo vf4 f4 0 $&level >> ldo_op_body.inc
  let level = vsupply*(floor(code/32)-2*floor(code/64))
  echo vf5 f5 0 $&level >> ldo_op_body.inc
  echo xdac iref cd0 cd1 cd2 cd3 cd4 en vbn vdd 0 dll_dac >> ldo_op_body.inc
  echo xldo vdd vref vbn refp refn f0 f1 f2 f3 f4 f5 en vreg 0 dll_ldo >> ldo_op_body.inc
  let stage = 28e-15*0.6/$period
  let load = 9*stage
  echo iline vreg 0 pwl(0 0 2n $&load) >> ldo_op_body.inc
  let load = 3*stage
  echo ibranch xldo.vrep 0 pwl(0 0 2n $&load) >> ldo_op_body.inc
  source ldo_op.cir
  tran 2p 30n 0 5p uic
  let last = length(v(vreg)) - 1
  let node = v(xldo.gate)[last]
  set ic_ldo_gate = "$&node"
  let node = v(xldo.vrep)[last]
  set ic_ldo_vrep = "$&node"
  let node = v(xldo.vrep_zero)[last]
  set ic_ldo_vrep_zero = "$&node"
  let node = v(xldo.dfb)[last]
  set ic_ldo_dfb = "$&node"
  let node = v(xldo.dref)[last]
  set ic_ldo_dref = "$&node"
  let node = v(xldo.nmir)[last]
  set ic_ldo_nmir = "$&node"
  let node = v(xldo.tail)[last]
  set ic_ldo_tail = "$&node"
  let node = v(xldo.tail_en)[last]
  set ic_ldo_tail_en = "$&node"
  let node = v(xdac.vddf)[last]
  set ic_dac_vddf = "$&node"
  let node = v(xdac.enb)[last]
  set ic_dac_enb = "$&node"
  let node = v(xdac.pm)[last]
  set ic_dac_pm = "$&node"
  let node = v(xdac.m0)[last]
  set ic_dac_m0 = "$&node"
  let node = v(xdac.s0)[last]
  set ic_dac_s0 = "$&node"
  let node = v(xdac.m1)[last]
  set ic_dac_m1 = "$&node"
  let node = v(xdac.s1)[last]
  set ic_dac_s1 = "$&node"
  let node = v(xdac.m2)[last]
  set ic_dac_m2 = "$&node"
  let node = v(xdac.s2)[last]
  set ic_dac_s2 = "$&node"
  let node = v(xdac.m3)[last]
  set ic_dac_m3 = "$&node"
  let node = v(xdac.s3)[last]
  set ic_dac_s3 = "$&node"
  let node = v(xdac.m4)[last]
  set ic_dac_m4 = "$&node"
  let node = v(xdac.s4)[last]
  set ic_dac_s4 = "$&node"
  let node = v(xdac.t1)[last]
  set ic_dac_t1 = "$&node"
  let node = v(xdac.vddt)[last]
  set ic_dac_vddt = "$&node"
  let node = v(xdac.enh)[last]
  set ic_dac_enh = "$&node"
  let node = v(vreg)[last]
  set ic_vreg = "$&node"
  let node = v(vbn)[last]
  set ic_vbn = "$&node"
  let node = v(iref)[last]
  set ic_iref = "$&node"

  * The starting-state deck is now circuit 1 and this bench circuit 2.
  setcirc 2
  alterparam ic_ldo_gate=$ic_ldo_gate
  alterparam ic_ldo_vrep=$ic_ldo_vrep
  alterparam ic_ldo_vrep_zero=$ic_ldo_vrep_zero
  alterparam ic_ldo_dfb=$ic_ldo_dfb
  alterparam ic_ldo_dref=$ic_ldo_dref
  alterparam ic_ldo_nmir=$ic_ldo_nmir
  alterparam ic_ldo_tail=$ic_ldo_tail
  alterparam ic_ldo_tail_en=$ic_ldo_tail_en
  alterparam ic_dac_vddf=$ic_dac_vddf
  alterparam ic_dac_enb=$ic_dac_enb
  alterparam ic_dac_pm=$ic_dac_pm
  alterparam ic_dac_m0=$ic_dac_m0
  alterparam ic_dac_s0=$ic_dac_s0
  alterparam ic_dac_m1=$ic_dac_m1
  alterparam ic_dac_s1=$ic_dac_s1
  alterparam ic_dac_m2=$ic_dac_m2
  alterparam ic_dac_s2=$ic_dac_s2
  alterparam ic_dac_m3=$ic_dac_m3
  alterparam ic_dac_s3=$ic_dac_s3
  alterparam ic_dac_m4=$ic_dac_m4
  alterparam ic_dac_s4=$ic_dac_s4
  alterparam ic_dac_t1=$ic_dac_t1
  alterparam ic_dac_vddt=$ic_dac_vddt
  alterparam ic_dac_enh=$ic_dac_enh
  alterparam ic_vreg=$ic_vreg
  alterparam ic_vbn=$ic_vbn
  alterparam ic_iref=$ic_iref
  alterparam per=$period
  alterparam coarse=$coarse
  alterparam fine=$fine
  reset

  * The device nodes that .ic can't reach kick the pass gate at the start, so the
  * loop needs about 4 ns to settle and the last 1.25 ns are measured.
  tran 0.5p 5.5n 0 1p uic
  meas tran m_main avg @n.xldo.nmain[ids] from=4.25n to=5.5n
  meas tran m_rep avg @n.xldo.nrep[ids] from=4.25n to=5.5n
  meas tran m_vreg avg v(vreg) from=4.25n to=5.5n
  meas tran m_vrep avg v(xldo.vrep) from=4.25n to=5.5n
  meas tran m_x0 when v(refp)=v(refn) rise=1 td=4.25n
  meas tran m_next when v(t8p)=v(t8n) rise=1 td=$&m_x0

  * per stage: ten line stages (0 to 9), three in the replica branch
  let line_stage = -m_main/10*1e6
  let replica_stage = -m_rep/3*1e6
  let difference = (replica_stage/line_stage - 1)*100
  let late = (m_next - m_x0)*1e12
  if late > $period*0.5e12
    let late = late - $period*1e12
  end
  echo coarse_{$label} = $coarse
  echo fine_{$label} = $fine
  echo line_stage_{$label}_ua = $&line_stage
  echo replica_stage_{$label}_ua = $&replica_stage
  echo stage_difference_{$label}_pct = $&difference
  echo vreg_{$label}_v = $&m_vreg
  echo vrep_{$label}_v = $&m_vrep
  echo tap8_late_{$label}_ps = $&late
  rusage time
end
.endc
.end
