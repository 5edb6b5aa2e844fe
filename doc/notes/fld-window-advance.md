# FLD window with stage 0: refc runs ahead of tap 0 by less than a stage

## Seen
First run of the FLD block bench (benches/fld.py, tt, 3.2 GHz, coarse 8, fine 32): refc from the clock input, taps 1, 2 and 4 from line stages driven by copies of the clock input delayed by k D/8, D/T swept up and down one cycle at a time. The FLD read "too short" at every D/T from 0.71 to 0.90 (measured from tap 4), where the plan's table puts the window's lower edge at 0.8, and "window" at every D/T from 1.23 to 1.42, where the table puts the upper edge at 4/3. The bench then failed its own check, because the first cycle after each jump of D/T reads a D/T out of order (0.716 before 0.714); the sweeps need a settling cycle after each jump.

## Cause
The table holds for taps 1, 2 and 4 when the sampling instant runs ahead of tap 0 by one stage delay, D/8. refc runs ahead of tap 0 by stage 0's delay less the flip-flop's aperture offset. Stage 0 is driven at full swing and took 19.8 ps against 24.7 to 27.4 ps for the line's stages at tt (doc/notes/line-stage0-refbuf.md), so the advance is about three quarters of a stage, less the aperture. In this bench the advance is also fixed, because D comes from the source delays while stage 0 stays at coarse 8, where in the IP stage 0 scales with the code. With an advance of 0.76 D/8 and no aperture, q5 (tap 4) turns high at D/T = 0.84 and q3 (tap 2) at 1.45, so the IP's window would be about 0.84 to 1.45, its top at the edge of the BBPD's range of T/2 to 3T/2; with the fixed advance of this bench the upper edge moves to about 1.7, outside the sweep.

## Second run
The sweeps now hold each jump for three cycles before they are read, and reach D/T 1.00 and 1.90 (design runs of signoff sim, 3.2 GHz, coarse 8, fine 32). Read offline from the runs' fld.txt with the bench's own measurement code: at tt the lower edge turned at D/T 0.942 on the way up and 0.882 on the way down, at ss at 0.960 and 0.869. The difference between the two ways is mostly the bench: a sample on refc sees the taps' edges of the cycle before, whose D/T is a step or two behind the one it is paired with. Above the window the FLD read "too short" from D/T 1.79 to 1.90 at ss and from 1.81 at tt on the way up, where it should read "too long", because with the advance fixed at coarse 8's, q5 drops before q3 rises; at tt it read "too long" from 1.90 down to 1.77 on the way down. At ff the lower edge turned at 0.948 up and 0.893 down, and above the window it read too short from 1.84 to 1.89 and too long from 1.91 down to 1.80. The bench fails its own check on that third decision, as it should. In the IP the advance scales with the code, which moves q3's turn to about 1.45 and closes that gap, but no bench shows it yet.

## Fix
Not done. Either stage 0's advance is brought to a full stage (a delay in refc's path that tracks the line, or taps chosen for the advance that stage 0 gives), or the table is reworked for the measured advance, as the plan allows, keeping the window inside 0.5 to 1.5. The bench must then sweep D with the stage delays that go with it: at each edge, the coarse code whose delay is nearest that D, and the source delays around it. Listed as fld-window-bench.
