# Fine LSB of one fin per output was too coarse

## Seen
A first bank of PMOS varactors, 1 to 32 fins on each output, added 23 ps a stage when all off and 27 ps more when all on, with the first stage sizes at tt and vbn 0.40 V. That is a one-fin LSB near 0.45 ps a stage, 3.6 ps of line delay, against at most 1.0 ps.

## Cause
A one-fin PMOS varactor with its source and drain on the code line changes by 0.029 fF at tt between code low and high (0.024 fF at ss, 0.039 fF at ff, build/dev/line/ser.sp), and the first stage had only about 4 fF on each output. A series switch that leaves the capacitor floating would give a smaller unit (0.012 fF at tt for one fin), but its switched node carries cwire, so a two-fin unit already steps 3.1 times the one-fin unit and the bank can't be binary.

## Fix
The bank keeps plain varactors, which are linear in fin count at every corner (16 fins give 16.0 times one fin). The LSB is one fin on outp alone, and bit k above it is 2^(k-1) fins on each output, so the weights are exactly binary in fins. The stage was scaled up so that one LSB moves the line by less than 1 ps (see line-stage-sizing.md). A one-sided LSB delays the rising and falling edges of a tap slightly differently, so the line bench averages both edges.

The first scaled stage (32, 12, 4 and 48 fins) still fell short at ff. The whole line at coarse 0, clocked at 4.8 GHz with every tap loaded, gave 269.1 ps at fine 0 and 371.6 ps at fine 63 at ff, an average LSB of 1.63 ps in a band that reaches the lock range. At ff the varactor step is 33% larger than at tt and coarse 0 sits closest to the stall, where the delay follows the load most steeply. Doubling the stage again brought the four-stage trial at the ff code-0 current to 35.7 ps a stage at fine 0 and 42.6 ps at fine 63, an average of 0.88 ps of line delay a step. The final stage has weaker loads (16 fins, see line-stage-sizing.md), and the whole line at ff, coarse 0, with the clock at the band's own delay, gives 275.1 ps at fine 0 and 345.0 ps at fine 63 (line bench at ff). That band reaches the lock range, and its average step of 1.11 ps is above the 1.0 ps target.

The bit weights of that band, with the clock matched to each setting (build/signoff/try_w, ff), are 1.34, 2.60, 4.77, 9.30, 18.54 and 36.58 ps from fine 0 (276.39 ps), and the step from fine 31 to 32 measured directly is 1.88 ps. The edges of one setting still spread by up to 1.4 ps there, so a single step is uncertain by about 1 ps, but the LSB alone is above the target and the carry is near or above the specification's 1.5 ps. This is still open. The stage has too little capacitance of its own at ff against a varactor step that is 33% larger there than at tt, and a wider input pair (more self load at the same delay) is the next thing to try.
