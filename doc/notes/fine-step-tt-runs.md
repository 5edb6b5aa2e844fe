# Two runs of the same band read tt's largest fine step 0.29 ps apart

## Seen
At tt the line bench read fine_step 1.163 ps on band 1 in the clean-clone CI of 064644b. A design run of the finestep check with every carry, on the tree of 48b512c (`signoff sim signoff/dll.toml finestep --corner tt`, 844 CPU s), ran band 1's ends and carries alone and read 1.454 ps, the falling edge of the 31 to 32 carry (rising 1.301 ps, mean 1.377 ps). Its band 1 ran from 312.40 to 366.12 ps, and vreg lay at 0.5986 to 0.5999 V over the carries. Its low carries (0 to 1 and 1 to 2) equal those of the run with --bits 2 to the last digit.

The line bench at tt in the clean-clone CI of 0c3fe33 measured band 1 from 312.28 to 367.19 ps, with vreg at 0.5986 to 0.5991 V over the carries, so the band and its regulator agree with the check's run to 0.3%. Its carries still differ:

| carry | line bench, CI of 0c3fe33: rise / fall / mean (ps) | finestep check, every carry: rise / fall / mean (ps) |
|---|---|---|
| 0 to 1 | 0.710 / 0.961 / 0.835 | 0.982 / 0.741 / 0.862 |
| 1 to 2 | 0.860 / 0.841 / 0.851 | 0.765 / 0.941 / 0.853 |
| 31 to 32 | 1.163 / 1.122 / 1.143 | 1.301 / 1.454 / 1.377 |

At 0 to 1, where the one-fin LSB sits on one output, the two runs swap which edge steps more; at 31 to 32 the mean differs by 0.23 ps.

## Cause
Not found. The runs hold the same deck and the same band, at the same band ends and vreg; they differ in what comes before the carries. The line bench starts its regulator at coarse 0 and runs band 0's ends first; the check starts it at coarse 1. Each setting's clock is matched to that code's delay, so the clock phases at the 31 to 32 switch differ between them too, and a switch of all six code lines is known to move the next edges (code-switch-settle on the pending list).

## Fix
None yet. The datasheet gives the tt margin of fine_step from the larger of the two readings, 0.046 ps. A fine step read at a fixed clock, as the loop dithers, would tell which of the two is the step in lock. Kept under code-switch-settle on the pending list.
