# The line bench judged fine_step at tt on band 2, with band 1 a lock band

## Seen
In the clean-clone CI of f461bcc the line bench at tt measured band 1 from 309.57 to 362.93 ps, so band 1 reaches one period of 3.2 GHz (312.5 ps) and the bench printed lock bands 1 to 11. It still read the fine step on band 2's carries (1.044 ps), because it planned the carries from its first guesses, where band 1 started at 315.2 ps and missed the lock range.

## Cause
The bench ends once every band it needs is taken, the carries are taken and the supply settings sit at their codes. It never checked that the carries it took belong to the slowest lock band of the measured ends. The finestep check, which runs the same carries alone, took its band from the guesses only. The slowest lock band has the longest stages and so the largest fine step, so a band chosen from stale guesses can hide the worst step.

## Fix
The line bench runs another pass when the measured ends give a slowest lock band other than the one whose carries it holds, and the finestep check plans again from the measured ends after each band's carries, at most three times. The first guesses at tt and ss are now the line bench's ends in the CI of f461bcc, so at tt the first pass already holds band 1's carries (ff keeps its older guesses, doc/notes/line-ff-band0-clocks.md). In the clean-clone CI of 064644b the line bench at tt read fine_step 1.163 ps on band 1 (against 1.044 ps on band 2 before), still within the 1.5 ps. tests/test_line_bench.py holds both: a band 1 that the guesses call a lock band and its measured ends do not, and guesses 5% short throughout.
