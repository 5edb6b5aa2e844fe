RC sample with a measure that fails
v1 in 0 pulse(0 1 100p 10p 10p 400p 1n)
r1 in out 1k
c1 out 0 100f
.tran 20p 1n
.meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran late trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
.control
set wr_singlescale
set wr_vecnames
run
wrdata measure_failed.dat v(in) v(out)
quit
.endc
.end
