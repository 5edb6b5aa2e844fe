# Wire load doubled: the line and model benches fail at ff

## Run
`make wireload`'s sims on the circuits of 07c8ec8 (signoff sim of ef0b8f3 with --at cwire=0.30e-15, every analog bench at tt, ss and ff, schematic), against the release run of 07c8ec8 at 0.15 fF. The table is doc/wireload.md.

## Faults found
1. The line bench at ff failed: "the bands, carries and supply settings did not settle in 3 passes". Band 0's edges spread 4.42, 7.52 and then, in its carries run, 5.45 ps within one setting, against the bench's 5 ps, so the carries of band 0 were never taken (three passes, 2,549 CPU s). Every other band was accepted. At 1x the same bench at ff needs a second pass for bands 0 and 1 for the same reason (code-switch-settle on the pending list); the doubled wire slows band 0 further, to 299.5 to 364.3 ps, nearer the stage's stall current, where the stages answer vbn's kicks most.
2. The model bench at ff failed in its regulator start for the vref step at coarse 8: ngspice stopped with "Timestep too small" at 0.34 ns on node iref. The band runs before it had passed.

signoff's value table leaves out a row whose bench failed at any corner, so doc/wireload.md gives no 2x value for range_low, range_high, band_overlap, fine_step and lock_time at tt and ss either. Those runs passed; their command logs read, at 2x: line at tt f_low 2.444 GHz, f_high 7.132 GHz, overlap 54.6%, fine step 0.971 ps; line at ss 2.363 GHz, 6.231 GHz, 40.7%, 0.768 ps; lock_time 0.708 us at tt and 0.858 us at ss. Each meets its limit.

The crossing rows, which signoff sim also started at each corner with the wire doubled, were stopped by hand (they are not compared in the table).

## Fix
Not made yet. The line bench's band 0 at ff wants the settling that code-switch-settle asks for (a longer hold, or a spread limit that follows the band's own kick), and the regulator start wants its startup deck's iref node given a DC path or a smaller first step. Both are open items (wireload-line-ff, wireload-model-ff).
