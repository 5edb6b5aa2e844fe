# Model bench's band ends in one transient a pass

## Seen
The model bench measured each band it needed in a run of its own (its operating point, 1.8 ns for the regulator, fine 0 and fine 63), starting from band 8 and searching one band at a time, and ran a band again when its ends landed more than 3% from their clocks. In the CI run of 89eda6c the band ends took 1,577 of the bench's 2,631 CPU s at ff, against a budget of 720 s for the whole bench.

## Fix
The bench now takes the line's guesses of the band ends for the corner (dllbench/line.py, the line bench's ends from CI), picks each frequency's search band and the next shorter one from them, and runs all of those bands in one regulated transient, coarse rising. A band whose ends land more than 3% from their clocks, or whose edges spread over 5 ps, runs again in the next pass at its measured ends, and the guesses of the bands not run take the ratio of measured to guessed ends at the nearest band run, so that a changed search band is found in the next pass.

The first design run at ff (signoff sim, schematic) showed band 1's fine 0 falling 6 ps over its first three edges after the coarse step from band 0 (278.8, 272.3, 266.7 ps on the rising edge), so its edges spread 7.1 and then 6.5 ps and it ran again at every pass. Each band's fine 0 is now held once more before it counts, so the setting after each coarse step only absorbs the step.

## Result
Design run at ff (signoff sim, schematic): pass 0 ran bands 0, 1, 4, 5, 8 and 9 in 16.63 ns for 716 CPU s; band 0 (edges spread 5.14 ps) and band 7 (the 4.8 GHz search band once band 8's ends were known) ran in pass 1, 7.11 ns and 260 CPU s. The band ends took 986 CPU s and the whole bench 2,099 s, against 1,577 and 2,631 s in CI; lock_time came to 0.758 µs. The bench is still about three times its budget: the regulator's step response (579 s) and the BBPD sweep (467 s) are the next largest parts.
