# Phase spacing over its limit at ff

## Seen
At ff (coarse 8, fine 31, 4.8 GHz) the worst spacing error over the 20 seeds was 4.17 ps, on the spacing from tap 5 to tap 6 of seed 10, where the limit is 4 ps. tt and ss met the limit.

The nominal line's errors at ff repeat every four stages:

| spacing (taps) | 0-1 | 1-2 | 2-3 | 3-4 | 4-5 | 5-6 | 6-7 | 7-8 |
|---|---|---|---|---|---|---|---|---|
| error (ps) | -0.65 | +0.75 | +1.66 | -1.53 | -0.68 | +0.77 | +1.66 | -1.46 |

Taking the nominal error away from each seed's error leaves the part due to mismatch. Its spread is 0.84 ps rms over all spacings and seeds (0.61 to 1.18 ps for single spacings), and it reaches 3.4 ps at seed 10's spacing from tap 5 to tap 6.

## Cause
Both parts are over their shares of the 4 ps. The systematic part is the vbn ripple that the line bench also sees: the tails of stage 0 and of the regulator's copy stage kick vbn twice a period. At ff it puts 1.66 ps on the spacings from tap 2 to 3 and from tap 6 to 7, where the systematic share is 1 ps. The random part is above the 0.6 ps rms share for a stage.

## Fix
The bench now judges each seed at its own lock (mismatch-own-lock.md). Part of the miss was the seed's line error, which the loop would trim: at ff the same seeds give 3.98 ps at the nominal lock codes (8/30) and 3.47 ps at each seed's own lock (seed 3, taps 2 to 3), within the limit. The vbn-ripple pattern of the nominal line is unchanged (1.62 ps), so the margin is still small.

Taking out the vbn ripple (the vbn-ripple open item) removes the systematic part, which would leave a worst of about 3.4 ps on these seeds. The random share would need larger devices in the stage. No design change was tried with this bench, and which devices set the random part was not measured.

Note that within a seed's run vreg still follows the mismatched line's current, because the replica branch carries no mismatch. At ff it moved by about 2 mV over the 0.78 ns of a run, and a spacing moved by up to 0.29 ps from the first counted wavefront to the last (seed 1). The figure uses the mean of the counted wavefronts.
