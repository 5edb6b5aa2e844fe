* noise bench: charge kicks on stage 4 and small bias steps, in lock at fixed codes
.options method=trap
.include loads/analog_fixed.sp

.param per=208.333p edge=15p
.param kick_q=1f kick_count=20
.param outp_at=5n tail_at=10n check_at=13n check_gap=2
.param step_at=15n vbn_step=10u vreg_step=300u

* supplies and references
vdd vdd 0 {vdd}
vdd_ck vdd_ck 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vdd_ldo vdd_ldo 0 {vdd}
vdd_line vdd_line 0 {vdd}
vdd_dig vdd_dig 0 {vdd}
vvref vref 0 0.6
iiref iref 0 20u

* reference clock through kit inverters
vsrcp srcp 0 pulse(0 {vdd} 0.1n {edge} {edge} {per/2-edge} {per})
vsrcn srcn 0 pulse({vdd} 0 0.1n {edge} {edge} {per/2-edge} {per})
xbufp1 0 vdd srcp bufp INVx2_ASAP7_75t_L
xbufp2 0 vdd bufp ckp INVx4_ASAP7_75t_L
xbufn1 0 vdd srcn bufn INVx2_ASAP7_75t_L
xbufn2 0 vdd bufn ckn INVx4_ASAP7_75t_L
Cw_bufp bufp 0 {cwire}
Cw_bufn bufn 0 {cwire}

* Charge kicks are 2 ps triangles of kick_q. A pulse width of 0 would mean the whole run to
* ngspice, so it is 10 fs. Each train repeats every per*(1+1/kick_count), so successive kicks
* land per/kick_count later in the cycle and one train sweeps the phase.
.param kick_peak={kick_q/1.01p}
ikick_outp 0 t4p pulse(0 {kick_peak} {outp_at} 1p 1p 0.01p {per*(1+1/kick_count)} {kick_count})
ikick_tail 0 xline.xs4.tail pulse(0 {kick_peak} {tail_at} 1p 1p 0.01p {per*(1+1/kick_count)} {kick_count/2})
ikick_check 0 t4p pulse(0 {2*kick_peak} {check_at} 1p 1p 0.01p {check_gap*per} 2)

* bias steps, vbn first and vreg a third of the way on
istep_vbn 0 vbn pwl(0 0 {step_at} 0 {step_at+20p} {vbn_step})
istep_vreg vreg 0 pwl(0 0 {step_at+0.8n} 0 {step_at+0.8n+20p} {vreg_step})

.ic v(vdd)={vdd} v(vref)=0.6
