# Regulator: a stopped line lets vreg rise towards vdd

## Seen
In one regulator-bench run at ff the starting state was wrong (its static run had aborted), so the transient started with vreg near 0 V and the pass gate high. The loop overshot and the line did not start: over 4.25 to 5.5 ns vreg sat at 0.721 V with the replica node at 0.602 V, the line drew 28.8 uA a stage against 75.2 uA a stage in the replica branch, and tap 8 had no edge (coarse 11, fine 32, 4.8 GHz). At 3.2 GHz (coarse 0) the same happened, with 11.2 uA a stage in the line. The run was void, but the state it found is a real one.

## Cause
The replica branch is driven from refp and refn at full swing, so it keeps switching whatever the line does, and the OTA holds the replica node at vref. The main device then passes three times the branch current into vreg. A line that has stopped draws almost nothing, so vreg climbs towards vdd. At ff and -40 C the cross-coupled PMOS loads at 0.72 V overpower a tail set for 0.60 V, so the line stays stopped, which keeps vreg high.

## Fix
Not done. The bench now starts from a settled state at every corner, so it no longer lands here, but the IP could after a supply or clock upset at ff. The controller counts a dead line as too long and raises the coarse code, which may or may not restart a line at 0.72 V. Two ways out are a weak shunt from vreg to vss that conducts only when vreg is more than about 30 mV above the replica node, or a start-up rule that holds the regulator disabled until the clock input runs. Either needs a run at ff with the line stopped on purpose.
