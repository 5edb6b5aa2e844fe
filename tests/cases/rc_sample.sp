RC sample for the dllbench reader tests
v1 in 0 pulse(0 1 100p 10p 10p 400p 1n)
r1 in out 1k
c1 out 0 100f
.tran 20p 1n
.meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran peak max v(out)
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc_sample.dat v(in) v(out)
quit
.endc
.end
