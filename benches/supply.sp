* Supply bench: the analog part at fixed codes on a rippled 0.7 V rail
.include loads/analog_fixed.sp

.param per=208.333p edge=15p
.param ripple_start=1
.param ripple_ck=1 ripple_line=1 ripple_dac=1 ripple_dig=1
* The IP's own switching current flows through the rail model beside the ripple, so the detectors,
* the divider and the trunk buffers hang whole here (loads/analog_fixed.sp).
.param whole_loads=1

* Rail models
* Each rail is a board source behind 0.2 ohm and 0.3 nH of bumps, package and grid, with 200 pF
* of on-chip decoupling (0.1 ohm in series) at the IP. That resonates near 650 MHz with a Q
* near 4, so the 100 MHz ripple reaches the pins almost whole (about 2% more) and the IP's own
* switching current sees a realistic local impedance. The quiet rail is the same network
* without the ripple and feeds the pins that a run by source leaves out.
vrail rail_src 0 sin({vdd} {ripple_pp/2} {ripple_freq} {ripple_start} 0 0)
Rrail rail_src rail_mid {0.2*rfac}
Lrail rail_mid rail_pkg 0.3n
Crail rail_pkg rail_esr {200p*cfac}
Rrail_esr rail_esr 0 {0.1*rfac}
vquiet quiet_src 0 {vdd}
Rquiet quiet_src quiet_mid {0.2*rfac}
Lquiet quiet_mid quiet_pkg 0.3n
Cquiet quiet_pkg quiet_esr {200p*cfac}
Rquiet_esr quiet_esr 0 {0.1*rfac}

* Supply pins, each on the rippled or the quiet rail
.if (ripple_ck == 1)
vpin_ck rail_pkg vdd_ck 0
.else
vpin_ck quiet_pkg vdd_ck 0
.endif
.if (ripple_line == 1)
vpin_ldo rail_pkg vdd_ldo 0
vpin_line rail_pkg vdd_line 0
.else
vpin_ldo quiet_pkg vdd_ldo 0
vpin_line quiet_pkg vdd_line 0
.endif
.if (ripple_dac == 1)
vpin_dac rail_pkg vdd_dac 0
.else
vpin_dac quiet_pkg vdd_dac 0
.endif
.if (ripple_dig == 1)
vpin_dig rail_pkg vdd_dig 0
.else
vpin_dig quiet_pkg vdd_dig 0
.endif

* references
vvref vref 0 0.6
iiref iref 0 20u

* Clean clock source
* The drivers stand for the chip's clock receiver outside the IP, so they keep a quiet supply
* of their own.
vdd_clk vdd_clk 0 {vdd}
vckp ckp_src 0 pulse(0 {vdd} 0.1n {edge} {edge} {per/2-edge} {per})
vckn ckn_src 0 pulse({vdd} 0 0.1n {edge} {edge} {per/2-edge} {per})
xckp1 0 vdd_clk ckp_src ckp_mid INVx2_ASAP7_75t_L
xckp2 0 vdd_clk ckp_mid ckp INVx4_ASAP7_75t_L
xckn1 0 vdd_clk ckn_src ckn_mid INVx2_ASAP7_75t_L
xckn2 0 vdd_clk ckn_mid ckn INVx4_ASAP7_75t_L
Cw_ckp_mid ckp_mid 0 {cwire}
Cw_ckn_mid ckn_mid 0 {cwire}

* Under uic every rail node starts at its DC level.
.ic v(rail_src)={vdd} v(rail_mid)={vdd} v(rail_pkg)={vdd} v(rail_esr)=0
.ic v(quiet_src)={vdd} v(quiet_mid)={vdd} v(quiet_pkg)={vdd} v(quiet_esr)=0
.ic v(vdd_ck)={vdd} v(vdd_ldo)={vdd} v(vdd_line)={vdd} v(vdd_dac)={vdd} v(vdd_dig)={vdd} v(vdd_clk)={vdd}
.ic v(vref)=0.6

.options method=trap
.save v(ckp_src) v(ckn_src) v(t0p) v(t0n) v(t8p) v(t8n) v(vreg) v(vbn) v(rail_pkg)
