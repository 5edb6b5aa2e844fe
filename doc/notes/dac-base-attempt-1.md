# The DAC's tracking base, attempt 1: a PMOS base on vreg

The first of three recorded attempts at the DAC's tracking base (findings J1, J7 and L2); doc/notes/dac-base.md holds the fault, the landed third attempt and what is left. Measured at the fast crossing (ff, 125 °C, 0.665 V), where range_low_fast_crossing wants band 0 at one period of 3.2 GHz (312.5 ps) or longer: 293.5 ps, the wrong way. Cause and fix below.

## 1. A PMOS base on vreg, gate on enb (with the gate AC-coupled to vddf tried beside it)
The base was moved to the line's own supply (source and bulk on vreg, gate on enb), so that its Vsg equals a conducting load's. A DC run of dll_dac alone with vreg held at 0.60 V gave a base that stays a fixed share of a 16-fin load at Vsg 0.6 V and Vsd 0.3 V over process and temperature (0.065 to 0.070 of it for a 2 + 2 fin pair, 0.124 to 0.133 for 4 + 4 fins, hand decks of the schematic).

Short line runs (one setting, coarse 0, fine 63, 3.2 GHz clock, from the regulator's one start, about 130 CPU s each, schematic) read:

| DAC | corner | band 0 at fine 63 |
|---|---|---|
| today's base (check) | ff, 125 °C, 0.665 V | 309.25 ps (the line bench gave 309.4 ps) |
| vreg base, 4 + 4 fins (54 uA there) | ff, 125 °C, 0.665 V | 293.5 ps |
| vreg base, 4 + 4 fins (61 uA there) | ff, −40 °C, 0.735 V | no settled edges in 600 ps, edges dropped after the start |

So the line's stall current falls with temperature much faster than a load's saturation current does, and a base that tracks the load makes the hot crossing faster and the cold corner slower, which is the wrong way for J7. The base also draws its current from vreg with no share on the replica, and the regulator's start under the line's DC load put vreg at 0.543 V at ff, −40 °C. It was dropped.

The old pair with its gate AC-coupled to vddf was tried too. With the gates on a node held at 0 V through 25 kOhm and coupled to vddf through 2 pF, the gate followed vddf to within 0.1% at 100 MHz, yet vbn/vdd stayed at 0.019 to 0.023 at tt (hand AC deck of dll_dac alone, iref an ideal 20 µA sink, 20 fF on vbn). With 0 V on the gates the pair is in triode, so it conducts like a resistor from vddf to vbn, and stacks of 4 to 8 devices changed nothing (0.033 to 0.036). It was dropped for a filtered source.
