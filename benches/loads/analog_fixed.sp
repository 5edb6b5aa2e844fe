* The analog part at fixed codes, as dll_analog connects it, with each block's supply on its own net
* Nets from the bench: ckp ckn (clock input), vdd_ck vdd_dac vdd_ldo vdd_line vdd_dig, vref, iref.
* Params: coarse, fine, the regulator's starting state ic_* (0 starts it from rest), and en_at, the time
* the enables rise (at 0 they are high from the start), and whole_loads: 1 hangs dll_detect, dll_div8
* and whole trunk buffers on the taps, for a bench that reads the IP's own current on a shared rail;
* 0 hangs their stand-ins of loads/tap_pins.sp, which keep every device that a tap drives.
.include ../../spice/dll_line.sp
.include ../../spice/dll_detect.sp
.include tap_pins.sp

.param coarse=9 fine=32 en_at=0 whole_loads=0

* register outputs, on the logic's supply
Ec0 c0 0 vdd_dig 0 {(floor(coarse/1)-2*floor(coarse/2))}
Ec1 c1 0 vdd_dig 0 {(floor(coarse/2)-2*floor(coarse/4))}
Ec2 c2 0 vdd_dig 0 {(floor(coarse/4)-2*floor(coarse/8))}
Ec3 c3 0 vdd_dig 0 {(floor(coarse/8)-2*floor(coarse/16))}
Ec4 c4 0 vdd_dig 0 {(floor(coarse/16)-2*floor(coarse/32))}
Ef0 f0 0 vdd_dig 0 {(floor(fine/1)-2*floor(fine/2))}
Ef1 f1 0 vdd_dig 0 {(floor(fine/2)-2*floor(fine/4))}
Ef2 f2 0 vdd_dig 0 {(floor(fine/4)-2*floor(fine/8))}
Ef3 f3 0 vdd_dig 0 {(floor(fine/8)-2*floor(fine/16))}
Ef4 f4 0 vdd_dig 0 {(floor(fine/16)-2*floor(fine/32))}
Ef5 f5 0 vdd_dig 0 {(floor(fine/32)-2*floor(fine/64))}
ven en 0 pwl(0 {en_at > 0 ? 0 : vdd} {max(en_at, 1p)} {en_at > 0 ? 0 : vdd} {max(en_at, 1p) + 20p} {vdd})

* clock input
xclkin ckp ckn refp refn refc vdd_ck 0 dll_clkin

* coarse code drivers
xcb0 0 vdd_dig c0 cb0 INVx1_ASAP7_75t_L
xcd0 0 vdd_dig cb0 cd0 INVx2_ASAP7_75t_L
xcb1 0 vdd_dig c1 cb1 INVx1_ASAP7_75t_L
xcd1 0 vdd_dig cb1 cd1 INVx2_ASAP7_75t_L
xcb2 0 vdd_dig c2 cb2 INVx1_ASAP7_75t_L
xcd2 0 vdd_dig cb2 cd2 INVx2_ASAP7_75t_L
xcb3 0 vdd_dig c3 cb3 INVx1_ASAP7_75t_L
xcd3 0 vdd_dig cb3 cd3 INVx2_ASAP7_75t_L
xcb4 0 vdd_dig c4 cb4 INVx1_ASAP7_75t_L
xcd4 0 vdd_dig cb4 cd4 INVx2_ASAP7_75t_L

* bias and regulator
xdac iref cd0 cd1 cd2 cd3 cd4 en vbn vdd_dac 0 dll_dac
xldo vdd_ldo vref vbn refp refn fl0 fl1 fl2 fl3 fl4 fl5 en vreg 0 dll_ldo

* fine code drivers of the replica bank
xflb0 0 vdd_dig f0 flb0 INVx1_ASAP7_75t_L
xfld0 0 vdd_dig flb0 fl0 INVx2_ASAP7_75t_L
xflb1 0 vdd_dig f1 flb1 INVx1_ASAP7_75t_L
xfld1 0 vdd_dig flb1 fl1 INVx2_ASAP7_75t_L
xflb2 0 vdd_dig f2 flb2 INVx1_ASAP7_75t_L
xfld2 0 vdd_dig flb2 fl2 INVx2_ASAP7_75t_L
xflb3 0 vdd_dig f3 flb3 INVx1_ASAP7_75t_L
xfld3 0 vdd_dig flb3 fl3 INVx2_ASAP7_75t_L
xflb4 0 vdd_dig f4 flb4 INVx1_ASAP7_75t_L
xfld4 0 vdd_dig flb4 fl4 INVx2_ASAP7_75t_L
xflb5 0 vdd_dig f5 flb5 INVx1_ASAP7_75t_L
xfld5 0 vdd_dig flb5 fl5 INVx2_ASAP7_75t_L

* line
xline refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vbn vreg f0 f1 f2 f3 f4 f5 vdd_line 0 dll_line

* detectors with their tap dummies, and the divider
.if (whole_loads == 1)
xdetect t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n early q2 q3 q5 act vdd_dig 0 dll_detect
xdiv refc lclk vdd_dig 0 dll_div8
.else
xdetect t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n early q2 q3 q5 act vdd_dig 0 dll_detect_pins
xdiv refc lclk vdd_dig 0 dll_div8_pins
.endif

* wire loads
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
Cw_t0p t0p 0 {cwire}
Cw_t0n t0n 0 {cwire}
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

* Spine trunk buffers on their 24 fF of trunk; the lane buffers run from vdd and load no tap.
.if (whole_loads == 1)
xtrunk1 t1p t1n trunk1p trunk1n vdd_dig 0 dll_spinebuf
xtrunk2 t2p t2n trunk2p trunk2n vdd_dig 0 dll_spinebuf
xtrunk3 t3p t3n trunk3p trunk3n vdd_dig 0 dll_spinebuf
xtrunk4 t4p t4n trunk4p trunk4n vdd_dig 0 dll_spinebuf
xtrunk5 t5p t5n trunk5p trunk5n vdd_dig 0 dll_spinebuf
xtrunk6 t6p t6n trunk6p trunk6n vdd_dig 0 dll_spinebuf
xtrunk7 t7p t7n trunk7p trunk7n vdd_dig 0 dll_spinebuf
xtrunk8 t8p t8n trunk8p trunk8n vdd_dig 0 dll_spinebuf
.else
xtrunk1 t1p t1n trunk1p trunk1n vdd_dig 0 dll_spinebuf_pins
xtrunk2 t2p t2n trunk2p trunk2n vdd_dig 0 dll_spinebuf_pins
xtrunk3 t3p t3n trunk3p trunk3n vdd_dig 0 dll_spinebuf_pins
xtrunk4 t4p t4n trunk4p trunk4n vdd_dig 0 dll_spinebuf_pins
xtrunk5 t5p t5n trunk5p trunk5n vdd_dig 0 dll_spinebuf_pins
xtrunk6 t6p t6n trunk6p trunk6n vdd_dig 0 dll_spinebuf_pins
xtrunk7 t7p t7n trunk7p trunk7n vdd_dig 0 dll_spinebuf_pins
xtrunk8 t8p t8n trunk8p trunk8n vdd_dig 0 dll_spinebuf_pins
.endif
Ctrunk1p trunk1p 0 {24f*cfac+cwire}
Ctrunk1n trunk1n 0 {24f*cfac+cwire}
Ctrunk2p trunk2p 0 {24f*cfac+cwire}
Ctrunk2n trunk2n 0 {24f*cfac+cwire}
Ctrunk3p trunk3p 0 {24f*cfac+cwire}
Ctrunk3n trunk3n 0 {24f*cfac+cwire}
Ctrunk4p trunk4p 0 {24f*cfac+cwire}
Ctrunk4n trunk4n 0 {24f*cfac+cwire}
Ctrunk5p trunk5p 0 {24f*cfac+cwire}
Ctrunk5n trunk5n 0 {24f*cfac+cwire}
Ctrunk6p trunk6p 0 {24f*cfac+cwire}
Ctrunk6n trunk6n 0 {24f*cfac+cwire}
Ctrunk7p trunk7p 0 {24f*cfac+cwire}
Ctrunk7n trunk7n 0 {24f*cfac+cwire}
Ctrunk8p trunk8p 0 {24f*cfac+cwire}
Ctrunk8n trunk8n 0 {24f*cfac+cwire}

* regulator and DAC state
.param ic_ldo_gate=0 ic_ldo_vrep=0 ic_ldo_vrep_zero=0 ic_ldo_dfb=0 ic_ldo_dref=0 ic_ldo_nmir=0 ic_ldo_tail=0 ic_ldo_tail_en=0 ic_dac_vddf=0 ic_dac_enb=0 ic_dac_pm=0 ic_dac_m0=0 ic_dac_s0=0 ic_dac_m1=0 ic_dac_s1=0 ic_dac_m2=0 ic_dac_s2=0 ic_dac_m3=0 ic_dac_s3=0 ic_dac_m4=0 ic_dac_s4=0 ic_dac_t1=0 ic_dac_vddt=0 ic_dac_enh=0 ic_vreg=0 ic_vbn=0 ic_iref=0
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
.ic v(xdac.vddt)={ic_dac_vddt}
.ic v(xdac.enh)={ic_dac_enh}
.ic v(vreg)={ic_vreg} v(vbn)={ic_vbn} v(iref)={ic_iref}

* The clock starts with refp low, so every tap starts with its true side low.
.ic v(t0p)=0 v(t0n)={ic_vreg} v(t1p)=0 v(t1n)={ic_vreg} v(t2p)=0 v(t2n)={ic_vreg} v(t3p)=0 v(t3n)={ic_vreg} v(t4p)=0 v(t4n)={ic_vreg} v(t5p)=0 v(t5n)={ic_vreg} v(t6p)=0 v(t6n)={ic_vreg} v(t7p)=0 v(t7n)={ic_vreg} v(t8p)=0 v(t8n)={ic_vreg} v(xline.t9p)=0 v(xline.t9n)={ic_vreg}
.ic v(xldo.copyp)=0 v(xldo.copyn)={ic_ldo_vrep} v(xldo.repp)=0 v(xldo.repn)={ic_ldo_vrep} v(xldo.nextp)=0 v(xldo.nextn)={ic_ldo_vrep}
