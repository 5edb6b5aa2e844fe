# Settling run's BBPD turned late on a behavioural tap 8

## Seen
Read from the settling runs of the CI run of 28b769b with the bench's analysis code, tap 8 against tap 0 plus one period at the codes the loop dithered on, set beside the whole IP at the same codes (all at 4.8 GHz):

| corner | settling run: dither, tap 8 error | whole IP at those codes | BBPD bench threshold |
|---|---|---|---|
| tt | 19/20: +2.04/+2.59 ps | 19: +1.75 ps (late), 18: +0.87 ps (early) | +1.25 ps |
| ss | 35/36: +6.04/+6.48 ps | 35: +6.90 ps, 36: +6.79 ps, both late | +1.80 ps |
| ff | 18/19: -0.37/+0.43 ps | 18: -0.91 ps, 19: +0.59 ps, both early | +0.88 ps |

So the behavioural line put tap 8 within about 1 ps of the transistors at the same code, and the fit was not ten codes off at ss (B18 said so). What moved was the detector: in the settling deck it turned near +2.3 ps at tt and +6.2 ps at ss, against +1.25 and +1.80 ps in the BBPD bench, and near 0 ps at ff against +0.88 ps. At ss the loop walked ten codes away from where the transistors lock, the settling run took 197 ns instead of 130 ns, and the whole-IP codes around its dither all voted late.

## Cause
Tap 8 came from the behavioural line, whose two sides move together on tanh edges. A DCVSL tap has its falling side well ahead of its rising side (B16). dll_refbuf's input pair switches on the single-ended levels as well as on their difference, so the same differential crossing reaches the BBPD at a different time with the two edge shapes, and the gap grows where the refbuf is slow (ss).

## Fix
Not done. Attempt 1 made stage 8 of the settling deck a transistor stage on behavioural tap 7, loaded as in the line (live stage 9 with its bank, a spine buffer input, the activity divider's input and its dummy), so tap 8 reached dll_refbuf with a line stage's edges. The behavioural line held taps 1 to 7 and drew six tenths of the fitted current, and its scale was set in the settling deck's own front end (clock input, stage 0, behavioural taps 1 to 7 and stage 8 at the lock band and the fit's lock code, codes from sources, no controller), solving each pass for the factor from the behavioural part and stage 8's own delay. That calibration converged to the fitted delay (208.6 ps at tt with a factor of 1.334, 208.3 ps at ss with 1.348, three passes of about 110 CPU s each).

In design runs of the loop bench at tt and ss (signoff sim, started together) neither settling run ended before the bench's 98-minute limit stopped it, about 75 minutes into the settling run. A 12 ns piece of the same tt deck took 214.6 CPU s against 219.5 s for the deck of the CI run, with the same number of time points, so the deck was not dearer: the run went on past 200 ns, where the old deck had locked at 130.6 ns. The likely reason is the walk. The warm start is set six codes above the fit's lock code, and with the detector now turning near +1.3 ps instead of +2.3 ps the loop has about four codes to walk instead of one or two, which the model puts at 150 ns or more. The deck writes its record only at the end, so the stopped runs left nothing to read. The change was taken back, and CI runs the deck of the CI run of 28b769b.

The next attempt needs the settling run's record written as it goes (or the run cut at a known time), and a warm start whose length is the 6-LSB step from where the detector turns rather than from the fit's lock code, so the walk, and with it the run's length, is known before it starts.
