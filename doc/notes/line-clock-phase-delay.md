# Line delay wanders when the clock is far from lock

## Seen
With the clock at 4.8 GHz, the delay of one fixed code changed from edge to edge. At ff, coarse 0 and fine 0 (final stage sizes) the rising and falling edges gave 258.6 to 274.1 ps in one setting (build/signoff/try_f). With the clock at 3.75 GHz, near one period of that delay, the same code settled to 276.2 ps within 0.5 ps after the first three edges (build/signoff/try_h). Earlier, at tt and coarse 0, fine 63, the spread at 4.8 GHz was 26 ps with the DAC diode at 6 fins and 11 ps with it at 12 fins and twice the current.

## Cause
When the line delay is not a whole number of clock periods, each edge passes a stage at a different time since the previous one and meets the detector flip-flops, which are clocked by refc, in a different phase. The D-pin load of a flip-flop and the kick that the tails put on vbn both depend on that timing. The runs above do not separate the two. In lock the timing repeats every period, and so does the delay.

## Fix
The DAC diode was widened to 12 fins and fed twice the current, which halved the vbn part. The line bench now measures every band end with the clock period near that delay, as in lock, and runs a band again at the measured period when its delay lands more than 3% from the period it was run at. The bit weights are measured with the period of each setting interpolated between the band ends. Rising and falling edges are checked apart and averaged, because they differ by a steady amount.

Even at the matched clock the line is not fully settled within one setting. At ff, coarse 0 and fine 63, run at the measured 345 ps period (line bench at ff, third pass of band 0), the rising edges gave 338.9 and then 342.9 ps and the falling edges 346.0 and then 348.8 ps. The source of this slow drift has not been found. A setting therefore fails only when the edges of one polarity spread more than 5 ps, which the band overlap tolerates but which can bias a measured bit weight by a fraction of a picosecond.
