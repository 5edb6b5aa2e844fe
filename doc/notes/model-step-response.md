# Model agreement compared two runs that could hardly differ

## Seen
model_agreement read 5.0, 0.0 and 0.0% at tt, ss and ff in the CI run of d0856e5. The settling run's settling time was 133.3 ns at tt: LOCKED at 167.2 ns less TRACK at 33.9 ns. Its trace walked one code an update from fine 31 to 24 at 80.5 ns and 23 at 87.2 ns, dithered on 23/24 and ran the sign test's 27 and 19 from 140.5 ns.

## Cause
The settling time ended at the last update outside ±1 code of the dither mean, and the sign test steps the fine code 4 codes either side of the centre just before LOCKED, so both settling times ran to LOCKED. About 80 ns of each figure were the eight reversals and the sign test, which both runs share through one RTL. The model's BBPD offset was also set where the whole IP's votes turn, the pair to which the settling deck's line is scaled, so both runs dithered on one pair by construction.

## Fix
The response to the step is compared on its own. Each run starts 6 codes above its own turning pair: the settling deck's is the whole IP's, to which it is scaled and checked at fixed codes, and the model finds its own at fixed codes. The settling time runs from TRACK to the reference cycle after which tap 8's error stays within the span of the dither that follows, judged on the record up to the first sign test, which the harness now traces (model/compare.py, step_response). The model takes every parameter from block runs: its BBPD offset comes from the BBPD bench's detector at the lock code, found by bisection in the loop bench (about 100 CPU s), and it has no metastable window. The loop bench prints both runs' walks, dither codes and spans and settling times, and the model's pair against the whole IP's in codes and ps.

## Attempts
Design run of de56152 at tt (signoff sim, schematic, 4.8 GHz, 2,898 CPU s): the whole IP turned between 24 and 25 and the BBPD's bisection gave +1.626 ps going up and +1.455 ps going down (offset +1.54 ps). The model found its own pair at 24/25 (static error 0 codes), walked seven codes from 31 to 24 and dithered on 24/25, and settled 41.24 ns after TRACK. The settling deck's check run found its own pair at 23/24, the scale moved once more, and the settling run walked eight codes from 31 to 23, dithered on 23/24 and settled 52.1 ns after TRACK, so model_agreement read 20.84%, missed. Two causes, read from the two records:

- The settling run walked one code more than the model, because its warm start was set 6 codes above the whole IP's pair while its own pair lay one code below it.
- Its error at the walk's first visit of 24 (80.8 to 84 ns) read 3.405 to 3.412 ps, up to 0.005 ps above the greatest error of its later dither on 23/24 (3.407 ps): the error at a code falls by about 0.03 ps over 100 ns as vreg settles and carries a 0.03 ps ripple every fourth cycle. With the span taken exactly, the settling was counted from 86 ns, 5.2 ns after the error first entered it.

Attempt 1 (bba80a6): the settling deck's warm start is 6 codes above its own pair as the check run finds it at fixed codes, and the check run no longer moves the scale (doc/notes/loop-settling-tap8-edges.md); the dither's span is widened by a quarter LSB each side, which a neighbouring code, a whole LSB out, never reaches. On the record above the widened span alone gives 46.9 ns and 12.0%.

Result of attempt 1, CI run of 37fa225 (schematic, 4.8 GHz): model_agreement 2.53% at tt, 2.52% at ss and 12.0% at ff, met at every corner. The settling run settled 40.22, 40.23 and 46.89 ns after TRACK and the model 41.24 ns at each corner. The model's own pair equalled the whole IP's at every corner (24/25, 36/37, 31/32; static error 0 codes), on BBPD offsets of +1.54, +2.15 and +1.13 ps from the bisection. The model walked seven codes at every corner; the settling run walked seven at ss and eight at tt and ff, where its check run found its own pair one code below the whole IP's. At tt it dithered over 22 to 24 and its settling counts from its first arrival at 24; at ff it dithered on 29/30, one code below its own pair, and settled 5.65 ns after the model, less than one update (6.7 ns). One update is 14 to 17% of these settling times, so a second update's difference would miss the limit.
