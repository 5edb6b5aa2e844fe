# Line: a decoupling capacitor on vbn and the line bench's code steps

## Seen
The stage delays repeat every four stages because the tails kick vbn twice a period, hardest from stage 0 and the replica's copy stage. A copy of the regulator bench's deck at tt (coarse 9, fine 32, 4.8 GHz, benches/loads/analog_fixed.sp) with a capacitor from vbn to ground gave:

| vbn capacitor | stages 1 to 8, ps | spread, ps | vbn ripple, mV pp |
|---|---|---|---|
| none | 26.70 27.39 28.68 26.32 26.70 27.92 28.53 26.75 | 2.35 | 12.1 |
| 0.25 pF | 27.38 27.37 27.74 27.28 27.33 27.48 27.75 27.35 | 0.47 | 2.1 |
| 1 pF | 27.55 27.45 27.61 27.44 27.48 27.49 27.65 27.47 | 0.21 | 0.9 |

The DAC alone with the thirteen tails as its load settled within 1 mV of vbn 1.05 ns after a one-code step (15 to 16) and 2.9 ns after a step from code 0 to 31 with 1 pF, inside the plan's 5 ns.

The line bench, though, steps the coarse code between band ends inside one transient and starts counting edges 80 ps after the switch. With 0.5 pF at tt its first pass read every band 2 to 17 ps long (band 2 at 305.8 against 288.8 ps, band 31 at 151.5 against 137.9 ps), because vbn was still moving, and its second pass, stepping between bands further apart, failed ("band 22: ends are not a short and a longer delay"). The model bench steps the coarse code the same way.

## Cause
The capacitor that quiets vbn at the reference's rate slows its answer to a code step from tens of ps to about a ns, and the benches' schedules assume the fast one (code-switch-settle).

## Fix
Not landed. The capacitor needs the line and model benches to hold each setting after a coarse step until vbn has settled (about 1 to 3 ns more a step), which costs them CPU they don't have (bench-cpu). With 0.25 pF the line bench at tt still read bands 1 to 8 long in its first pass, and accepted band 4 at 260.4 ps against 251.7 ps without the capacitor, because that end landed within 3% of its guessed clock, so a smaller capacitor gives wrong band ends rather than a failed run. The other way out, stage-0 and copy-stage inputs that swing like the line's, removes the kick at its source and leaves vbn fast.
