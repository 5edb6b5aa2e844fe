# Mismatch bench at each seed's own lock

## Method
The loop trims the line of every die to one period, so a seed is judged as the loop would hold it: at the fine code that brings its tap 8 nearest one period. The bench finds the nominal line's lock inside its own settling run (find_lock with LineReader in a paused session), holds the lock codes, and takes the state of every circuit node where both clock sources are flat. Every seed then starts from that state, as before (see mismatch-restart.md), with the clock restarted at the next rising edge.

A second run of every seed at its own code would cost about 400 CPU s a corner, so each seed runs once at the nominal lock and its spacings are corrected by its own line error over eight. With D_seed the seed's tap 8 less tap 0 and T the period, the error of spacing k at its own lock is

    e_k = s_k - T/8 - (D_seed - T)/8

The correction assumes that a fine step moves every stage alike, which holds because every stage carries the same fine bank.

The correction is checked by running three seeds again at their own fine codes: the worst two at their own lock, and the seed whose line is furthest from one period, because the worst seeds may need almost no correction. A check seed's code is the nominal lock code less D_seed - T over the LSB that the finder measured across one period. The bench fails when the worst corrected and re-run spacings of a checked seed differ by more than 0.25 ps. The bound covers the re-run's own distance from one period (up to one LSB over eight, 0.09 ps at ff, and more where the prediction misses a code) and the stages' unequal share of the trim (about a tenth of a 0.9 ps correction), and it is small against the 4 ps limit.

| figure | meaning |
|---|---|
| spacing_error_ps | worst spacing error at each seed's own lock, the larger of the corrected and re-run values |
| spacing_error_fixed_ps | worst spacing error with every seed at the nominal lock codes |
| coarse, fine | the nominal lock codes found by the bench |
| check_difference_ps | largest difference of the worst corrected and re-run spacings of the checked seeds |

## Runs
Design run of `signoff sim signoff/dll.toml mismatch --corner ff` on commit 7ed7a42 (schematic, 20 seeds):

| | value |
|---|---|
| first guess, lock found | 8/31, lock 8/30 (-0.19 ps) after 3 readings and no coarse move |
| measured LSB | 0.718 ps |
| settling run | 7.13 ns, 156 CPU s |
| spacing_error_ps | 3.47 ps (seed 3, taps 2 to 3) |
| spacing_error_fixed_ps | 3.98 ps (seed 10, taps 5 to 6) |
| systematic_ps (nominal line) | 1.62 ps |
| restart check (seed 0 against the settling run) | 0.007 ps |
| cpu_s | 615 (budget 720) |

The seeds' line errors at 8/30 ran from -3.20 ps (seed 17) to +7.18 ps (seed 1). Seed 10, the worst at fixed codes, has a line 5.29 ps long, and at its own lock its worst spacing falls to 3.32 ps.

| check seed | own fine | line after re-run (ps) | worst corrected (ps) | worst re-run (ps) | difference (ps) |
|---|---|---|---|---|---|
| 3 | 29 | -0.30 | 3.47 | 3.44 | 0.025 |
| 14 | 29 | -0.22 | 3.32 | 3.30 | 0.019 |
| 1 | 20 | -1.01 | 2.09 | 2.29 | 0.205 |

For seed 1 the LSB measured at the lock predicted 10 codes for its 7.18 ps, but over those 10 codes the line moved 8.19 ps (0.82 ps a code), so the re-run ended 1.01 ps short and most of the 0.205 ps difference is that residual over eight. The bound was not met with much margin there. A seed with a longer line, or a band whose steps vary more, could fail the check, in which case the measured LSB should be taken from the check run itself.

At tt (same bench and commit) the bench started from 9/24 and found 9/22 (+0.03 ps, LSB 0.518 ps) after 3 readings. spacing_error_ps was 2.58 ps (seed 3, taps 2 to 3) against 2.64 ps at the nominal lock codes (seed 19, taps 6 to 7), in 623 CPU s. The check runs differed by 0.012 ps (seed 3), 0.017 ps (seed 14) and 0.137 ps (seed 1 at fine 13, whose re-run line ended 0.86 ps short).

An earlier ff run on the same code with only the worst two seeds checked gave the same figures (555 CPU s). ss was not run with this bench.
