# Fine step on each edge of tap 8

## Seen
The fine bank's LSB is one fin on outp alone (see the note "Fine LSB of the line and its measurement"). With every stage's bank placed the same way, the LSB slowed the rising edge of tap 8 by about 1.9 ps and barely moved the falling one. The weights runs at tt on band 1 measured 1.92 ps on the rising edge at the 0 to 1 carry and 2.36 ps on the falling edge at the 31 to 32 carry, where the mean of both edges, which the bench reported, gave 1.19 ps. The BBPD and the lanes each see single edges, so the mean hid a step twice as large.

## Cause
A DCVSL stage is non-inverting, so a rising edge at tap 8 is a rising edge on outp of every stage. A capacitor on outp slows the rising transition of outp more than its falling one, so the extra fin delayed the same edge in all eight stages.

## Fix
Odd stages (1, 3, 5, 7 and 9) take their bank with outp and outn swapped in dll_line, so the LSB sits on outp in stages 0, 2, 4, 6 and 8 and on outn in the odd ones. Each edge of tap 8 now carries four LSBs of stages 1 to 8. The regulator's replica branch follows the same pattern: its replica stage stands for stage 1, so its bank is swapped, and the copy and next stages keep theirs. The bank's total capacitance is the same on either side, so the branch's current per stage should not move. The line bench measures the step of each edge of tap 8 against the same edge of tap 0, at the six carries of the slowest lock band, and prints the largest of each edge and of their mean (line.fine_step_rise_ps, line.fine_step_fall_ps, line.fine_step_mean_ps). line.fine_step_ps is the largest of the three.

## Results
