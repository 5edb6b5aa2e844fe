wrdata header names as typed
v1 in 0 pulse(0 1 0.1n 10p 10p 0.4n 1n)
r1 in out 1k
c1 out 0 100f
.tran 50p 1n
.control
set wr_singlescale
set wr_vecnames
run
wrdata names_sample.dat in out i(v1) v(in)-v(out)
quit
.endc
.end
