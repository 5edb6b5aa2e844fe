# First stage sizes were too slow and barely tunable

## Seen
The first stage (input pair 4 fins, PMOS loads 1, latch devices 1, tail 4) was tried in a chain of four with the tap loads, vbn from a voltage source and vreg at 0.60 V (build/dev/line/sw.sp, tt). The line stalled for vbn up to 0.35 V and gave 84 ps a stage at 0.40 V and 76 ps at 0.45 V, against 19 to 54 ps wanted. Scaling to 8/2/2/12 gave 43 ps at 0.40 V and 40 ps at 0.50 V, so the tail hardly set the delay.

## Cause
The tap load is heavy for these devices. A charge measurement at tt (build/dev/line/cap.sp, 0 to 0.6 V in 30 ps) gave 1.27 fF for an INVx2 input and 0.60 fF for a DFFHQNx1 D pin, about 1.9 fF on each output before the fine bank. A one-fin PMOS load carries about 22 uA at tt (31 uA at ff, 15 uA at ss), so the rising output was slow, and the falling side was held by the input edge rather than by the tail.

## Fix
Every device was scaled up, first to input pair 32 fins, loads 12, latch devices 4 and tail 48, which gave 23.8 ps a stage at ss with 120 uA in a 12-fin diode (build/dev/line/swi.sp). That size still left the fine LSB above 1 ps at ff (see line-fine-lsb.md), so the stage was doubled again to 64, 24, 8 and 96 fins, with the tail at 8x the DAC diode. At the DAC code-0 current the four-stage trial then gives 41.7 ps a stage at ss, 39.5 ps at tt and 35.7 ps at ff with the bank at code 0, and 18.4 ps at ss with the code-31 current (build/dev/line/swj_ss2.sp, swj_tt2.sp, swj_ff2.sp). The latch devices are kept near a third of the loads because wider ones slowed the edge by about 1 ps a stage at ss.

In the whole line the doubled stage was faster than the trial suggested, because the spine buffer input is lighter than the INVx2 used in the trial. At ff, coarse 0 gave only 234.5 to 283.5 ps (clock at 4.8 GHz), short of 3.2 GHz. The loads were cut to 16 fins and the tail to 64 fins, which keeps the DAC base at the same margin over the stall and slows every band. The line at its band's own clock then gives 316.8 to 379.4 ps at coarse 0 and 119.9 to 139.6 ps at coarse 31 at tt, and 275.1 to 345.0 ps and 108.8 to 130.4 ps at ff (line bench runs at tt and ff).
