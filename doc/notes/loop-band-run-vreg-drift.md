# The band run's bit weights came out high while vreg still drifted

## Seen
The one script's band run (benches/loop.py, band_run) measures one band of the line deck with the regulator in: first fine 0 held twice, then each single bit rising (1, 2, 4, 8, 16, 32) and fine 63, each bit's weight read against fine 0. In the first design runs of the loop part (signoff sim, schematic, 4.8 GHz lock band) the weights' sum disagreed with fine 63 less fine 0 of the same run:

| corner | band | bits 0 to 5 (ps) | sum | fine 63 less fine 0 |
|---|---|---|---|---|
| tt | 9 | 0.359 0.786 1.749 3.729 7.698 15.675 | 30.00 | 30.74 |
| ss | 11 | 0.736 1.385 2.323 4.010 7.310 13.772 | 29.54 | 26.48 |
| ff | 8 | 0.470 1.041 2.261 4.731 9.528 19.625 | 37.66 | 38.93 |

At ss the LSB read 0.74 ps where the CI fit had 0.42 ps, and the fit's lock code came 9 codes below the whole IP's pair. The ss record shows vreg falling from 0.6088 to 0.6020 V over the first five settings (2.5 to 5 ns after the regulator's operating point) and flat after that, so fine 0, read first, was read at a higher vreg, shorter, than the bits after it.

## Cause
The regulator's operating point is a DC solution with the line's current as a DC load; under the line's real switching current vreg settles to its running value over about 5 ns at ss, longer than the 1.8 ns that the first setting waits. Holding fine 0 four times (design run at ss) brought the sum to 26.49 ps against a range of 26.04 ps, but vreg still fell 1.2 mV across the last fine-0 setting and the first bit.

## Fix
The band run now waits once at fine 0, goes to fine 63, down through the bits from 32 to 1, and ends on fine 0, and every bit is read against that last fine 0, taken once vreg has settled; vreg and the line current of the fit are the means over the last four settings. Same number of settings, no extra CPU. Design run at ss (signoff sim, schematic, band 11): vreg 0.6022 V or within 0.3 mV of it from the 8 setting on, bits 0.39, 0.88, 1.66, 3.25, 6.44 and 12.80 ps, fine 0 at 195.68 ps. The bit 32, read 1.3 ns after the wait while vreg was still 2.6 mV high, may read about 0.4 ps short. tests/test_modelfit.py and tests/test_model_bands.py hold the order and the reading against the last fine 0.
