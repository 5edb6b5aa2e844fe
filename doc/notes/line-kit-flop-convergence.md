# Kit flip-flop stalls the transient

## Seen
The first stage trial with its real tap loads (an INVx2 input and a DFFHQNx1 D pin on each output) ran for over ten minutes on 1.2 ns at tt. A single DFFHQNx1_ASAP7_75t_L driven by two pulse sources took 30 s of CPU for 0.2 ns, with 91,679 Newton iterations over 3,749 time points (839 rejected).

## Cause
The extracted kit netlist of the flip-flop holds three 1e-05 ohm resistors. With the default abstol of 1 pA, the current through them never meets the convergence test, so ngspice iterates to its limit at every step.

## Fix
The line decks set `.options abstol=1e-9`. The same flip-flop run then takes 1,369 iterations and 0.4 s. A copy of the netlist with those resistors raised to 0.01 ohm gave the same iteration count and waveforms, so the looser abstol changes nothing that the benches measure (1 nA against tail and DAC currents of 2 uA and more). Every bench that holds kit flip-flops needs the same option.
