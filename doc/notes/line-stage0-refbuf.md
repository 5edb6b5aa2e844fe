# Stage 0 and the detector buffers

## Seen
Stage 1 was driven by the clock input's full-swing drivers and took 19.6 ps against 25.2 to 28.2 ps for stages 2 to 8 (line bench, CI, tt, 4.8 GHz). The BBPD was clocked by refc and compared it with tap 8, so its threshold moved with the load on refp/refn: on the whole IP it sat near -4 ps, while the settling run, whose behavioural line loads refp/refn with nothing, held the line near -1.3 ps (see "Whole IP's detector threshold sits 4 ps before the settling run's").

## Fix
dll_line now starts with stage 0, a line stage on vreg and vbn with its fine bank, driven by refp/refn; tap 0 is its output and carries a spine buffer input for the lane it doesn't have. dll_refbuf takes tap 0 to the BBPD's clock and tap 8 to its data through identical buffers with identical loads, and refc stays at the clock input for the FLD and the divider. refc now runs ahead of tap 0 by stage 0's delay, so the FLD samples taps 1, 2 and 4. The regulator's pass device went from 1440 to 1600 fins for ten stages on vreg against the replica branch's three.

Run of one code with the regulator in (tt, coarse 8, fine 21, 4.8 GHz, design run of the line deck): stage 0 19.78 ps, stages 1 to 8 25.18, 26.29, 27.35, 24.70, 25.07, 26.28, 27.30, 24.88 ps. Stage 1 now sits among the others. The remaining pattern (stages 3 and 7 slow, 4 and 8 fast) repeats every four stages, half a period at 4.8 GHz; it is not explained yet, and the mismatch bench's seed 0 is where it will be measured.

## A second fault found on the way
The first dll_refbuf had a plain inverter on each tap net. A DCVSL tap's falling side crosses an inverter's threshold about 20 ps before its rising side does, so the clock (from t0p's rising edge) and the data (bp from t8p's rise, bn from t8n's fall) were taken from different sides of the edge. A BBPD threshold deck (two line stages on 0.6 V driven by clock edges skewed cycle by cycle, loaded as taps, through dll_refbuf into dll_bbpd, tt) put the threshold between +3 and +4 ps, and the whole IP agreed: at coarse 8 it voted early at +1.32 ps and late at +5.37 ps. Changing the BBPD's input inverters from 4 to 1 fin did not move it at 1 ps resolution.

Each buffer's input is now a pull-down pair on p and n with cross-coupled PMOS loads, which switches at the pair's crossing. The same deck puts the threshold between +1 and +2 ps at tt (the BBPD's own aperture), within the plan's 1.5 ps for the detector's offset and the buffers' mismatch at that resolution. The loop bench's whole-IP runs give the figure that counts.

## In CI
The line bench (coarse 8, fine 32, 4.8 GHz) gave stage 0 19.94 ps and stages 1 to 8 25.74, 26.85, 28.10, 25.50, 25.85, 27.09, 28.19, 25.74 ps at tt, and 18.81 ps then 25.61 to 26.99 ps at ss. On the whole IP at tt the BBPD voted early at fine 18 (tap 8 +0.87 ps) and late at 19 (+1.75 ps), so its threshold sits near +1.3 ps, where the BBPD bench (two line stages through dll_refbuf into dll_bbpd, driven and loaded as in dll_analog) puts it at +1.25 ps at 4.8 GHz; ss gives +1.80 ps and ff +0.88 ps. The settling run, with the same stage 0, buffers and BBPD on transistors and the fitted line behind them, dithered on 19 and 20, one code from the transistors' pair, and loop.locked was 1 at tt with a static phase error of 1.31 ps.

