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
Tap 8 of the settling deck now comes from a transistor stage 8 with its fine bank, driven by behavioural tap 7 and loaded as in dll_analog: live stage 9 with its bank, tap loads, spine buffer and end stage, the spine's trunk buffer input, dll_refbuf, and the activity divider's input inverter with its dummy on t8n. Stage 8 and 9 banks share the line's code drivers with stage 0 and the stand-in for stage 1. The behavioural line holds taps 1 to 7 and draws six tenths of the fitted current.

Before the settling run, three short runs of the deck's front end (everything but the controller, codes and enables from sources, started from the regulator's operating point) set up the run:

| step | codes | what it gives |
|---|---|---|
| scale | lock band, the fit's lock code | scale of the behavioural part so tap 0 to tap 8 is the fitted delay within 0.1 ps, two or three passes of one code each |
| threshold | the fit's lock code -2 to +6, 1.25 ns each, one transient | the pair of codes where the deck's BBPD turns from early to late, and tap 8's error there |
| warm start | | 6 LSB above the first code that votes late |

The walk from the warm start is then 6 codes at every corner, so the run's length is known before it starts. The controller harness writes the state, codes, locked and the BBPD's output at every lclk cycle to loop_trace.txt and flushes it, and the settling run reads its codes from that file, so a run that is stopped still leaves its trace.

### Attempt 1: run length not known
Attempt 1 made stage 8 of the settling deck a transistor stage on behavioural tap 7, loaded as in the line (live stage 9 with its bank, a spine buffer input, the activity divider's input and its dummy), so tap 8 reached dll_refbuf with a line stage's edges. The behavioural line held taps 1 to 7 and drew six tenths of the fitted current, and its scale was set in the settling deck's own front end (clock input, stage 0, behavioural taps 1 to 7 and stage 8 at the lock band and the fit's lock code, codes from sources, no controller), solving each pass for the factor from the behavioural part and stage 8's own delay. That calibration converged to the fitted delay (208.6 ps at tt with a factor of 1.334, 208.3 ps at ss with 1.348, three passes of about 110 CPU s each).

In design runs of the loop bench at tt and ss (signoff sim, started together) neither settling run ended before the bench's 98-minute limit stopped it, about 75 minutes into the settling run. A 12 ns piece of the same tt deck took 214.6 CPU s against 219.5 s for the deck of the CI run, with the same number of time points, so the deck was not dearer: the run went on past 200 ns, where the old deck had locked at 130.6 ns. The likely reason is the walk. The warm start is set six codes above the fit's lock code, and with the detector now turning near +1.3 ps instead of +2.3 ps the loop has about four codes to walk instead of one or two, which the model puts at 150 ns or more. The deck writes its record only at the end, so the stopped runs left nothing to read. The change was taken back.

The next attempt needs the settling run's record written as it goes (or the run cut at a known time), and a warm start whose length is the 6-LSB step from where the detector turns rather than from the fit's lock code, so the walk, and with it the run's length, is known before it starts.

### Attempt 2: scale set in the regulator's start
The first code of the front end ran 2.5 ns and was read from 1.5 ns. From the regulator's operating point (taken at fine 32 with the line at rest), vreg dips to 0.50 V at tt and 0.53 V at ss about 1 ns in and needs about 3.5 ns to come back within a few mV, so the scale was set on a slow line. Read later in the threshold run at settled vreg, the line was 1.0 ps long at the lock code at tt and 4.3 ps short at ss, and at ss the votes stayed early from fine 18 to 25. No settling run was made on those scales.

### Attempt 3
The first code of the front end now runs 5 ns and is read from 3.5 ns. Design runs from the fit of benches/loop.py at each corner (4.8 GHz, schematic):

| corner | lock band, fit's lock code | scale (passes) | delay at the lock code, deck against fit | threshold pair | deck's threshold | BBPD bench | warm start | front end CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 8, fine 14 | 1.336 (2) | 208.69 / 208.60 ps | 15 / 16 | +1.24 ps | +1.25 ps | 22 | 193 + 304 s |
| ss | 9, fine 19 | 1.345 (3) | 208.62 / 208.33 ps | 22 / 23 | +1.80 ps | +1.80 ps | 29 | 277 + 306 s |

With both detector inputs on line-stage edges, the deck's BBPD turns where the BBPD bench has it, against +2.3 and +6.2 ps with the behavioural tap 8. The deck's delay grows 0.60 ps a code at tt and 0.46 ps at ss around the threshold, against the fit's 0.54 and 0.46 ps, because stage 8's own delay grows with the code (21.1 to 22.0 ps from fine 12 to 20 at tt) on top of the share the scale gives the behavioural part. At tt that puts the threshold codes about 0.2 ps long against the fit.

SETTLING_RUNS

## Cost
A 5 ns piece of the settling deck took 84.4 CPU s at tt and 79.5 s at ss, both with 1,068 time points a ns. The points are set by the 1 ps maximum step (1,000 a ns), with a few more at the edges where the step control cuts in, so the CPU goes with the simulated time at about 16 to 17 s a ns. The front end costs about 500 s at tt and 580 s at ss (two or three scale passes of 5 ns and a 15 ns threshold run).
