Abort sample with a diverging B-source
b1 out 0 v = v(c) > 0.5 ? 0 : 1
r1 out c 1k
c1 c 0 100f
b2 x 0 v = 1/(v(c)-0.5)
r2 x 0 1
.options reltol=1e-12 abstol=1e-22 vntol=1e-18 itl4=2
.tran 1p 2n
.control
run
quit
.endc
.meas tran vmax max v(c)
.end
