* dll_ldo bench: regulator under the eight-stage line at 4.8 and 3.2 GHz
.options method=trap

* Run plan (the control block repeats these times): en rises at 1 ns, the ripple runs
* from 12 to 22 ns at 4.8 GHz, and the clock switches to 3.2 GHz at 22 ns.
.param vref_v=0.60
.param t48=208.333p t32=312.5p edge=12p
.param ten=1n tripple=12n tswitch=22n tstop=26n
.param code_c4=1 code_f5=1

* supply: the second sine cancels the first after one ripple period
vdd vdd_mid 0 sin({vdd} {ripple_pp/2} {ripple_freq} {tripple} 0)
vdd_stop vdd vdd_mid dc 0 sin(0 {-ripple_pp/2} {ripple_freq} {tswitch} 0)
vclean vclean 0 {vdd}
vvref vref 0 {vref_v}
iiref iref 0 20u

* clock sources and a NAND mux from 4.8 to 3.2 GHz, on a clean supply
vp48 p48 0 pulse(0 {vdd} {t48/2} {edge} {edge} {t48/2-edge} {t48})
vn48 n48 0 pulse({vdd} 0 {t48/2} {edge} {edge} {t48/2-edge} {t48})
vp32 p32 0 pulse(0 {vdd} {t32/2} {edge} {edge} {t32/2-edge} {t32})
vn32 n32 0 pulse({vdd} 0 {t32/2} {edge} {edge} {t32/2-edge} {t32})
vsel sel32 0 pulse(0 {vdd} {tswitch} 20p 20p 1 2)
xselb 0 vclean sel32 sel48 INVx2_ASAP7_75t_L
xmp1 0 vclean p48 sel48 mp1 NAND2xp5_ASAP7_75t_L
xmp2 0 vclean p32 sel32 mp2 NAND2xp5_ASAP7_75t_L
xmp3 0 vclean mp1 mp2 ckp_src NAND2xp5_ASAP7_75t_L
xmn1 0 vclean n48 sel48 mn1 NAND2xp5_ASAP7_75t_L
xmn2 0 vclean n32 sel32 mn2 NAND2xp5_ASAP7_75t_L
xmn3 0 vclean mn1 mn2 ckn_src NAND2xp5_ASAP7_75t_L

* pad receivers and clock input on the rippled supply
xdrvp 0 vdd ckn_src ckp INVx2_ASAP7_75t_L
xdrvn 0 vdd ckp_src ckn INVx2_ASAP7_75t_L
xclkin ckp ckn refp refn refc vdd 0 dll_clkin

* enable and codes
ven enb 0 pulse({vdd} 0 {ten} 20p 20p 1 2)
xen 0 vclean enb en INVx2_ASAP7_75t_L
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 {code_c4*vdd}
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 {code_f5*vdd}

* The DAC is enabled from the start with its filter node preset, because its 20 MHz
* filter would otherwise hold vbn low for 25 ns and hide the regulator start-up.
vdac_en dac_en 0 {vdd}
xdac iref c0 c1 c2 c3 c4 dac_en vbn vdd 0 dll_dac
.ic v(xdac.vddf)={vdd}

xldo vdd vref vbn refp refn f0 f1 f2 f3 f4 f5 en vreg 0 dll_ldo
.include spice/dll_line.sp
xline refp refn t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vbn vreg f0 f1 f2 f3 f4 f5 vdd 0 dll_line

* Tap 8 drives the detectors and the spine, not a ninth stage, so it gets a spine buffer.
xtap8 t8p t8n s8p s8n vdd 0 dll_spinebuf

* The run starts from zero, because the flip-flops on the replica make the operating point bistable.
.tran 1p {tstop} 0 1p uic

.control
run
let tper48 = 208.333e-12
let tper32 = 312.5e-12

* steady state at 4.8 GHz, ten clock periods before the ripple
meas tran m_vreg48 avg v(vreg) from=9.916667e-9 to=12e-9
meas tran m_vrep48 avg v(xldo.vrep) from=9.916667e-9 to=12e-9
meas tran m_gate48 avg v(xldo.gate) from=9.916667e-9 to=12e-9
meas tran m_x0 when v(refp)=v(refn) rise=1 td=10e-9
meas tran m_x8 when v(t8p)=v(t8n) rise=1 td=10e-9
let m_line48 = m_x8 - m_x0
if m_line48 < 0
  let m_line48 = m_line48 + tper48
end

* start-up: end of the last clock period whose mean vreg is more than 10 mV off
meas tran m_ten when v(en)=0.35 rise=1 td=0.5e-9
let tstart = 1e-9
let tsettle = tstart
while tstart < 12e-9
  let tend = tstart + tper48
  meas tran m_win avg v(vreg) from=$&tstart to=$&tend
  if abs(m_win - m_vreg48) > 0.01
    let tsettle = tstart + tper48
  end
  let tstart = tstart + tper48
end

* ripple: spread of five-period means of vreg from 13 to 21 ns, which holds the crest and
* the trough of the sine but not its start
let tstart = 13e-9
let wmax = -1
let wmin = 1
while tstart < 21.9e-9 - 5*tper48
  let tend = tstart + 5*tper48
  meas tran m_win avg v(vreg) from=$&tstart to=$&tend
  if m_win > wmax
    let wmax = m_win
  end
  if m_win < wmin
    let wmin = m_win
  end
  let tstart = tstart + tper48
end

* steady state at 3.2 GHz
meas tran m_vreg32 avg v(vreg) from=24.5e-9 to=25.75e-9
meas tran m_vrep32 avg v(xldo.vrep) from=24.5e-9 to=25.75e-9
meas tran m_y0 when v(refp)=v(refn) rise=1 td=24.5e-9
meas tran m_y8 when v(t8p)=v(t8n) rise=1 td=24.5e-9
let m_line32 = m_y8 - m_y0
if m_line32 < 0
  let m_line32 = m_line32 + tper32
end

let offset48 = (m_vreg48 - m_vrep48)*1e3
let offset32 = (m_vreg32 - m_vrep32)*1e3
let startup = (tsettle - m_ten)*1e9
let ripple = (wmax - wmin)*1e3
let line48 = m_line48*1e12
let line32 = m_line32*1e12
echo "vreg_4g8_v = $&m_vreg48"
echo "vreg_3g2_v = $&m_vreg32"
echo "offset_4g8_mv = $&offset48"
echo "offset_3g2_mv = $&offset32"
echo "gate_4g8_v = $&m_gate48"
echo "startup_ns = $&startup"
echo "ripple_pp_mv = $&ripple"
echo "line_4g8_ps = $&line48"
echo "line_3g2_ps = $&line32"
.endc
.end
