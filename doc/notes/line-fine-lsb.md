# Fine LSB of the line and its measurement

## Seen
A first bank of PMOS varactors, 1 to 32 fins on each output, added 23 ps a stage when all off and 27 ps more when all on, with the first stage sizes at tt and vbn 0.40 V. That is a one-fin LSB near 0.45 ps a stage, 3.6 ps of line delay, against at most 1.0 ps.

Later, with the final stage and the regulator in, CI (commit 28b769b) printed line.fine_step_ps 8.15 ps at tt and 2.15 ps at ss, against at most 1.5 ps. The bit weights behind those figures had low bits from -0.29 to 1.6 ps, where the loop bench's fit puts the LSB at 0.538 ps (coarse 8, 4.8 GHz, tt). A fine code that makes the line shorter is not what a bank of capacitors does, so the figure was a measurement fault.

## Cause
A one-fin PMOS varactor with its source and drain on the code line changes by 0.029 fF at tt between code low and high (0.024 fF at ss, 0.039 fF at ff, build/dev/line/ser.sp), and the first stage had only about 4 fF on each output. A series switch that leaves the capacitor floating would give a smaller unit (0.012 fF at tt for one fin), but its switched node carries cwire, so a two-fin unit already steps 3.1 times the one-fin unit and the bank can't be binary.

The bench's weights run stepped fine through 0, 1, 2, 4, 8, 16, 32, 31 and 32, about 0.9 ns a setting, and took each weight as the delay at the bit less the delay at the first setting of fine 0. The run starts from the regulator's operating point with the line at rest, and vreg is still moving when the first setting is measured. A short design run at tt (coarse 1, fine 0 then 1, 4 ns) shows it. vreg starts at 0.600 V, dips to 0.577 V at 0.5 ns, overshoots to 0.625 V at 1.25 ns and falls back slowly, to 0.614 V at 2.0 ns and 0.609 V at 3.9 ns. The rising edges' delay falls with it, from 311.2 ps at 1.2 ns to 306.4 ps at 2.1 ns and 305.1 ps at 3.0 ns, so it was still falling by more than 1 ps a nanosecond while fine 0 was measured. In that run fine 1 came out 0.63 ps shorter than fine 0. Every weight carried the drift between its own setting and the first one, and the largest step derived from the weights, a difference of sums of them, carried it several times over.

The loop fit's slope against vreg (+0.29 per volt, at coarse 8) accounts for only a quarter of that delay drift (0.3 ps for the 3.6 mV from 2.0 to 3.0 ns), if it holds at coarse 1, so something besides vreg settles too. It may be the slow drift that the note "Line delay wanders when the clock is far from lock" reports, whose source has not been found.

## Fix
The bank keeps plain varactors, which are linear in fin count at every corner (16 fins give 16.0 times one fin). The LSB is one fin on outp alone, and bit k above it is 2^(k-1) fins on each output, so the weights are exactly binary in fins. The stage was scaled up so that one LSB moves the line by less than 1 ps (see the note "First stage sizes were too slow and barely tunable"). A one-sided LSB delays the rising and falling edges of a tap differently, so the line bench averages both edges (how differently is under Results).

The first scaled stage (32, 12, 4 and 48 fins) still fell short at ff. The whole line at coarse 0, clocked at 4.8 GHz with every tap loaded, gave 269.1 ps at fine 0 and 371.6 ps at fine 63 at ff, an average LSB of 1.63 ps in a band that reaches the lock range. At ff the varactor step is 33% larger than at tt and coarse 0 sits closest to the stall, where the delay follows the load most steeply. Doubling the stage again brought the four-stage trial at the ff code-0 current to 35.7 ps a stage at fine 0 and 42.6 ps at fine 63, an average of 0.88 ps of line delay a step. The final stage has weaker loads (16 fins, see the same note), and the whole line at ff, coarse 0, with the clock at the band's own delay, gives 275.1 ps at fine 0 and 345.0 ps at fine 63 (line bench at ff). That band reaches the lock range, and its average step of 1.11 ps is above the 1.0 ps target.

The bit weights of that band, with the clock matched to each setting (build/signoff/try_w, ff), are 1.34, 2.60, 4.77, 9.30, 18.54 and 36.58 ps from fine 0 (276.39 ps), and the step from fine 31 to 32 measured directly is 1.88 ps. Those weights were taken with the old weights run described above, so they carry its drift. The line bench at ff has not been run with the new weights run.

### The weights run
The weights run now measures each carry, the step from 2^k - 1 to 2^k, directly between settings of the code below it, so a drift cancels instead of adding up. It holds fine 0 for one more setting while vreg settles and then runs every carry as the code below twice, the carry, and the code below again. The step is the carry's last setting less the mean of the last settings of the code below on either side, which lie equally far before and after it, so any drift that is linear in time cancels. The first setting of the code below only absorbs the jump from the previous carry. The three carries that switch four or more code lines (7 to 8, 15 to 16, 31 to 32) hold the carry and the code after it for two settings each, and the last setting of each is used. The weights follow from the carries, bit k being its carry plus the weights below it. The regulator's replica branch follows the fine code in this run as in the IP, so the part of each step that comes from vreg moving with the code stays in it. line_delays keeps one delay for each code, so dllbench/line.py measures every setting again from the run's record on the same schedule and checks that the last setting of each code agrees.

Every step of a binary bank, from code c to c + 1, is the carry into k, the lowest zero bit of c, as long as the bits add. The six carries therefore bound all 63 steps, and the figure is the largest of them. The steps in the upper half of the code (47 to 48, for example) repeat a carry with bit 5 set, and differ from it only by how much the bits fail to add.

The run got its shape from three earlier design runs at tt on the same band (schematic). Measuring each bit against fine 0 (0, 1, 0, 2, 0, 4 and so on) gave 0.894, 1.760, 3.572, 7.149, 14.160 and 28.565 ps, but the setting right after a jump of 16 or 32 codes read 0.3 to 0.6 ps long (fine 32 gave 331.61 ps straight after fine 0 and 331.01 ps after 31), so the large weights were off by that much. With the carries held once, the 31 to 32 carry came out 1.41 ps, because the first counted falling edge after the switch, where all six code lines change, arrived at 332.63 ps and the next at 330.13 ps. At ss the same edges settled within 0.3 ps.

Only the slowest band that reaches the lock range is measured. Each step is the added capacitance times the delay per unit load, which the band's tail current sets, so a faster band scales every weight and every carry's mismatch down together. The band ends of CI show it (fine 63 less fine 0, over 63). At tt the average step falls from 0.904 ps in band 1, the slowest lock band, to 0.469 ps in band 10, the fastest. At ss it falls from 0.681 ps in band 2 to 0.423 ps in band 10. It falls from each band to the next at both corners.

### Results
Design runs of the weights part alone, at the band ends of CI and with the regulator in, all from the schematic:

| corner | band | carries 0-1, 1-2, 3-4, 7-8, 15-16, 31-32 (ps) | weights, bit 0 to 5 (ps) | largest step (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | 1 | 0.894, 0.894, 0.845, 0.793, 0.891, 1.192 | 0.894, 1.788, 3.527, 7.002, 14.101, 28.503 | 1.192 (31 to 32) | 1,351 |
| ss | 2 | 0.612, 0.673, 0.662, 0.666, 0.722, 0.786 | 0.612, 1.284, 2.558, 5.120, 10.296, 20.655 | 0.786 (31 to 32) | 1,015 |

Both corners meet the 1.5 ps limit with the delay taken as the mean of the rising and falling edges, as the bench takes it. ff was not run. At tt, fine 0 read 305.22, 303.60 and 303.13 ps in its first three settings and 302.92 ps after the first carry, and vreg averaged 0.6129 V in the first setting and 0.6082 to 0.6091 V in every setting after the third. At ss fine 0 read 287.99, 287.98 and 287.62 ps, then 287.38 ps, and vreg went from 0.6143 V in the first setting to 0.6081 to 0.6085 V after the third. The weights add up to 55.8 ps at tt and 40.5 ps at ss, against 57.0 and 42.9 ps between the band ends of CI, which other runs measured with the clock at each end.

Each edge alone steps about twice as far. The LSB is one fin on outp alone, and it slows the rising edge by about 1.9 ps while it barely moves the falling one, so at tt the rising edge steps 1.92 ps from fine 0 to 1 and within 0.33 ps at the other carries, and the falling edge steps 1.81 to 2.36 ps at every carry but the first (the 31 to 32 carry is 0.03 ps on the rising edge and 2.36 ps on the falling one). At ss the rising edge steps 1.08 ps from fine 0 to 1 and the falling edge up to 1.26 ps. These figures come from the same runs, read per edge from their records. The BBPD and the lanes each see single edges, so this must be weighed against the row, which the bench reads as the mean of both edges.

The run holds 31 settings, about 33 ns at tt, where the old one held 9. Its transient cost 1,350 CPU s at tt (41 s a simulated nanosecond, 1,040 time points a nanosecond) and 1,008 CPU s at ss (32 s a nanosecond). Against an estimate of the old run's cost at the same rate, that adds about 15 CPU minutes to the bench at tt and 11 at ss. On the CI figures (4,016 CPU s at tt and 3,126 s at ss) the line bench would take about 82 minutes at tt and 63 at ss, inside its 90 minutes but with little margin at tt.
