# Whole IP's detector threshold sits 4 ps before the settling run's

## Seen
In the CI run of the loop bench at tt the settling run locked at 183.9 ns and dithered on coarse 8, fine 21 and 22. The whole IP on transistors read tap 8 at -1.88 and -1.82 ps from one period at those codes, with the BBPD voting late on every sample, -5.33 ps (voting early) at fine 16 and +2.04 ps at fine 28. So the BBPD of the whole IP changes its vote between -5.3 and -1.9 ps, while the settling run's BBPD, the same transistors, held the line at about -1.3 ps (the fit's delay at fine 21.5). At ss the dither codes read -1.29 and -0.45 ps and even -3.50 ps at fine 9 still voted late. The bench then moved the codes toward zero error, away from the threshold, and ran out of its 100 minutes in the third move.

## Cause
The BBPD is clocked by refc and compares it with tap 8, so its threshold is tap 8 against refc, not against tap 0. refc and tap 0 (refp/refn) leave the clock input through matched drivers, but tap 0 also drives stage 1 and now the replica branch's copy of stage 1, which slows its crossing against refc. In the settling run the behavioural line takes refp/refn through a B-source that draws nothing, so tap 0 is lighter there than in the IP, and the tap-8 edges of the behavioural line have their own slope. Both move the detector's threshold between the two runs. The static phase error at the IP's threshold would be about 4 ps, at the limit.

## Fix
Not done. The plan's repair is stage 0 with dll_refbuf, which puts tap 0 and tap 8 through identical buffers to the BBPD's clock and data (V1, A2), so the threshold no longer depends on the load on refp/refn. Until then the settling run should load refp/refn as stage 1 and the replica do, and the bench should find the threshold from the detector's own votes, by bisection on the code, rather than from the phase error. The bench no longer moves the codes at all, so that it ends within its time, and it gives no static phase error unless the dither codes bracket the threshold.
