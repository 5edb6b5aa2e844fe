* loop_harness in d_cosim, warm start with the detector held short

* Run from the repository root after
*   iverilog -g2012 -o build/cosim/loop_harness.vvp benches/cosim/loop_harness.sv rtl/dll_sync.sv rtl/dll_ctrl.sv
* d_cosim with simulation="ivlng" loads libvvp and runs the .vvp in sim_args,
* whose path is taken from the working directory. The first bracket takes the
* harness inputs and the second its outputs, bit by bit in port declaration
* order, with each bus MSB first (coarse[4] .. coarse[0]). A wrong node count
* only gives a warning. Outputs read 0 until Icarus first drives them and leave
* d_cosim after its delay parameter, and the bridges add their own delays, so
* every delay is set here instead of the 1 ns defaults.

.param vdd=0.7 tlclk=2.5n tpclk=1n

vlclk lclk 0 pulse(0 {vdd} 0 20p 20p {tlclk/2-20p} {tlclk})
vpclk pclk 0 pulse(0 {vdd} 0.5n 20p 20p {tpclk/2-20p} {tpclk})
vrst  rst  0 pwl(0 0 10n 0 10.02n {vdd})
vbbpd bbpd 0 {vdd}
vfld2 fld2 0 0
vfld3 fld3 0 0
vfld5 fld5 0 {vdd}
vact  act  0 pulse(0 {vdd} 0 20p 20p {2*tlclk-20p} {4*tlclk})

abridge [lclk pclk rst bbpd fld2 fld3 fld5 act]
+ [d_lclk d_pclk d_rst d_bbpd d_fld2 d_fld3 d_fld5 d_act] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

acontrol [d_lclk d_pclk d_rst d_bbpd d_fld2 d_fld3 d_fld5 d_act]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+  d_ldo d_dac d_locked d_lol d_calfail d_s2 d_s1 d_s0] harness
.model harness d_cosim simulation="ivlng" sim_args=["build/cosim/loop_harness.vvp"] delay=10p

adrive [d_c4 d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+  d_ldo d_dac d_locked d_lol d_calfail d_s2 d_s1 d_s0]
+ [c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 ldo dac locked lol calfail s2 s1 s0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* codes as numbers
bcoarse coarse 0 v=16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0)
bfine   fine   0 v=32*v(f5)+16*v(f4)+8*v(f3)+4*v(f2)+2*v(f1)+v(f0)
bstate  state  0 v=4*v(s2)+2*v(s1)+v(s0)

.control
set num_threads=1
tran 10p 200n
let t_ns = time*1e9
wrdata build/cosim/demo_trace.txt v(coarse) v(fine) v(state) v(ldo) v(dac) v(locked)
meas tran fine_50 find v(fine) at=50n
meas tran fine_100 find v(fine) at=100n
meas tran fine_200 find v(fine) at=199n
meas tran state_200 find v(state) at=199n
meas tran coarse_200 find v(coarse) at=199n
meas tran ldo_200 find v(ldo) at=199n
let fine_moved = fine_200 - fine_100
print fine_moved
quit
.endc

.end
