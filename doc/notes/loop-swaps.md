# Closing the loop one block at a time

The settling run was first closed with every block behavioural: the fitted line, XSPICE flip-flops for the detector and false-lock samplers, XSPICE dividers, code bits straight from the controller and a 0.60 V source for vreg. With a made-up fit and a warm start 17 codes long at 4.8 GHz, the controller left START at about 19 ns, stepped the fine code once every 6.67 ns and walked the tap-8 error from -12.3 ps to within 0.6 ps (build run at tt, 170 ns, 165 s). It had not yet made its eight reversals, because the start was far from lock.

The blocks were then put on transistors one at a time, each in a 4 ns run at tt, to see what each costs.

| on transistors | CPU for 4 ns | what it did |
|---|---|---|
| none | about 1.3 s | reference |
| clock input | 8.9 s | refp, refn and refc from the real buffer |
| code drivers and DAC | 13.5 s | vbn from the DAC, preset from its own operating point |
| DAC and regulator | 20.6 s | vreg from the regulator with the fitted line current as its load |
| BBPD | 5.3 s | early from the StrongARM and its latch |
| false-lock detector with its activity divider | 31.8 s | the divider's five TSPC toggles and flip-flop ran at the tap rate |
| false-lock samplers alone | 16.0 s | the activity divider is behavioural, as the plan allows for dividers |
| all five together | 91.3 s | about 23 s a simulated ns |

The first four rows were run with KLU, which the next note shows to be slow with the kit flip-flops. The activity divider was split out of the false-lock detector as its own cell, dll_act, so that the settling run can keep the samplers on transistors and the divider behavioural.
