# Spine buffer loaded its tap by 4.3 ps

## Seen
The first dll_spinebuf (3N/2P input inverters and 16-fin drivers) added 4.3 ps to a 28 ps stage at tt when it was placed on the tap (build/dev/supply/sb_0.40.sp, with the 4-fin stage of that time). With the bench bias too low the tap reached only 0.35 V and the buffer never switched.

## Cause
The stage was then a weak, current-starved cell with about 2 fF on its tap, so five fins of gate on it were a large share.

## Fix
The input inverters went to 2N/1P, and a middle inverter (6N/4P) was added so that the output drivers still see a fanout near four. The low threshold of the 2N/1P input suits the 0.30 V crossing of a vreg tap, and the N-heavy middle stage cancels the duty shift that the input stage adds. The extra inversion is taken up by driving outp from the inn side. Tap loading fell to 2.5 ps with the old stage and to 0.3 to 0.6 ps with the 64-fin stage (build/signoff/spine_tt, spine_ss and spine_ff, 09:15). The lane p/n skew went from 2.4 ps with a 5/5 middle stage to 0.7 ps with 6/4.
