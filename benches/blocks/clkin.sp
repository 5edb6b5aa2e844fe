* dll_clkin bench: tap 0 and detector clock at 3.2 and 4.8 GHz
.options method=trap

* vbn and vreg stand in for the DAC and the regulator. 0.34 V puts a stage near 30 ps at tt,
* 22 ps at ss and 40 ps at ff.
.param vbn_bench=0.34
.param vreg_bench=0.60
.param t32=312.5p t48=208.333p
.param edge=12p
.param start=200p
.param n32=4 n48=6

* one copy per frequency, refc loaded by the detector, the FLD, the divider and the
* two kit inverters at the clock input of dll_ldo
.subckt clkin_copy ckp_src ckn_src refp refn refc ckp ckn vclk vdd vss vbn vreg
xdrvp vss vdd ckp_src ckp INVx2_ASAP7_75t_L
xdrvn vss vdd ckn_src ckn INVx2_ASAP7_75t_L
xdut ckp ckn refp refn refc vclk vss dll_clkin
xstage1 refp refn out1p out1n vbn vreg vss dll_stage
xstage2 out1p out1n out2p out2n vbn vreg vss dll_stage
xstage3 out2p out2n out3p out3n vbn vreg vss dll_stage
xfine1 out1p out1n vss vss vss vss vss vdd vss dll_fine
xfine2 out2p out2n vss vss vss vss vss vdd vss dll_fine
xdummy1 vss vdd vss out1n dummy1 DFFHQNx1_ASAP7_75t_L
xdummy2 vss vdd vss out2n dummy2 DFFHQNx1_ASAP7_75t_L
xbbpd refc out3p out3n early vdd vss dll_bbpd
xfld refc out1p out2p out3n q2 q3 q5 vdd vss dll_fld
xact out3p act vdd vss dll_act
xdiv refc lclk vdd vss dll_div8
xldo_clk1 vss vdd refc ldo_clkb INVx1_ASAP7_75t_L
xldo_clk3 vss vdd refc ldo_rinn INVx2_ASAP7_75t_L
Crefc refc vss {1f*cfac}
.ends clkin_copy

vdd vdd 0 {vdd}
vclk32 vclk32 0 {vdd}
vclk48 vclk48 0 {vdd}
vvbn vbn 0 {vbn_bench}
vvreg vreg 0 {vreg_bench}

* Start with ck_p high, so the flip-flops' slaves are transparent and the operating point is unique.
vsp32 sp32 0 pulse(0 {vdd} {start-t32/2} {edge} {edge} {t32/2-edge} {t32})
vsn32 sn32 0 pulse({vdd} 0 {start-t32/2} {edge} {edge} {t32/2-edge} {t32})
vsp48 sp48 0 pulse(0 {vdd} {start-t48/2} {edge} {edge} {t48/2-edge} {t48})
vsn48 sn48 0 pulse({vdd} 0 {start-t48/2} {edge} {edge} {t48/2-edge} {t48})

x32 sp32 sn32 refp32 refn32 refc32 ckp32 ckn32 vclk32 vdd 0 vbn vreg clkin_copy
x48 sp48 sn48 refp48 refn48 refc48 ckp48 ckn48 vclk48 vdd 0 vbn vreg clkin_copy

.tran 0.5p 1.9n 0 0.5p uic

* 3.2 GHz
.meas tran in32 when v(ckp32)=v(ckn32) rise=1 td={start+n32*t32-5p}
.meas tran x32 when v(refp32)=v(refn32) rise=1 td={start+n32*t32-5p}
.meas tran c32 when v(refc32)={vdd/2} rise=1 td={start+n32*t32-5p}
.meas tran pnr32 trig v(refp32) val={vdd/2} rise=1 td={start+n32*t32-5p} targ v(refn32) val={vdd/2} fall=1 td={start+n32*t32-5p}
.meas tran pnf32 trig v(refp32) val={vdd/2} fall=1 td={start+n32*t32-5p} targ v(refn32) val={vdd/2} rise=1 td={start+n32*t32-5p}
.meas tran refcs32 trig v(refp32) val={vdd/2} rise=1 td={start+n32*t32-5p} targ v(refc32) val={vdd/2} rise=1 td={start+n32*t32-5p}
.meas tran high32 trig v(refp32) val={vdd/2} rise=1 td={start+n32*t32-5p} targ v(refp32) val={vdd/2} fall=1 td={start+n32*t32-5p}
.meas tran highc32 trig v(refc32) val={vdd/2} rise=1 td={start+n32*t32-5p} targ v(refc32) val={vdd/2} fall=1 td={start+n32*t32-5p}
.meas tran iclk32 avg i(vclk32) from={start+n32*t32} to={start+(n32+1)*t32}

* 4.8 GHz
.meas tran in48 when v(ckp48)=v(ckn48) rise=1 td={start+n48*t48-5p}
.meas tran x48 when v(refp48)=v(refn48) rise=1 td={start+n48*t48-5p}
.meas tran c48 when v(refc48)={vdd/2} rise=1 td={start+n48*t48-5p}
.meas tran pnr48 trig v(refp48) val={vdd/2} rise=1 td={start+n48*t48-5p} targ v(refn48) val={vdd/2} fall=1 td={start+n48*t48-5p}
.meas tran pnf48 trig v(refp48) val={vdd/2} fall=1 td={start+n48*t48-5p} targ v(refn48) val={vdd/2} rise=1 td={start+n48*t48-5p}
.meas tran refcs48 trig v(refp48) val={vdd/2} rise=1 td={start+n48*t48-5p} targ v(refc48) val={vdd/2} rise=1 td={start+n48*t48-5p}
.meas tran high48 trig v(refp48) val={vdd/2} rise=1 td={start+n48*t48-5p} targ v(refp48) val={vdd/2} fall=1 td={start+n48*t48-5p}
.meas tran highc48 trig v(refc48) val={vdd/2} rise=1 td={start+n48*t48-5p} targ v(refc48) val={vdd/2} fall=1 td={start+n48*t48-5p}
.meas tran o1_48 when v(x48.out1p)=v(x48.out1n) rise=1 td={start+n48*t48-5p}
.meas tran o2_48 when v(x48.out2p)=v(x48.out2n) rise=1 td={start+n48*t48-5p}
.meas tran iclk48 avg i(vclk48) from={start+n48*t48} to={start+(n48+2)*t48}

* figures in ps, percent and mW
.meas tran delay_3g2_ps param='(x32-in32)*1e12'
.meas tran pn_skew_3g2_ps param='max(abs(pnr32),abs(pnf32))*1e12'
.meas tran refc_skew_3g2_ps param='(c32-x32)*1e12'
.meas tran refc_skew_se_3g2_ps param='refcs32*1e12'
.meas tran duty_3g2_pct param='high32/t32*100'
.meas tran refc_duty_3g2_pct param='highc32/t32*100'
.meas tran delay_4g8_ps param='(x48-in48)*1e12'
.meas tran pn_skew_4g8_ps param='max(abs(pnr48),abs(pnf48))*1e12'
.meas tran refc_skew_4g8_ps param='(c48-x48)*1e12'
.meas tran refc_skew_se_4g8_ps param='refcs48*1e12'
.meas tran duty_4g8_pct param='high48/t48*100'
.meas tran refc_duty_4g8_pct param='highc48/t48*100'
.meas tran stage1_4g8_ps param='(o1_48-x48)*1e12'
.meas tran stage2_4g8_ps param='(o2_48-o1_48)*1e12'
.meas tran power_4g8_mw param='-iclk48*vdd*1e3'
.end
