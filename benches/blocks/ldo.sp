* dll_ldo bench: regulator under the whole IP's load at 4.8 and 3.2 GHz
.options method=trap
.include spice/dll_line.sp
.include spice/dll_detect.sp

.param per=208.333p edge=15p
.param coarse=8 fine=50

vdd vdd 0 {vdd}
vvref vref 0 0.6
iiref iref 0 20u
ven_ldo ldo_en 0 {vdd}
ven_dac dac_en 0 {vdd}

* clock through kit inverters
vckp ckp_src 0 pulse(0 {vdd} 0.1n {edge} {edge} {per/2-edge} {per})
vckn ckn_src 0 pulse({vdd} 0 0.1n {edge} {edge} {per/2-edge} {per})
xckp1 0 vdd ckp_src ckp_mid INVx2_ASAP7_75t_L
xckp2 0 vdd ckp_mid ckp INVx4_ASAP7_75t_L
xckn1 0 vdd ckn_src ckn_mid INVx2_ASAP7_75t_L
xckn2 0 vdd ckn_mid ckn INVx4_ASAP7_75t_L
Cw_ckp_mid ckp_mid 0 {cwire}
Cw_ckn_mid ckn_mid 0 {cwire}

* register outputs
vc0 c0 0 {vdd*(floor(coarse/1)-2*floor(coarse/2))}
vc1 c1 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
vc2 c2 0 {vdd*(floor(coarse/4)-2*floor(coarse/8))}
vc3 c3 0 {vdd*(floor(coarse/8)-2*floor(coarse/16))}
vc4 c4 0 {vdd*(floor(coarse/16)-2*floor(coarse/32))}
vf0 f0 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
vf1 f1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf2 f2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf3 f3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf4 f4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf5 f5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}

* the analog part as dll_analog connects it
* clock input
xclkin ckp ckn refp refn refc vdd 0 dll_clkin

* coarse code drivers
xcb0 0 vdd c0 cb0 INVx1_ASAP7_75t_L
xcd0 0 vdd cb0 cd0 INVx2_ASAP7_75t_L
xcb1 0 vdd c1 cb1 INVx1_ASAP7_75t_L
xcd1 0 vdd cb1 cd1 INVx2_ASAP7_75t_L
xcb2 0 vdd c2 cb2 INVx1_ASAP7_75t_L
xcd2 0 vdd cb2 cd2 INVx2_ASAP7_75t_L
xcb3 0 vdd c3 cb3 INVx1_ASAP7_75t_L
xcd3 0 vdd cb3 cd3 INVx2_ASAP7_75t_L
xcb4 0 vdd c4 cb4 INVx1_ASAP7_75t_L
xcd4 0 vdd cb4 cd4 INVx2_ASAP7_75t_L

* bias and regulator
xdac iref cd0 cd1 cd2 cd3 cd4 dac_en vbn vdd 0 dll_dac
xldo vdd vref vbn refp refn fl0 fl1 fl2 fl3 fl4 fl5 ldo_en vreg 0 dll_ldo

* fine code drivers of the regulator's replica bank
xflb0 0 vdd f0 flb0 INVx1_ASAP7_75t_L
xfld0 0 vdd flb0 fl0 INVx2_ASAP7_75t_L
xflb1 0 vdd f1 flb1 INVx1_ASAP7_75t_L
xfld1 0 vdd flb1 fl1 INVx2_ASAP7_75t_L
xflb2 0 vdd f2 flb2 INVx1_ASAP7_75t_L
xfld2 0 vdd flb2 fl2 INVx2_ASAP7_75t_L
xflb3 0 vdd f3 flb3 INVx1_ASAP7_75t_L
xfld3 0 vdd flb3 fl3 INVx2_ASAP7_75t_L
xflb4 0 vdd f4 flb4 INVx1_ASAP7_75t_L
xfld4 0 vdd flb4 fl4 INVx2_ASAP7_75t_L
xflb5 0 vdd f5 flb5 INVx1_ASAP7_75t_L
xfld5 0 vdd flb5 fl5 INVx2_ASAP7_75t_L

* line
xline refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vbn vreg f0 f1 f2 f3 f4 f5 vdd 0 dll_line

* detectors with their tap dummies, and the divider
xdetect t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n early q2 q3 q5 act vdd 0 dll_detect
xdiv refc lclk vdd 0 dll_div8

* wire loads
Cw_t0p t0p 0 {cwire}
Cw_t0n t0n 0 {cwire}
Cw_refp refp 0 {cwire}
Cw_refn refn 0 {cwire}
Cw_refc refc 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_vreg vreg 0 {cwire}
Cw_cb0 cb0 0 {cwire}
Cw_cb1 cb1 0 {cwire}
Cw_cb2 cb2 0 {cwire}
Cw_cb3 cb3 0 {cwire}
Cw_cb4 cb4 0 {cwire}
Cw_cd0 cd0 0 {cwire}
Cw_cd1 cd1 0 {cwire}
Cw_cd2 cd2 0 {cwire}
Cw_cd3 cd3 0 {cwire}
Cw_cd4 cd4 0 {cwire}
Cw_t1p t1p 0 {cwire}
Cw_t1n t1n 0 {cwire}
Cw_t2p t2p 0 {cwire}
Cw_t2n t2n 0 {cwire}
Cw_t3p t3p 0 {cwire}
Cw_t3n t3n 0 {cwire}
Cw_t4p t4p 0 {cwire}
Cw_t4n t4n 0 {cwire}
Cw_t5p t5p 0 {cwire}
Cw_t5n t5n 0 {cwire}
Cw_t6p t6p 0 {cwire}
Cw_t6n t6n 0 {cwire}
Cw_t7p t7p 0 {cwire}
Cw_t7n t7n 0 {cwire}
Cw_t8p t8p 0 {cwire}
Cw_t8n t8n 0 {cwire}
Cw_flb0 flb0 0 {cwire}
Cw_fl0 fl0 0 {cwire}
Cw_flb1 flb1 0 {cwire}
Cw_fl1 fl1 0 {cwire}
Cw_flb2 flb2 0 {cwire}
Cw_fl2 fl2 0 {cwire}
Cw_flb3 flb3 0 {cwire}
Cw_fl3 fl3 0 {cwire}
Cw_flb4 flb4 0 {cwire}
Cw_fl4 fl4 0 {cwire}
Cw_flb5 flb5 0 {cwire}
Cw_fl5 fl5 0 {cwire}

* Spine trunk buffers on their 24 fF of trunk. The lane buffers run from vdd and load no tap,
* so they are left out.
xtrunk1 t1p t1n trunk1p trunk1n vdd 0 dll_spinebuf
Ctrunk1p trunk1p 0 {24f*cfac+cwire}
Ctrunk1n trunk1n 0 {24f*cfac+cwire}
xtrunk2 t2p t2n trunk2p trunk2n vdd 0 dll_spinebuf
Ctrunk2p trunk2p 0 {24f*cfac+cwire}
Ctrunk2n trunk2n 0 {24f*cfac+cwire}
xtrunk3 t3p t3n trunk3p trunk3n vdd 0 dll_spinebuf
Ctrunk3p trunk3p 0 {24f*cfac+cwire}
Ctrunk3n trunk3n 0 {24f*cfac+cwire}
xtrunk4 t4p t4n trunk4p trunk4n vdd 0 dll_spinebuf
Ctrunk4p trunk4p 0 {24f*cfac+cwire}
Ctrunk4n trunk4n 0 {24f*cfac+cwire}
xtrunk5 t5p t5n trunk5p trunk5n vdd 0 dll_spinebuf
Ctrunk5p trunk5p 0 {24f*cfac+cwire}
Ctrunk5n trunk5n 0 {24f*cfac+cwire}
xtrunk6 t6p t6n trunk6p trunk6n vdd 0 dll_spinebuf
Ctrunk6p trunk6p 0 {24f*cfac+cwire}
Ctrunk6n trunk6n 0 {24f*cfac+cwire}
xtrunk7 t7p t7n trunk7p trunk7n vdd 0 dll_spinebuf
Ctrunk7p trunk7p 0 {24f*cfac+cwire}
Ctrunk7n trunk7n 0 {24f*cfac+cwire}
xtrunk8 t8p t8n trunk8p trunk8n vdd 0 dll_spinebuf
Ctrunk8p trunk8p 0 {24f*cfac+cwire}
Ctrunk8n trunk8n 0 {24f*cfac+cwire}

* regulator and DAC state, from the starting-state deck of each run
.param ic_ldo_gate=0 ic_ldo_vrep=0 ic_ldo_vrep_zero=0 ic_ldo_dfb=0 ic_ldo_dref=0 ic_ldo_nmir=0 ic_ldo_tail=0 ic_ldo_tail_en=0 ic_dac_vddf=0 ic_dac_enb=0 ic_dac_pm=0 ic_dac_m0=0 ic_dac_s0=0 ic_dac_m1=0 ic_dac_s1=0 ic_dac_m2=0 ic_dac_s2=0 ic_dac_m3=0 ic_dac_s3=0 ic_dac_m4=0 ic_dac_s4=0 ic_dac_t1=0 ic_vreg=0 ic_vbn=0 ic_iref=0
.ic v(vdd)={vdd} v(vref)=0.6 v(ldo_en)={vdd} v(dac_en)={vdd}
.ic v(xldo.gate)={ic_ldo_gate}
.ic v(xldo.vrep)={ic_ldo_vrep}
.ic v(xldo.vrep_zero)={ic_ldo_vrep_zero}
.ic v(xldo.dfb)={ic_ldo_dfb}
.ic v(xldo.dref)={ic_ldo_dref}
.ic v(xldo.nmir)={ic_ldo_nmir}
.ic v(xldo.tail)={ic_ldo_tail}
.ic v(xldo.tail_en)={ic_ldo_tail_en}
.ic v(xdac.vddf)={ic_dac_vddf}
.ic v(xdac.enb)={ic_dac_enb}
.ic v(xdac.pm)={ic_dac_pm}
.ic v(xdac.m0)={ic_dac_m0}
.ic v(xdac.s0)={ic_dac_s0}
.ic v(xdac.m1)={ic_dac_m1}
.ic v(xdac.s1)={ic_dac_s1}
.ic v(xdac.m2)={ic_dac_m2}
.ic v(xdac.s2)={ic_dac_s2}
.ic v(xdac.m3)={ic_dac_m3}
.ic v(xdac.s3)={ic_dac_s3}
.ic v(xdac.m4)={ic_dac_m4}
.ic v(xdac.s4)={ic_dac_s4}
.ic v(xdac.t1)={ic_dac_t1}
.ic v(vreg)={ic_vreg}
.ic v(vbn)={ic_vbn}
.ic v(iref)={ic_iref}

* The clock starts with refp low, so every tap starts with its true side low.
.ic v(t0p)=0 v(t0n)={ic_vreg} v(t1p)=0 v(t1n)={ic_vreg} v(t2p)=0 v(t2n)={ic_vreg} v(t3p)=0 v(t3n)={ic_vreg} v(t4p)=0 v(t4n)={ic_vreg} v(t5p)=0 v(t5n)={ic_vreg} v(t6p)=0 v(t6n)={ic_vreg} v(t7p)=0 v(t7n)={ic_vreg} v(t8p)=0 v(t8n)={ic_vreg} v(xline.t9p)=0 v(xline.t9n)={ic_vreg}
.ic v(xldo.copyp)=0 v(xldo.copyn)={ic_ldo_vrep} v(xldo.repp)=0 v(xldo.repn)={ic_ldo_vrep} v(xldo.nextp)=0 v(xldo.nextn)={ic_ldo_vrep}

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
