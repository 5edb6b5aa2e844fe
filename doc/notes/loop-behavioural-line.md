# Behavioural line had no operating point

## Seen
The first settling deck with the behavioural line ran for over ten minutes on 10 ns of an all-behavioural loop, with "singular matrix: check node bl_x1" and every gmin and source stepping failed. A copy with the integrators' reference node moved from a `vss` net (held by a 0 V source) to ground ran in 0.5 s, and a deck with a current source into an unconnected `iref` net crashed ngspice outright.

## Cause
Each behavioural stage integrates a current of about 2e10 A into a 1 F node through a tanh. When the first Newton step overshoots, the tanh saturates and the node's conductance drops to nothing. The 0 V source on `vss` added a branch that made this worse. The `iref` source was written for the transistor DAC and stayed in the deck when the DAC was behavioural.

## Fix
The integrators sit on ground, carry a small linear term beside the tanh so their conductance never vanishes, and start from `.ic` at the rest state of a low reference. The DAC's `iref` source and the regulator's `vref` source are written only when those blocks are transistors. The behavioural line alone then runs 3 ns in well under a second, and 170 ns of the whole behavioural loop in 165 s.
