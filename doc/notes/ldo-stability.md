# Regulator loop rang at ff

## Seen
With 300 fF from the pass gate to vdd and 250 fF on the replica node, vrep rang with a period near 1 ns after start-up at ff and took over 5 ns to settle (build/dev/supply/ldo/l_ff_e). The loop gain with a resistive stand-in for the replica load (100 uA, build/dev/supply/ldo/ac.sh) had 8 degrees of margin at ff, 17 at tt and 68 at ss, with a DC gain of 51 dB at ff and 25 dB at ss.

## Cause
At ff the 135 mV dropout leaves the pass devices in saturation, so the replica node has a high resistance and a pole near 130 MHz, close to the pole at the pass gate. At ss the pass devices are in triode and the same node is fast. A larger gate capacitor alone did not help (27 degrees at ff with 5 pF).

## Fix
The replica decap is 1 pF through 500 ohm, which puts a zero near 300 MHz, with 200 fF directly on the node to take the replica's switching current. The margin is now 66 degrees at ss, 52 at tt and 47 at ff (ac.sh, 100 uA stand-in load). The resistive stand-in cannot show how the switching replica loads the loop, so the transient start-up in benches/blocks/ldo.sp is the check that counts.
