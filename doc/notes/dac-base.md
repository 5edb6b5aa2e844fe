# The DAC's tracking base and the supply

## Fault
The tracking base of dll_dac (Ntrk_a, Ntrk_b) has its gates on enb, at 0 V while enabled, and its source on the filtered supply, so the whole ripple of vddf sits on its Vgs. At the 3.2 GHz codes it carries most of vbn's current, and in CI it set the supply jitter at every corner (finding J1). The same base sets the low end of the line at ff, 125 °C and 0.665 V (J7, L2).

## Design (attempt 3, landed)
The base keeps its PMOS pair with the gates on enb, and its source sits on a filter of its own behind vddf (Rtrk 500 Ohm, Ctrk 40 pF, corner near 8 MHz), so the 100 MHz ripple on its Vsg is about 12 times smaller than through vddf alone. Ntrk_a has 11 fins, so that with the 24 mV drop across Rtrk the base carries within 3% of the unfiltered base's current at the three CI corners, and the band ends and lock codes barely move. The local inverters of the codes and of en, and the disable pull-up Noff_g, run from vddf (Noff_g through a second inverter, enh), because an off PMOS with its gate on vdd and its source on vddf leaks in step with the ripple, and at 125 °C that leakage set vbn's ripple at code 0. The regulator's start presets vddt to vdd, as it does vddf, and the shared fixed-code deck presets vddt and enh from the operating point.

This is attempt 2's circuit with half its resistor and fewer fins. Attempt 2 lost 3 to 5% of the base's current at tt and ff to its 46 mV drop, and its longer bands failed the line bench in CI (below).

## Results (attempt 3)
Base current at code 0 from the DAC block deck (benches/blocks/dac.sp, design runs on a495da6 against the unfiltered base of 5711937, schematic, µA):

| corner | unfiltered base | this base | change |
|---|---|---|---|
| tt, 25 °C, 0.700 V (CI) | 47.96 | 48.43 | +1.0% |
| ss, 125 °C, 0.665 V (CI) | 30.66 | 31.59 | +3.0% |
| ff, −40 °C, 0.735 V (CI) | 74.32 | 74.29 | 0.0% |
| ff, 125 °C, 0.665 V (fast crossing) | 51.35 | 52.74 | +2.7% |
| ss, −40 °C, 0.665 V (slow crossing) | 36.20 | 36.37 | +0.5% |

vbn over vdd at 100 MHz (same runs):

| corner | code 0 | code 2 | code 9 | code 11 | code 31 | plan's share |
|---|---|---|---|---|---|---|
| tt | 0.0033 | 0.0032 | 0.0035 | 0.0038 | 0.0092 | 0.003 |
| ss | 0.0019 | 0.0020 | 0.0045 | 0.0055 | 0.0257 | from ss's sensitivity |
| ff | 0.0057 | 0.0055 | 0.0055 | 0.0056 | 0.0080 | 0.0022 |

The unfiltered base read 0.041 at code 0 at tt. The part that grows with the code comes from the binary branches, whose drains see vbn while their sources follow vddf (dac-branch-ripple).

Design runs of a495da6 (`signoff sim` of one bench at one corner, schematic):

| bench | tt | ss | ff |
|---|---|---|---|
| supply: dj_pp at 3.2 / 4.8 GHz (ps pp) | 1.199 / 0.372 | 1.056 / 0.942 | 1.915 / 0.693 |
| supply: lock at 3.2 / 4.8 GHz | 2/32, 9/24 | 3/56, 11/34 | 1/39, 8/30 |
| line: f_low / f_high (GHz), overlap (%), fine step (ps) | 2.510 / 7.258, 52.2, 1.044 | 2.414 / 6.412, 41.9, 0.759 | 2.757 / 8.188, see below |
| line: band 0 (ps) | 339.12 to 398.35 | 363.96 to 414.24 | 292.97 to 362.65 |
| line: CPU s | 1,139 | 1,175 | 1,824 |

The line bench passed at tt and ss in one pass. At ff its first pass saw band 0 and band 1 spread 5.26 and 5.64 ps within a setting and ran them again, and the second pass settled, as the unfiltered base did in the CI run of 0b5c82b (5.14 and 5.44 ps, code-switch-settle). The crossing runs (bands 0 and 31 alone) gave f_low 3.314 GHz at ff, 125 °C, 0.665 V (band 0 up to 301.7 ps, 312 CPU s), worse than the unfiltered base's 3.232 GHz because this base carries 2.7% more there, and at ss, −40 °C, 0.665 V the line bench stops at band 0 as before.

## Attempts

### 1. A PMOS base on vreg, gate on enb (with the gate AC-coupled to vddf tried beside it)
The base was moved to the line's own supply (source and bulk on vreg, gate on enb), so that its Vsg equals a conducting load's. A DC run of dll_dac alone with vreg held at 0.60 V gave a base that stays a fixed share of a 16-fin load at Vsg 0.6 V and Vsd 0.3 V over process and temperature (0.065 to 0.070 of it for a 2 + 2 fin pair, 0.124 to 0.133 for 4 + 4 fins, hand decks of the schematic).

Short line runs (one setting, coarse 0, fine 63, 3.2 GHz clock, from the regulator's one start, about 130 CPU s each, schematic) read:

| DAC | corner | band 0 at fine 63 |
|---|---|---|
| today's base (check) | ff, 125 °C, 0.665 V | 309.25 ps (the line bench gave 309.4 ps) |
| vreg base, 4 + 4 fins (54 uA there) | ff, 125 °C, 0.665 V | 293.5 ps |
| vreg base, 4 + 4 fins (61 uA there) | ff, −40 °C, 0.735 V | no settled edges in 600 ps, edges dropped after the start |

So the line's stall current falls with temperature much faster than a load's saturation current does, and a base that tracks the load makes the hot crossing faster and the cold corner slower, which is the wrong way for J7. The base also draws its current from vreg with no share on the replica, and the regulator's start under the line's DC load put vreg at 0.543 V at ff, −40 °C. It was dropped.

The old pair with its gate AC-coupled to vddf was tried too. With the gates on a node held at 0 V through 25 kOhm and coupled to vddf through 2 pF, the gate followed vddf to within 0.1% at 100 MHz, yet vbn/vdd stayed at 0.019 to 0.023 at tt (hand AC deck of dll_dac alone, iref an ideal 20 µA sink, 20 fF on vbn). With 0 V on the gates the pair is in triode, so it conducts like a resistor from vddf to vbn, and stacks of 4 to 8 devices changed nothing (0.033 to 0.036). It was dropped for a filtered source.

### 2. The old pair behind a filter of 1 kOhm and 40 pF, Ntrk_a at 16 fins (4d64c3b, reverted)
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

### 3. The same filter at 500 Ohm, Ntrk_a at 11 fins (a495da6, landed)
See the design above. It restores the current within 3% at the CI corners and met supply_jitter at every corner in its design runs, and the line bench passed at tt, ss and ff.

## What is left
Attempt 3 carries 2.7% more than the unfiltered base at the fast crossing, so band 0 there is shorter (301.7 ps, 3.314 GHz). The J7 target (band 0 at 325 ps at the fast, hot, low-supply crossing) and coarse 0 above the stall at ss, −40 °C are not met. Both want a base that is higher at ss cold than a PMOS allows while lower at ff hot. The measured stall falls far faster with temperature than a load's saturation current does, so neither today's base nor one that copies the load can serve both crossings. The branches' share of vbn's ripple misses the 0.003 and 0.0022 budgets at the high codes and at ff, although the supply bench meets 4 ps at every corner.
