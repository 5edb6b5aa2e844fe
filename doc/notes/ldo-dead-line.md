# Regulator: a stopped line lets vreg rise towards vdd

## Seen
In one regulator-bench run at ff the starting state was wrong (its static run had aborted), so the transient started with vreg near 0 V and the pass gate high. The loop overshot and the line did not start: over 4.25 to 5.5 ns vreg sat at 0.721 V with the replica node at 0.602 V, the line drew 28.8 uA a stage against 75.2 uA a stage in the replica branch, and tap 8 had no edge (coarse 11, fine 32, 4.8 GHz). At 3.2 GHz (coarse 0) the same happened, with 11.2 uA a stage in the line. The run was void, but the state it found is a real one.

## Cause
The replica branch is driven from refp and refn at full swing, so it keeps switching whatever the line does, and the OTA holds the replica node at vref. The main device then passes three times the branch current into vreg. A line that has stopped draws almost nothing, so vreg climbs towards vdd. At ff and -40 C the cross-coupled PMOS loads at 0.72 V overpower a tail set for 0.60 V, so the line stays stopped, which keeps vreg high.

## Fix
Three parts. dll_ldo bleeds 5 uA from vrep and the same times the pass ratio (10/3) from vreg, so with the line and the replica both stopped (a clock gap) the OTA holds vrep on the bleed and the main device feeds only vreg's matching bleed, and vreg stays at vrep instead of climbing. dll_ldo pulls vreg and vrep to ground while en is low. A SEARCH that ends dead at code 31 (a line stopped while the replica runs, as seen here) makes the controller drop ldo_en and dac_en for 16 lclk cycles and start once more through START, so the line comes back from a discharged supply; a line still dead after that raises cal_fail as before. The logic benches hold a line stuck dead until the regulator has been off once (stuck_line_4g8 in both), and the model's Loop takes the same case (stuck=True). The clock-gap run at ff is benches/blocks/ldo_gap.sp (make target in the README).
