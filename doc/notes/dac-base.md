# The DAC's tracking base and the supply

## Fault
The tracking base of dll_dac (Ntrk_a, Ntrk_b) has its gates on enb, at 0 V while enabled, and its source on the filtered supply, so the whole ripple of vddf sits on its Vgs. At the 3.2 GHz codes it carries most of vbn's current, and in CI it set the supply jitter at every corner (finding J1). The same base sets the low end of the line at ff, 125 °C and 0.665 V (J7, L2).

## Attempts

### 1. A PMOS base on vreg, gate on enb
The base was moved to the line's own supply (source and bulk on vreg, gate on enb), so that its Vsg equals a conducting load's. A DC run of dll_dac alone with vreg held at 0.60 V gave a base that stays a fixed share of a 16-fin load at Vsg 0.6 V and Vsd 0.3 V over process and temperature (0.065 to 0.070 of it for a 2 + 2 fin pair, 0.124 to 0.133 for 4 + 4 fins, hand decks of the schematic).

Short line runs (one setting, coarse 0, fine 63, 3.2 GHz clock, from the regulator's one start, about 130 CPU s each, schematic) read:

| DAC | corner | band 0 at fine 63 |
|---|---|---|
| today's base (check) | ff, 125 °C, 0.665 V | 309.25 ps (the line bench gave 309.4 ps) |
| vreg base, 4 + 4 fins (54 uA there) | ff, 125 °C, 0.665 V | 293.5 ps |
| vreg base, 4 + 4 fins (61 uA there) | ff, −40 °C, 0.735 V | no settled edges in 600 ps, edges dropped after the start |

So the line's stall current falls with temperature much faster than a load's saturation current does, and a base that tracks the load makes the hot crossing faster and the cold corner slower, which is the wrong way for J7. The base also draws its current from vreg with no share on the replica, and the regulator's start under the line's DC load put vreg at 0.543 V at ff, −40 °C. It was dropped.
