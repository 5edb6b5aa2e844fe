* dll_ldo through a clock gap at 4.8 GHz, started from the loaded operating point
.options method=trap
.include ../loads/analog_fixed.sp

.param per=208.333p edge=15p
.param cycles=48 gap=300n

vdd vdd 0 {vdd}
vdd_ck vdd_ck 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vdd_ldo vdd_ldo 0 {vdd}
vdd_line vdd_line 0 {vdd}
vdd_dig vdd_dig 0 {vdd}
vvref vref 0 0.6
iiref iref 0 20u

* The forwarded clock runs for a number of cycles, stops with ck_p low, and comes back a whole
* number of periods later. Each side is two pulse trains in series, so that no source sets a
* breakpoint in the gap.
vckp ckp_src ckp_late pulse(0 {vdd} 0.1n {edge} {edge} {per/2-edge} {per} {cycles})
vckp_late ckp_late 0 pulse(0 {vdd} {0.1n+cycles*per+gap} {edge} {edge} {per/2-edge} {per})
vckn ckn_src ckn_late pulse({vdd} 0 0.1n {edge} {edge} {per/2-edge} {per} {cycles})
vckn_late ckn_late 0 pulse(0 {-vdd} {0.1n+cycles*per+gap} {edge} {edge} {per/2-edge} {per})
xckp1 0 vdd ckp_src ckp_mid INVx2_ASAP7_75t_L
xckp2 0 vdd ckp_mid ckp INVx4_ASAP7_75t_L
xckn1 0 vdd ckn_src ckn_mid INVx2_ASAP7_75t_L
xckn2 0 vdd ckn_mid ckn INVx4_ASAP7_75t_L
Cw_ckp_mid ckp_mid 0 {cwire}
Cw_ckn_mid ckn_mid 0 {cwire}

* Under uic every supply starts at its level.
.ic v(vdd)={vdd} v(vdd_ck)={vdd} v(vdd_dac)={vdd} v(vdd_ldo)={vdd} v(vdd_line)={vdd} v(vdd_dig)={vdd} v(vref)=0.6
.ic v(ckp_late)=0 v(ckn_late)=0

* The clock input starts at rest with ck_p low.
.ic v(ckp_mid)={vdd} v(ckp)=0 v(ckn_mid)=0 v(ckn)={vdd} v(refp)=0 v(refn)={vdd} v(refc)=0
.ic v(xclkin.firstp)={vdd} v(xclkin.firstn)=0 v(xclkin.secondp)=0 v(xclkin.secondn)={vdd}
.ic v(xclkin.mirror)={vdd} v(xclkin.mirror_out)=0

.save v(vreg) v(xldo.vrep) v(vbn) v(t0p) v(t0n) v(t8p) v(t8n)
