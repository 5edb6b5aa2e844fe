# The DAC's tracking base and the supply

## Fault
The tracking base of dll_dac (Ntrk_a, Ntrk_b) has its gates on enb, at 0 V while enabled, and its source on the filtered supply, so the whole ripple of vddf sits on its Vgs. At the 3.2 GHz codes it carries most of vbn's current, and in CI it set the supply jitter at every corner (finding J1). The same base sets the low end of the line at ff, 125 °C and 0.665 V (J7, L2).

## Design (attempt 3, landed)
The base keeps its PMOS pair with the gates on enb, and its source sits on a filter of its own behind vddf (Rtrk 500 Ohm, Ctrk 40 pF, corner near 8 MHz), so the 100 MHz ripple on its Vsg is about 12 times smaller than through vddf alone. Ntrk_a has 11 fins, so that with the 24 mV drop across Rtrk the base carries within 3% of the unfiltered base's current at the three CI corners, and the band ends and lock codes barely move. The local inverters of the codes and of en, and the disable pull-up Noff_g, run from vddf (Noff_g through a second inverter, enh), because an off PMOS with its gate on vdd and its source on vddf leaks in step with the ripple, and at 125 °C that leakage set vbn's ripple at code 0. The regulator's start presets vddt to vdd, as it does vddf, and the shared fixed-code deck presets vddt and enh from the operating point.

This is attempt 2's circuit with half its resistor and fewer fins. Attempt 2 lost 3 to 5% of the base's current at tt and ff to its 46 mV drop, and its longer bands failed the line bench in CI (dac-base-attempt-2.md).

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

### 1. A PMOS base on vreg, gate on enb
Recorded in dac-base-attempt-1.md: band 0 at the fast crossing reached 293.5 ps, the wrong way, and edges dropped at ff, −40 °C, 0.735 V; dropped.

### 2. The old pair behind a filter of 1 kOhm and 40 pF, Ntrk_a at 16 fins (4d64c3b, reverted)
Recorded in dac-base-attempt-2.md: supply_jitter met in design runs and band 0 at the fast crossing reached 310.84 ps, but the line bench failed in CI on band 0's edge spread; reverted.

### 3. The same filter at 500 Ohm, Ntrk_a at 11 fins (a495da6, landed)
See the design above. It restores the current within 3% at the CI corners and met supply_jitter at every corner in its design runs, and the line bench passed at tt, ss and ff.

## What is left
Attempt 3 carries 2.7% more than the unfiltered base at the fast crossing, so band 0 there is shorter (301.7 ps, 3.314 GHz). The J7 target (band 0 at 325 ps at the fast, hot, low-supply crossing) and coarse 0 above the stall at ss, −40 °C are not met. Both want a base that is higher at ss cold than a PMOS allows while lower at ff hot. The measured stall falls far faster with temperature than a load's saturation current does, so neither today's base nor one that copies the load can serve both crossings. The branches' share of vbn's ripple misses the 0.003 and 0.0022 budgets at the high codes and at ff, although the supply bench meets 4 ps at every corner.
