# Model agreement compared two runs that could hardly differ

## Seen
model_agreement read 5.0, 0.0 and 0.0% at tt, ss and ff in the CI run of d0856e5. The settling run's settling time was 133.3 ns at tt: LOCKED at 167.2 ns less TRACK at 33.9 ns. Its trace walked one code an update from fine 31 to 24 at 80.5 ns and 23 at 87.2 ns, dithered on 23/24 and ran the sign test's 27 and 19 from 140.5 ns.

## Cause
The settling time ended at the last update outside ±1 code of the dither mean, and the sign test steps the fine code 4 codes either side of the centre just before LOCKED, so both settling times ran to LOCKED. About 80 ns of each figure were the eight reversals and the sign test, which both runs share through one RTL. The model's BBPD offset was also set where the whole IP's votes turn, the pair to which the settling deck's line is scaled, so both runs dithered on one pair by construction.

## Fix
The response to the step is compared on its own. Each run starts 6 codes above its own turning pair: the settling deck's is the whole IP's, to which it is scaled and checked at fixed codes, and the model finds its own at fixed codes. The settling time runs from TRACK to the reference cycle after which tap 8's error stays within the span of the dither that follows, judged on the record up to the first sign test, which the harness now traces (model/compare.py, step_response). The model takes every parameter from block runs: its BBPD offset comes from the BBPD bench's detector at the lock code, found by bisection in the loop bench (about 100 CPU s), and it has no metastable window. The loop bench prints both runs' walks, dither codes and spans and settling times, and the model's pair against the whole IP's in codes and ps.
