# CI past the landing's 7,200 s

## Seen
The landing's CI of f7cdbc5 did not finish within its 7,200 s: it printed the build, the tests and signoff's first checks, and was stopped inside the spec check. The clean-clone CI of 0e10377 (the same circuits and benches) on the machine of this project's sessions, an AMD EPYC of family 23, model 1, with 8 cores, took 11,748 s and ended SIGNOFF FAIL, with the loop bench stopped at its 95 minutes at every corner. Its benches took 1.9 to 2.0 times the CPU seconds of the clean-clone CI of df0c137 (6,520 s in all), and the regulator's start from rest 2.4 times.

## Cause
- CPU in all: the spec check's 25 bench-corner runs took about 37,000 CPU s in the CI of df0c137 and about 67,000 CPU s on the slower machine, more than 8 cores can run in 105 minutes there (8,400 s at best). The loop bench alone needs more than its 95 minutes there (the settling run had reached 134 of its 190 to 250 ns at tt when it was stopped).
- Order: signoff starts the runs in the order of the rows that need them, the locked rows first, so the strike and model benches start last and end last. A list schedule of df0c137's cpu_s in that order on 8 cores ends at 5,092 s, against 5,197 s measured.
- Faults: they run after the spec check, 1,285 s in the CI of df0c137 and 2,321 s on the slower machine, the longest chain being the finestep bench at tt twice in a row (signoff runs a fault's command clean first, then planted).
- CPU a point: on a 1 ns piece of the line bench's deck at tt (`perf record`, one run), 52% of the samples fell in the BSIM-CMG model's evaluation, 7% in its Jacobian load and 18% in libm's pow, log and exp that it calls, so about 80% is the model evaluation. The number of points is set by the 1 ps maximum step (a 2 ps step stops the clock input's first latch, clkin-first-latch). The kit's Verilog-A source compiled here with OpenVAF at -O3 ran the same piece 5% faster, which is not worth leaving the kit's compiled model for.

## Fix so far
The regulator's start from rest now runs 10 of its 30 ns at the 1 ps step and the rest at the 100 ps step of a later code's start, with the same operating point at every corner and crossing (doc/notes/ldo-one-start.md): about 100 CPU s less a bench-corner run on the slower machine, one run in each of the 25 runs and in the fault runs with the regulator. The comment in signoff/dll.toml that said the logic bench starts first now gives the order signoff uses.

The benches at fixed codes now hang the detectors, the divider and the spine's trunk buffers as stand-ins that keep every device a tap drives, with the gates behind them as capacitors (doc/notes/tap-pins.md). On the line deck that moved no tap edge by more than 0.007 ps and cut its CPU by about a third. The supply bench keeps the whole blocks. The lock finder's first guesses are now the codes it found in the CI of f461bcc, so the 3.2 GHz runs at ss and ff no longer jump by 13 to 21 fine codes and hold for the settle after each jump.

The fault fine_bit1 runs the finestep check with --bits 2, the carries of bits 0 and 1 alone, where the planted slip shows (doc/notes/faults.md). In design runs at tt its clean run took 351 CPU s against 844 with every carry, and its patched run 654, so the faults' longest chain, the clean and patched runs in a row, drops from about 2,000 to about 1,000 CPU s; the flow's patched run (816 CPU s in the CI of 064644b) is about as long.

## Results
The clean-clone CI of f461bcc, which holds the shorter start, on the slower machine: 10,871 s against 11,748 s for 0e10377, the spec check 8,847 s against 9,321 s and the faults 1,923 s against 2,321 s. The 23 starts from rest took 1,397 CPU s in all against 3,978 s. The mismatch bench at ff now ended inside its 45 minutes (2,620 CPU s), but the loop bench was stopped at its 95 minutes at every corner as before (its settling run at tt had reached 139 ns) and the noise bench at ff at its 45, so CI still fails on time there.

The clean-clone CI of 064644b, with the stand-ins and the first guesses, on the same machine: 9,520 s, the spec check 7,358 s and the faults 2,085 s (the last hour beside design runs of the line and model benches at ff). The line, mismatch, strike, noise and model benches took 23 to 34% less CPU than in the CI of f461bcc, and the noise bench at ff ended within its 45 minutes (1,533 CPU s). The loop bench was stopped at its 95 minutes at every corner again: at tt its fit, BBPD bisection, whole-IP codes and matching runs took 44 minutes, and its settling run then ran at about 22 CPU s a simulated ns. Its line and model benches at ff failed on band 0's settling at that commit's ff guesses, since reverted (doc/notes/line-ff-band0-clocks.md).

The clean-clone CI of 0c3fe33, with the fault fine_bit1 on the carries of bits 0 and 1, on an AMD EPYC of family 25: 5,503 s, SIGNOFF OPEN with exit 0, the spec check 4,880 s at 20 of 23 (the three pending rows) and the faults 553 s. The loop bench ended at every corner (3,684 to 3,865 CPU s, LOCKED at 160.5 ns in each settling run), and the fixed-code benches took 0.5 to 0.8 times their CPU seconds of the CI of 064644b (noise at tt 879 against 1,712, line at tt 1,312 against 1,654). The clean-clone CI of d989426 on the same machine took 5,866 s (spec check 4,916 s, faults 884 s), SIGNOFF OPEN with exit 0 and the same figures.

## Levers measured and not taken
Design runs on the slower machine after that CI, each a 3 ns piece of the line bench's deck at tt from its run folder (the regulator from its operating point, bands' first setting), one ngspice run each, five to seven at once, against the deck as it stands (1 ps maximum step, default tolerances, 94 s, 3,125 points, 3.57 Newton iterations a point):

| change | time (s) | points | iterations a point | tap 8's edges against the deck as it stands (ps) |
|---|---|---|---|---|
| reltol 2e-3 | 99 | 3,124 | 3.49 | not read |
| reltol 5e-3 | 97 | 3,123 | 3.37 | -0.009 on average, 0.015 at most |
| vntol 1e-5 | 103 | 3,125 | 3.52 | not read |
| reltol 2e-3 and vntol 1e-5 | 91 | 3,124 | 3.44 | not read |
| maximum step 1.25 ps | 71 | 2,519 | 3.71 | -0.20 on average, 0.28 at most |
| maximum step 1.5 ps | 67 | 2,119 | 3.94 | -0.41 on average, 0.63 at most |

The tolerances barely move the Newton iterations, so the points and the devices set the CPU. A longer step moves tap 8 by more than the 0.1 ps that the 1 ps step already costs against 0.5 ps, on top of the clock input's latch that stops at 2 ps (clkin-first-latch), so it is not taken; the times were read while other runs shared the machine.

## Open
On a machine like the family-25 one, CI now ends within 105 minutes with 13 minutes to spare. On a machine like the slower one, it ends within 105 minutes only with about half the CPU of the benches it had at f461bcc. The fixed-code benches have given a quarter of theirs; the loop bench's settling run, which holds the blocks the plan puts on transistors, is what is left (pending item bench-cpu).
