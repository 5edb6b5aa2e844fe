# Block benches at the crossings

CI holds every row at the tt, ss and ff corners. The specification's ranges (0.7 V ±5%, -40 to 125 °C, resistors ±20%, capacitors ±10%) also allow corners that CI does not run, so each block's shortest bench was run once at four of these crossings, outside CI. The line's range at the fast and slow crossings is judged by the rows range_low_fast_crossing and range_high_slow_crossing, neither of which is met (the datasheet's Operating conditions), so the line bench ran here only at the two crossings of the passives.

| crossing | process | temperature | vdd | rfac | cfac |
|---|---|---|---|---|---|
| X1, slow and cold | ss | -40 °C | 0.665 V | 1.2 | 1.1 |
| X2, fast and hot at low supply | ff | 125 °C | 0.665 V | 0.8 | 0.9 |
| X3, low resistance and high capacitance | tt | 25 °C | 0.70 V | 0.8 | 1.1 |
| X4, high resistance and low capacitance | tt | 25 °C | 0.70 V | 1.2 | 0.9 |

## How the runs were made

Every run is a design run on the schematic at commit 5711937, one core and one ngspice thread each, two at a time. Most runs are `signoff sim signoff/dll.toml BENCH --corner C` with one `--at NAME=VALUE` for each condition (`--at temp=-40` at X1, `--at temp=125 --at vdd=0.665` at X2, `--at rfac=0.8 --at cfac=1.1` at X3). A comma inside one `--at` makes a sweep of that name, so the conditions can't share one `--at`.

signoff refuses a condition that the deck's own text never names, and three block decks are affected at X3 and X4:
- div8 names cfac but not rfac. Neither the deck nor dll_div8 holds a resistor, so X3 and X4 ran with `--at cfac` alone, which is the same circuit.
- dac names neither, and ldo names cfac (through its load file) but not rfac, yet dll_dac and dll_ldo scale their own resistors and capacitors. These runs took the deck that signoff wrote for the same bench at X2 (dac) or at the ff corner (ldo), with its header lines replaced by the ones signoff writes at tt with the crossing's rfac and cfac. ngspice ran it by hand with signoff's start-up file. The same was done at tt with rfac and cfac at 1.0 for the DAC, as a reference.

The line bench at X3 and X4 ran with `--at range_only=1` (bands 0 and 31 only) and with tt's own `--at temp=25 --at vdd=0.7`. Without the last two, the crossing rows' own conditions would be merged with the crossing's and signoff would start three line runs.

CPU s is the user and system time of the whole `signoff sim` run, signoff's own share of under 2 s included, or of ngspice alone for a run by hand. The signoff runs of dac and ldo at X3 and of div8 at X3 with both conditions were refused before any simulation and are not in the table.

## Results

| block | bench | crossing | figures, or the failure | CPU s | commit |
|---|---|---|---|---|---|
| dll_div8 | div8 | X1 | ratio 8.0001 (cases 1 to 4: 8, 8, 8, 8), duty error 0.71 %, fmax 23.5 GHz | 39 | 5711937 |
| dll_div8 | div8 | X2 | ratio 8.0000 (cases 1 to 4: 8, 8, 8, 8), duty error 0.56 %, fmax 26.9 GHz | 45 | 5711937 |
| dll_div8 | div8 | X3 | ratio 8.0000 (cases 1 to 4: 8, 8, 8, 8), duty error 0.61 %, fmax 26.9 GHz | 40 | 5711937 |
| dll_div8 | div8 | X4 | ratio 8.0000 (cases 1 to 4: 8, 8, 8, 8), duty error 0.59 %, fmax 26.9 GHz | 40 | 5711937 |
| dll_dac | dac | X1 | failed: no operating point at codes 9, 13, 14, 22, 23 and 28 (ngspice: Transient op failed, timestep too small), so the run is void. The other codes read vbn/vdd at 100 MHz 0.0306 (code 0) to 0.0250, 0.0305 at code 31; base at -40 / 25 / 125 C and 0.665 V 36.2 / 33.0 / 30.7 uA | 122 | 5711937 |
| dll_dac | dac | X2 | vbn/vdd at 100 MHz 0.0645 (code 0), 0.0525 (code 9), 0.0505 (code 31); base at -40 / 25 / 125 C and 0.665 V 58.6 / 54.5 / 51.3 uA | 9 | 5711937 |
| dll_dac | dac | X3 | vbn/vdd at 100 MHz 0.0458 (code 0), 0.0388 (code 9), 0.0385 (code 31); base at -40 / 25 / 125 C and 0.665 V 46.4 / 42.7 / 39.9 uA (by hand) | 11 | 5711937 |
| dll_dac | dac | X4 | vbn/vdd at 100 MHz 0.0377 (code 0), 0.0319 (code 9), 0.0322 (code 31); base at -40 / 25 / 125 C and 0.665 V 45.7 / 42.1 / 39.4 uA (by hand) | 14 | 5711937 |
| dll_dac | dac | tt (reference) | vbn/vdd at 100 MHz 0.0406 (code 0), 0.0343 (code 9), 0.0344 (code 31); base at -40 / 25 / 125 C and 0.665 V 46.1 / 42.4 / 39.7 uA (by hand) | 12 | 5711937 |
| dll_dac | dac | X1 | landed base: every code solved; vbn/vdd at 100 MHz 0.0019 (code 0), 0.0026 (code 9), 0.0123 (code 31); base at -40 / 25 / 125 C and 0.665 V 36.4 / 33.6 / 31.6 uA | 3 | a495da6 |
| dll_dac | dac | X2 | landed base: vbn/vdd at 100 MHz 0.0069 (code 0), 0.0067 (code 9), 0.0147 (code 31); base at -40 / 25 / 125 C and 0.665 V 59.0 / 55.3 / 52.7 uA | 8 | a495da6 |
| dll_dac | dac | X3 | landed base: vbn/vdd at 100 MHz 0.0042 (code 0), 0.0043 (code 9), 0.0101 (code 31); base at -40 / 25 / 125 C and 0.665 V 47.5 / 44.0 / 41.6 uA (by hand) | 7 | a495da6 |
| dll_dac | dac | X4 | landed base: vbn/vdd at 100 MHz 0.0029 (code 0), 0.0032 (code 9), 0.0088 (code 31); base at -40 / 25 / 125 C and 0.665 V 45.1 / 42.1 / 40.0 uA (by hand) | 30 | a495da6 |
| dll_ldo | ldo | X1 | failed: the measure m_next found nothing (3.2 GHz case: no rising crossing of tap 8, the line stopped at coarse 2, fine 32, line 34.1 uA a stage against the branch's 96.4 uA, vreg 0.6520 V). Before it, 4.8 GHz at 8/32: branch +0.97 % against a line stage, vreg 0.6019 V, vrep 0.6001 V, tap 8 late -80.5 ps | 316 | 5711937 |
| dll_ldo | ldo | X2 | 4.8 GHz at 8/32: branch -3.46 % against a line stage, vreg 0.6062 V, vrep 0.6096 V, tap 8 late 8.0 ps; 3.2 GHz at 2/32: branch -4.10 % against a line stage, vreg 0.6077 V, vrep 0.6116 V, tap 8 late -30.0 ps | 295 | 5711937 |
| dll_ldo | ldo | X3 | 4.8 GHz at 9/32: branch -0.92 % against a line stage, vreg 0.5994 V, vrep 0.6032 V, tap 8 late 30.1 ps; 3.2 GHz at 2/32: branch -0.59 % against a line stage, vreg 0.6011 V, vrep 0.6037 V, tap 8 late 47.1 ps (by hand) | 295 | 5711937 |
| dll_ldo | ldo | X4 | 4.8 GHz at 9/32: branch -0.96 % against a line stage, vreg 0.5992 V, vrep 0.6032 V, tap 8 late 35.0 ps; 3.2 GHz at 2/32: branch -0.52 % against a line stage, vreg 0.6014 V, vrep 0.6036 V, tap 8 late 59.0 ps (by hand) | 311 | 5711937 |
| dll_clkin | clkin | X1 | 3.2 GHz: delay 20.78 ps, p/n skew 0.76 ps, duty 50.2 %, refc skew -6.30 ps, stage 0 / 1 28.81 / 35.31 ps, vreg 0.6010 V; 4.8 GHz: delay 20.78 ps, p/n skew 0.76 ps, duty 50.4 %, refc skew -6.30 ps, stage 0 / 1 29.49 / 35.00 ps, vreg 0.6017 V | 241 | 5711937 |
| dll_clkin | clkin | X2 | 3.2 GHz: delay 19.32 ps, p/n skew 1.06 ps, duty 50.3 %, refc skew -6.23 ps, stage 0 / 1 17.91 / 23.88 ps, vreg 0.6108 V; 4.8 GHz: delay 19.31 ps, p/n skew 1.06 ps, duty 50.5 %, refc skew -6.22 ps, stage 0 / 1 18.00 / 24.31 ps, vreg 0.6080 V | 228 | 5711937 |
| dll_clkin | clkin | X3 | 3.2 GHz: delay 19.05 ps, p/n skew 0.82 ps, duty 50.3 %, refc skew -6.04 ps, stage 0 / 1 21.36 / 27.51 ps, vreg 0.6015 V; 4.8 GHz: delay 19.05 ps, p/n skew 0.82 ps, duty 50.4 %, refc skew -6.04 ps, stage 0 / 1 21.73 / 27.67 ps, vreg 0.6009 V | 255 | 5711937 |
| dll_clkin | clkin | X4 | 3.2 GHz: delay 19.05 ps, p/n skew 0.83 ps, duty 50.3 %, refc skew -6.04 ps, stage 0 / 1 21.55 / 27.59 ps, vreg 0.6021 V; 4.8 GHz: delay 19.05 ps, p/n skew 0.83 ps, duty 50.4 %, refc skew -6.04 ps, stage 0 / 1 21.91 / 27.76 ps, vreg 0.6010 V | 240 | 5711937 |
| dll_spinebuf, dll_refbuf, dll_tapbuf, dll_tapload | spinebuf | X1 | 3.2 GHz: stage 3 36.74 ps (spine adds 0.38), trunk / lane 49.1 / 84.0 ps, lane p/n skew 0.66 ps, duty 49.8 %, trunk rise 30.9 ps, spine 1.52 mW; 4.8 GHz: stage 3 32.47 ps (spine adds 0.31), trunk / lane 49.2 / 84.1 ps, lane p/n skew 0.66 ps, duty 49.7 %, trunk rise 30.9 ps, spine 2.28 mW | 389 | 5711937 |
| dll_spinebuf, dll_refbuf, dll_tapbuf, dll_tapload | spinebuf | X2 | 3.2 GHz: stage 3 25.37 ps (spine adds 0.31), trunk / lane 37.4 / 63.8 ps, lane p/n skew 0.47 ps, duty 49.8 %, trunk rise 20.1 ps, spine 1.63 mW; 4.8 GHz: stage 3 25.67 ps (spine adds 0.33), trunk / lane 37.4 / 63.8 ps, lane p/n skew 0.47 ps, duty 49.8 %, trunk rise 20.1 ps, spine 2.44 mW | 393 | 5711937 |
| dll_spinebuf, dll_refbuf, dll_tapbuf, dll_tapload | spinebuf | X3 | 3.2 GHz: stage 3 28.84 ps (spine adds 0.34), trunk / lane 43.2 / 72.4 ps, lane p/n skew 0.60 ps, duty 49.8 %, trunk rise 26.1 ps, spine 1.82 mW; 4.8 GHz: stage 3 29.78 ps (spine adds 0.33), trunk / lane 43.0 / 72.3 ps, lane p/n skew 0.59 ps, duty 49.7 %, trunk rise 26.1 ps, spine 2.73 mW | 437 | 5711937 |
| dll_spinebuf, dll_refbuf, dll_tapbuf, dll_tapload | spinebuf | X4 | 3.2 GHz: stage 3 28.97 ps (spine adds 0.32), trunk / lane 40.2 / 67.6 ps, lane p/n skew 0.60 ps, duty 49.8 %, trunk rise 21.8 ps, spine 1.64 mW; 4.8 GHz: stage 3 29.92 ps (spine adds 0.35), trunk / lane 40.0 / 67.4 ps, lane p/n skew 0.60 ps, duty 49.7 %, trunk rise 21.8 ps, spine 2.46 mW | 415 | 5711937 |
| dll_bbpd | bbpd | X1 | threshold / hysteresis +1.68 / 0.33 ps at 3.2 GHz, +1.70 / 0.67 ps at 4.8 GHz | 574 | 5711937 |
| dll_bbpd | bbpd | X2 | threshold / hysteresis +2.07 / 0.00 ps at 3.2 GHz, +1.63 / 0.00 ps at 4.8 GHz | 578 | 5711937 |
| dll_bbpd | bbpd | X3 | threshold / hysteresis +1.48 / 0.00 ps at 3.2 GHz, +1.41 / 0.28 ps at 4.8 GHz | 593 | 5711937 |
| dll_bbpd | bbpd | X4 | threshold / hysteresis +1.47 / 0.00 ps at 3.2 GHz, +1.40 / 0.27 ps at 4.8 GHz | 617 | 5711937 |
| dll_fld, dll_act | fld | X1 | 3.2 GHz: lower edge 0.770 (up 0.765, down 0.775, coarse 5), upper edge 1.286 (up 1.277, down 1.294, coarse 2); 4.8 GHz: lower edge 0.762 (up 0.769, down 0.755, coarse 10), upper edge 1.283 (up 1.291, down 1.276, coarse 8) | 904 | 5711937 |
| dll_fld, dll_act | fld | X2 | 3.2 GHz: lower edge 0.776 (up 0.784, down 0.768, coarse 5), upper edge 1.297 (up 1.295, down 1.298, coarse 0); 4.8 GHz: lower edge 0.770 (up 0.779, down 0.762, coarse 11), upper edge 1.279 (up 1.287, down 1.271, coarse 1) | 996 | 5711937 |
| dll_fld, dll_act | fld | X3 | 3.2 GHz: lower edge 0.783 (up 0.782, down 0.784, coarse 5), upper edge 1.290 (up 1.298, down 1.283, coarse 0); 4.8 GHz: lower edge 0.769 (up 0.777, down 0.761, coarse 11), upper edge 1.271 (up 1.278, down 1.264, coarse 5) | 952 | 5711937 |
| dll_fld, dll_act | fld | X4 | 3.2 GHz: lower edge 0.783 (up 0.781, down 0.784, coarse 5), upper edge 1.306 (up 1.297, down 1.316, coarse 0); 4.8 GHz: lower edge 0.769 (up 0.777, down 0.761, coarse 11), upper edge 1.282 (up 1.277, down 1.287, coarse 5) | 1,000 | 5711937 |
| dll_stage, dll_fine | line | X3 | range_low 2.488 GHz, range_high 7.210 GHz (range only, bands 0 and 31) | 197 | 5711937 |
| dll_stage, dll_fine | line | X4 | range_low 2.452 GHz, range_high 7.251 GHz (range only, bands 0 and 31) | 197 | 5711937 |

Codes are coarse/fine. The line runs judged only range_low and range_high, and signoff exited 1 on them because band_overlap and fine_step print no figure in range-only mode. Both rows of the range were met at X3 and X4, close to the tt corner's 2.47 and 7.25 GHz in CI.

## What failed or missed

The DAC's rows of a495da6 are the base landed after these runs (a filter of its own, doc/notes/dac-base.md), run again at the four crossings with the same decks; the other blocks' runs are of 5711937, whose DAC differs only in that base. CPU s of the a495da6 rows is ngspice's analysis time.

Two results are open, each on the pending list under its crossing:
- The regulator deck at X1 stopped at its 3.2 GHz case. At coarse 2 the line stopped passing edges while the replica branch still ran, so vreg rose to 0.652 V. The FLD bench ran its stages at coarse 2 at the same crossing, so the run does not show whether the stall or the high vreg came first (note "Regulator deck: the line stops at coarse 2 at ss, -40 C").
- The regulator deck at X2 ran, but the replica branch drew 3.46% (4.8 GHz) and 4.10% (3.2 GHz) less than a line stage, against the 2% the branch must hold. At the ff corner it matched within 0.3% (design run of the same deck, 305 CPU s), and at the crossing with the ff corner's codes it still drew 3.51 and 3.94% less (by hand, 349 CPU s), so the codes do not set it. vreg sat 3.4 to 3.9 mV below vrep (note "Regulator: the replica branch runs 3.5 to 4.1% low at ff, 125 C, 0.665 V").

The DAC deck's rows of 5711937 are those of the unfiltered base. At X1 that deck found no operating point at six of its 32 codes, so signoff voided the run; at those codes every node of the last Newton iteration is NaN, and the codes that solved give smooth figures on both sides (note "DAC deck: no operating point at six codes at ss, -40 C"). On the landed base every code solved. The unfiltered base's vbn/vdd at 100 MHz was far above the plan's 0.003 at every crossing, largest at X2 (0.0645 at code 0, against 0.0406 at tt), and at X3 and X4 it moved inversely with the product of rfac and cfac (0.0458 at 0.88, 0.0377 at 1.08), because the DAC's supply filter (Rf, Cf) is scaled by both. The landed base's rows give 0.0019 to 0.0069 at code 0, and what it still has over the plan's budget is the pending item dac-branch-ripple.

The other benches ran through at all four crossings. The divider divided by 8 from every start state, the FLD's window edges stayed within 0.1 of the table's 0.8 and 4/3 (0.762 to 0.783 and 1.271 to 1.306), and the BBPD's threshold stayed within +1.40 to +2.07 ps.
