# Regulator: start from 0 V

## Seen
benches/blocks/ldo_start.sp takes the whole analog part from an operating point with every source at 0 V, ramps the rail to vdd in 100 ns and raises the enables at 110 ns, with the coarse and fine codes of the corner's lock at 4.8 GHz. With a 2 ps maximum step the run at ff (-40 C) stopped on a time step too small at the clock input's first latch (xclkin.firstp): at 84 ns with the clock running through the ramp, and at 100.2 ns, its first edge, with the clock started at the end of the ramp. A 5 ns ramp with a 1 ps step ran through.

## Cause
The 2 ps step, not the circuit: the same deck with the line's usual 1 ps maximum step ran at ff.

## Fix
Both regulator decks step at 1 ps at most. At ff the operating point at 0 V converged at once, and vreg reached 0.5997 V (vrep 0.6024 V) and stayed within 3 mV of it from 4.4 ns after the enables, well inside the WAIT register's reset value (80 lclk cycles, 133 ns at 4.8 GHz). The run took 3,318 CPU s. At tt and ss vreg settled within 3 mV of 0.5971 and 0.6022 V 5.2 and 5.6 ns after the enables. The clock starts when the rail is up, so a clock running through the ramp is not covered.
