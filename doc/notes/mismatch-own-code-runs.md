# Mismatch bench: own-code runs where the correction misses

## Failure
In the CI run of 212504c, the first on the filtered DAC base, the mismatch bench failed at ff. The nominal lock moved from 8/30 to 8/16, next to the 15/16 carry, and the finder's LSB there (1.163 ps) was the carry's step and not the bank's mean step. Seed 1, the longest line (+8.38 ps), was checked at fine 9 and still read +1.92 ps there, so 7 codes had moved it by 0.92 ps each. Its worst spacing at fine 9 was 2.75 ps (taps 6 to 7) against 2.15 ps corrected (taps 0 to 1), 0.60 ps apart against the bound of 0.25 ps. Even at its true own code the gap is about 0.4 ps, because a move of 7 codes across the carry (bit 4 off, bits 0 and 3 on, the LSB on alternate sides of the stages) does not move every stage alike. The other two checked seeds held (seed 3 at 0.007 ps, seed 10 at 0.238 ps).

## Fix
The correction (D_seed - T)/8 stands only where its check holds. Where the check misses, every seed runs at its own fine code and is judged there, uncorrected. A seed's code is found by the secant over its own runs: the nominal run and, for the checked seeds, the check run give the first points; a seed whose nearest run lies within half the bank's local step of one period is at its lock; otherwise it runs at the code that the secant through its two nearest runs (or the measured LSB, with one run) predicts. At most three rounds are run, and a seed still off its lock after them fails the bench. The figure is the worst spacing error over the seeds at their own codes, and own_code_runs = 1 says that this path was taken.

At tt and ss the check held in that CI run (the nominal locks 9/15 and 11/31), so the bench's figure there still comes from the correction with its check.
