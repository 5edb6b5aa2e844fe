# FLD window with stage 0: refc runs ahead of tap 0, the samplers lag refc

## Seen
The first FLD block bench held every stage at coarse 8, fine 32 and made D/T by delaying copies of the clock input that drive the tap stages. refc's advance over tap 0 then stayed at coarse 8's while D moved, where in the IP stage 0 runs at the same code as the line and the advance scales with D. That bench read "too short" above D/T 1.79 to 1.84 at 3.2 GHz and failed its own check. Its lower edge also came out 0.06 apart between the two sweep directions, because the sample taken on a refc edge was paired with the taps of the same cycle, while a refc edge sees the taps' edges of the cycle before.

## Bench
benches/fld.py now sweeps each edge at the coarse code whose line delay at fine 32 is nearest the edge's D, so stage 0, the tap stages, the DAC current and the regulator all sit at that code. The code is picked from the DAC's tail currents, with the line delay fitted to the codes already run at that corner, and each run measures its own line stage (the stage that tap 0 drives, loaded as a tap) and refc's advance over tap 0. The taps' clocks are still delayed by k D/8 around that code, one D/T a cycle, up and then down. Each cycle's taps are paired with the sample of the first refc edge after the cycle's tap 0 edge, which is right as long as a tap lags its refc edge by less than a period (it lags by about half a period at both edges). An edge is read against D/T taken from the tap whose sample turns there, D = 8 (tap 4 - tap 0)/4 at the lower edge and 8 (tap 2 - tap 0)/2 at the upper one. The stages share vreg, so a tap stage's delay moves by a few ps with where the others switch, and tap 2 and tap 4 can differ from the programmed skews by as much as 9 ps at code 0.

The bench prints, for each frequency and edge, the turn on the way up and on the way down, the code, the line stage, the advance, and the flip-flops' sampling lag behind refc that the mean turn implies (k D/8 plus the advance, less T/2, for the tap k that turns). It fails unless both turns of the lower edge lie between 0.5 and 1 and both turns of the upper edge between 1 and 1.5.

## Results at tt
Design runs of the reworked bench at tt (signoff sim, schematic, 2,187 s of CPU for its four runs, about 46 s of CPU per simulated ns). The upper edge at 4.8 GHz comes from a separate run of the bench's own sweep at code 2 (572 s of CPU), made with the same deck after the bench's first pick, code 1, proved too long (below).

| frequency | edge | code | line stage (ps) | advance (ps) | turn up | turn down |
|---|---|---|---|---|---|---|
| 3.2 GHz | lower | 3 | 33.0 to 35.6 | 33.1 to 34.4 | 0.873 | 0.827 |
| 3.2 GHz | upper | 0 | 41.2 to 48.8 | 46.1 to 48.9 | 1.574 | 1.459 |
| 4.8 GHz | lower | 13 | 21.5 to 22.2 | 21.2 to 21.9 | 0.938 | 0.869 |
| 4.8 GHz | upper | 2 | 39.2 to 42.8 | 40.1 to 44.2 | 1.485 (q3) | 1.289 |

refc runs ahead of tap 0 by very nearly one line stage at every code we ran (0.97 to 1.06 of it), not by the three quarters of a stage that stage 0 alone takes from refp/refn. refc's edge was not compared with refp/refn in these runs. The line stage itself moves by a few ps over a sweep, since the stages share vreg.

The window's lower edge lies above the table's 0.8 because the flip-flops sample after refc's crossing. The turns put that lag (L) at 14.2 to 15.7 ps when the sampler that turns last read low, and at 5.3 to 7.9 ps when it last read high, at both frequencies and both edges. The difference is memory in the kit flip-flop: its D input is a tap's slow 0.63 V swing, and the sample leans toward the state it last held. Tap 2 turns the same memory into 0.12 of D/T at the upper edge at 3.2 GHz and 0.20 at 4.8 GHz, more than twice what tap 4 gives at the lower edge.

At code 1 and 4.8 GHz the line stage was 43 to 47 ps, against the 38 ps that D/8 needs at the upper edge, so refc ran too far ahead. Tap 4 then turned low (q5 off) before tap 2 turned high, and the sweep read "too short" from D/T 1.46 to 1.50 between the window and "too long". That run stands for no code of the IP at this frequency, since the IP at 4.8 GHz with code 1 has D/T near 1.7. The bench now fits the delay against the tail current from every code it has run and repeats a run whose code is more than two codes off, even when the edge can't be read.

At code 2, where the line stage matches D/8 at the upper edge, the sweep up went from "window" to "too short" and then to "too long". q5 dropped when tap 4 reached D/T 1.507 (its rising edge about 7 ps before refc), and q3 rose only when tap 2 reached 1.485. In the bench tap 2 ran about 5 ps early against tap 4 there, so q5 dropped first. In the IP both taps follow one D, so q3 would rise at about 1.485 and q5 drop at about 1.507, 0.02 of D/T later. The bench fails this edge on the third decision, as it should.

## Results at ss
Design run of the bench at ss (signoff sim, schematic, 1,805 s of CPU). Its first pick for the 4.8 GHz lower edge, code 9, was three codes long, so the bench repeated it at code 12.

| frequency | edge | code | line stage (ps) | advance (ps) | turn up | turn down |
|---|---|---|---|---|---|---|
| 3.2 GHz | lower | 4 | 31.4 to 32.9 | 31.6 to 32.8 | 0.910 | 0.824 |
| 3.2 GHz | upper | 0 | 43.9 to 50.6 | 47.6 to 51.3 | 1.556 | 1.345 |
| 4.8 GHz | lower | 12 | 23.7 (mean) | 23.6 (mean) | 0.944 | 0.853 |
| 4.8 GHz | upper | 2 | 39.2 to 42.3 | 38.7 to 42.4 | 1.609 (q3) | 1.309 |

At ss the memory is larger: the lag comes to 17.9 ps after a low reading and 4.5 ps after a high one at the 3.2 GHz lower edge. At the 4.8 GHz upper edge q5 dropped out at tap 4's D/T 1.516 on the way up, and q3 rose only at tap 2's 1.609, so even with both taps on one D the FLD reads "too short" from about 1.52 to 1.61, and q3's turn lies over 1.5.

## What it means for the plan
The samplers read a single-ended tap (t1p, t2p, t4p), and a DCVSL tap's rising side crosses the flip-flop's threshold well after the pair's crossing while its falling side crosses just before it (see "Stage 0 and the detector buffers", A second fault found on the way). Each sampler therefore sees its tap's high phase shortened by about 20 ps, and with the memory on top the table's edges move as follows at tt:

| frequency | lower edge (q5 on) | upper edge (q3 on) | q5 off |
|---|---|---|---|
| 3.2 GHz | 0.827 to 0.873 | 1.459 to 1.574 (code 0, beyond the line's reach) | not reached |
| 4.8 GHz | 0.869 to 0.938 | 1.289 to 1.485 | 1.507 |

The window holds D/T = 1 and its lower edge lies inside the BBPD's range at both frequencies, at tt and at ss. The upper edge does not meet the plan. At ss and 4.8 GHz it turns at 1.609, with a band reading "too short" below it (see above). At tt and 3.2 GHz it turns at 1.574, over 1.5, although the line reaches only about 1.2 T there (379 ps at code 0, fine 63), and at 4.8 GHz q3 turns at 1.485, 0.015 under 1.5, with q5 dropping out 0.02 later, so any skew between taps 2 and 4 opens a band that reads "too short" above the window. The plan's residual of δ against one stage delay, counted from the flip-flops' sampling instant, is 5 to 15 ps on the falling taps and more on the rising ones, against its 13 ps.

## Proposed change
Clock the FLD from tap 0 and sample taps 2, 3 and 5 (the plan's table as worked for δ = 0), each through a buffer that switches at the pair's crossing, matched as dll_refbuf's two buffers are. The sampling instant and the taps then share one kind of edge and load, δ is zero by construction, and only the flip-flops' own offset and memory on full-swing edges remain. refc keeps clocking the divider, so lclk still runs from reset, and a dead line is caught by act as now. This is not run yet, and it needs three more buffers and a change of dll_analog, dll_fld's taps and the BBPD-side load of tap 0.

A smaller change is to clock the samplers about 11 ps earlier than refc, for example from an earlier node of the clock input. By the measured lags this puts the upper edge near 1.29 to 1.38 at 4.8 GHz and the lower edge near 0.77 to 0.83, but q5 would then drop out near D/T 1.44, so the order of q3 and q5 is kept by only about 0.06. These are predictions from the measured lags, not runs.

The change proposed above was made, and its runs are in "FLD clocked by tap 0 through tap buffers".
