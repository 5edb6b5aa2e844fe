* dll_spinebuf bench: one phase of the spine from a line tap to the lanes at 4.8 GHz
.options method=trap

* vbn and vreg stand in for the DAC and the regulator. 0.34 V puts a stage near 30 ps at tt,
* 22 ps at ss and 40 ps at ff.
.param vbn_bench=0.34
.param vreg_bench=0.60
.param period=208.333p
.param edge=12p
.param start=200p
.param ncycle=6

* tap load other than the spine: the next stage and a flip-flop D pin on each side
* The flip-flop clocks are held low. On ckp they loaded one input of stage 1 only and
* moved the tap duty cycle by 3%.
.subckt tap_load tapp tapn vbn vreg vdd vss
xnext tapp tapn nextp nextn vbn vreg vss dll_stage
xdp vss vdd vss tapp qp DFFHQNx1_ASAP7_75t_L
xdn vss vdd vss tapn qn DFFHQNx1_ASAP7_75t_L
.ends tap_load

* lane input: one INVx2 and 2 fF on each phase net
.subckt lane_load lanep lanen vdd vss
xinvp vss vdd lanep yp INVx2_ASAP7_75t_L
xinvn vss vdd lanen yn INVx2_ASAP7_75t_L
Cp lanep vss {2f*cfac}
Cn lanen vss {2f*cfac}
.ends lane_load

vdd vdd 0 {vdd}
vspine vspine 0 {vdd}
vvbn vbn 0 {vbn_bench}
vvreg vreg 0 {vreg_bench}
vsp sp 0 pulse(0 {vdd} {start-period/2} {edge} {edge} {period/2-edge} {period})
vsn sn 0 pulse({vdd} 0 {start-period/2} {edge} {edge} {period/2-edge} {period})
xdrvp vss_ck vdd sp ckp INVx2_ASAP7_75t_L
xdrvn vss_ck vdd sn ckn INVx2_ASAP7_75t_L
vss_ck vss_ck 0 0

* line with the spine on its tap
xs1 ckp ckn s1p s1n vbn vreg 0 dll_stage
xs2 s1p s1n tapp tapn vbn vreg 0 dll_stage
xtapload tapp tapn vbn vreg vdd 0 tap_load
xtrunk tapp tapn trunkp trunkn vspine 0 dll_spinebuf
Ctrunk01p trunkp 0 {8f*cfac}
Ctrunk12p trunkp 0 {8f*cfac}
Ctrunk23p trunkp 0 {8f*cfac}
Ctrunk01n trunkn 0 {8f*cfac}
Ctrunk12n trunkn 0 {8f*cfac}
Ctrunk23n trunkn 0 {8f*cfac}
xlane0 trunkp trunkn l0p l0n vspine 0 dll_spinebuf
xlane1 trunkp trunkn l1p l1n vspine 0 dll_spinebuf
xlane2 trunkp trunkn l2p l2n vspine 0 dll_spinebuf
xlane3 trunkp trunkn l3p l3n vspine 0 dll_spinebuf
xll0 l0p l0n vdd 0 lane_load
xll1 l1p l1n vdd 0 lane_load
xll2 l2p l2n vdd 0 lane_load
xll3 l3p l3n vdd 0 lane_load

* same line without the spine, for the tap loading
xr1 ckp ckn r1p r1n vbn vreg 0 dll_stage
xr2 r1p r1n rtapp rtapn vbn vreg 0 dll_stage
xrtapload rtapp rtapn vbn vreg vdd 0 tap_load

* The flip-flops make the operating point bistable, so the run starts from zero and settles.
.tran 0.5p 1.9n 0 0.5p uic

.meas tran xs1 when v(s1p)=v(s1n) rise=1 td={start+ncycle*period-5p}
.meas tran xtap when v(tapp)=v(tapn) rise=1 td={start+ncycle*period-5p}
.meas tran xr1 when v(r1p)=v(r1n) rise=1 td={start+ncycle*period-5p}
.meas tran xrtap when v(rtapp)=v(rtapn) rise=1 td={start+ncycle*period-5p}
.meas tran xtrunk when v(trunkp)=v(trunkn) rise=1 td={start+ncycle*period-5p}
.meas tran xlane0 when v(l0p)=v(l0n) rise=1 td={start+ncycle*period-5p}
.meas tran xlane3 when v(l3p)=v(l3n) rise=1 td={start+ncycle*period-5p}
.meas tran l3pr when v(l3p)={vdd/2} rise=1 td={start+ncycle*period-5p}
.meas tran l3pf when v(l3p)={vdd/2} fall=1 td={start+ncycle*period-5p}
.meas tran l3nf when v(l3n)={vdd/2} fall=1 td={start+ncycle*period-5p}
.meas tran l3nr when v(l3n)={vdd/2} rise=1 td={start+ncycle*period-5p}
.meas tran l3pf2 when v(l3p)={vdd/2} fall=2 td={start+ncycle*period-5p}
.meas tran trise trig v(trunkp) val={0.2*vdd} rise=1 td={start+ncycle*period-5p} targ v(trunkp) val={0.8*vdd} rise=1 td={start+ncycle*period-5p}
.meas tran ispine avg i(vspine) from={start+ncycle*period} to={start+(ncycle+2)*period}

.meas tran stage_ps param='(xtap-xs1)*1e12'
.meas tran tap_load_ps param='((xtap-xs1)-(xrtap-xr1))*1e12'
.meas tran trunk_delay_ps param='(xtrunk>xtap ? xtrunk-xtap : xtrunk-xtap+period)*1e12'
.meas tran lane_delay_ps param='(xlane3>xtap ? xlane3-xtap : xlane3-xtap+period)*1e12'
.meas tran lane_spread_ps param='(xlane3-xlane0)*1e12'
.meas tran lane_pn_skew_ps param='max(abs(l3nf-l3pr),abs(l3nr-l3pf))*1e12'
.meas tran lane_duty_pct param='(l3pf>l3pr ? l3pf-l3pr : l3pf2-l3pr)/period*100'
.meas tran trunk_rise_ps param='trise*1e12'
.meas tran spine_power_mw param='-8*ispine*vdd*1e3'
.end
