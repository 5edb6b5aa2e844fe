# Even coarse band steps and the fine bank

## Seen
The coarse DAC adds about 18.6 uA of tail current a code over its tracking base (253 uA at code 0 to 794 uA at code 31 at tt, 164 to 660 uA at ss, 389 to 941 uA at ff, from the DAC's own operating point with one 64-fin tail at 0.3 V). The delay goes roughly as one over the tail current, so in the CI run of f9aaae3 the band step fell from 31 ps (tt, band 0 to 1) to 9 ps (band 7 to 8) and codes 13 to 31 (tt), 15 to 31 (ss) and 12 to 31 (ff) never reached the lock range. The slowest lock band at ff was band 0 (292 to 360 ps), whose 31 to 32 carry was 2.21 ps on the falling edge of tap 8 (fine_step, limit 1.5 ps).

## Cause
Two things set the fine step, and only one of them is the DAC.

The fine range cannot shrink with this line. Each of stages 1 to 8 carries one dll_fine, and dll_line gives every stage the same cell, so the smallest unit of the bank is one fin on one output of each of those eight stages. That unit is the LSB now (0.8 to 1.0 ps in the slowest lock band), and six binary bits need 63 of them, so the fine range is about 16% of the line delay at tt and 20% at ff whatever the DAC does. A smaller unit would need a series switch, whose switched node carries cwire and breaks the binary ratio (see the note on the fine LSB), or banks on fewer stages, which is a change of dll_line. The plan's aim of 1.0 ps in every lock band therefore cannot be met by the DAC and the bank alone.

With small, even band steps the slowest lock band at every corner starts just below 313 ps, so it reaches 313 ps plus the whole fine range at fine 63, where the stage runs closest to its stall and the delay grows faster than the load. The large band steps of the first DAC had kept that band lower at tt and ss by chance. Shrinking the steps alone therefore makes the carries worse, and the carries have to be fixed in the bank.

The carries into 4, 8, 16 and 32 each add one fin on outn of every bank (the LSB sits on outp), and near the stall one fin on outn moves the falling edge of tap 8 more than the rising edge. The groups of bits 4 and 5 also weigh more than the sum of the bits below them. Design runs of the line deck with vreg from a 0.6 V source at ff (old DAC, carries bracketed by the code below, 16 to 21 settings each) gave:

| band | bank | 0-1 rise / fall | 7-8 rise / fall | 15-16 rise / fall | 31-32 rise / fall | CPU (s) |
|---|---|---|---|---|---|---|
| 0 (290 to 360 ps) | binary | 1.38 / 0.44 | | 1.10 / 2.43 | 1.61 / 2.45 | 233 |
| 1 (271 to 334 ps) | binary | 1.03 / 0.76 | | 0.95 / 1.82 | 1.59 / 1.99 | 225 |
| 1 (271 to 333 ps) | bit 4 on outn 7 fins, bit 5 on outn 15 | 1.02 / 0.77 | 1.00 / 1.40 | 0.30 / 0.25 | 1.56 / 1.95 | 306 |

Taking one fin off bit 4's outn side removed one unit from the 15 to 16 carry as expected, but the 31 to 32 carry stayed, because code 31 holds bit 4 too. Bit 5 needs two fins off outn for that carry to add no capacitance.

## Attempt 1
DAC: the reference diode at 14 fins (1.43 uA a fin), branches of 1, 2, 4, 8 and 16 fins (about 6.6 uA of tail a code), a fixed 4-fin branch from iref (about 27 uA of tail) and the tracking base as it was. The DAC's operating point gives 280 to 483 uA at tt, 191 to 391 uA at ss and 416 to 620 uA at ff, which puts band 0 at ff near 265 ps so that its fine 63 end still passes 313 ps. Bank: bit 4 with 8 fins on outp and 7 on outn (15 units), bit 5 with 16 and 14 (30 units), so the carries to 16 and 32 add no capacitance on either output. The line bench's guesses were set from the CI band ends interpolated on the new currents. Supply filter, dll_line and dll_ldo unchanged. Line bench runs (`signoff sim signoff/dll.toml line`), schematic:

| corner | range (GHz) | overlap (%) | fine step, rise / fall / mean (ps) | largest carry | band steps over 208 to 313 ps (ps) | lock bands | CPU (s) |
|---|---|---|---|---|---|---|---|
| ff | 3.08 to 6.18 | 83.7 | 1.05 / 1.43 / 1.13 | 3 to 4, fall | 2.4 to 7.8 | 0 to 23 | 1,433 |
| tt | 2.84 to 5.73 | 79.1 | 0.99 / 0.97 / 0.92 | 0 to 1, rise | 2.6 to 9.7 | 0 to 27 | 1,942 |
| ss | 2.75 to 5.37 | 76.8 | 0.72 / 0.70 / 0.70 | 7 to 8, rise | 2.6 to 9.3 | 1 to 31 | 1,641 |

At ff the carries of band 0 (263.4 to 324.2 ps) were 0.86, 1.25, 1.44, 1.20, 0.22 and 0.41 ps on the falling edge and 1.01, 0.76, 0.82, 1.05, -0.01 and 0.57 ps on the rising edge (0-1 to 31-32). The carry to 16 on the rising edge is 0.011 ps the wrong way, so the trimmed bank is not strictly monotonic at ff. At tt the carries of band 0 (301.8 to 351.6 ps) were 0.92, 0.80, 0.84, 0.91, -0.14 and 0.01 ps on the mean of both edges: the trim of bit 4 overshoots there, and fine 16 is 0.14 ps shorter than fine 15 on both edges. A bank that goes the wrong way at a carry is a fault of its own, so the trim of bit 4 is wrong even though the row was met. The largest step is now a carry that adds one outn fin (3 to 4), the same unit as before, and it meets the limit by 0.07 ps, not by a wide margin.

The line bench ran every band up to 25 at ff and every band at tt and ss, because most codes now reach the lock range, and took 1,433, 1,942 and 1,641 CPU s at ff, tt and ss against 1,156 to 1,191 s in CI (tt needed a second pass for band 0).

At ss the carries of band 1 (309.8 to 351.5 ps) were 0.68, 0.70, 0.69, 0.70, -0.03 and 0.04 ps on the mean, so fine 16 is again shorter than fine 15. The run at ss was started after ff, once a core was free, and finished after the cutoff. Every row the line bench holds was met at all three corners, but the bank goes the wrong way at the carry to 16 at every corner and the ss figures came too late, so the attempt is not landed: spice/ and the line bench's guesses are as they were, and the controller's BAND reset, the lock codes and the FLD bench's guess were not moved. The netlists of the attempt are the diff below, against f9aaae3.

| file | change |
|---|---|
| spice/dll_dac.sp | Nref_a, Nref_b 10 to 14 fins; Nb0 to Nb4 (a, b, s) 2, 4, 8, 16, 32 to 1, 2, 4, 8, 16 fins; new Nfix_a (mf, gate iref, 4 fins) and Nfix_b (vbn, gate iref, source mf, 4 fins) with Cw_mf |
| spice/dll_fine.sp | Nc4n 8 to 7 fins, Nc5n 16 to 14 fins |

## What is left
Even band steps are in reach with a smaller step and a larger base: the steps over the lock range came to 2.4 to 9.7 ps against 9 to 31 ps, and every row the line bench holds was met at all three corners. The fine step is the harder part. A bank trimmed under binary fixes the carries only to the size of the unit, so the largest step stays one outn fin near the stall at ff, and codes 15 and 16 and 31 and 32 step by a few tenths of a ps or less at every corner, the first of them the wrong way. A next attempt would keep the DAC, leave bit 4 binary and take one fin off bit 5's outn side only, so the carry to 32 adds no capacitance and steps only by its excess (0.12 to 0.22 ps at ss and tt in CI, about 1 ps at ff) while the 15 to 16 carry stays one unit plus its excess (1.82 ps on the falling edge of the old band 1 at ff, so that alone would still miss). A real margin on fine_step needs a smaller unit than one fin on eight stages, which is a change of dll_stage or dll_line (a larger tap capacitance, or banks for the low bits on fewer stages), or a line that runs further from its stall at ff.
