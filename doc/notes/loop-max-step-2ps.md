# A 2 ps maximum step changed the settling run and slowed the whole IP

## Seen
The plan allows a 2 ps maximum step where a run shows that the figure moves less than 0.2 ps. Three decks of the loop bench at tt from the CI run of 89eda6c were run again by hand with the maximum step at 2 ps in place of 1 ps (design runs, schematic, the tran line's print step at half the maximum step as the bench writes it):

| deck | at 1 ps | at 2 ps |
|---|---|---|
| line deck of the lock band search (band 8, fine 32, vreg from a source, 1.36 ns) | tap 0 to tap 8 218.03 / 220.10 / 220.91 ps (rising edges), 1,446 points, 38 CPU s | 217.68 / 219.82 / 220.59 ps, 766 points, 25 CPU s |
| settling run (behavioural line, the rest on transistors, RTL in d_cosim) | TRACK at 43.9 ns on fine 24 of band 9, walking up one code every 6.7 ns (the CI run's trace) | TRACK at 43.9 ns on fine 24 as before, then back to SEARCH at 50.5 ns on coarse 16, fine 32; stopped at 75 ns |
| whole IP, four codes (11.7 ns) | finished in 918 CPU s (run again alone) | stopped after 860 CPU s, unfinished |

## Cause
At 2 ps the line's delay came out 0.3 ps short over eight stages, above the 0.2 ps the plan allows. In the settling run the controller left TRACK for SEARCH, which only the false-lock detector's window misses or a dead line do, so the false-lock samplers or the activity divider's buffer on transistors decided differently with the coarser step. The whole IP's flip-flops and latches forced so many rejected steps that the run was slower at 2 ps than at 1 ps. Which sampler decided differently was not looked into.

## Fix
None: every deck keeps its 1 ps maximum step. The loop bench's CPU comes down by other means (doc/notes/loop-whole-ip-spine.md).
