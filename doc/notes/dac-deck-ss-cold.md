# DAC deck: no operating point at six codes at ss, -40 C

## Seen
The DAC's block deck (benches/blocks/dac.sp) at ss, -40 C, 0.665 V (`signoff sim signoff/dll.toml dac --corner ss --at temp=-40`, commit 5711937, schematic, 122 CPU s) found no operating point at codes 9, 13, 14, 22, 23 and 28. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, ngspice named node cb0 (the first code driver's output), and the AC analysis at those codes printed nothing. signoff voids a run with any ngspice error, so the run gives no figure. The same deck ran at ff, 125 C, 0.665 V in 9 CPU s.

The other 26 codes and the base current ran:

| quantity | value |
|---|---|
| vbn/vdd at 100 MHz, codes 0 to 8 | 0.0306 falling to 0.0257 |
| vbn/vdd at 100 MHz, codes 10 to 31 (those that solved) | 0.0250 to 0.0305 |
| largest vbn/vdd | 0.0306 (code 0) |
| base current at -40 C, 0.665 / 0.700 / 0.735 V | 36.2 / 41.2 / 46.2 uA |
| base current at 125 C, 0.665 / 0.700 / 0.735 V | 30.7 / 34.4 / 38.3 uA |

## Cause, as far as the run shows
At the failing codes every node voltage of the last Newton iteration is NaN, the stage outputs and the code drivers' outputs alike, so the solve diverged as a whole and the run does not point at one device. The failing codes share no bit pattern. The deck gives .nodeset hints only for the thirteen held stages' outputs, whose latches are bistable. The likely cause, not shown by the run, is the little leakage of a cold corner, which leaves the solver little conductance on held nodes, as the divider bench found at ff, -40 C. It is a convergence failure of the deck. The run does not show the DAC itself misbehaving at these codes, and the codes that did solve give smooth figures on both sides of each failing one.

## Fix
None here, because dll_dac and its deck are being changed on another branch. The deck needs an operating point that holds at every code at this crossing, for example each code started from the previous code's solution, and must then be run again at ss, -40 C.
