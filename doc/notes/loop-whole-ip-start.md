# The whole IP has no operating point

## Seen
The first deck of the whole IP on transistors spent four minutes in the operating point and failed: singular matrices at the internal nodes of the fine banks' varactors and of the kit flip-flops, then every gmin and source stepping failed. With `uic` and only the DAC's bias preset, vreg fell to 0.47 V and then rose to 0.66 V over the first 2 ns, so the line was nowhere near lock for the measured cycles.

## Cause
The line and its tap flip-flops are a chain of latches that Newton can't solve from any start ngspice tries (the line bench met the same at ff). With `uic` every node of the regulator starts at 0 V, so its pass device starts fully on.

## Fix
The whole-IP runs start with `uic` from the state in which the settling run ended: every internal node of the regulator and the DAC, vbn and vreg, with the taps at rest. The first code is held 3.5 ns and only its last 2.3 ns are measured.
