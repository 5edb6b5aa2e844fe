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

With both detector inputs on line-stage edges, the deck's BBPD turns where the BBPD bench has it, against +2.3 and +6.2 ps with the behavioural tap 8. The deck's delay grows 0.61 ps a code at tt and 0.47 ps at ss over the codes run, against the fit's 0.54 and 0.46 ps, because stage 8's own delay grows with the code (21.1 to 22.0 ps from fine 12 to 20 at tt) on top of the share the scale gives the behavioural part. At tt that puts the threshold codes about 0.2 ps long against the fit.

The settling runs of attempt 3 used the same fits, scales and warm starts (design runs, schematic, Icarus through d_cosim). Their codes below are read from the controller's trace. Both runs were stopped a few nanoseconds after LOCKED, so the deck wrote no waveforms and the tap-8 errors of the dither are not read. The dither is the pair the loop held for the 8 reversals, and after the sign test it came back to the lower code of that pair:

| corner | warm start | TRACK | on the late code | dither | LOCKED | simulated | CPU |
|---|---|---|---|---|---|---|---|
| tt | 8, fine 22 | 43.9 ns | 83.9 ns (fine 16) | 15/16 | 170.5 ns | 172.2 ns | 4,952 s |
| ss | 9, fine 29 | 43.9 ns | 83.9 ns (fine 23) | 22/23 | 170.6 ns | 175.6 ns | 4,860 s |

At both corners the walk took the 6 codes at one code an update (6.67 ns) and the loop dithered on exactly the pair where the front end's votes turn, so the settling deck's own threshold is where the run locks. At ss that pair (22/23) lies three codes above the fit's lock code, where the old deck locked ten codes from the transistors' threshold. The model on the same fit, with the front end's threshold as its BBPD offset and the same warm start through the same harness, also reaches the late code at 82.0 ns at both corners, but it then dithers over three codes (15 to 17 at tt, 22 to 24 at ss) and locks only at 248.6 ns. With the bench's comparison (model.compare, records cut as long after LOCKED as the settling run's), the settling run's settling time is 126.7 ns and the model's 206.7 ns at both corners, an error of 63.2 %.

## Cost
A 5 ns piece of the settling deck from reset took 84.4 CPU s at tt and 79.5 s at ss, both with 1,068 time points a ns. The points are set by the 1 ps maximum step (1,000 a ns), with a few more where the step control cuts in at edges. That piece was a poor guide to the whole run. The controller holds ldo_en and dac_en low until its APB writes end and START begins, 37.2 ns after reset at 400 MHz pclk, so the regulator's loaded start is lost: in the first 5 ns vreg falls from 0.60 V to 0.19 V (tt) and 0.28 V (ss) and vbn to nothing. The regulator then starts from there under the controller, and TRACK begins at 43.9 ns. Over the settling runs of attempt 3 the deck cost 25 to 36 CPU s a simulated ns over spans of about 5 minutes (read from the trace's times and the process's CPU time), before and after the enables alike, and 28.8 s a ns (tt) and 27.7 s a ns (ss) on the whole. The CPU goes with the simulated time, but at about 1.7 times the rate of the first 5 ns.

The front end costs about 500 s at tt and 580 s at ss (two or three scale passes of 5 ns and a 15 ns threshold run).

So the settling run alone, from reset to 20 ns after LOCKED, needs about 5,300 CPU s at ss, against the 2,500 s the loop bench can spend on it, and the bench can't end within its time limit with this run in it. The length is now fixed by the controller (37 ns to START, 6.7 ns to TRACK, 6 walking updates, 8 reversals and the sign test at one update every 6.67 ns, 170.6 ns from reset to LOCKED) and the cost by the deck at about 27 s a ns. What would cut it most: the first 37 ns, where the line runs on a dying regulator (about 1,000 CPU s), the 20 ns held after LOCKED (a dither period is 13.3 ns), or a cheaper deck. None of these is done yet.

### With the FLD on tap 0
The bench loopstage8 (`make loop-stage8`) runs the loop bench with this deck. A run at tt after the FLD moved to tap 0 and every tap took two buffer inputs (signoff sim, schematic) fitted band 9 with its lock code at fine 18, set the scale to 1.337 in two passes, and found the deck's votes turning between fine 20 and 21, with tap 8 +1.55 ps from one period there, where the model bench's BBPD sweep of the CI run of 89eda6c gave +1.57 ps and the whole IP of that run turned between fine 24 and 25 at +1.23 and +1.82 ps. The warm start was fine 27. The run was stopped once its settling run had begun, so its lock was not shown.


### Attempt 4: the behavioural line scaled to the whole IP's pair
The deck that CI runs keeps the behavioural tap 8, whose detector turns at another tap-8 error than the whole IP's. The loop bench now runs the whole IP first, at seven codes from one above the fit's lock code up (more in the votes' direction where they all agree), which gives the transistors' threshold pair before the settling run. A run of the deck's front end at every other code for ten codes each side of that pair (going on beyond them where every vote agrees) finds the error where the deck's votes turn, and the behavioural line's scale moves so that the deck's error midway between the pair's codes is that error. A second run at every code round the pair checks it and moves the scale once more where the deck still turns beside the pair. The warm start is 6 codes above the whole IP's pair.

Design run at tt (signoff sim, schematic, before the check run was added): the whole IP turned between fine 24 (+1.23 ps, early) and 25 (+1.83 ps, late) as in CI, the deck's votes turned at +3.82 ps (codes two apart), and the scale moved by +0.62%. From the warm start at fine 31 the settling run walked one code an update to 23 and dithered on 23/24, one code below the whole IP's pair. The same deck run again by hand at every code from 22 to 27 on that scale turned between 23 (+3.03 ps) and 24 (+3.56 ps), at +3.29 ps, 168 CPU s; the check run now added takes that step and would move the scale to 1.3067 (from 1.3100), which puts the deck's turn between 24 and 25.

CI run of 0b5c82b (loop bench with the check run, schematic, 4.8 GHz):

| corner | whole IP's pair, tap 8 there (ps) | deck's turn (ps) | scale moved | check run's pair | warm start | dither | LOCKED | static phase error |
|---|---|---|---|---|---|---|---|---|
| tt | 24/25, +1.22 / +1.83 | +3.29 | +0.36% | 23/24 | 31 | 24/25 | 170.5 ns | 1.42 ps |
| ss | 36/37, +2.38 / +2.83 | +7.13 | +2.23% | 36/37 | 43 | 36 to 38 | 217.2 ns | 2.61 ps |
| ff | 31/32, +0.51 / +1.59 | +1.00 | -1.54% | 32/33 | 38 | 30/31 | 177.2 ns | 1.05 ps |

At ss the matching run's first codes (26 to 46) all voted early and it went on at 48 to 62, where the votes turned between 48 and 50. The loop locked at every corner, so lock_corners and static_phase_error left the pending list. The deck's own turn still lies 0 to 4.5 ps from the whole IP's, so the scale, not the deck's detector, puts the settling run on the IP's pair; the check run's one-code moves at tt and ff show how far the two-code steps of the first run place it. At ss the loop dithered over three codes before its eight reversals, and LOCKED came 2.8 ns before the run's 220 ns bound (settling-stop on the pending list). The matching runs took about 8 minutes at tt and ff and 12 at ss, where the extension ran.

### Attempt 4 on the band-run fit
The one script's loop part (doc/notes/model-one-script.md) fits the behavioural line on the line deck's band run, with the bank's own bit weights, and the whole IP's first run holds the nine codes from 1 below to 7 above the fit's lock code. Design runs of 541f858 (signoff sim, schematic, 4.8 GHz, the matching run still every other code for ten codes each side of the pair):

| corner | fit: band, lock code, LSB | whole IP's pair, tap 8 there (ps) | deck's turn (ps) | scale moved | check run's pair | warm start | dither | LOCKED | static phase error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9, 22, 0.480 ps | 24/25, +1.22 / +1.83 | +3.37 | +1.30% | 23/24 | 31 | 24/25 | 160.5 ns | 1.43 ps |
| ss | 11, 31, 0.416 ps | 36/37, +2.38 / +2.83 | +7.25 | +3.27% | 36/37 | 43 | 36/37 | 160.5 ns | 2.53 ps |
| ff | 8, 31, 0.583 ps | 31/32, +0.50 / +1.58 | +0.56 | -0.30% | 30/31 | 38 | 31/32 | 160.5 ns | 0.86 ps |

Every run walked its six codes at one code an update and dithered on the whole IP's pair; TRACK came about 10 ns sooner than in CI because the harness now leaves out the BAND write, which held its reset value, and starts its writes one edge after the controller's pclk reset. The deck's votes turned 6 to 8 codes above the pair at tt, 18 to 20 at ss and 0 to 2 at ff on the fit's line, so ss needed a second matching run; the matching run now covers every third code from 6 below to 24 above the pair, and a design run of that window at ss (the fit, the matching and the check runs only) turned at +7.46 ps, moved the scale by +3.35% and found the check pair on 36/37 with one matching run.

### The warm start from the deck's own pair
Since the model is compared on the step's response with each run starting 6 codes above its own pair (doc/notes/model-step-response.md), the check run no longer moves the scale a second time: the deck's pair on the matched scale, as the check run finds it at fixed codes, sets the warm start. The second move had placed the deck on the whole IP's pair in some runs and not in others (23/24 at tt in the CI run of d0856e5 and the design run of de56152, 30/31 from a check pair of 32/33 at ff in the CI run of 0b5c82b), because the first run places the turn only within the two codes round it. The static phase error still takes the whole IP's pair.

CI run of 37fa225, on this warm start: the check runs found the deck's own pair at 23/24, 36/37 and 30/31 at tt, ss and ff (the whole IP's at 24/25, 36/37, 31/32), the warm starts were fine 30, 43 and 37, and the runs reached LOCKED at 213.9, 160.5 and 167.2 ns after dithering over 22 to 24, on 36/37 and on 29/30. The deck's scaled line still turns up to one code from the whole IP's detector, and in the run up to one code below its own check pair, as the first matching run places the turn only within the two codes round it; lock_corners and static_phase_error (1.53, 2.39 and 1.04 ps) met at every corner.
