# Regulator's operating point fails at some codes and corners

## Seen
The DC operating point of dll_ldo and dll_dac under the line's current failed at ff (0.735 V, -40 C) at some codes and converged at others, with no pattern in the code or the line current. In CI the line bench at ff stopped at coarse 0 ("trouble with node refc", then "iref"), and once the fallback attempts got it past coarse 0, all nine attempts failed at coarse 9. Every failing attempt cost about 55 to 125 CPU s, most of it in the transient operating point that ngspice tries last. The plain deck at tt also failed once (coarse 0, 0.39 mA).

We drove `operating_point` from a script under the ff line bench's environment (its header and cell netlist) and found the following on the schematic.

- The first Newton solve from the all-zero start stops on a singular matrix. The nodes it names are internal nodes of the replica's fine-bank capacitors and the replica's stage outputs (xldo.copyp, xldo.nextp).
- Whether gmin or source stepping then converges is a matter of chance. At six codes where the plain solve failed, KLU converged at three, 1 Mohm shunts from every node at two, and resistive loads in place of the two current sources, noopiter and refp/refn held at rest at none.
- Replacing the fine banks by plain capacitors did not help at the one code tried, so the banks are where the singularity shows and not its cause.
- Given every node of the coarse 9 solution, the plain solve converged at coarse 9 in 0.1 s but at only three of eight other codes.
- A transient that starts from a full converged state at another code ran at every code tried once the held nodes were set as well (see below), and the operating point solved from where it ended converged at once.
- A transient from 0 V, with or without a supply ramp, or from a preset of the bias nodes alone, failed within the first 1.5 ns on "trouble with node iref". In the ramped runs vrep was still within a few mV of 0 V when it failed.

## Cause
With vrep at 0 V every device around the replica's outputs is off, and at -40 C an off device conducts too little for the solver to pivot on. Every start from 0 V therefore begins with a singular matrix, and the rest depends on where gmin and source stepping happen to go. A transient does not have this problem once every node starts from a state that the circuit can hold. The iref node is named only because it carries the largest error. The DAC alone solves and starts at ff without trouble.

One more trap is specific to a transient started with `uic`. A node held by a source but left out of `.ic` starts at 0 V, en among them, which disables the DAC and the regulator for the first step. In one such run (coarse 23 to 24 at ff) iref was thrown to 0.93 V and the transient failed, and with every held node set at its source's level it ran.

## Fix
`operating_point` (dllbench/regulator.py) now tries the following in order.

1. A quick operating point at the code, in which ngspice's own transient operating point is deselected (`optran 1 1 1 0 1n 0`), so a failure costs about 5 CPU s instead of 95.
2. A start-up transient from the last full state found at the same corner in this process. The codes switch at t = 0, the line current and the replica current ramp from their old values to the new ones over 1 ns, and every node starts from the old state, with the held nodes at their sources' levels. The transient runs 10 ns with 100 ps steps, and its last point is the `.nodeset` of a quick operating point. When no state is kept yet, a quick operating point with KLU at the code, and then plain and KLU at coarse 31, 16, 0, 8 and 24, gives the first state.
3. The earlier attempts, unchanged and in the same order (given guess, plain, shunt, typical guess, noopiter, KLU, refp/refn at rest).

Every converged point, whichever attempt found it, becomes the corner's kept state, and vreg must still lie between 0.4 and 0.7 V. A code where nothing converges fails the bench.

The results below come from the schematic, from a script that calls `operating_point` as benches/line.py does. It passes the previous point as the guess, and the line current is 0.4 mA + 1.2 mA × coarse / 31. ff runs in the environment of `signoff sim signoff/dll.toml line --corner ff`. For tt and ss the header was written by hand from the corners in signoff/dll.limits.toml. The CPU figures include every failed attempt.

| corner | coarse | line current (mA) | converged by | vreg (V) | vrep (V) | CPU (s) |
|---|---|---|---|---|---|---|
| ff | 0 | 0.400 | quick | 0.6034 | 0.6034 | 5.9 |
| ff | 1 | 0.439 | start-up | 0.6033 | 0.6033 | 7.4 |
| ff | 2 | 0.477 | start-up | 0.6033 | 0.6033 | 7.6 |
| ff | 3 | 0.516 | quick | 0.6032 | 0.6032 | 0.7 |
| ff | 4 | 0.555 | start-up | 0.6032 | 0.6032 | 4.9 |
| ff | 5 | 0.594 | start-up | 0.6031 | 0.6031 | 8.7 |
| ff | 6 | 0.632 | quick | 0.6030 | 0.6030 | 1.6 |
| ff | 7 | 0.671 | quick | 0.6030 | 0.6030 | 1.1 |
| ff | 8 | 0.710 | start-up | 0.6029 | 0.6029 | 6.8 |
| ff | 9 | 0.748 | start-up | 0.6029 | 0.6029 | 9.2 |
| ff | 10 | 0.787 | quick | 0.6028 | 0.6029 | 1.5 |
| ff | 11 | 0.826 | start-up | 0.6028 | 0.6028 | 9.0 |
| ff | 12 | 0.865 | start-up | 0.6028 | 0.6028 | 7.5 |
| ff | 13 | 0.903 | start-up | 0.6027 | 0.6027 | 11.3 |
| ff | 14 | 0.942 | start-up | 0.6027 | 0.6027 | 5.8 |
| ff | 15 | 0.981 | start-up | 0.6026 | 0.6027 | 8.6 |
| ff | 16 | 1.019 | start-up | 0.6026 | 0.6026 | 10.2 |
| ff | 17 | 1.058 | start-up | 0.6026 | 0.6026 | 7.8 |
| ff | 18 | 1.097 | start-up | 0.6025 | 0.6026 | 8.6 |
| ff | 19 | 1.135 | start-up | 0.6025 | 0.6025 | 12.6 |
| ff | 20 | 1.174 | start-up | 0.6025 | 0.6025 | 6.9 |
| ff | 21 | 1.213 | start-up | 0.6024 | 0.6025 | 9.2 |
| ff | 22 | 1.252 | quick | 0.6024 | 0.6024 | 1.7 |
| ff | 23 | 1.290 | start-up | 0.6024 | 0.6024 | 8.4 |
| ff | 24 | 1.329 | start-up | 0.6024 | 0.6024 | 8.1 |
| ff | 25 | 1.368 | start-up | 0.6023 | 0.6023 | 5.2 |
| ff | 26 | 1.406 | start-up | 0.6023 | 0.6023 | 6.9 |
| ff | 27 | 1.445 | start-up | 0.6023 | 0.6023 | 4.9 |
| ff | 28 | 1.484 | start-up | 0.6022 | 0.6023 | 5.0 |
| ff | 29 | 1.523 | quick | 0.6022 | 0.6022 | 1.4 |
| ff | 30 | 1.561 | quick | 0.6022 | 0.6022 | 1.4 |
| ff | 31 | 1.600 | start-up | 0.6022 | 0.6022 | 7.8 |
| tt | 0 | 0.400 | quick | 0.6047 | 0.6045 | 1.0 |
| tt | 8 | 0.710 | quick | 0.6037 | 0.6037 | 2.0 |
| tt | 16 | 1.019 | quick | 0.6031 | 0.6031 | 1.7 |
| tt | 31 | 1.600 | start-up | 0.6024 | 0.6023 | 10.3 |
| ss | 0 | 0.400 | quick | 0.6104 | 0.6098 | 1.0 |
| ss | 8 | 0.710 | quick | 0.6073 | 0.6069 | 5.2 |
| ss | 16 | 1.019 | quick | 0.6054 | 0.6052 | 7.5 |
| ss | 31 | 1.600 | quick | 0.6031 | 0.6030 | 9.5 |

The ff sweep of all 32 codes took 204 CPU s. A second ff run jumped between codes and currents (31 at 1.6 mA, 0 at 0.4, 31 at 1.6, 0 at 1.6, 31 at 0.4, 16, 9, 24, 1), and every point converged and matched the sweep where the code and current were the same. Its first point had no kept state and found one by a seed at coarse 0, after four quick failures, which cost 37 CPU s in all. A third ff run went from coarse 31 down to 0 with line currents 10 % higher, and all 32 points converged (9 quick, 23 by the start-up) with vreg from 0.6021 to 0.6033 V, in 269 CPU s. The earlier order, run by the same script at the same eight tt and ss points, gave the same vreg, vrep, pass gate and vbn to 0.1 mV. It took 478 CPU s at tt, 356 s of it at coarse 31 after three failed attempts, where the new order took 15 s. At ss it took 12 CPU s against 23 s, because there the guess from the previous code converges faster than the quick operating point does. The line bench itself was not run.
