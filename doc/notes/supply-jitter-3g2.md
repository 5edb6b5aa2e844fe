# Supply jitter misses through vbn

## Seen
The supply bench puts 20 mV pp of 100 MHz ripple on the rail that feeds all five supply pins, in lock at 3.2 and 4.8 GHz, and reads tap 8 against the clean clock source over one ripple period. The row allows 4 ps pp.

| corner | 3.2 GHz codes | 3.2 GHz pp | 4.8 GHz codes | 4.8 GHz pp | vreg ripple at 3.2 / 4.8 GHz |
|---|---|---|---|---|---|
| tt | coarse 2, fine 27 | 7.35 ps | coarse 9, fine 21 | 2.42 ps | 0.73 / 1.33 mV pp |
| ss | coarse 3, fine 47 | 4.25 ps | coarse 11, fine 31 | 0.83 ps | 4.93 / 5.29 mV pp |
| ff | coarse 1, fine 39 | 11.38 ps | coarse 8, fine 30 | 4.72 ps | 2.05 / 0.34 mV pp |

3.2 GHz misses at every corner, and 4.8 GHz misses at ff. The ripple reaches the pins at 20.4 mV pp. Tap 0 moves by 0.8 to 0.95 ps pp, so the clock input and stage 0 take about the 1 ps that the plan gives them, and the rest comes from stages 1 to 8.

## Cause
We fitted a 100 MHz sine to vbn, vreg and to tap 8 less tap 0 in the ripple window of the 3.2 GHz runs.

At tt (in the bench's first run, which settled 3 ns rather than 3.5 ns and gave 7.32 ps), vbn carries 0.79 mV pp and vreg 0.72 mV pp, and the line's part of the jitter (about 6.5 ps pp) follows vbn, late where vbn is low. vbn lags the rail by about 67 degrees, close to what the DAC's Rf and Cf (corner near 20 MHz) give at 100 MHz, so the ripple seems to reach vbn through the DAC's filtered supply. As an estimate, not a run, a tail current in weak inversion at vbn near 0.33 V moves by about 2% for 0.8 mV, which is about 6 ps of a 312 ps line.

At ff vbn carries 1.03 mV pp at 3.2 GHz and 0.95 mV pp at 4.8 GHz, and the line's part (10.7 and 4.2 ps pp) is in antiphase with vbn within 2 degrees, while vreg moves only 2.0 and 0.34 mV pp. So ff confirms vbn as the main path. At ss the regulator rejects less (vreg 4.9 mV pp for 20.5 mV on the rail). There vbn (0.58 mV pp) and vreg act in the same direction, so the line moves 3.8 ps pp. At 4.8 GHz at ss the two nearly cancel and the line moves only 0.25 ps pp. The 3.2 GHz codes sit low in the coarse range (bands 2 and 3), where the delay per unit of tail current is largest, which is why 3.2 GHz is the worse clock at every corner.

The run by source (`make supply-sources`) splits the jitter between the clock input, the line with its regulator, the DAC and the rest. It was run at tt only in part, at 3.2 GHz: the clock input alone gave 0.74 ps pp and the line with its regulator alone 0.71 ps pp, against 7.35 ps with every pin rippled. The DAC and the rest were stopped for time, so the DAC's share is inferred from vbn and not yet measured.

## Fix
Not made here, because the bench does not change the circuits. Two ways are open to the designer. The DAC's reference and branches could get a filter corner near 2 MHz or a supply from a regulated node, so that vbn carries under 0.1 mV at 100 MHz. Alternatively the regulator's rejection at 100 MHz could be raised at ss. Either must keep the DAC's code settling and vbn's strike recovery within their rows.

## Measurement limit
vreg still drifts when the ripple starts (by -0.6 mV over the 2 ns clean part at tt and -2.4 mV at ss at 3.2 GHz), so the clean part shows 0.8 to 0.9 ps pp at 3.2 GHz and 0.07 to 0.4 ps at 4.8 GHz. Part of that drift is inside the rippled figure as well. It is small against the 7.35 ps at tt, but at ss the figure is within 0.25 ps of the limit.
