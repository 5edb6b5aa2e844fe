# Whole IP's detector threshold sits 4 ps before the settling run's

## Seen
In the CI run of the loop bench at tt the settling run locked at 183.9 ns and dithered on coarse 8, fine 21 and 22. The whole IP on transistors read tap 8 at -1.88 and -1.82 ps from one period at those codes, with the BBPD voting late on every sample, -5.33 ps (voting early) at fine 16 and +2.04 ps at fine 28. So the BBPD of the whole IP changes its vote between -5.3 and -1.9 ps, while the settling run's BBPD, the same transistors, held the line at about -1.3 ps (the fit's delay at fine 21.5). At ss the dither codes read -1.29 and -0.45 ps and even -3.50 ps at fine 9 still voted late. The bench then moved the codes toward zero error, away from the threshold, and ran out of its 100 minutes in the third move.

## Cause
The BBPD is clocked by refc and compares it with tap 8, so its threshold is tap 8 against refc, not against tap 0. refc and tap 0 (refp/refn) leave the clock input through matched drivers, but tap 0 also drives stage 1 and now the replica branch's copy of stage 1, which slows its crossing against refc. In the settling run the behavioural line takes refp/refn through a B-source that draws nothing, so tap 0 is lighter there than in the IP, and the tap-8 edges of the behavioural line have their own slope. Both move the detector's threshold between the two runs. The static phase error at the IP's threshold would be about 4 ps, at the limit.

## Fix
Stage 0 and dll_refbuf (V1, A2): the BBPD is clocked by tap 0 through one buffer and takes tap 8 through an identical one, so the load on refp/refn no longer enters its threshold, and the settling run holds the same stage 0, buffers and BBPD on transistors as the whole IP (doc/notes/line-stage0-refbuf.md). The behavioural line is still a linear fit between fine 0 and 63 of the lock band, about 0.6 ps an LSB, so the transistors' threshold may lie a code or two beside the settling run's dither. The whole-IP run therefore holds the dither codes and the codes either side, and where all of them vote the same way a second run holds two more codes in the direction of the votes. The static phase error is the mean at the neighbouring pair where the votes turn from early to late, and the bench prints how far that pair lies from the dither (bracket_shift_codes). The preset errors of each sign are the fit's runs at fine 0 and 63 of the lock band, which must vote early and late.
