# Settling run took 0.3 ps steps

## Seen
An all-behavioural settling run of 170 ns kept a million time points, a median step of 0.29 ps although the largest step allowed was 1 ps. With the transistor blocks in, 20 ns had not finished after nine CPU minutes.

## Cause
ngspice reduces trtol to 1 as soon as the deck holds XSPICE devices (the d_cosim controller and its bridges), so the truncation error test is seven times tighter than the analog default. The log says "Reducing trtol to 1 for xspice 'A' devices".

## Fix
The settling deck sets `xtrtol=7`, the default of an analog deck. The same 20 ns then kept 33,000 points instead of 74,000 and ran 2.2 times faster. A larger largest step (2 ps) did not help once the transistor blocks were in, because the step is then set by their edges.
