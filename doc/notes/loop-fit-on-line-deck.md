# Line-deck fit put the dither 6 ps off the transistors' lock point

## Seen
At tt the fit on the line deck (line, clock input, DAC and regulator, taps loaded with clocked flip-flops and spine inputs) put the lock point at coarse 8, fine 34. The whole IP on transistors at fine 34 and 35, started from the regulator's operating point, read tap 8 late by 6.25 ps at both codes, with the BBPD voting late on every sample. The bench's bracket search moves one code an attempt for three attempts, about 2 ps, so the dither would never have been bracketed and loop.locked would have read 0.

## Cause
The line deck loaded its taps unlike dll_analog (a clocked flip-flop on every tap net, where the IP has the BBPD, three FLD samplers, the activity divider and dummies clocked low) and carried no spine trunk or lanes. It also drew 0.71 mA on vreg where the whole IP draws 0.88 mA at the same code. Both together moved the line's delay by about 3%, a dozen fine codes.

## Fix
The fit's two delays (fine 0 and 63 of the lock band) and the line's current now come from a whole-IP run with the regulator in, so the fit sees exactly the loads of the transistor runs. The same run at tt put the lock point at fine 24. The line deck keeps the search, the band step and the slope against vreg, which are ratios. The bracket search now moves the codes by the measured error over the LSB in one step, and the line deck loads its taps as dll_analog does.
