* strike bench: the analog part at fixed codes under a charge pulse on one node
.include loads/analog_fixed.sp

.param per=208.333p edge=15p clock_delay=0.1n
.param strike_at=1n

* supplies and references
vdd vdd 0 {vdd}
vdd_ck vdd_ck 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vdd_ldo vdd_ldo 0 {vdd}
vdd_line vdd_line 0 {vdd}
vdd_dig vdd_dig 0 {vdd}
vvref vref 0 0.6
iiref iref 0 20u

* clock through kit inverters
vckp ckp_src 0 pulse(0 {vdd} {clock_delay} {edge} {edge} {per/2-edge} {per})
vckn ckn_src 0 pulse({vdd} 0 {clock_delay} {edge} {edge} {per/2-edge} {per})
xckp1 0 vdd ckp_src ckp_mid INVx2_ASAP7_75t_L
xckp2 0 vdd ckp_mid ckp INVx4_ASAP7_75t_L
xckn1 0 vdd ckn_src ckn_mid INVx2_ASAP7_75t_L
xckn2 0 vdd ckn_mid ckn INVx4_ASAP7_75t_L
Cw_ckp_mid ckp_mid 0 {cwire}
Cw_ckn_mid ckn_mid 0 {cwire}

* Strike sources, one a node, idle at zero amplitude. The bench arms one at a time with alter.
* With both delays equal the exp source gives amp*(exp(-t/fall) - exp(-t/rise)) after its delay,
* whose charge is amp*(fall - rise). A positive amp drives charge into the node.
.param a_vbn=0 a_vreg=0 a_iref=0
.param a_t0p=0 a_t0n=0 a_tail0=0 a_t1p=0 a_t1n=0 a_tail1=0 a_t2p=0 a_t2n=0 a_tail2=0
.param a_t3p=0 a_t3n=0 a_tail3=0 a_t4p=0 a_t4n=0 a_tail4=0 a_t5p=0 a_t5n=0 a_tail5=0
.param a_t6p=0 a_t6n=0 a_tail6=0 a_t7p=0 a_t7n=0 a_tail7=0 a_t8p=0 a_t8n=0 a_tail8=0
.param a_t9p=0 a_t9n=0 a_tail9=0
.param a_ldo_gate=0 a_ldo_vrep=0 a_ldo_vrep_zero=0 a_ldo_dfb=0 a_ldo_dref=0 a_ldo_nmir=0 a_ldo_tail=0 a_ldo_tail_en=0
.param a_dac_vddf=0 a_dac_pm=0 a_dac_t1=0 a_dac_m0=0 a_dac_s0=0 a_dac_m1=0 a_dac_s1=0 a_dac_m2=0 a_dac_s2=0
.param a_dac_m3=0 a_dac_s3=0 a_dac_m4=0 a_dac_s4=0

* line bias
is_vbn 0 vbn exp(0 {a_vbn} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_vreg 0 vreg exp(0 {a_vreg} {strike_at} {strike_rise} {strike_at} {strike_fall})

* line stages
is_t0p 0 t0p exp(0 {a_t0p} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t0n 0 t0n exp(0 {a_t0n} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_tail0 0 xline.xs0.tail exp(0 {a_tail0} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t1p 0 t1p exp(0 {a_t1p} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t1n 0 t1n exp(0 {a_t1n} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_tail1 0 xline.xs1.tail exp(0 {a_tail1} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t2p 0 t2p exp(0 {a_t2p} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t2n 0 t2n exp(0 {a_t2n} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_tail2 0 xline.xs2.tail exp(0 {a_tail2} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t3p 0 t3p exp(0 {a_t3p} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t3n 0 t3n exp(0 {a_t3n} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_tail3 0 xline.xs3.tail exp(0 {a_tail3} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t4p 0 t4p exp(0 {a_t4p} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t4n 0 t4n exp(0 {a_t4n} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_tail4 0 xline.xs4.tail exp(0 {a_tail4} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t5p 0 t5p exp(0 {a_t5p} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t5n 0 t5n exp(0 {a_t5n} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_tail5 0 xline.xs5.tail exp(0 {a_tail5} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t6p 0 t6p exp(0 {a_t6p} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t6n 0 t6n exp(0 {a_t6n} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_tail6 0 xline.xs6.tail exp(0 {a_tail6} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t7p 0 t7p exp(0 {a_t7p} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t7n 0 t7n exp(0 {a_t7n} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_tail7 0 xline.xs7.tail exp(0 {a_tail7} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t8p 0 t8p exp(0 {a_t8p} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t8n 0 t8n exp(0 {a_t8n} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_tail8 0 xline.xs8.tail exp(0 {a_tail8} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t9p 0 xline.t9p exp(0 {a_t9p} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_t9n 0 xline.t9n exp(0 {a_t9n} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_tail9 0 xline.xs9.tail exp(0 {a_tail9} {strike_at} {strike_rise} {strike_at} {strike_fall})

* regulator
is_ldo_gate 0 xldo.gate exp(0 {a_ldo_gate} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_ldo_vrep 0 xldo.vrep exp(0 {a_ldo_vrep} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_ldo_vrep_zero 0 xldo.vrep_zero exp(0 {a_ldo_vrep_zero} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_ldo_dfb 0 xldo.dfb exp(0 {a_ldo_dfb} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_ldo_dref 0 xldo.dref exp(0 {a_ldo_dref} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_ldo_nmir 0 xldo.nmir exp(0 {a_ldo_nmir} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_ldo_tail 0 xldo.tail exp(0 {a_ldo_tail} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_ldo_tail_en 0 xldo.tail_en exp(0 {a_ldo_tail_en} {strike_at} {strike_rise} {strike_at} {strike_fall})

* DAC
is_dac_vddf 0 xdac.vddf exp(0 {a_dac_vddf} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_iref 0 iref exp(0 {a_iref} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_dac_pm 0 xdac.pm exp(0 {a_dac_pm} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_dac_t1 0 xdac.t1 exp(0 {a_dac_t1} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_dac_m0 0 xdac.m0 exp(0 {a_dac_m0} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_dac_s0 0 xdac.s0 exp(0 {a_dac_s0} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_dac_m1 0 xdac.m1 exp(0 {a_dac_m1} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_dac_s1 0 xdac.s1 exp(0 {a_dac_s1} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_dac_m2 0 xdac.m2 exp(0 {a_dac_m2} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_dac_s2 0 xdac.s2 exp(0 {a_dac_s2} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_dac_m3 0 xdac.m3 exp(0 {a_dac_m3} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_dac_s3 0 xdac.s3 exp(0 {a_dac_s3} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_dac_m4 0 xdac.m4 exp(0 {a_dac_m4} {strike_at} {strike_rise} {strike_at} {strike_fall})
is_dac_s4 0 xdac.s4 exp(0 {a_dac_s4} {strike_at} {strike_rise} {strike_at} {strike_fall})

.ic v(vdd)={vdd} v(vref)=0.6
