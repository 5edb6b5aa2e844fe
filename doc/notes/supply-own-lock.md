# Supply bench: the lock found in its own run

## How the bench runs now
Each clock is one transient in a Session (ngspice in pipe mode, paused between pieces). The run starts from the regulator's loaded operating point at the first guess of the codes, which is the corner's entry in fixed.LOCK_CODES, or tt's at a corner not in the table. The lock finder (lockfind.LineReader with find_lock) then settles vbn and vreg, brackets one period between two adjacent fine codes and, if no fine code of the band reaches one period, moves the coarse code. Once the lock is found the run holds the lock's codes until vbn and vreg settle again (this takes one 4-cycle hold when the last reading was at another code). It then reads 2 ns with a clean rail, and the ripple starts at the end of that part by an alter of the rail source (`alter @vrail[sin] = [ vdd ripple_pp/2 ripple_freq start 0 0 ]`). The jitter is read over one ripple period. The deck still holds the ripple off through `ripple_start=1`, so it runs by hand with the header as before.

The bench prints the codes that it found (coarse_3g2, fine_3g2, coarse_4g8, fine_4g8) and the finder's CPU for each clock (find_cpu_3g2_s, find_cpu_4g8_s). It also writes every reading of the finder and the split of its CPU to stderr. phase_error_3g2_ps and phase_error_4g8_ps are read over the clean part, after the hold at the lock. The run by source (`make supply-sources`) finds the lock in the run of its first group and settles the other groups' runs at those codes.

The regulator's step bench (benches/ldo_steps.py) finds the lock the same way in the run of its first pair of steps and then sets fine to 31 for the steps. Its other pairs start at the lock's coarse code. The gap bench (benches/ldo_gap.py) finds the lock in a run of its own on the gap deck, with the clock kept running. It then makes its gap run at the lock's codes as before. The restart can't be moved later inside the finder's run by an alter, because a pulse source sets its breakpoints only in a chain that runs from the start of the run. On a small RC deck in a Session, a pacing train whose delay was moved by alter set no breakpoint at all.

## What the old search did wrong
The bench used to take the table's codes, with the fine code moved at 3.2 GHz by FINE_FROM_LOCK. It settled 3 ns at that code and read tap 8 at it and at 4 codes below and above it (each over 0.8 ns, from 0.3 ns after the step). It then took the zero crossing of a straight line through the three errors, in a transient of its own. A second transient from the operating point then settled 3.5 ns at that code before the jitter was read. The search reached only 8 codes either side of a guess from earlier CI runs, and its result was an extrapolation that no reading bracketed. It never moved the coarse code, and it failed at a corner not in the table. With cwire doubled the lock moved about 8 codes (fine 18 at tt, 3.2 GHz, against the codes 24 to 32 that were searched), so the bench failed at every corner (doc/notes/wireload-doubled.md).

## Runs
Both runs are design runs (`signoff sim`) of the schematic.

| run | clock | codes found | readings | finder CPU (s): all, first settle, readings | dj_pp (ps) | dj_clean (ps) | phase error (ps) | vreg (V) | vreg ripple (mV pp) | rail ripple (mV pp) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, cwire 0.30 fF | 3.2 GHz | 2/18 | 6 | 243, 122 (6.75 ns), 122 | 7.337 | 0.026 | -0.97 | 0.5985 | 0.77 | 20.43 |
| tt, cwire 0.30 fF | 4.8 GHz | 9/13 | 6 | 175, 90 (4.67 ns), 86 | 2.576 | 0.029 | +0.14 | 0.5970 | 1.34 | 20.42 |
| ss | 3.2 GHz | 3/46 | 3 | 178, 122 (6.75 ns), 57 | 4.091 | 0.011 | +0.01 | 0.6030 | 5.06 | 20.47 |
| ss | 4.8 GHz | 11/30 | 3 | 154, 116 (5.50 ns), 38 | 0.831 | 0.024 | -0.12 | 0.6019 | 5.37 | 20.46 |

The tt run with cwire doubled printed dj_pp_ps = 7.34 (3.2 GHz the worse) and cpu_s = 931. It ran on the working tree that became d36d35e, which changed only the wording of the finder's log lines after it. The ss run (d36d35e) printed dj_pp_ps = 4.09 (3.2 GHz the worse) and cpu_s = 835, against 936 to 1,203 s for the old search and its separate jitter runs. Each clock's finder took less than the 3 CPU minutes planned for it at ss, and about two thirds of it was the first settle. signoff sim exits 1 in both runs because supply_jitter misses (at 1x in CI it read 7.36 ps at tt and 4.25 ps at ss).

The readings come 80 ps after each fine step, which is too soon after a jump of many codes. At 3.2 GHz fine 18 read +0.07 ps just after the jump from fine 8, and -0.97 ps over the clean part once the hold had settled. That is about one LSB (1 ps there), so the code found at 3.2 GHz can be one code from the settled lock. The bench prints the settled error beside the codes. The jitter figures do not depend on an offset of this size.

The step bench ran at tt on d36d35e (`signoff sim signoff/dll.toml ldosteps --corner tt`, design run, schematic). Its finder went from 9/24 to the lock at 9/22 in 3 readings (175 CPU s, 118 of them in the first settle of 4.67 ns), so the steps ran at coarse 9 as before. The step figures match the earlier run at the table's codes (doc/notes/ldo-code-step.md) to within 0.1 mV.

| step | largest move (mV) | settling (ns) | overshoot |
|---|---|---|---|
| coarse 9 to 10, back | -0.47, +0.56 | 0, 0 | |
| fine 31 to 32, back | -0.13, +0.32 | 0, 0 | |
| vref +20 mV, back | -18.8, +19.2 | 1.67, 1.88 | 6.75 mV (33 %), 6.62 mV (31 %) |

The whole run took 1,445 CPU s (the earlier one 1,356 s). The gap bench has not been run since it changed.
