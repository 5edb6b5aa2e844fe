# Model bench's BBPD sweep ended short of the turn at ss

## Seen
In the CI run of 89eda6c the model bench failed at ss with "the votes do not turn once from early to late (0 changes)". Its BBPD sweep programmed skews from -2 to +5 ps, which reached the taps as -4.64 to about +2.4 ps, and every vote of both halves read early, so no lock time was printed at ss.

## Cause
With two tap buffers on every tap the detector's threshold moved up (+1.567 ps at tt in the same CI run, against +1.25 ps before). At ss it lies at +1.98 ps with a window of 0.76 ps, so the upward sweep turns near +2.4 ps, at the very top of the old sweep, and the downward half starts early and never turns.

## Fix
The sweep runs from -2 to +8 ps. A design run of the model bench's BBPD deck at ss with that sweep (band 10, fine 32, 4.8 GHz, started from the regulator's operating point, header and cells of that CI run) found the threshold at +1.98 ps and a window of 0.76 ps, in 474 CPU s.
