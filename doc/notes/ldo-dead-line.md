# Regulator: a stopped line lets vreg rise towards vdd

## Seen
In one regulator-bench run at ff the starting state was wrong (its static run had aborted), so the transient started with vreg near 0 V and the pass gate high. The loop overshot and the line did not start: over 4.25 to 5.5 ns vreg sat at 0.721 V with the replica node at 0.602 V, the line drew 28.8 uA a stage against 75.2 uA a stage in the replica branch, and tap 8 had no edge (coarse 11, fine 32, 4.8 GHz). At 3.2 GHz (coarse 0) the same happened, with 11.2 uA a stage in the line. The run was void, but the state it found is a real one.

## Cause
The replica branch is driven from refp and refn at full swing, so it keeps switching whatever the line does, and the OTA holds the replica node at vref. The main device then passes three times the branch current into vreg. A line that has stopped draws almost nothing, so vreg climbs towards vdd. At ff and -40 C the cross-coupled PMOS loads at 0.72 V overpower a tail set for 0.60 V, so the line stays stopped, which keeps vreg high.

## Fix
Three parts. dll_ldo bleeds 5 uA from vrep and the same times the pass ratio (10/3) from vreg, so with the line and the replica both stopped (a clock gap) the OTA holds vrep on the bleed and the main device feeds only vreg's matching bleed, and vreg stays at vrep instead of climbing. dll_ldo pulls vreg and vrep to ground while en is low. A SEARCH that ends dead at code 31 (a line stopped while the replica runs, as seen here) makes the controller drop ldo_en and dac_en for 16 lclk cycles and start once more through START, so the line comes back from a discharged supply; a line still dead after that raises cal_fail as before. The logic benches hold a line stuck dead until the regulator has been off once (stuck_line_4g8 in both), and the model's Loop takes the same case (stuck=True). The clock-gap run at ff is benches/blocks/ldo_gap.sp (make target in the README).

## The clock-gap run
The first two transistor runs through the gap (a 0 V start with a 100 ns ramp, then a 20 ns ramp, 500 and 410 ns) were stopped by their 95-minute limit. On a short piece at ff (12 cycles locked, 12 stopped, 12 after, 1 ps maximum step) the run took 1,003 points a ns in the gap against 1,061 with the clock running, and 23.6 CPU s a ns. The fixed 1 ps maximum step sets the point count whether anything switches or not, so the gap cost as much as a running line.

A larger maximum step alone does not run at ff. Every attempt stopped on a time step too small at the clock input's first latch (xclkin.firstp or firstn), as the start from 0 V did at 2 ps (see the note on the start from 0 V):

| attempt | maximum step | stopped at |
|---|---|---|
| 1 | 20 ps | 4.6 ps |
| 2 | 5 ps | 4.6 ps |
| 3 | 20 ps, clock input preset at rest | 8.3 ps |
| 4 | 2 ps | 232 ps, the first clock edge |
| 5 | 20 ps, trtol 1 | 59 ps |
| 6 | 20 ps, Gear | 53 ps |

The bench (benches/ldo_gap.py, `make ldo-gap`) therefore starts from the regulator's loaded operating point at the lock codes (coarse 8, fine 31) rather than from a ramp, with a 20 ps maximum step. A PWL source on a node of its own sets a breakpoint every 2 ps while the clock runs and for 2 ns after it stops, which holds the steps there near 1 ps, and the clock is two pulse trains in series, so no source sets a breakpoint in the gap. The clock runs 48 cycles (10 ns), stops with ck_p low for 1,440 periods (300 ns) and runs 96 cycles more. The run took 2,351 points a ns while the clock ran, 65 in the gap, and 1,777 CPU s for 330 ns (5.4 s a ns), against about 7,800 s at a 1 ps step.

Results at ff (`signoff sim ... ldogap --corner ff`, 1,782 CPU s), vreg as means over one reference period against its locked value of 0.5998 V:

| figure | value |
|---|---|
| highest in the gap | +13.2 mV, 0.4 ns after the stop |
| lowest in the gap | -30.5 mV, about 9 ns after the stop |
| at the end of the gap | +6.5 mV (vreg 605.5 mV, vrep 605.6 mV) |
| after the restart, highest and lowest | +15.6, -29.2 mV |
| back within 3 mV after the restart | 1.9 ns |
| 10 to 20 ns after the restart | -0.002 mV |
| tap 8 against tap 0 plus one period, before the stop and at the end | +0.62, +0.65 ps |

vreg does not stay within 3 mV through the gap, but it is back within 3 mV 1.9 ns after the restart, inside the 5 ns allowed, and the line runs again with tap 8 where it was. When the clock stops the replica branch stops at once and vrep jumps by 56 mV, so the OTA shuts the pass gate and vreg sags by 30 mV before the bleeds bring vreg and vrep together near 605.6 mV over about 100 ns. The restart repeats the swing in the other sense for about 2 ns.
