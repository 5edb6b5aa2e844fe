# Whole-IP run at ss: vreg sagged and tap 8 was late at every code

## Seen
In the first cut's loop run at ss, the whole-IP run, started from the regulator and DAC state in which the settling run ended, held vreg at a mean of 0.514 V over its first code, and tap 8 was 13 to 38 ps late at every code, with the BBPD reading late throughout.

## Cause
Three things together. The replica stage was driven by kit inverters and loaded by a tail-off stage, so it drew 18% less than a line stage and vreg settled low (V3). The run started from a state the regulator was not in under the real load, and 3.5 ns was not enough to recover (V4). The fit ran with vreg from a source and the behavioural line had no vreg slope (V5).

## Fix
The replica branch copies the line's conditions, every regulated run starts from the regulator's loaded operating point, and the fit comes from the whole IP with the regulator in. At tt the whole IP now holds vreg at 0.603 to 0.606 V (see loop-fit-on-line-deck.md for the remaining fit error that this uncovered).
