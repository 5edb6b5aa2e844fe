# Regulator's operating point fails at some codes and corners

## Seen
The DC operating point of dll_ldo and dll_dac under the line's current converged in about 2 s at tt and ss, but at ff (coarse 7, fine 32) and at tt coarse 31 gmin stepping, source stepping and the transient operating point all failed, after about 95 CPU s each. A 10 Gohm shunt from every node to ground fixed ff at one code and broke tt at another. Starting a short transient instead, from a preset of the bias nodes, stopped at 3 ps on "timestep too small" at the DAC's iref node. In the CI run of the loop bench at ff, every attempt failed at coarse 7, fine 0, and the bench stopped there.

## Cause
The deck holds the clock still, so every DCVSL stage, alignment latch and flip-flop of the replica branch sits in one of its two stable states, and the fine banks' MOS capacitors hang on those nodes. The singular nodes that ngspice names are the thermal and internal drain nodes of the bank's capacitors. The kit flip-flops used as detector dummies added storage loops of their own.

## Fix
The dummies are now dll_tapload, two devices with no storage. The operating point is tried in turn: from the operating point of an earlier run at the same corner given as `.nodeset`, then plain, with the shunt, with the shunt and a first guess of the bias nodes, and with that guess alone (dllbench/regulator.py). A code where none converges fails the bench.

That is not enough at ff. The same ff deck at fine 32 converges at the first attempt, and the replica's fine bank carries no DC current, so its code does not move the solution: every operating point is now taken at fine 32. In the CI run of that change the loop bench at ff got past its operating points, but the line bench at ff failed at coarse 0, fine 32, on every attempt ("trouble with node refc", then "iref"). The same deck converged or not depending on trifles: two unconnected voltage sources made it converge. The attempts now end with four fallbacks, tried only where the others fail, so a corner that converged before converges the same way: noopiter (gmin stepping without the first Newton solve) and the KLU solver, each of which converged the failing deck at once, and then refp and refn held at their rest levels in place of the clock input, which also converged it.
