# Line bench CPU

## Seen
The line bench took 3,318, 3,244 and 3,735 CPU s at tt, ss and ff in CI, against a budget of 1,200 CPU s a corner.

## Where it went
We ran the bench as it stood (commit 251e48a) at tt on this machine and timed each ngspice run from its deck and log files. Every run is single-threaded, so the time of a run is close to its CPU time. The machine was shared, which is why the bench's own cpu_s came out at 4,277 s against 3,318 s in CI.

| runs | count | simulated (ns) | time (s) |
|---|---|---|---|
| band ends, one transient a band and a pass | 19 | 67.4 | 2,590 |
| regulator operating points and DAC bias | 19 sets | 0 | 105 |
| carries of band 1 (one transient) | 1 | 33.1 | 1,365 |
| vreg and stage delays at 3.2 and 4.8 GHz | 2 | 5.7 | 244 |
| whole bench (its cpu_s) | | 106.2 | 4,277 |

Three things set the cost of the band ends. Every band run started from its own operating point and waited 2.0 ns (the clock's start and the 1.8 ns settle of the regulator) before its two settings of about 0.8 ns each, so 38 of the 67 ns were settling. The bisection of the lock range ran bands 15, 7, 3 and 11 before the bands in between, and band 15 is read by no row. Five of the fourteen bands took a second pass because their first clock was more than 3% from their delay. Every transient ran at 34 to 50 CPU s a simulated ns (1,040 time points a ns at the 1 ps maximum step), about the same for every deck, so the simulated time sets the CPU.

## Fix
The bench now runs one regulated transient for each pass, in which the coarse code steps as well as the fine code. The first pass starts from the regulator's loaded operating point at band 0, holds its first setting twice while vreg settles, and then runs:
- both ends of every band from 0 to the first band past the lock range, fine 0 and then fine 63, each with the clock at its own delay,
- the carries of the slowest lock band right after its ends,
- fine 32 at 3.2 GHz and at 4.8 GHz on the bands whose middles lie nearest those periods, where vreg, the line's current and the stage delays are read,
- both ends of band 31 last.

The first guesses of the band ends come from the CI run of eb9df88 at each corner. A band whose ends land more than 3% from their clocks, or whose edges spread by more than 5 ps, is run again in a second pass at its measured ends, and bands not yet run are guessed from the nearest measured band. The carries and the supply settings run again only if their band changes or the band's ends move by more than 3%. The bands that no row reads (15 at tt) are no longer run.

Each means was checked on a short design run at tt before it was relied on:
- Coarse steps inside one transient (coarse 1, 2 and 3, each setting held twice, 9.6 ns, 414 CPU s). The first setting after a coarse step read within 0.42 ps of the second, with its edges spread by up to 2.7 ps. In the bench before, every band end was read within 4 ns of the operating point, where fine 0 reads up to 2.3 ps long (see the note "Fine LSB of the line and its measurement").
- The first setting of a pass read band 0's fine 63 at 399.45 ps with vreg at 0.6133 V, against 0.606 to 0.609 V later in the run, so the first setting is held twice.
- Running fine 63 before fine 0 in each band left the edges of fine 63 spread by 4.1 to 4.3 ps, near the 5 ps limit, against 1.2 ps or less with fine 0 first, so fine 0 runs first as before.
- In the carries, the code below carries 2 and 4 follows a jump of one or two codes, and its first setting read within 0.08 ps of its second on either edge, which moves the carry by under 0.05 ps. The code below carry 1 follows the leading setting at the same code. Those three carries now hold the code below once. The code below carries 8, 16 and 32 follows a jump of 4 to 16 codes, and its two settings differed by up to 0.18 ps on one edge, so it keeps both. So do the held-twice carries, whose first setting read up to 0.33 ps long on the mean.

## Results
Whole line bench runs (signoff sim, schematic). The CPU is the bench's cpu_s, and the machine was shared by other runs throughout, which moved the cost of a simulated nanosecond between 34 and 41 CPU s.

| corner | commit | passes | settings | simulated (ns) | CPU (s) |
|---|---|---|---|---|---|
| tt | 251e48a, before | 19 band runs, carries, 2 supply runs | 71 | 106.2 | 4,277 |
| tt | d3b493e | 1 | 58 | 54.3 | 1,855 |
| tt | 6a135b5 | 1 | 57 | 53.4 | 2,095 |
| ff | 6a135b5 | 2 | 55 and 30 | 50.6 and 31.3 | 3,623 |

At tt the bench now takes about half its former CPU, and misses the 1,200 s budget by about 900 s. The carries set most of the rest. They take 31 settings of about 1 ns each (28 of the 53 ns at tt, about 1,100 CPU s), because every setting must wait for one pass through the line before its edges count, and every carry is measured between two settings of the code below, with the large carries held twice. The band ends take 22 ns (26 settings), and the start, the supply settings and the first setting held twice take 5 ns more.

At ff the first pass took the carries' first setting, straight after band 0's fine-63 end, with its edges spread by 5.41 ps, above the 5 ps limit. That setting only absorbs the jump of 63 codes and its delay is not used, but the limit applies to every setting of the carries as it did before, so the carries ran again in a second pass from the operating point.

The leading setting of the carries (fine 0 straight after the band's fine-63 end) feeds no carry, so its edges are no longer held to the spread limit, and a spread there no longer sends the carries to a second pass (tests/test_line_bench.py holds both cases). The ff bench has not been run since.
