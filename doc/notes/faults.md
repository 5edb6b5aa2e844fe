# Planted faults

signoff plants each fault of the configuration in a copy of the project and expects a passing item to fail. We have three, each a slip a designer could make in the RTL or in a subcircuit. The logic fault is caught by the logic bench's row. A circuit fault given by `fails` would rerun its row's bench at every corner (in recent CI runs about 19 to 24 CPU minutes a corner for the line bench and 18 to 20 for the model bench), so each circuit fault names a short check of its row at one corner. The check is a bench that holds no row, run by `signoff sim`, and it exits 1 with a line naming the row when the row's locked limit is missed.

| fault | patch plants | caught by |
|---|---|---|
| vote_latency | VOTE_LATENCY of 1 in dll_ctrl, so the tracking vote counts samples taken before the new code reached the detector | logic_bench (logic.failures) |
| bbpd_tail | the StrongARM's tail in dll_bbpd at 1 fin instead of 12 | the detector check at ss, lock_time |
| fine_bit1 | the weight-2 bit of dll_fine at 2 fins on each output instead of 1 | the finestep check at tt, fine_step |

## The checks

The detector check (benches/detector.py) starts the regulator from its loaded operating point at the corner's 4.8 GHz lock band and finds the BBPD's threshold going up and going down with the loop bench's bisection. We widened the span to −24 to 40 ps with 8 probes so that a detector with a wide hysteresis still gives a threshold on each side. The model is then fitted as the model bench fits it, but on the line's first guesses for the corner, with no vreg slope and the model's default regulator time constant, and with the detector as measured. The RTL's three cold starts run on that fit, and the check fails when the worst lock time is over 2 µs or a start does not lock. The model decides at random inside the window, so a wide hysteresis makes the tracking and the sign test noisy, and LOCKED comes late or not at all.

The finestep check (benches/finestep.py) runs the line bench's own code on the slowest lock band alone: the band's two ends and its carries in one regulated transient, run again if the carries' clocks miss the measured ends by more than 3%. It prints the line bench's fine_step_ps, the largest step on either edge of tap 8 or on their mean. The fault runs it with --bits 2, so it holds only the carries of bits 0 and 1 (fine 0 to 1 and 1 to 2) and prints the largest step among fine 0 to 3. Each such step is one of the line bench's, so a step over 1.5 ps there is a miss of fine_step; a clean pass says nothing of the higher carries, which the line bench reads in CI.

## Runs

Design runs on the schematic, on the tree of commit ebf9e6b, each patch applied with `patch -p1` to a copy of it. The lock times come from the model.

| fault | command, corner | clean | patched | CPU s clean / patched |
|---|---|---|---|---|
| vote_latency | `make -s logic-reset logic-model` | failures 0, lock_time_us 0.651 | failures 15 of 19, no cold start locks | 11.6 / 22.5 |
| bbpd_tail | `signoff sim signoff/dll.toml detector --corner ss` | window 0.03 ps, offset +2.13 ps, lock_time_us 0.748 | window 3.97 ps, offset +9.94 ps, 1.598 µs at 3.2 GHz and 1.059 µs at 4.8 GHz, no lock at 4.0 GHz | 170.7 / 156.2 |
| fine_bit1 | `signoff sim signoff/dll.toml finestep --corner tt` | fine_step_ps 1.115 (fall, after fine 31), band 2 | fine_step_ps 3.154 (fall, after fine 1), band 2 | 638.9 / 631.4 |

Design runs of the check at tt on the tree of 48b512c, the full run alone on the machine and the two runs with --bits 2 side by side, on the machine of that day (an AMD EPYC of family 25): with every carry, 844 CPU s, 30 settings over 33.5 ns at 24.0 CPU s a ns, fine_step_ps 1.454 on band 1 (fall, after fine 31); with --bits 2, 351 CPU s, 9 settings over 12.1 ns, 0.982 ps on band 1 (rise, after fine 0), the carries 0 to 1 and 1 to 2 equal to the full run's to the last digit; patched with --bits 2, 654 CPU s, band 1's measured ends (313.93 to 370.07 ps) missing one period of 3.2 GHz, so band 2 next, 2.810 ps (fall, after fine 1). The clean and patched runs in a row now take about 1,000 CPU s there, where the full clean run alone took 844 and its patched run also measures two bands.

On the tree of ebf9e6b the three faults cost about 1,630 CPU s with the clean runs counted, within the 30 CPU minutes that the plan gives them. The finestep transient holds 30 settings over 31.8 ns at 17.7 to 18.1 CPU s a ns. Its clean figure lies near the line bench's 1.06 ps at tt in CI.

Under vote_latency only cal_fail_2g0, cal_fail_8g0, dead_line and random_bbpd_seed1 still pass. Under fine_bit1 the weight-2 bit reads 3.85 ps against 1.49 ps clean, so the carry from 1 to 2 is 3.10 ps on the mean of both edges and every higher carry turns negative (−1.1 to −1.5 ps).

The bbpd_tail catch rests on the 4.0 GHz cold start alone, and it is near its edge. In exploration runs of the model on tt's first-guess bands (offset +1.57 ps), a 4 ps window still locked every start, the slowest in 1.69 µs, and a 10 ps window left the 4.0 and 4.8 GHz starts unlocked. The model's generator is seeded, so the check gives the same answer on every run of the same tree. A change to the sign test, to the model's window or to the first guesses at ss can move the catch, so this fault must be run again after such a change.

## What did not catch

- An offset alone can't move lock_time. The model on tt's first guesses locked every start with a BBPD offset of +30 ps (the slowest in 0.648 µs against 0.618 µs at +1.57 ps). The regulator's time constant at 5 and 30 ns left the lock times unchanged. An input pair sized apart was therefore not tried.
- At tt the detector check missed these BBPD slips: the precharge devices at 1 fin (window 0.25 ps, lock 0.628 µs), the latch NMOS at 1 fin (1.34 ps, 0.718 µs), the tail at 2 fins (0.86 ps, 0.958 µs) and the tail at 1 fin (2.43 ps, offset +7.08 ps, 0.972 µs). At ss the tail at 1 fin catches, as the table shows.
- The fine LSB at 2 fins was dropped before its run ended. The clean run read the 0 to 1 carry at 0.73 ps on the mean and 0.77 ps on the rising edge, so a doubled LSB would land at about 1.5 ps, on the limit.

## Failures met in the checks

- The first bisection span (−20 to 30 ps, 8 probes) failed its replay at cycle 35, because ngspice echoes each probe's skew to five digits (3.0469 for 3.046875). The span is now 64 ps wide, so every probe falls on a quarter ps and is echoed exactly.
- At tt the clean detector's two thresholds crossed by 0.008 ps, and the fit refuses a negative window. The check now gives the model a window of zero in that case, because a crossing of a few hundredths of a ps is no hysteresis.
