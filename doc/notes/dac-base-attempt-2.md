# The DAC's tracking base, attempt 2: the old pair behind a filter of 1 kOhm and 40 pF

The second of three recorded attempts at the DAC's tracking base (findings J1, J7 and L2); doc/notes/dac-base.md holds the fault, the landed third attempt and what is left. Measured at the fast crossing (ff, 125 °C, 0.665 V): band 0 reached 310.84 ps (3.217 GHz), short of one period of 3.2 GHz (312.5 ps), and the line bench failed in CI, so it was reverted.

## 2. The old pair behind a filter of 1 kOhm and 40 pF, Ntrk_a at 16 fins (4d64c3b, reverted)
The base keeps its PMOS pair with the gates on enb, but its source now sits on a filter of its own (Rtrk 1 kOhm, Ctrk 40 pF, corner near 4 MHz) behind vddf, so the 100 MHz ripple on its Vsg is about 25 times smaller than through vddf alone. Ntrk_a grew from 6 to 16 fins so that, with the 46 mV drop across Rtrk, the base carries close to the old current at every corner, and the band ends and lock codes barely move. The local inverters of the codes and of en, and the disable pull-up Noff_g, now run from vddf (Noff_g through a second inverter, enh), because an off PMOS with its gate on vdd and its source on vddf leaks in step with the ripple, and at 125 °C that leakage set vbn's ripple at code 0.

The regulator's start presets the new node vddt to vdd, as it does vddf, and the shared fixed-code deck presets vddt and enh from the operating point.

DAC block deck (benches/blocks/dac.sp, design runs of the deck committed with this note on the dll_dac of 4d64c3b, schematic), vbn over vdd at 100 MHz:

| corner | code 0 | code 2 | code 9 | code 11 | code 31 | budget |
|---|---|---|---|---|---|---|
| tt | 0.00169 | 0.00170 | 0.00264 | 0.00304 | 0.00891 | 0.003 |
| ss | 0.00084 | 0.00126 | 0.00426 | 0.00535 | 0.0255 | from ss's sensitivity |
| ff | 0.00302 | 0.00297 | 0.00347 | 0.00374 | 0.00708 | 0.0022 |

The ratio meets 0.003 at tt up to code 10 and misses above it. At ff it misses at every code. The part that grows with the code comes from the binary branches, whose drains see vbn while their sources follow vddf, and it is largest hot (0.0255 at ss, code 31). Base current at code 0 (the summing diode's current, µA):

| process | vdd | −40 °C | 25 °C | 125 °C |
|---|---|---|---|---|
| tt | 0.665 V | 44.0 | 41.3 | 39.5 |
| tt | 0.700 V | 49.6 | 46.4 | 44.1 |
| tt | 0.735 V | 55.4 | 51.6 | 48.7 |
| ss | 0.665 V | 34.7 | 32.3 | 30.7 |
| ss | 0.700 V | 39.2 | 36.4 | 34.3 |
| ss | 0.735 V | 43.8 | 40.5 | 38.0 |
| ff | 0.665 V | 56.1 | 53.0 | 51.1 |
| ff | 0.700 V | 63.2 | 59.5 | 56.9 |
| ff | 0.735 V | 70.4 | 66.1 | 62.9 |

Supply bench (design runs of 4d64c3b, schematic), supply.dj_pp_ps: 0.89 ps at tt (3.2 GHz, coarse 2 fine 15; 4.8 GHz coarse 9 fine 15, 0.53 ps), 1.06 ps at ss (coarse 3 fine 47 and coarse 11 fine 31, 0.95 ps at 4.8 GHz, vreg 5.2 mV pp) and 1.22 ps at ff (coarse 1 fine 16 and coarse 8 fine 16, 0.53 ps at 4.8 GHz). CI read 7.36, 4.25 and 11.40 ps. The lock finder made no coarse move at any corner, and the first-guess table (dllbench/fixed.py) now holds these codes.

Line bench at ff, 125 °C, 0.665 V (design run of 4d64c3b, schematic): band 0 reaches 310.84 ps, so line.f_low_ghz is 3.217 GHz and range_low_fast_crossing still misses. Band overlap 63.3%, fine step 0.90 ps, f_high 7.98 GHz. The line bench at ff (−40 °C, 0.735 V, 3,070 CPU s over three passes) gave band 0 from 316.48 to 394.16 ps, f_low 2.537 GHz, f_high 8.13 GHz, overlap 63.7% and a fine step of 2.30 ps, which misses as fine_step did before. At ss, −40 °C, 0.665 V the line bench stopped at coarse 0 on too few edges, as before, since the base there (34.7 µA) is no larger than the old one (36.2 µA).

In CI it failed, and it was reverted. The CI run of a36085e (a clean clone, the filtered base with the first guesses of its design runs) was the first run of every bench on this base. The supply bench there met at tt and ss, and the mismatch bench met at every corner (3.63 ps at ff, at each seed's own code, see mismatch-own-code-runs.md). The line bench failed at tt and at ff: band 0 was read three times and every time its edges spread more than the bench's 5 ps within one setting (5.84 and 6.44 ps at tt, 5.05 to 5.54 ps at ff), once its clocks matched its own delay, while its delay repeated within 0.3 ps from pass to pass. With the filter's 46 mV drop the base carries 3 to 5% less current than before (46.4 against 48.0 µA at tt, code 0, DAC deck), so every band is 5 to 8% longer (band 0 at tt 359.9 to 427.7 ps against 345.5 to 409.4 ps) and band 0 runs closer to the stage's stall current, where the stages answer vbn's kicks most. The base was reverted, and attempt 3 keeps the filter with half the resistor and restores the old current.
