# Whole-IP run at ss: vreg sags and tap 8 is late at every code

## Seen
In the loop run at ss (loop bench under signoff run in a clean clone), the settling run locked at 92.2 ns with a dither over fine 50 and 51 at coarse 8. The whole-IP run, started from the regulator and DAC state in which the settling run ended, held vreg at a mean of 0.514 V over its first code, and tap 8 was late at every code: 38.5 ps at fine 50, 13.8 ps at 51, 12.7 ps at 45 and 17.8 ps at 57, with the BBPD reading late throughout. The outer dither codes did not bracket the detector, so the bench went on to shift them. The divider counted 8 and the power was 3.49 mW.

## Cause
Not settled yet. The settling run loads the regulator with the fitted line current from a behavioural source, while the whole IP loads it with the real line, its tap flip-flops and the spine inputs, so the regulator state carried over is not the one it needs, and 3.5 ns is not long enough for it to recover. The errors that differ by 25 ps between fine 50 and 51 also show that the first code was still settling.

## Fix
Not done. Either the fit runs must measure the line current with the regulator in (which needs the regulator-start fix of line-regulator-start.md), or the whole-IP run must start with a longer first code. Until then loop.locked is 0 at ss and the lock rows stay pending.
