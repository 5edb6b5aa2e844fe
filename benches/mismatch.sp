* mismatch bench: the line at 4.8 GHz near lock, with every supply tied to vdd
.options method=trap
.include loads/analog_fixed.sp

.param per=208.333p edge=15p delay=0.1n

* supplies and references
vdd vdd 0 {vdd}
vdd_ck vdd_ck 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vdd_ldo vdd_ldo 0 {vdd}
vdd_line vdd_line 0 {vdd}
vdd_dig vdd_dig 0 {vdd}
vvref vref 0 0.6
iiref iref 0 20u

* clock, INVx2 then INVx4 on each side
vsrcp srcp 0 pulse(0 {vdd} {delay} {edge} {edge} {per/2-edge} {per})
xinvp1 0 vdd srcp midp INVx2_ASAP7_75t_L
Cw_midp midp 0 {cwire}
xinvp2 0 vdd midp ckp INVx4_ASAP7_75t_L
vsrcn srcn 0 pulse({vdd} 0 {delay} {edge} {edge} {per/2-edge} {per})
xinvn1 0 vdd srcn midn INVx2_ASAP7_75t_L
Cw_midn midn 0 {cwire}
xinvn2 0 vdd midn ckn INVx4_ASAP7_75t_L

.ic v(vdd)={vdd} v(vdd_ck)={vdd} v(vdd_dac)={vdd} v(vdd_ldo)={vdd} v(vdd_line)={vdd} v(vdd_dig)={vdd} v(vref)=0.6
