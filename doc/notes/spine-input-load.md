# Spine buffer loaded its tap by 4.3 ps

## Seen
The first dll_spinebuf (3N/2P input inverters and 16-fin drivers) added 4.3 ps to a 28 ps stage at tt when it was placed on the tap (build/dev/supply/sb_0.40.sp, with the 4-fin stage of that time). With the bench bias too low the tap reached only 0.35 V and the buffer never switched.

## Cause
The stage was then a weak, current-starved cell with about 2 fF on its tap, so five fins of gate on it were a large share.

## Fix
The input inverters went to 2N/1P, and a middle inverter (6N/4P) was added so that the output drivers still see a fanout near four. The low threshold of the 2N/1P input suits the 0.30 V crossing of a vreg tap, and the N-heavy middle stage cancels the duty shift that the input stage adds. The extra inversion is taken up by driving outp from the inn side. Tap loading fell to 2.5 ps with the old stage and to 0.3 to 0.6 ps with the 64-fin stage (build/signoff/spine_tt, spine_ss and spine_ff, 09:15). The lane p/n skew went from 2.4 ps with a 5/5 middle stage to 0.7 ps with 6/4.

## Driven and loaded as in dll_analog
The spinebuf bench (benches/spinebuf.py) now takes phase 3 from tap 3 of the whole line on dll_ldo and dll_dac at coarse 8, fine 32, with the clock input, detectors and tap loads of dll_analog around it. The phase's trunk buffer drives the trunk wire and four lane buffers, each lane net loaded with one INVx2 input and 2 fF. The tap load is stage 3's delay with the phase's spine less its delay in a second run without it.

| corner | tap_load at 3.2 GHz (ps) | tap_load at 4.8 GHz (ps) | old bench at 4.8 GHz (ps) |
|---|---|---|---|
| tt | 0.35 | 0.38 | 0.44 |
| ss | 0.34 | 0.34 | 0.33 |
| ff | 0.29 | 0.30 | 0.58 |

These are design runs of `signoff sim signoff/dll.toml spinebuf` on the schematic, and the old figures come from the old deck run once more at each corner just before it was replaced. The old bench ran its stages on an ideal 0.34 V vbn and 0.60 V vreg, so its loaded stage (26.9, 22.3 and 33.0 ps at tt, ss and ff at 4.8 GHz) differs from the line's stage 3 at coarse 8 (28.9, 29.1 and 27.8 ps), and the load moves with it.

Every figure now carries its frequency (tap_load_4g8_ps, for example). The bench no longer prints lane_spread_ps, because dll_spine hangs all four lanes on one trunk node with equal loads and no wire resistance, so the spread is zero by construction (the old bench read below 1e-8 ps).
