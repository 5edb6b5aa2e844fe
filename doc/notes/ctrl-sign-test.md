# Random detector reached LOCKED

With the BBPD replaced by a coin toss, the controller went to LOCKED in every one of 12 runs (seeds 1 to 4 at 3.2, 4.0 and 4.8 GHz) within 0.46 to 1.0 µs of enable, with the line 10 to 100 ps off one period. LOCKED followed 8 reversals with the window held, and a detector that decides at random reverses at about every fourth update, so the count alone was met in about 32 updates.

A sign test now runs before LOCKED. The code is set 4 LSB above the dither centre for two votes, which must both go down, and 4 LSB below for two, which must both go up, with a tie failing. A failed vote returns to the centre and the reversals are counted again. The same 12 runs now never reach LOCKED in 4 µs, and the loop with 1 LSB rms of Gaussian detector noise locks with its first test. Each test passes a random detector with a chance of 1/256, so this lowers the rate but does not remove it. Over 200 further seeds outside the bench, 4 runs of 4 µs reached LOCKED.

The first bench run with the test failed every lock case, because its monitor counted the test's 4 and 8 LSB steps as tracking jumps and lost the eighth reversal, whose one-LSB move the test's first step replaces. The monitor now skips the test's steps and credits that update with its move to the centre.
