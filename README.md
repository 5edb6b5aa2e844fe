# geolanephase receive-clock DLL

This is the receive-clock DLL of a four-lane forwarded-clock receiver for a radiation-tolerant payload chip, designed at transistor level on the ASAP7 LVT models. An eight-stage line of SET-hardened DCVSL cells is locked to one period of the forwarded clock (3.2 to 4.8 GHz), so its taps give eight phases 45° apart, which a spine of cross-coupled buffers carries to the four lanes. The line runs from its own LDO at 0.60 V. A bang-bang detector, a false-lock detector and a divide-by-8 feed a SystemVerilog controller, which searches the coarse code (a 5-bit tail-current DAC) and then tracks with the fine code (a 6-bit switched-capacitor bank on every stage).

```
 ck_p/ck_n ─► dll_clkin ─┬─► stage0 ─► stage1 ─► … ─► stage8 ─┬─► stage9 (load only)
                         │   │ tap 0   ▲ vbn (dll_dac) ▲ fine  ├─► dll_spine ─► lanes 0..3 (8 phases each)
                         │   └─► dll_refbuf ◄──────────────────┘ tap 8
                         │         └─► bbclk, dp/dn ─► dll_bbpd ─► early
                         ├─► refc ─► dll_fld clk ◄── taps 1, 2, 4; tap 8 ÷ 64 (dll_act) ─► q2 q3 q5 act
                         └─► refc ─► dll_div8 ─► lclk ─► dll_ctrl (RTL) ─► coarse[4:0], fine[5:0], ldo_en, dac_en
 vref, iref ─► dll_ldo (replica branch on refp/refn at the live fine code) ─► vreg 0.60 V for stages 0 to 9
```
The delay cell is the SET-hardened cell of "A Single-Event-Hardened Scheme for Ring Oscillator Applied to Radiation-Resistant PLL Microsystems" (Section 3): a DCVSL pair with cross-coupled PMOS loads, two added cross-coupled NMOS latch devices and an NMOS tail on vbn. Stage 0 turns the clock input's full-swing edges into the line's own edges, so stage 1 sees the same input as the stages after it, and tap 0 is its output. Stage 9 is a live line stage that loads tap 8 as every stage loads the tap before it. dll_refbuf takes tap 0 to the BBPD's clock and tap 8 to its data through identical buffers with identical loads, each a differential pull-down pair with cross-coupled loads, so the detector compares tap 8 with tap 0 at their crossings. refc, which clocks the FLD and the divider, stays at the clock input, so the logic clock runs from reset. The regulator's replica branch repeats the line on its own supply node: a copy of stage 0 on the clock input's outputs, a replica stage with its fine bank at the live code and a live next stage, each loaded like a tap, so the main pass device carries the line's current at the replica's voltage. Taps without a detector carry dll_tapload, two devices whose input charge matches a flip-flop's D pin at the crossing.

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs on the machine (`signoff help`). Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, with its reason. The configuration is signoff/dll.toml, which includes the locked limits in signoff/dll.limits.toml.

## How the loop is checked

The closed loop of the whole IP is about 1,800 devices and reaches LOCKED about 150 ns after a warm start, so a transistor run through lock would take hours a corner. The loop bench (benches/loop.py) makes three kinds of run at each corner, all at 4.8 GHz, as the plan's two-run form asks.

1. Fit runs. A secant search on the line (with its clock input, DAC, tap loads and spine inputs, vreg from a source) finds the band whose middle lies nearest one period. Runs of the same deck give the band step, the line's current and its slope against vreg (a second run at 0.57 V). Fine 0 and 63 of that band are then measured on the whole IP, regulator in, so the fit sees the taps, the spine and the regulator exactly as the transistor runs will.
2. The settling run has a behavioural line fitted to those runs (delay, slope against vreg and supply current) and behavioural dividers, with the clock input, code drivers, DAC, regulator, BBPD and false-lock samplers on transistors, and the RTL inside ngspice through d_cosim and Icarus. It starts from reset, goes through START with a warm start 6 fine codes long, and ends 20 ns after LOCKED (220 ns at most). The model then runs the same warm start through the same harness on the same fit, and loop.model_error_pct compares the two settling times.
3. The whole-IP run puts every analog block on transistors, with the spine and the lanes' loads. It holds each code that the settling run dithered on and the codes either side, for at least ten reference cycles each; where all of them vote the same way, a second run holds two more codes in the direction of the votes. The transistors' threshold is the neighbouring pair of codes where the BBPD's votes turn from early to late, and the static phase error is the mean of tap 8 against tap 0 plus one period at that pair, weighted by the settling run's hold times when the pair is its dither. The fit's runs at fine 0 and 63 of the lock band are the preset errors of each sign.

Every run with the regulator starts from its loaded operating point, a DC solution of dll_ldo and dll_dac with the line's current on vreg and the replica branch's share on vrep, taken at fine 32 (dllbench/regulator.py). loop.locked is 1 when the settling run reaches LOCKED and holds it to the end, the whole IP shows a threshold pair, the preset errors of each sign give the right BBPD decision, and the divider counts 8 reference edges a logic clock.

## Results

Every figure below is from the schematic; no block is drawn. "CI" is the run of .ci/run in a clean clone of the commit before this README was filled (the same circuits and benches, except that its loop bench still moved the whole-IP codes toward zero error, three moves at most, see doc/notes/loop-bbpd-threshold.md). It took 6,084 s. Its loop bench at tt ran out of its 100 minutes in the third move, so the tt loop figures below are read from that run's logs and the bench's own analysis code, not from the sign-off report. The loop figures at ss are the sign-off's.

| row of the specification | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 3.2 | 2.57 | 2.50 | failed | CI, line bench | open: ff stops at the regulator's operating point |
| range_high (GHz) | at least 4.8 | 8.21 | 7.26 | failed | CI, line bench | open, as range_low |
| band_overlap (%) | at least 10 | 52.5 | 36.1 | failed | CI, line bench | open, as range_low |
| fine_step (ps) | at most 1.5 | 7.87 | 2.58 | failed | CI, line bench | not met; the figure is a measurement fault, see below |
| lock_typical | 1 | 0 | | | CI logs, loop bench | not met: the dither codes do not bracket the whole IP's BBPD threshold |
| lock_corners | 1 | 0 | 0 | failed | CI, loop bench | not met, as lock_typical; ff stops at the regulator's operating point |
| static_phase_error (ps) | at most 4 | not valid | not valid | failed | CI, loop bench | open: no figure until the dither brackets the threshold, which sits near -4 ps at tt |
| model_agreement (%) | at most 20 | 52.4 | 50.0 | failed | CI, loop bench | not met: the model settles in 213 and 220 ns against 140 and 147 ns |
| power (mW) | at most 20 | 3.93 | (3.49) | | CI logs, loop bench (whole IP, first code) | met at tt |
| logic_bench (failures) | 0 | 0 of 18 | | | CI, logic bench | met |
| logic_reset (unknown outputs) | 0 | 0 | | | CI, logic bench | met |
| lock_time (µs) | at most 2 | | | | | open: the model bench is not built; on typical parameters the logic bench's worst cold start is 0.651 µs (model) |
| every other row | | | | | | not built yet, see signoff/pending |

Other figures of the same CI run:

| figure | tt | ss | run |
|---|---|---|---|
| settling run: LOCKED after reset (ns), dither span (codes) | 183.9, 2 | 190.6, 2 | CI, loop bench |
| settling time of the 6-LSB step: settling run / model (ns) | 140 / 213 | 147 / 220 | CI, loop bench (model on the same fit) |
| fit: lock band, fine code, LSB (ps) | 8, 24, 0.52 | 8, 18, 0.46 | CI, loop bench (whole IP at fine 0 and 63) |
| fit: vreg (V), line current (mA), slope against vreg (1/V) | 0.606, 0.878, +0.38 | 0.607, 0.723, -0.38 | CI, loop bench |
| whole IP at the dither codes: tap 8 from one period (ps), BBPD early share | -1.88 and -1.82, 0 and 0 | -1.29 and -0.45, 0 and 0 | CI, loop bench |
| whole IP at the dither centre -6 and +6: tap 8 (ps), early share | -5.33 (1.0), +2.04 (0) | -3.50 (0), +2.61 (0) | CI, loop bench |
| whole IP: divider count, vreg (V) | 8, 0.606 | 8, 0.610 | CI, loop bench |
| vreg under the line at 3.2 / 4.8 GHz (V) | 0.608 / 0.605 | 0.602 / 0.599 | CI, line bench |
| stage delays at 4.8 GHz, coarse 8, fine 32, stages 1 to 8 (ps) | 19.6, 26.4, 26.7, 27.8, 25.2, 26.7, 26.8, 28.2 | 19.5, 26.8, 27.2, 28.0, 26.3, 27.1, 27.3, 28.2 | CI, line bench |

The regulator bench (`signoff sim signoff/dll.toml ldo --corner C`, run on the regulator's own branch before its flip-flop dummies became dll_tapload) puts the replica branch's current per stage within 0.8% of the line's at every corner at 3.2 and 4.8 GHz (+0.11%, -0.46% and +0.30% at 4.8 GHz at tt, ss and ff), with vreg at 0.604 to 0.607 V (doc/notes/ldo-replica-branch.md).

Stage 1 is still about 7 ps faster than the rest, because tap 0 comes from the clock input at vdd swing (V1 in doc/design_review.rst), so the phase-spacing row can't be met before stage 0 is built. The fine-step figure comes from the bit weights of the slowest lock band, measured in one run that steps the fine code every 0.9 ns while vreg still drifts by 7 mV from its operating point (0.601 to 0.608 V at tt), so the small weights come out wrong (-0.29, 0.09 and 1.63 ps for the three lowest bits at tt) and the largest step derived from them is not the line's. The measured 31 to 32 carry, 1.54 ps at tt and 0.91 ps at ss, is the better figure and still misses at tt.

The settling run's lock transient at tt is in doc/plots/lock_transient.png, made by doc/plots/make_plots.py from that run's settling.txt. The tuning curve (doc/plots/tuning_curve.png) is drawn by the same script from the band lines of the CI run's line bench at tt and ss.

## CPU

CPU seconds of each bench in the CI run, one core a bench-corner run, with the plan's figure. Block benches (bbpd, fld, div8, clkin, spinebuf, ldo) hold no row and are not run by `signoff run`; they are run with `signoff sim`.

| bench | tt | ss | ff | plan (CPU minutes a corner) |
|---|---|---|---|---|
| line | 3,997 | 3,018 | failed (no figure) | 20 to 40 |
| loop | over 6,000 (stopped at 100 minutes) | 5,883 | failed (no figure) | 55 to 65 |
| logic | 28 | | | 2 |

The loop bench's CPU is now set by the settling run (about 20 CPU s and 1,070 points a simulated ns, for about 205 ns) and the whole-IP runs (about 90 CPU s a simulated ns, 11.7 ns each). Without the code moves, which this version leaves out, it ends after its first whole-IP run, which the CI run reached about 80 minutes after the bench started at tt. The line bench costs about 2 CPU minutes for each band run, most of it the 1.8 ns that a regulated run waits for vreg to settle after its start. CI took 6,084 s, set by the loop bench at tt.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, each a hand-written subcircuit with the reason for each size beside the device; dll_line, dll_spine and dll_analog are assemblies |
| rtl/ | the controller dll_ctrl and its synchroniser |
| model/ | the loop's time-domain model, edge by edge, with its fit and the comparison with the settling run (doc/model.md) |
| benches/ | the line and loop benches and the logic bench (command benches), block benches in benches/blocks/, the d_cosim harness in benches/cosim/ |
| dllbench/ | measurement and deck-building code shared by the benches, and the script that makes the kit cells' capacitance-only netlists |
| tests/ | pytest tests of the measurement code and the model; tests/logic/ holds the Icarus reset test, the SystemVerilog loop bench and the cocotb cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the controller's and the model's descriptions, one note for each design failure met, and the plots |

## Use

The tools are on the machine: ngspice 45, Icarus Verilog, Yosys and `signoff`. Python packages come from requirements.txt, which `make` installs before the targets that need them.

| command | what it does |
|---|---|
| `make loop` | the main job: the closed-loop bench at the typical corner (`CORNER=ss` or `ff` for the others), about 80 minutes at tt |
| `make test` | the pytest tests, the cocotb cases and the SystemVerilog logic benches |
| `make all` | compiles and synthesises the RTL and makes the kit cells' netlists under build/ |
| `signoff run signoff/dll.toml` | the whole sign-off, every bench that a row needs at every corner |
| `signoff sim signoff/dll.toml NAME --corner C` | one bench at one corner, including the block benches bbpd, fld, div8, clkin, spinebuf and ldo |

CI (.ci/run) installs the Python packages, runs `make all` and `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

The kit's standard cells are post-layout netlists whose resistor networks quadruple the equations. `make all` writes a copy of each cell that the benches use with every resistor shorted and every capacitance kept (dllbench/kitcells.py, into build/kitcells/), and signoff/dll.toml names it by the cell's `netlist` key. tests/test_kitcells.py runs both netlists in ngspice: an inverter pair moves from 8.72 to 8.62 ps and a DFFHQNx1's clock-to-Q from 38.76 to 38.47 ps at tt.

## Open items

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in signoff/pending.
