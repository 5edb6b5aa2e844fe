# FLD: start state of the activity divider

## Seen

The FLD bench failed to find an operating point at ff with .ic on the toggle outputs of the activity divider, and at tt once the .ic was removed (fld bench, "Transient op failed, timestep too small"). Started with uic from all nodes at 0, the first act half period measured 31.86 reference cycles at tt, 31.98 at ss and 32.005 at ff, and only 1 cycle at ss and -40 C (a crossing run of the same bench).

## Cause

The five TSPC toggles leave their outputs without any DC path while their clock is low, so the DC solution is undetermined. A TSPC stage that starts with its precharge node at 0 drives its output high whatever its clock does, and it needs a few of its own clock periods to clear that. Stage 5 runs at a sixteenth of the tap rate, so at ss and -40 C stages 2 to 5 toggled on their own for tens of cycles (waveform of c0 to c5 in build/dev/detect). At the other corners the settling only delayed the first counted act edge, by about 29 ps at tt.

## Fix

Every FLD bench run starts from uic, with each toggle output at 0 and its first-stage and precharge nodes at vdd, so the first tap-8 edge carries through all five toggles. The samplers are read only from the second reference edge on. The act count is taken between the first two act edges after two cycles and rounded to whole cycles, since a divider can only be wrong by whole cycles. It reads 32 at tt, ss and ff and at the two crossings, and the unrounded count at tt is 31.998. The last toggle of act is a kit DFFHQNx1, so act freezes at a valid level when the line stops, rather than drifting as a dynamic node would.

Note that the same settling happens in the chip after power-up, so act can toggle on its own during the first few tens of reference cycles. The controller should not read act as a sign of a live line until its start-up wait is over.
