# KLU stalls on the kit flip-flops

## Seen
The false-lock samplers alone took 210 CPU s for 4 ns of the settling run. The run's statistics showed 42,148 Newton iterations for 1,995 time points, 21 a point.

## Cause
The decks asked for the KLU solver. With the kit flip-flops' extracted netlists (and their 1e-05 ohm resistors, even with abstol at 1 nA) KLU needs many more iterations than the default sparse solver. The same deck with the sparse solver took 3,597 iterations and 4.8 s.

## Fix
The settling, whole-IP and line decks use the default solver. The five transistor blocks of the settling run together then cost about 23 CPU s for each simulated ns at tt.
