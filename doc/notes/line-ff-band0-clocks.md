# Line bench at ff: band 0's fine-63 end still settling at the new guesses' clocks

## Seen
In the clean-clone CI of 064644b the line bench at ff failed: band 0's edges spread 5.66, 5.45 and 5.53 ps in its three passes, against the bench's 5 ps, so band 0's ends and carries were never taken and no ff figure of the line's rows was read. The model bench at ff failed the same way on band 0 (5.66, 5.45 and 5.53 ps), so lock_time at ff had no value. That run took its first guesses from the line bench's ends in the CI of f461bcc (band 0 at 293.0 and 362.6 ps). The CI of f461bcc, with the older guesses (293.1 and 365.8 ps), had taken band 0 in its second pass.

## Cause
The spread was in the falling edges of band 0's fine-63 end, the setting right after the 63-code step from fine 0. In the third pass the two falls that counted were launched 306 and 669 ps after the step and read 355.35 and 360.88 ps, while the rises read 366.90 and 365.59 ps: the falls settle from the step over about half a nanosecond. The guesses set each setting's clock and hold, and so where the counted edges fall after each step. With the new clocks the first counted fall landed early in that settling in every pass. This is the code step's settling of the pending item code-switch-settle, which the bench's hold covers only at some phases.

## Fix
The ff guesses are the older ones again, with which band 0 was taken in every CI run before (tt and ss keep the ends of f461bcc). A design run of the line bench at ff on them (schematic, 2,373 CPU s) took band 0 in its second pass, as the CI of f461bcc did, and read range_low 2.757 GHz, range_high 8.188 GHz, band_overlap 64.0% and fine_step 2.196 ps (2.079 ps in the release run; the ff carries settle from their own code steps, code-switch-settle). A hold after a large fine step that covers the falls' settling at every phase is left with code-switch-settle, because it lengthens every band's fine-63 end in the line, model and loop benches.
