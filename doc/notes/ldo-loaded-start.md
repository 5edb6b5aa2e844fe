# Regulator bench: the starting state needs DC loads on both supplies

## Seen
The regulator bench starts the regulator from its loaded state rather than from rest. A DC operating point of dll_dac and dll_ldo with the line at rest converged at ss in about a second, but it put vreg and the replica node at 0.662 V with the pass gate at 0.61 V and 2.3 uA through the main device. The operating point of the whole bench (line, detectors, tap flip-flops) failed every gmin and source stepping, and the transient operating point that ngspice tries next ran for over ten minutes without an answer. At ff even the small deck of dll_dac and dll_ldo has no operating point, because the replica branch's fine banks and flip-flops leave it singular (the same trouble as in the note "No operating point at ff with the tap loads").

## Cause
A DCVSL stage at rest has no path from its supply to ground, so neither the line nor the replica branch draws current in DC. The regulator then has nothing to regulate and the OTA drives the pass gate towards cut-off.

## Fix
The bench writes a small deck of its own for each run: dll_dac and dll_ldo with current sinks on vreg and on the replica node (reached as xldo.vrep). The sinks are sized at 28 fF a stage switched at the clock rate from 0.6 V, which is 0.73 mA for the line and 0.24 mA for the branch at 4.8 GHz. That deck runs 30 ns from rest with the clock stopped, and its last point is the starting state. iref and the sinks ramp up over 100 ps and 2 ns, and the maximum step is 5 ps. With a 10 ps step, or with the sinks on from the start, the run stopped with "timestep too small" at iref at tt and ff. The static run costs 35 to 52 CPU s. At ss and 4.8 GHz it gives vreg 0.609 V and the pass gate at 0.477 V.

The transient of the whole bench then starts under uic from that state, with every tap preset at rest. The start is not clean. The internal nodes of the BSIM-CMG devices can't be preset, so at the first step the pass gate jumps by about 60 mV and the OTA's diode node goes above vdd. vreg dips to 0.575 V near 0.7 ns at ss and the loop needs about 4 ns to settle within 1 mV. The bench therefore measures from 4.25 to 5.5 ns.
