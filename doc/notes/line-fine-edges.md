# Fine step on each edge of tap 8

## Seen
The fine bank's LSB is one fin on outp alone (see the note "Fine LSB of the line and its measurement"). With every stage's bank placed the same way, the LSB slowed the rising edge of tap 8 by about 1.9 ps and barely moved the falling one. The weights runs at tt on band 1 measured 1.92 ps on the rising edge at the 0 to 1 carry and 2.36 ps on the falling edge at the 31 to 32 carry, where the mean of both edges, which the bench reported, gave 1.19 ps. The BBPD and the lanes each see single edges, so the mean hid a step twice as large.

## Cause
A DCVSL stage is non-inverting, so a rising edge at tap 8 is a rising edge on outp of every stage. A capacitor on outp slows the rising transition of outp more than its falling one, so the extra fin delayed the same edge in all eight stages.

## Fix
Odd stages (1, 3, 5, 7 and 9) take their bank with outp and outn swapped in dll_line, so the LSB sits on outp in stages 0, 2, 4, 6 and 8 and on outn in the odd ones. Each edge of tap 8 now carries four LSBs of stages 1 to 8. The regulator's replica branch follows the same pattern: its replica stage stands for stage 1, so its bank is swapped, and the copy and next stages keep theirs. The bank's total capacitance is the same on either side, so the branch's current per stage should not move. The line bench measures the step of each edge of tap 8 against the same edge of tap 0, at the six carries of the slowest lock band, and prints the largest of each edge and of their mean (line.fine_step_rise_ps, line.fine_step_fall_ps, line.fine_step_mean_ps). line.fine_step_ps is the largest of the three.

## Results
The step of each edge, from the line bench at tt (schematic). Before the change the figures come from the weights design runs on band 1 described in the note "Fine LSB of the line and its measurement".

| run | rising edge (ps) | falling edge (ps) | mean of both (ps) |
|---|---|---|---|
| before, design runs | 1.92 (0 to 1) | 2.36 (31 to 32) | 1.19 (31 to 32) |
| line bench, commit d3b493e | 1.080 (31 to 32) | 1.246 (31 to 32) | 1.160 (31 to 32) |
| line bench, commit 6a135b5 | 1.399 (31 to 32) | 1.367 (31 to 32) | 1.383 (31 to 32) |

In the run of d3b493e the six carries of band 1 were 0.832, 0.804, 0.993, 0.925, 1.080 and 1.074 ps on the rising edge and 0.872, 0.915, 0.764, 0.863, 1.113 and 1.246 ps on the falling one. Both edges now step within 0.23 ps of each other at every carry, where before one edge took nearly the whole LSB.

At ff (line bench, commit 6a135b5, band 0) the largest steps were 1.973 ps on the rising edge, 2.074 ps on the falling edge and 2.024 ps on the mean, all at the 31 to 32 carry, against 1.82 ps on the mean in CI. That carry misses the row at ff whichever edge is read, and the two edges stay within 0.1 ps of each other there.

The two tt bench runs differ by 0.22 ps at the 31 to 32 carry, although the band, the clocks and the code sequence of that carry are the same. The settings sit at a different phase of the clock in the two runs, because the settings before them changed. In the run of 6a135b5 the first setting of 32 read 331.88 ps with its edges spread by 2.76 ps, the second 331.36 ps, and the code 31 after it read 329.66 and then 329.92 ps, while in the run of d3b493e the second setting of 32 read 331.18 ps and the 31 after it 330.30 and 330.07 ps. So the carry where all six code lines switch still settles by about 0.2 ps during its second setting, and the figure carries that much uncertainty. The row (at most 1.5 ps) was met in both runs.

The replica branch's current per stage was compared with the line's in two short design runs at tt, one with the banks as before and one with the alternating banks (coarse 8, 4.8 GHz, fine 32 and then 33 twice, 3.5 ns from the regulator's loaded operating point, 158 and 211 CPU s). The line's current is the main pass device's over ten stages and the branch's is the replica device's over three.

| banks | fine | line (uA a stage) | branch (uA a stage) | difference |
|---|---|---|---|---|
| before | 33, second setting | 96.42 | 97.36 | +0.98% |
| alternating | 33, second setting | 96.42 | 97.36 | +0.98% |
| before | 33, first setting | 96.15 | 97.44 | +1.34% |
| alternating | 33, first setting | 96.13 | 97.41 | +1.33% |

The matching is unchanged to within 0.03 uA. The runs are too short for the regulator to settle fully (the fine-32 setting straight after the operating point read +1.53% in both), so they compare the two arrangements and do not replace the regulator bench's figures.
