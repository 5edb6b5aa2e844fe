# Strike sweep over the DAC's nodes

The coarse DAC's nodes were struck at fixed codes near lock with the sweep bench (benches/strike.py --sweep, `make strike-sweep`). Every strike is a 5 fC double-exponential pulse (2 ps rise, 20 ps fall) and is followed for 9 cycles. A result gives the reference cycles until every tap is back within 2 ps of its locked phase, and the largest excursion of any tap edge in those cycles. The struck nodes are the filtered supply (vddf), the reference (iref and the self-cascode's pm), the tracking base (t1) and the m and s nodes of the five branches. The codes come from dllbench/fixed.py: coarse 9, fine 24 at 4.8 GHz and coarse 2, fine 32 at 3.2 GHz at tt. At 3.2 GHz these codes leave tap 8 4.28 ps from one period, so that clock runs a little off lock. At ss and ff the codes at 4.8 GHz are coarse 11, fine 36 and coarse 8, fine 31.

All runs are design runs of the schematic on the circuits of c233101, which the commits of this work leave unchanged.

## Jobs

All 56 strikes of the DAC at one clock ran past the strikesweep bench's 30-minute limit in an earlier run. The DAC now runs in four jobs (DAC_JOBS in the Makefile, `make -j2 strike-sweep-dac GHZ=3.2`), each at two phases (0 and 0.5) of both signs. Two jobs ran side by side at nice 5.

| job | nodes | clock (GHz) | strikes | CPU s | wall (min) |
|---|---|---|---|---|---|
| build/strike-dac-tt-3g2-1 | vddf, iref, pm, t1 | 3.2 | 16 | 1,156 | 19 |
| build/strikesweep-dac-tt-3.2-2 | m0, s0, m1, s1 | 3.2 | 16 | 1,145 | 19 |
| build/strikesweep-dac-tt-3.2-3 | m2, s2, m3 | 3.2 | 12 | 889 | 14 |
| build/strikesweep-dac-tt-3.2-4 | s3, m4, s4 | 3.2 | 12 | 910 | 15 |
| build/strikesweep-dac-tt-4.8-1 | vddf, iref, pm, t1 | 4.8 | 16 | 915 | 15 |
| build/strikesweep-dac-tt-4.8-2 | m0, s0, m1, s1 | 4.8 | 16 | 918 | 15 |
| build/strikesweep-dac-tt-4.8-3 | m2, s2, m3 | 4.8 | 12 | 732 | 12 |
| build/strikesweep-dac-tt-4.8-4 | s3, m4, s4 | 4.8 | 12 | 778 | 13 |

The strike transient costs 18 CPU s a simulated ns at 3.2 GHz and 20 at 4.8 GHz. A slot is ten cycles, so a strike costs about 56 CPU s at 3.2 GHz and 42 at 4.8 GHz, and the settle about 230 s a job.

## Results at tt

Each cell gives the cycles and the largest excursion (ps). No strike lost or added an edge, and none took more than 3 cycles.

| node | charge | 3.2 GHz, phase 0 | 3.2 GHz, phase 0.5 | 4.8 GHz, phase 0 | 4.8 GHz, phase 0.5 |
|---|---|---|---|---|---|
| vddf | +5 fC | 0, 0.2 | 0, 0.3 | 0, 0.0 | 0, 0.1 |
| vddf | -5 fC | 0, 0.2 | 0, 0.2 | 0, 0.1 | 0, 0.0 |
| iref | +5 fC | 3, 24.5 | 3, 24.4 | 3, 67.6 | 3, 67.4 |
| iref | -5 fC | 2, 29.3 | 2, 29.2 | 2, 40.5 | 2, 40.4 |
| pm | +5 fC | 3, 21.9 | 3, 21.7 | 3, 48.4 | 3, 48.3 |
| pm | -5 fC | 2, 15.9 | 2, 15.8 | 2, 23.0 | 2, 23.0 |
| t1 | +5 fC | 2, 21.2 | 2, 21.3 | 2, 8.6 | 2, 8.6 |
| t1 | -5 fC | 3, 30.5 | 3, 30.5 | 2, 14.4 | 2, 14.4 |
| m0 | +5 fC | 2, 20.0 | 2, 20.0 | 2, 17.5 | 2, 17.5 |
| m0 | -5 fC | 2, 14.9 | 2, 14.8 | 2, 16.5 | 2, 16.5 |
| s0 | +5 fC | 2, 36.0 | 2, 36.1 | 2, 26.5 | 2, 26.5 |
| s0 | -5 fC | 2, 14.5 | 2, 14.5 | 2, 7.1 | 2, 7.1 |
| m1 | +5 fC | 2, 43.7 | 2, 43.7 | 2, 3.3 | 2, 3.4 |
| m1 | -5 fC | 3, 17.1 | 3, 17.1 | 2, 12.3 | 2, 12.3 |
| s1 | +5 fC | 2, 68.7 | 2, 68.7 | 2, 10.3 | 2, 10.4 |
| s1 | -5 fC | 3, 58.4 | 3, 58.3 | 2, 16.9 | 2, 16.9 |
| m2 | +5 fC | 2, 2.3 | 2, 2.4 | 0, 1.3 | 0, 1.3 |
| m2 | -5 fC | 1, 2.2 | 1, 2.0 | 2, 3.7 | 2, 3.7 |
| s2 | +5 fC | 2, 15.2 | 2, 15.3 | 2, 5.2 | 2, 5.3 |
| s2 | -5 fC | 2, 8.2 | 2, 8.1 | 2, 11.7 | 2, 11.6 |
| m3 | +5 fC | 0, 0.7 | 0, 0.9 | 2, 18.7 | 2, 18.8 |
| m3 | -5 fC | 0, 1.5 | 0, 1.6 | 2, 20.8 | 2, 20.9 |
| s3 | +5 fC | 2, 3.7 | 2, 3.8 | 2, 30.1 | 2, 30.1 |
| s3 | -5 fC | 1, 2.4 | 1, 2.2 | 3, 55.6 | 3, 55.5 |
| m4 | +5 fC | 0, 0.8 | 0, 0.8 | 0, 1.3 | 0, 1.3 |
| m4 | -5 fC | 0, 1.1 | 0, 1.1 | 0, 1.7 | 0, 1.6 |
| s4 | +5 fC | 0, 1.1 | 0, 1.2 | 0, 1.6 | 0, 1.6 |
| s4 | -5 fC | 0, 1.9 | 0, 1.7 | 2, 3.2 | 2, 3.2 |

At both clocks the worst strikes take 3 cycles, the same as CI's worst at tt (vbn). At 4.8 GHz the worst is +5 fC on iref (67.6 ps), and at 3.2 GHz -5 fC on s1 (58.4 ps), so 4.8 GHz is the worse clock. The filtered supply hardly moves the taps (0.3 ps at most). Among the branches the largest results are on s3 at coarse 9 and on s1 at coarse 2, the widest branch switched on at each code (the coarse code is binary, c0 the LSB). Branches that are off still reach 36 ps (s0 at 3.2 GHz), while the widest branch (m4, s4), off at both codes, stays within 3.2 ps. The two phases of a node differ by less than 0.4 ps.

## iref at 20 phases

iref was then struck at 20 phases of both signs at 4.8 GHz. The 40 strikes run as two jobs of 20 (`--part 1/2` and `--part 2/2`, every other strike). They took 18 to 23 minutes each, the longest (ff, 1,438 CPU s) while the machine ran at a load of about 9, so 20 strikes at 4.8 GHz are about as many as one job should hold.

Each cell gives the cycles and the largest excursion (ps).

| phase | tt, +5 fC | tt, -5 fC | ss, +5 fC | ss, -5 fC | ff, +5 fC | ff, -5 fC |
|---|---|---|---|---|---|---|
| 0.00 | 3, 67.5 | 2, 40.5 | 3, 65.0 | 2, 24.1 | 4, 56.2 | 2, 47.3 |
| 0.05 | 4, 66.2 | 2, 42.9 | 3, 64.9 | 3, 25.6 | 4, 53.3 | 2, 50.8 |
| 0.10 | 4, 62.8 | 2, 44.3 | 3, 63.7 | 3, 26.7 | 4, 52.9 | 2, 51.9 |
| 0.15 | 4, 62.3 | 2, 44.5 | 3, 63.0 | 3, 27.3 | 4, 53.9 | 2, 50.8 |
| 0.20 | 4, 62.7 | 3, 43.4 | 4, 62.8 | 3, 26.9 | 4, 54.9 | 2, 50.1 |
| 0.25 | 4, 63.1 | 3, 42.8 | 4, 62.7 | 3, 26.3 | 4, 55.8 | 3, 50.5 |
| 0.30 | 3, 62.8 | 2, 41.3 | 4, 62.2 | 3, 26.0 | 4, 56.4 | 2, 49.0 |
| 0.35 | 3, 63.2 | 2, 39.8 | 3, 61.5 | 2, 25.4 | 4, 56.5 | 2, 47.6 |
| 0.40 | 3, 65.1 | 2, 38.7 | 3, 62.4 | 2, 24.8 | 4, 56.3 | 2, 45.0 |
| 0.45 | 3, 66.4 | 2, 37.3 | 3, 64.0 | 2, 24.0 | 4, 55.4 | 2, 43.2 |
| 0.50 | 3, 67.0 | 2, 40.3 | 3, 64.7 | 2, 23.8 | 4, 55.4 | 2, 47.0 |
| 0.55 | 3, 65.7 | 2, 42.8 | 3, 64.5 | 2, 25.4 | 4, 52.7 | 2, 50.5 |
| 0.60 | 4, 62.5 | 2, 44.2 | 3, 63.4 | 3, 26.6 | 4, 52.7 | 2, 51.7 |
| 0.65 | 4, 62.0 | 2, 44.3 | 3, 62.7 | 3, 27.1 | 4, 53.7 | 2, 50.6 |
| 0.70 | 4, 62.5 | 3, 43.2 | 3, 62.7 | 3, 26.8 | 4, 54.8 | 2, 49.9 |
| 0.75 | 4, 62.8 | 3, 42.7 | 4, 62.5 | 3, 26.2 | 4, 55.7 | 3, 50.4 |
| 0.80 | 3, 62.7 | 2, 41.2 | 4, 62.0 | 3, 25.9 | 4, 56.3 | 2, 48.8 |
| 0.85 | 3, 63.0 | 2, 39.7 | 3, 61.4 | 2, 25.3 | 4, 56.5 | 2, 47.5 |
| 0.90 | 3, 64.9 | 2, 38.6 | 3, 62.3 | 2, 24.7 | 4, 56.2 | 2, 44.9 |
| 0.95 | 3, 66.3 | 2, 37.2 | 3, 63.8 | 2, 23.9 | 4, 55.5 | 2, 43.1 |

| job | strikes | CPU s |
|---|---|---|
| build/strikesweep-iref-tt-4.8-20-1 | 20 | 1,126 |
| build/strikesweep-iref-tt-4.8-20-2 | 20 | 1,141 |
| build/strikesweep-iref-ss-4.8-20-1 | 20 | 1,097 |
| build/strikesweep-iref-ss-4.8-20-2 | 20 | 1,103 |
| build/strikesweep-iref-ff-4.8-20-1 | 20 | 1,142 |
| build/strikesweep-iref-ff-4.8-20-2 | 20 | 1,438 |

At tt, +5 fC on iref takes 4 cycles at phases 0.05 to 0.25 and 0.60 to 0.75, a pattern that repeats every half period, and at ss it takes 4 cycles at 0.20 to 0.30 and 0.75 to 0.80. That is one cycle more than CI's worst at both corners (vbn, 3 cycles). At ff it takes 4 cycles at every phase, the same as CI's worst there. CI's own phases 0.25 and 0.75 read 4 cycles at tt and ss, so iref has joined CI's strike table (dllbench/strike.py CI_NODES) at CI's two phases of both signs. The excursion stays between 52 and 68 ps at every phase and corner, and only the time to settle within 2 ps changes. Every strike recovers well inside the row's 8 cycles.

## The regulator's dref in CI

The earlier regulator sweep found -5 fC on the OTA's dref taking 4 cycles at tt at phase 0. A short run at tt and 4.8 GHz (build/strike-dref-tt, `--families regulator --nodes ldo_dref --phases 4`, 8 strikes, 594 CPU s for 29.0 ns) gave these results.

| phase | +5 fC | -5 fC |
|---|---|---|
| 0.00 | 0, 0.96 | 4, 2.44 |
| 0.25 | 0, 0.92 | 4, 2.39 |
| 0.50 | 0, 0.93 | 3, 2.30 |
| 0.75 | 0, 0.92 | 4, 2.38 |

CI's phases 0.25 and 0.75 read 4 cycles for -5 fC. At tt +5 fC never leaves 2 ps, but only tt was run, so dref joins CI with both signs like the other nodes. Its four strikes add about 8.3 simulated ns to CI's strike run, about 170 CPU s a corner at the run's 20.5 CPU s a ns (an estimate from this run). iref adds the same again. CI's strike bench then holds 40 strikes, about 2,180 CPU s at tt against the run of f9aaae3 (1,839 s) and its budget of 2,400 s.
