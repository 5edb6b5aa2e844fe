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

Every figure below is from the schematic; no block is drawn. "CI" is the run of .ci/run with CI=true in a fresh clone of commit 28b769b (8 cores), whose loop bench at ss and ff was still inside its 98-minute limit when this README was written (its sign-off verdict and total time are not recorded here; the run before it took 121 minutes and ended SIGNOFF OPEN). Its line and logic figures are the same as those of the run before it (commit e1d3d0b, 121 minutes, loop bench limited to 120 minutes), to the last digit printed. The loop figures at tt are read from this run's loop command log (locked 1, static phase error 1.31 ps, power 4.058 mW, cpu_s 5,019), the same as in the run before it. The loop bench's limit is now 98 minutes, so that CI fits its 120; ss and ff run out of it. "Design run" names a `signoff sim` of one bench at one corner.

| row of the specification | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 3.2 | 2.55 | 2.47 | failed | CI, line bench | open: ff stops at the regulator's operating point |
| range_high (GHz) | at least 4.8 | 7.88 | 6.98 | failed | CI, line bench | open, as range_low |
| band_overlap (%) | at least 10 | 52.4 | 43.7 | failed | CI, line bench | open, as range_low |
| fine_step (ps) | at most 1.5 | 8.15 | 2.15 | failed | CI, line bench | not met; the figure is a measurement fault (B14) |
| lock_typical | 1 | 1 | | | CI, loop bench | met |
| lock_corners | 1 | 1 | no figure | no figure | CI, loop bench | not met: at ss the fit sits about ten codes off the transistors; ss and ff ran out of the bench's time limit |
| static_phase_error (ps) | at most 4 | 1.31 | no figure | no figure | CI, loop bench (whole IP at the threshold pair) | met at tt; open at ss and ff, as lock_corners |
| model_agreement (%) | at most 20 | 153.8 | no figure | no figure | CI, loop bench | not met: the model's BBPD offset is still its default |
| power (mW) | at most 20 | 4.06 | | | CI, loop bench (whole IP, first code) | met |
| logic_bench (failures) | 0 | 0 of 18 | | | CI, logic bench | met |
| logic_reset (unknown outputs) | 0 | 0 | | | CI, logic bench | met |
| lock_time (µs) | at most 2 | | | | | open: the model bench is not built; on typical parameters the logic bench's worst cold start is 0.651 µs (model) |
| every other row | | | | | | not built yet, see signoff/pending |

Other figures of the same CI run (loop bench at 4.8 GHz):

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| fit: lock band, fitted lock fine code, LSB (ps) | 8, 14, 0.538 | | | CI, loop bench |
| fit: vreg (V), line current (mA), slope against vreg (1/V) | 0.606, 0.975, +0.29 | | | CI, loop bench |
| settling run: LOCKED after reset (ns), dither codes | 130.6, fine 19/20 | 197.2, fine 35/36 (coarse 9) | 143.9, fine 18/19 (coarse 7) | CI, loop bench (ss and ff read from the run's settling.txt with the bench's analysis code) |
| whole IP, tap 8 from one period (ps) and BBPD vote by fine code | 18: +0.87 early; 19: +1.75 late; 20: +2.45 late; 21: +3.04 late | 34: +6.19, 35: +6.90, 36: +6.79, 37: +7.95, all late | 17: -1.15, 18: -0.91, 19: +0.59 (0.8 early), 20: +0.63, all early | CI, loop bench (ss and ff read from ip0's ip.txt with the bench's analysis code) |
| transistors' threshold pair, shift from the dither (codes) | 18/19, -1 | not found in ip0 | not found in ip0 | CI, loop bench |
| settling time of the 6-LSB step: settling run / model (ns) | 86.7 / 220 | | | CI, loop bench |
| whole IP: divider count, vreg (V), power (mW) | 8, 0.606, 4.06 | 8, 0.606, 3.62 | 8, 0.606, 4.82 | CI, loop bench |
| vreg under the line at 3.2 / 4.8 GHz (V) | 0.609 / 0.605 | 0.602 / 0.598 | | CI, line bench |
| stage delays at 4.8 GHz, coarse 8, fine 32, stages 0 to 8 (ps) | 19.94; 25.74, 26.85, 28.10, 25.50, 25.85, 27.09, 28.19, 25.74 | 18.81; 25.63, 26.27, 26.99, 25.61, 25.64, 26.31, 26.99, 25.68 | | CI, line bench |
| BBPD threshold, tap 8 after tap 0 (ps), 3.2 / 4.8 GHz | +1.27 / +1.25 | +2.22 / +1.80 | +1.10 / +0.88 | design runs, bbpd bench |

Stage 1 now sits among stages 2 to 8 (V1); the spacing still repeats every four stages by up to 2.7 ps at tt, which the mismatch bench's seed 0 will measure against the row. At tt the settling run dithered on fine 19 and 20 and the whole IP's BBPD turned between 18 and 19, one code away, which the bench finds by holding the codes either side of the dither; the static phase error of 1.31 ps is the mean there and sits on the BBPD's own offset (+1.25 ps in the BBPD bench). At ss the settling run locked ten codes from where the transistors would, so the behavioural fit at ss is wrong by about 5 ps, and the loop bench ran out of its time looking further; at ff the threshold lay just above the codes of ip0 and the further run was cut by the time limit.

The BBPD bench (benches/bbpd.py, `signoff sim signoff/dll.toml bbpd --corner C`) drives the detector as dll_analog does: two copies of the clock input, each driving a line stage on the regulator and the DAC, one with its source edges moved by a skew swept from -4 to +6 ps and back in 0.25 ps steps, both through dll_refbuf into dll_bbpd. Its hysteresis was under 0.51 ps at every corner. The FLD bench (benches/fld.py) is built the same way, with refc from the clock input and taps 1, 2 and 4 from line stages whose clocks are delayed by k D/8. Its design runs at 3.2 GHz (tt, ss and ff) turned from too short to the window near D/T 0.88 to 0.96 and read too short above 1.79 to 1.84, and the bench fails its own check there: it holds refc's advance at coarse 8's while D comes from the source delays, whereas in the IP the advance scales with the code. refc runs ahead of tap 0 by stage 0's delay, about three quarters of a stage, so the window's edges move (B17, doc/notes/fld-window-advance.md).

The fine-step figure comes from the bit weights of the slowest lock band, measured in one run that steps the fine code every 0.9 ns while vreg still drifts from its operating point, so the small weights come out wrong and the largest step derived from them is not the line's.

The regulator bench (`signoff sim signoff/dll.toml ldo --corner C`, run before stage 0 was added and before its flip-flop dummies became dll_tapload) put the replica branch's current per stage within 0.8% of the line's at every corner at 3.2 and 4.8 GHz, with vreg at 0.604 to 0.607 V (doc/notes/ldo-replica-branch.md); it has not been run since stage 0 changed the pass ratio to 10/3.

The plots in doc/plots/ (lock transient of the settling run at tt, tuning curves of every band at tt and ss, with the band ends in bands.csv) are made by doc/plots/make_plots.py from this CI run's settling.txt and line bench logs.

## CPU

CPU seconds of each bench in the CI run, one core a bench-corner run, with the plan's figure. Block benches hold no row and are not run by `signoff run`; they are run with `signoff sim`.

| bench | tt | ss | ff | plan (CPU minutes a corner) |
|---|---|---|---|---|
| line | 4,016 | 3,126 | failed at coarse 9 (no figure) | 20 to 40 |
| loop | 5,019 | stopped at 98 minutes | stopped at 98 minutes | 55 to 65 |
| logic | 29.8 | | | 2 |
| bbpd (design runs) | 1,199 | 1,266 | 1,318 | |

The loop bench's CPU is set by the settling run (about 60 CPU minutes at tt for 150 ns, 85 at ss for 217 ns) and the whole-IP runs (about 17 CPU minutes for 11.7 ns at tt). At ss and ff the first whole-IP run found no threshold and the further run did not end within the bench's time limit. The line bench costs about 2 CPU minutes for each band run. CI is set by the loop bench's time limit at ss and ff: 121 minutes with a 120-minute limit, so the limit is now 98 minutes and CI should take about 100 (not yet measured to the end).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, each a hand-written subcircuit with the reason for each size beside the device; dll_line, dll_spine and dll_analog are assemblies |
| rtl/ | the controller dll_ctrl and its synchroniser |
| model/ | the loop's time-domain model, edge by edge, with its fit and the comparison with the settling run (doc/model.md) |
| benches/ | the line, loop and model benches, the logic bench, and the BBPD, FLD, clkin and spinebuf block benches (command benches); the div8 and regulator decks in benches/blocks/; the d_cosim harness in benches/cosim/ |
| dllbench/ | measurement and deck-building code shared by the benches, and the script that makes the kit cells' capacitance-only netlists |
| tests/ | pytest tests of the measurement code and the model; tests/logic/ holds the Icarus reset test, the SystemVerilog loop bench and the cocotb cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the controller's and the model's descriptions, one note for each design failure met, and the plots |

## Use

The tools are on the machine: ngspice 45, Icarus Verilog, Yosys and `signoff`. Python packages come from requirements.txt, which `make` installs before the targets that need them.

| command | what it does |
|---|---|
| `make loop` | the main job: the closed-loop bench at the typical corner (`CORNER=ss` or `ff` for the others), about 90 minutes at tt |
| `make test` | the pytest tests, the cocotb cases and the SystemVerilog logic benches |
| `make all` | compiles and synthesises the RTL and makes the kit cells' netlists under build/ |
| `signoff run signoff/dll.toml` | the whole sign-off, every bench that a row needs at every corner |
| `signoff sim signoff/dll.toml NAME --corner C` | one bench at one corner, including the block benches bbpd, fld, clkin, spinebuf (command benches in benches/), div8 and ldo (decks in benches/blocks/) |

CI (.ci/run) installs the Python packages, runs `make all` and `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

The kit's standard cells are post-layout netlists whose resistor networks quadruple the equations. `make all` writes a copy of each cell that the benches use with every resistor shorted and every capacitance kept (dllbench/kitcells.py, into build/kitcells/), and signoff/dll.toml names it by the cell's `netlist` key. tests/test_kitcells.py runs both netlists in ngspice: an inverter pair moves from 8.72 to 8.62 ps and a DFFHQNx1's clock-to-Q from 38.76 to 38.47 ps at tt.

## Open items

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in signoff/pending.
