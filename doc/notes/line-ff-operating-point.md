# No operating point at ff with the tap loads

## Seen
At ff (0.735 V, -40 C) the four-stage trial with its tap flip-flops failed its operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient never started. Raising itl1 and itl6 to 2000 and the stepping counts to 200 did not help, nor did a `.nodeset` of every tap at a consistent rest state. The same deck at tt and ss, and the line without the flip-flops at ff, converged.

## Cause
The line and the flip-flops are a chain of latches, and at -40 C the Newton solve of their joint rest state does not converge from any of the starting points that ngspice tries.

## Fix
The line decks skip the operating point (`.tran ... uic`) and start from a preset state: every tap at rest with p low and n at 0.6 V, matching tap 0 low at the start, and vbn, the filtered DAC supply and iref from an operating point of the DAC alone at the same code. The clock starts 200 ps later, and edges at tap 0 before it are ignored. The first edge of each polarity is not measured.
