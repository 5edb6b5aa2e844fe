# Regulator: one start from rest at every corner

## Seen
At ss, -40 C and 0.665 V the regulator's loaded operating point (dllbench/regulator.py) converged at no coarse code, by the quick solve, the seed codes or any of the eight fallbacks, so no bench with the regulator could start there. The circuit itself starts there: the ldo_start deck settles vreg to 0.597 V in 5.1 ns from 0 V.

## Cause
The DC problem is near singular from the all-zero start. With vrep at 0 V every device round the replica branch's outputs is off, so those nodes float, and whether Newton converges rests on where gmin and source stepping happen to go. A transient has no such problem, because every node's capacitance holds it.

Two traps of a transient from rest were found on the way, in runs of the op deck under uic at a 5 ps maximum step:
- with the DAC's filter node (xdac.vddf) at 0 V, the reference's 20 uA sink drags iref below ground while the 150 ohm by 53 pF filter charges (10 ns at ss), and the run stops on "trouble with node iref";
- with the filter node charged, a 5 ps or 10 ps maximum step still stopped in the first 50 ps at tt (coarse 0) and ff (-40 C), again at iref, where the DAC's branches charge from 0 V. At 1 ps every corner ran.

## Fix
`operating_point` now makes exactly one attempt, in two steps, and fails the bench if either fails.

1. A transient of the op deck. The first call at a corner starts from rest: every node at 0 V but the held ones (vdd, vref, en, the codes, the clock levels), which start at their sources' levels, and xdac.vddf, which starts at vdd as it would with the rail up before the enables rise. The line's and the replica's sinks ramp in from 2 ns to 4 ns, after vreg is up (within 0.11 ns at every corner, because the pass gate starts at 0 V). The run lasts 30 ns at a 1 ps maximum step. Later calls at the same corner start from the corner's last state by the existing 10 ns carry (100 ps step), in which the codes switch and the sinks ramp to their new values over 1 ns.
2. A DC solve with no transient operating point (`optran 1 1 1 0 1n 0`), seeded by `.nodeset` of every node of the transient's last point that no source holds.

vreg must span no more than 1 mV over the transient's last 2 ns, and the solve must land within 3 mV of the transient's end on vreg and vrep. The solve's log keeps its old name (regulator_op_settled), so the noise bench's full guess still finds every node there.

The 30 ns come from ff at -40 C. After the sinks ramp in, vreg sits above its operating point and returns with a time constant of about 5.6 ns, because the main pass device's output conductance is all that pulls it back once the gate has settled. A 20 ns run with the sinks at 5 ns left vreg moving 1.6 mV over its last 1.9 ns there. At 30 ns with the sinks at 2 ns it ends 0.43 mV from the solve.

A DC path for every floating node in dll_ldo (the replica's outputs, matched on vreg in the pass ratio) would make the plain DC solve well posed, and the transient would then no longer be needed. That is a circuit change and is not made here.

## Results
Schematic, commit e2e5bc9, by a command bench that calls `operating_point` at coarse 0, 16 and 31 in turn (line current 0.4 mA + 1.2 mA x coarse / 31) under `signoff sim`, so coarse 0 starts from rest and the others are carried. CPU is that of the start from rest.

| corner | vreg, vrep at coarse 0 (V) | at coarse 16 (V) | at coarse 31 (V) | start from rest (CPU s) |
|---|---|---|---|---|
| tt, 25 C, 0.70 V | 0.6046, 0.6045 | 0.6031, 0.6031 | 0.6023, 0.6023 | 71.2 |
| ss, 125 C, 0.665 V | 0.6102, 0.6096 | 0.6053, 0.6051 | 0.6031, 0.6029 | 70.4 |
| ff, -40 C, 0.735 V | 0.6034, 0.6034 | 0.6026, 0.6026 | 0.6022, 0.6022 | 63.2 |
| ss, -40 C, 0.665 V | 0.6010, 0.6010 | 0.5998, 0.5998 | 0.5990, 0.5990 | 62.6 |
| ff, 125 C, 0.665 V | 0.6167, 0.6156 | 0.6103, 0.6098 | 0.6075, 0.6072 | 62.5 |

Each carry to the next code took 0.3 to 0.6 CPU s, and every solve 0.1 CPU s or less, landing within 0.43 mV of its transient. At tt, ss and ff the operating points agree with those of the earlier method (doc/notes/loop-regulator-operating-point.md) within 0.2 mV. A start from rest at each of the three codes gave the same vreg, vrep and vbn as the carried starts within 0.01 mV, at ss, -40 C (63.6, 63.6 and 65.1 CPU s) and at ff (68.8, 73.4 and 74.4 CPU s).

The line bench at ff, 125 C, 0.665 V (commit f031e7b, whose start from rest ran 20 ns with the sinks at 5 ns and gives the same operating point) started from rest in 45.7 CPU s and gave range_low 3.232 GHz (missed, as before), range_high 7.995 GHz, band overlap 63.3%, fine step 0.907 ps and a stage spread of 2.76 ps in 1,809 CPU s.

The line bench at ss, -40 C, 0.665 V (commit f031e7b) now starts, with vreg at 0.6009 V after 48.4 CPU s, and then stops at its first band: "too few edges for the setting from 0.00 ns". At coarse 0 stage 1 drops three rising edges in the first 10 ns (206 at tap 0, 203 at taps 1 to 8, lost near 4.45, 7.52 and 9.49 ns), so the bench's pairing of the n-th edge at tap 0 with the n-th at tap 8 no longer holds, and tap 8's delay reads 579 to 1,168 ps. That is the line near its stall current at -40 C at coarse 0 (J7, L2), not the start.

The noise bench at ss, -40 C, 0.665 V (commit e2e5bc9) started from rest in 65.4 CPU s at coarse 3 and ran through, with random_jitter 1.114 ps (met). Its bias .noise converged at both clocks only on the third try, every node of regulator_op_settled as the guess, after the plain and noopiter solves failed.

The noise bench at ff (commit e2e5bc9) started from rest in 72.9 CPU s at coarse 1 and gave random_jitter 0.4013 ps (met, the same as CI's figure) in 797 CPU s. Its bias .noise converged at both clocks on the first try, with the kept operating point as the guess.

## The start's last 20 ns at the startup step
Seen: the start from rest took 156 to 176 CPU s a bench-corner run on the slower machine of the CI run of 0e10377, one run in each of the 25 bench-corner runs of CI and in every fault run with the regulator, while its 1 ps step is needed only while the DAC's branches charge and vreg comes up.

Cause: the 30 ns ran at the 1 ps maximum step throughout, though after the sinks have ramped in (4 ns) and vreg is up (3.7 ns at tt, 8.3 ns at ss) the deck only relaxes with the 5.6 ns time constant, which the 100 ps step of the carry to a later code already follows.

Fix: the start from rest runs 10 ns at 1 ps (regulator_op_rest), and a second transient of 20 ns at the carry's 100 ps step goes on from every node of its last point with the sinks held (regulator_op_rest_settle); vreg must span no more than 1 mV over that run's last 2 ns and the solve must land within 3 mV of its end, as before. Design runs side by side on that machine, coarse 0, 0.45 mA, the committed circuits of 0e10377, eight at once:

| corner | vreg (V), old and new | vbn (V), old and new | start from rest (CPU s), old and new |
|---|---|---|---|
| tt, 25 C, 0.70 V | 0.60442, 0.60442 | 0.32316, 0.32316 | 175.9, 61.2 |
| ss, 125 C, 0.665 V | 0.60957, 0.60957 | 0.29374, 0.29374 | 162.2, 63.2 |
| ff, -40 C, 0.735 V | 0.60329, 0.60329 | 0.34125, 0.34125 | 161.2, 61.9 |
| ss, -40 C, 0.665 V | 0.60086, 0.60086 | 0.33821, 0.33821 | 167.8, 64.7 |
| ff, 125 C, 0.665 V | 0.61583, 0.61583 | 0.28641, 0.28641 | 155.9, 64.6 |

The new start's solve landed within 0.36 mV of its transient's end at ff and 0.01 mV elsewhere. It saves about 100 CPU s a bench-corner run on that machine, about 2,700 CPU s over CI's runs and its fault runs.
