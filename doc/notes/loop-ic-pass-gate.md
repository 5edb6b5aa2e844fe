# Pass gate lifted above vdd at the start of a regulated run

## Seen
A line run started from the regulator's operating point (gate at 0.451 V, vreg at 0.603 V at tt) lost vreg at 0.15 V a nanosecond from the first step, down to 0.478 V at 1.2 ns, while the main pass device carried no current. The same run is in the first test of the operating-point start, at coarse 7 and 4.8 GHz.

## Cause
Under `uic` every node that `.ic` leaves out starts at 0 V, vdd included. Cgate sits between the pass gate and vdd, so it started charged to the gate's 0.451 V, and when the vdd source took its 0.7 V at the first step the gate went with it to about 1.15 V. The pass devices were off until the OTA had pulled the gate back down.

## Fix
The operating point's vdd goes into `.ic` with the regulator's and the DAC's nodes (dllbench/regulator.py). With it the same run starts at vreg 0.601 V and the main device carries its current from the first step.
