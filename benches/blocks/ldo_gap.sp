* dll_ldo through a 300 ns clock gap: started from 0 V on a 20 ns ramp, the clock held 45 ns after the enables, then restarted
.options method=trap
.include ../loads/analog_fixed.sp

.param per=208.333p edge=15p ramp=20n
.param coarse=8 fine=31 en_at=25n
.param stop_at={ramp + 0.1n + 240.75*per} gap=300n

* one rail for every block and the clock drivers, from 0 V
vrail vdd 0 pwl(0 0 {ramp} {vdd})
vdd_ck vdd_ck vdd 0
vdd_dac vdd_dac vdd 0
vdd_ldo vdd_ldo vdd 0
vdd_line vdd_line vdd 0
vdd_dig vdd_dig vdd 0
vvref vref 0 pwl(0 0 {ramp} 0.6)
iiref iref 0 20u
vcorner corner 0 {vdd} ; reads the corner's supply in the script

* The forwarded clock stops a quarter period after a falling edge of ck_p, with ck_p low, and
* comes back one whole number of periods later.
vckp ckp_run 0 pulse(0 {vdd} {ramp+0.1n} {edge} {edge} {per/2-edge} {per})
vckn ckn_run 0 pulse({vdd} 0 {ramp+0.1n} {edge} {edge} {per/2-edge} {per})
Bckp ckp_src 0 v = (time < stop_at || time > stop_at + gap) ? v(ckp_run) : 0
Bckn ckn_src 0 v = (time < stop_at || time > stop_at + gap) ? v(ckn_run) : v(vdd)
xckp1 0 vdd ckp_src ckp_mid INVx2_ASAP7_75t_L
xckp2 0 vdd ckp_mid ckp INVx4_ASAP7_75t_L
xckn1 0 vdd ckn_src ckn_mid INVx2_ASAP7_75t_L
xckn2 0 vdd ckn_mid ckn INVx4_ASAP7_75t_L
Cw_ckp_mid ckp_mid 0 {cwire}
Cw_ckn_mid ckn_mid 0 {cwire}

.save v(vreg) v(xldo.vrep) v(vbn) v(t0p) v(t0n) v(t8p) v(t8n)

.control
* codes near lock at 4.8 GHz, by corner
let vsupply = @vcorner[dc]
set coarse = 9
set fine = 24
if vsupply < 0.68
  set coarse = 11
  set fine = 36
end
if vsupply > 0.72
  set coarse = 8
  set fine = 31
end
alterparam coarse=$coarse
alterparam fine=$fine
reset

tran 1p 410n 0 1p
let stop_at = 20e-9 + 0.1e-9 + 240.75 * 208.333e-12
let restart = stop_at + 300e-9
meas tran vreg_locked avg v(vreg) from=60n to=70n
meas tran vreg_gap_max max v(vreg) from=$&stop_at to=$&restart
meas tran vreg_gap_min min v(vreg) from=$&stop_at to=$&restart
meas tran vreg_end avg v(vreg) from=400n to=410n
meas tran delay_before when v(t8p)=v(t8n) rise=1 from=65n
meas tran ref_before when v(t0p)=v(t0n) rise=1 from=64.9n
meas tran delay_after when v(t8p)=v(t8n) rise=1 from=405n
meas tran ref_after when v(t0p)=v(t0n) rise=1 from=404.9n
let after = time gt restart
let outside = (abs(v(vreg) - vreg_locked) gt 3m) * after
let last = vecmax(outside * vector(length(time)))
let back_ns = (time[last] - restart) * 1e9
let gap_high = (vreg_gap_max - vreg_locked) * 1e3
let gap_low = (vreg_gap_min - vreg_locked) * 1e3
let end_error = (vreg_end - vreg_locked) * 1e3
echo coarse = $coarse
echo fine = $fine
echo vreg_locked_v = $&vreg_locked
echo vreg_gap_high_mv = $&gap_high
echo vreg_gap_low_mv = $&gap_low
echo vreg_back_ns = $&back_ns
echo vreg_end_error_mv = $&end_error
echo tap8_before_s = $&delay_before
echo tap0_before_s = $&ref_before
echo tap8_after_s = $&delay_after
echo tap0_after_s = $&ref_after
rusage time
.endc
.end
