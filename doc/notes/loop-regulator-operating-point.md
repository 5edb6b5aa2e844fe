# Regulator's operating point failed at some codes and corners

## Seen
The DC operating point of dll_ldo and dll_dac under the line's current converged in about 2 s at tt and ss, but at ff (coarse 7, fine 32) and at tt coarse 31 every method failed: gmin stepping, source stepping and the transient operating point, after about 95 CPU s. Adding a 10 Gohm shunt from every node to ground fixed ff at one code and broke tt at another. Starting a short transient instead, from a preset of the bias nodes, stopped at 3 ps on "timestep too small" at the DAC's iref node.

## Cause
The deck holds the clock still, so every DCVSL stage, alignment latch and flip-flop of the replica branch sits in one of its two stable states, and the fine banks' MOS capacitors hang on those nodes. Newton's method then has several solutions near each other and a near-singular matrix. The kit flip-flops used as detector dummies added storage loops of their own.

## Fix
The dummies are now dll_tapload, two devices with no storage. In the first CI run with that change every attempt still failed at ff, coarse 7, fine 0, while the same deck at fine 32 converged at once. The replica's fine bank carries no DC current, so its code does not move the solution, and the operating point is now always taken at fine 32. It is also tried in turn: from the operating point of an earlier run at the same corner given as `.nodeset`, then plain, with the shunt, with the shunt and a first guess of the bias nodes, and with that guess alone (dllbench/regulator.py). The first that converges is used, and a code where none does fails the bench.
