* dll_ldo start-up: the rail ramped from 0 V in 100 ns, the clock started then and the enables 10 ns later, at 4.8 GHz
.options method=trap
.include ../loads/analog_fixed.sp

.param per=208.333p edge=15p ramp=100n
.param coarse=9 fine=32 en_at=110n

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

* Clock through kit inverters on the same rail, from the end of the ramp. With the clock running
* through the ramp the run at ff stopped at 84 ns on a time step too small in the clock input's
* first latch (doc/notes/ldo-start-from-zero.md).
vckp ckp_src 0 pulse(0 {vdd} {ramp+0.1n} {edge} {edge} {per/2-edge} {per})
vckn ckn_src 0 pulse({vdd} 0 {ramp+0.1n} {edge} {edge} {per/2-edge} {per})
xckp1 0 vdd ckp_src ckp_mid INVx2_ASAP7_75t_L
xckp2 0 vdd ckp_mid ckp INVx4_ASAP7_75t_L
xckn1 0 vdd ckn_src ckn_mid INVx2_ASAP7_75t_L
xckn2 0 vdd ckn_mid ckn INVx4_ASAP7_75t_L
Cw_ckp_mid ckp_mid 0 {cwire}
Cw_ckn_mid ckn_mid 0 {cwire}

.save v(vreg) v(xldo.vrep) v(vbn) v(t8p) v(t8n) v(refp) v(refn)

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

* The run starts from the operating point with every source at 0 V, so a singular matrix shows here.
tran 1p 150n 0 1p
meas tran vreg_final avg v(vreg) from=148n to=150n
meas tran vrep_final avg v(xldo.vrep) from=148n to=150n
let outside = abs(v(vreg) - vreg_final) gt 3m
let last = vecmax(outside * vector(length(time)))
let settled_at = time[last]
meas tran first_edge when v(t8p)=v(t8n) cross=1 from=110n
meas tran vreg_before avg v(vreg) from=105n to=110n
let settled = (settled_at - 110e-9) * 1e9
let wait_ns = 80 * 8 * 208.333e-3
echo coarse = $coarse
echo fine = $fine
echo vreg_before_enable_v = $&vreg_before
echo vreg_final_v = $&vreg_final
echo vrep_final_v = $&vrep_final
echo settled_ns = $&settled
echo wait_ns = $&wait_ns
rusage time
.endc
.end
