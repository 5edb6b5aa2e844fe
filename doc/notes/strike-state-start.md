# Strike runs started from a written state were not in lock

## Seen
The strike bench first settled the analog part for 12.2 ns at tt (vreg 0.5970 V, tap 8 lagging tap 0 by the period +1.24 ps, vreg and vbn still within 0.001 mV over the last four cycles), wrote every node voltage at a clock edge as `.ic`, and started an unstruck reference run and 32 strike runs from it under `uic`. The reference run was nowhere near that state. At its first point vbn read 0.404 V against 0.358 V written, and refp 0.40 V against 0 V. vreg fell to 0.540 V in the second cycle and was still 4 mV high after ten cycles, and tap 8 against tap 0 moved from +0.3 to +39 ps. Every strike run carried the same disturbance, so each strike was judged against a line that was itself far from lock.

## Cause
The BSIM-CMG instances have internal nodes (a drain node `#di` and a node `#t` for every device). ngspice refuses `.ic` on them ("IC on non-existent node, ignored"), so under `uic` they start at 0 V and the first time point pulls every node they touch. This is the same kick that the regulator bench waits out for about 4 ns, and no state written as node voltages can avoid it.

## Fix
The bench now settles once and strikes inside the same transient. The run pauses before each strike (`stop when`), arms that node's exp source with `alter`, idles the previous one, and resumes. Each strike has a slot of ten cycles: one quiet cycle, the strike, and the nine cycles that are judged. The locked phase of every tap is taken from its edges in the four settled cycles before the first strike, repeated at the clock period. A strike whose following quiet cycle still holds an edge outside 2 ps reads as not recovered, because the next strike would start disturbed. A test case in the bench's tests checks that the charge lands on a capacitor when the deck's source is armed like this.

At tt the 32 strikes and the settle take 79 ns in one run, which is the same simulated time as the separate runs but without their start-up kicks.
