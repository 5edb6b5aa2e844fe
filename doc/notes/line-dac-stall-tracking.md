# A constant DAC current can't serve both the slow and the fast corner

## Seen
In the four-stage trial with a 12-fin diode fed by a current source and 48-fin tails (build/dev/line/swi.sp, fine code 0), the line stopped propagating below a diode current that moved with the corner: it ran at 25 uA at ss (57 ps a stage) but stalled at 35 uA at tt and at 50 uA at ff. A plain mirror of iref gives the same current at every corner. A code-0 current that clears the ff stall with margin (about 65 uA) gives only about 29 ps a stage at ss, near 280 ps of line delay with the fine bank full, short of the 325 ps wanted at the longest code.

## Cause
The tail must overpower the cross-coupled PMOS load of the falling output. At 0.60 V the PMOS drive moves about 2x between the corners (one fin at |Vgs| 0.6 V and |Vds| 0.3 V carries 15.3 uA at ss, 21.7 uA at tt and 30.6 uA at ff), and the least working tail current moves with it.

## Fix
The DAC's base current comes from a PMOS pair with its gate at vss on the filtered supply (Ntrk_a and Ntrk_b), so it follows PMOS drive, and the binary branches add 4 uA a code step on top from iref. With the final sizes (tails of 96 fins at 8x the 12-fin diode), the DAC operating point gives these diode currents:

| corner | code 0 | code 31 | vbn at code 0 | vbn at code 31 |
|---|---|---|---|---|
| tt | 47.5 uA | 149 uA | 0.323 V | 0.426 V |
| ss | 31 uA | 124 uA | 0.292 V | 0.433 V |
| ff | 73 uA | 176 uA | 0.341 V | 0.415 V |

(build/dev/line/dacf.sp, tail current at 0.3 V drain divided by 8.) The base sits near 1.2x the stall current at every corner.

The base current follows the filtered supply as well as the process, because its gate sits at vss. The 20 MHz filter leaves about a fifth of a 100 MHz ripple on it. Its share of the supply jitter has not been measured yet and must be checked by the supply bench.
