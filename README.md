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
2. The settling run has a behavioural line fitted to those runs (delay, slope against vreg and supply current) and behavioural dividers, with the clock input, code drivers, DAC, regulator, BBPD and false-lock samplers on transistors, and the RTL inside ngspice through d_cosim and Icarus. It starts from reset, goes through START with a warm start 6 fine codes long, and ends 20 ns after LOCKED (220 ns at most). After the whole-IP runs, the model runs the same warm start through the same harness on the same fit, with its BBPD offset where the whole IP's detector turns, and loop.model_error_pct compares the two settling times.
3. The whole-IP run puts every analog block on transistors, with the spine and the lanes' loads. It holds each code that the settling run dithered on and the codes either side, for at least ten reference cycles each; where all of them vote the same way, a second run holds two more codes in the direction of the votes. The transistors' threshold is the neighbouring pair of codes where the BBPD's votes turn from early to late, and the static phase error is the mean of tap 8 against tap 0 plus one period at that pair, weighted by the settling run's hold times when the pair is its dither. The fit's runs at fine 0 and 63 of the lock band are the preset errors of each sign.

Every run with the regulator starts from its loaded operating point, a DC solution of dll_ldo and dll_dac with the line's current on vreg and the replica branch's share on vrep, taken at fine 32 (dllbench/regulator.py). loop.locked is 1 when the settling run reaches LOCKED and holds it to the end, the whole IP shows a threshold pair, the preset errors of each sign give the right BBPD decision, and the divider counts 8 reference edges a logic clock.

## Results

Every figure below is from the schematic; no block is drawn. "CI" is the run of .ci/run with CI=true and an empty HOME in a fresh clone of commit eb9df88 (8 cores, 93 minutes). It ended SIGNOFF FAIL on four rows of signoff/pending (range_low, range_high, band_overlap and lock_time) that it met, because the sign-off fails a pending row under which nothing fails; those rows are removed since, and every other row it failed stands on the pending list. CI has not been run again since that change. "Design run" names a `signoff sim` of one bench at one corner.

| row of the specification | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 3.2 | 2.55 | 2.47 | 2.77 | CI, line bench | met |
| range_high (GHz) | at least 4.8 | 7.88 | 6.98 | 8.66 | CI, line bench | met |
| band_overlap (%) | at least 10 | 52.4 | 43.7 | 67.0 | CI, line bench | met |
| fine_step (ps) | at most 1.5 | 1.19 | 0.78 | 1.82 | CI, line bench (31 to 32 carry of the slowest lock band) | met at tt and ss; not met at ff (band 0) |
| lock_typical | 1 | 1 | | | CI, loop bench | met |
| lock_corners | 1 | 1 | 0 | 1 | CI, loop bench | not met at ss: the settling deck's BBPD turns late on its behavioural tap 8 (B18) |
| static_phase_error (ps) | at most 4 | 1.31 | no figure | 1.39 | CI, loop bench (whole IP at the threshold pair) | met at tt and ff; open at ss |
| model_agreement (%) | at most 20 | 123.1 | 30.4 | 93.3 | CI, loop bench (settling run and model) | not met (B18, B19) |
| lock_time (µs) | at most 2 | 0.928 | 1.108 | 0.688 | CI, model bench (model fitted to block runs, with the RTL) | met |
| power (mW) | at most 20 | 4.06 | | | CI, loop bench (whole IP, first code) | met |
| logic_bench (failures) | 0 | 0 of 18 | | | CI, logic bench | met |
| logic_reset (unknown outputs) | 0 | 0 | | | CI, logic bench | met |
| every other row | | | | | | not built yet, see signoff/pending |

Other figures of the same CI run (loop bench at 4.8 GHz unless named):

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| fit: lock band, fitted lock fine code, LSB (ps) | 8, 14, 0.538 | 9, 19, 0.457 | 7, 15, 0.669 | CI, loop bench |
| fit: vreg (V), line current (mA), slope against vreg (1/V) | 0.606, 0.975, +0.29 | 0.607, 0.796, -0.66 | 0.607, 1.262, +1.28 | CI, loop bench |
| settling run: LOCKED after reset (ns), dither codes | 130.6, fine 19/20 | 197.2, fine 35/36 | 143.9, fine 18/19 | CI, loop bench |
| whole IP, tap 8 from one period (ps) by fine code, BBPD vote | 18: +0.87 early; 19: +1.75, 20: +2.45, 21: +3.04 late | 32: +4.74 to 37: +7.95, all late | 17: -1.15, 18: -0.91, 19: +0.59, 20: +0.63 early; 21: +2.14, 22: +2.06 late | CI, loop bench |
| transistors' threshold pair, shift from the dither (codes) | 18/19, -1 | not found | 20/21, +2 | CI, loop bench |
| settling time of the 6-LSB step: settling run / model (ns) | 86.7 / 193.3 | 153.3 / 200 | 100 / 193.3 | CI, loop bench |
| whole IP: divider count, vreg (V), power (mW) | 8, 0.606, 4.06 | 8, 0.610, 3.62 | 8, 0.606, 4.82 | CI, loop bench |
| vreg under the line at 3.2 / 4.8 GHz (V) | 0.609 / 0.605 | 0.602 / 0.598 | 0.614 / 0.609 | CI, line bench |
| stage delays at 4.8 GHz, coarse 8, fine 32, stages 0 to 8 (ps) | 19.94; 25.74, 26.85, 28.10, 25.50, 25.85, 27.09, 28.19, 25.74 | 18.81; 25.63, 26.27, 26.99, 25.61, 25.64, 26.31, 26.99, 25.68 | 19.35; 24.91, 26.24, 27.36, 23.99, 24.79, 26.16, 27.31, 23.98 | CI, line bench |
| fine step: the six carries of the slowest lock band, 0-1 to 31-32 (ps) | band 1: 0.90, 0.90, 0.84, 0.80, 0.89, 1.19 | band 2: 0.62, 0.67, 0.68, 0.66, 0.72, 0.78 | band 0: 1.13, 0.96, 1.22, 0.87, 1.18, 1.82 | CI, line bench |
| model fit: BBPD offset / window (ps), regulator time constant (ns), vreg slope (1/V) | +1.25 / 0.52, 0.30, +0.83 | +1.80 / 0.75, 0.93, +0.08 | +0.99 / 0.27, 0.17, +1.41 | CI, model bench |
| cold-start lock time at 3.2 / 4.0 / 4.8 GHz (µs) | 0.928 / 0.635 / 0.526 | 1.108 / 0.779 / 0.559 | 0.688 / 0.611 / 0.446 | CI, model bench (model) |
| BBPD threshold, tap 8 after tap 0 (ps), 3.2 / 4.8 GHz | +1.27 / +1.25 | +2.22 / +1.80 | +1.10 / +0.88 | design runs, bbpd bench |

Stage 1 sits among stages 2 to 8 (V1); the spacing still repeats every four stages by up to 2.7 ps at tt and 3.4 ps at ff, which the mismatch bench's seed 0 will measure against the row. At tt the settling run dithered on fine 19 and 20 and the whole IP's BBPD turned between 18 and 19, and at ff it dithered on 18 and 19 with the whole IP turning between 20 and 21; the bench finds each pair by holding the codes either side of the dither and, at ff, two more in the direction of the votes. The static phase error is the mean of tap 8 there and sits on the BBPD's own offset (+1.25 ps at tt and +0.88 to +0.99 ps at ff in the BBPD and model benches). At ss the settling run locked ten codes from where the transistors would. Read against the whole IP at the same codes, the behavioural line put tap 8 within about 1 ps of the transistors, but the settling deck's BBPD turned near +6.2 ps at ss (+2.3 ps at tt) on the behavioural tap 8, whose edges are unlike a DCVSL tap's, against +1.80 ps in the BBPD bench (B18, doc/notes/loop-settling-tap8-edges.md). A settling deck with stage 8 on transistors ran out of the loop bench's time at tt and ss in design runs and was taken back. At ss the further whole-IP run held fines 32 and 33, still late (+4.74 and +5.88 ps), so no pair was found.

The fine step comes from the six carries of the slowest lock band (0 to 1, 1 to 2, 3 to 4, 7 to 8, 15 to 16 and 31 to 32), each measured against the code below on either side in one run, so that vreg's drift cancels; every step of a binary bank is one of them. In CI the largest is the 31 to 32 carry everywhere: 1.19 ps at tt (band 1), 0.78 ps at ss (band 2) and 1.82 ps at ff, where band 0 is a lock band with an average step of 1.09 ps and its MSB runs 1.7 ps over the sum of the lower bits. Each edge on its own steps about twice as far as the mean, because the bank's one-fin LSB sits on one output side (B20, weights design runs).

The BBPD bench (benches/bbpd.py, `signoff sim signoff/dll.toml bbpd --corner C`) drives the detector as dll_analog does: two copies of the clock input, each driving a line stage on the regulator and the DAC, one with its source edges moved by a skew swept from -4 to +6 ps and back in 0.25 ps steps, both through dll_refbuf into dll_bbpd. Its hysteresis was under 0.51 ps at every corner.

The FLD bench (benches/fld.py) runs each window edge at the coarse code whose delay goes with that edge's D, so refc's advance over tap 0 scales as in the IP, and pairs each cycle's taps with the refc edge that samples them. In design runs at tt and ss the lower edge lies at D/T 0.83 to 0.94, inside the plan's bounds, but the upper edge does not hold: at 4.8 GHz q5 drops at 1.507 (tt) and 1.516 (ss), before q3 rises at 1.485 and 1.609, so at ss the FLD reads "too short" just above its window, and at 3.2 GHz the upper turn lies at 1.46 to 1.57. The samplers read single-ended taps, whose high phase they see about 20 ps short, and sample 14 to 18 ps after refc. The bench fails its own check, as it should, and the proposed change is to clock the FLD from tap 0 through buffers matched like dll_refbuf's and sample taps 2, 3 and 5 (B17, doc/notes/fld-window-advance.md).

The clkin and spinebuf benches (benches/clkin.py and benches/spinebuf.py) now take the forwarded clock through the source inverters and hang the whole line on dll_ldo and dll_dac, with refp/refn loaded by stage 0 and the regulator's replica branch and refc by the FLD and the divider. In design runs at 4.8 GHz and coarse 8 refc runs 25.8, 27.1 and 24.0 ps ahead of tap 0 at tt, ss and ff, about one stage (stage 1 took 26.5, 27.2 and 25.2 ps), where the model still takes 0.76 of a stage. The spine's lane delay is 69.5, 96.7 and 51.4 ps with its lane duty cycle at 49.6 to 49.7%.

The regulator bench (`signoff sim signoff/dll.toml ldo --corner C`, design runs) puts the replica branch's current per stage within 0.1% (tt), 1.0% (ss) and 0.5% (ff) of the line's at 3.2 and 4.8 GHz under the whole IP's load, with vreg at 0.604 to 0.607 V. Its deck had divided the pass device's current by nine stages since stage 0 was added; it now divides by ten.

The model bench (benches/model_bench.py) measures the band ends for 3.2, 4.0 and 4.8 GHz on the regulator, the vreg slope, the regulator's response to a step of vref and the BBPD's offset and window at 4.8 GHz, fits the model to them and runs the controller's cold starts on it. In CI the worst cold start took 0.928 µs at tt, 1.108 µs at ss and 0.688 µs at ff, each at 3.2 GHz (model with the RTL). It does not measure the bit weights yet, so the fit takes them binary.

The plots in doc/plots/ (lock transient of the settling run at tt, tuning curves of every band measured at tt, ss and ff, with the band ends in bands.csv) are made by doc/plots/make_plots.py from the settling.txt and line bench logs of the CI run of eb9df88.

## CPU

CPU seconds of each bench in the CI run, one core a bench-corner run, with the plan's figure. Block benches hold no row and are not run by `signoff run`; they are run with `signoff sim`.

| bench | tt | ss | ff | plan (CPU minutes a corner) |
|---|---|---|---|---|
| line | 3,318 | 3,244 | 3,735 | 20 to 40 |
| loop | 3,899 | 5,494 | 4,973 | 55 to 65 |
| model | 1,549 | 1,508 | 1,994 | |
| logic | 31.6 | | | 2 |
| bbpd (design runs) | 1,199 | 1,266 | 1,318 | |
| fld (design runs) | 2,187 | 1,805 | | |
| clkin (design runs) | 327 | 217 | 474 | |
| spinebuf (design runs) | 677 | 651 | 716 | |

CI took 93 minutes on 8 cores. The loop bench's CPU is set by the settling run (about 50 CPU minutes at tt for 150 ns) and the whole-IP runs (about 17 CPU minutes for 11.7 ns at tt); the regulator's operating point now costs seconds where the old attempts took up to 8 minutes at a code. The line bench costs about 2 CPU minutes for each band run and about 20 for the carries. The model bench spends about half its time on the band ends, and the rest on the regulator's step and the BBPD's sweep.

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
| `make loop` | the main job: the closed-loop bench at the typical corner (`CORNER=ss` or `ff` for the others), about 65 CPU minutes at tt |
| `make test` | the pytest tests, the cocotb cases and the SystemVerilog logic benches |
| `make all` | compiles and synthesises the RTL and makes the kit cells' netlists under build/ |
| `signoff run signoff/dll.toml` | the whole sign-off, every bench that a row needs at every corner |
| `signoff sim signoff/dll.toml NAME --corner C` | one bench at one corner, including the block benches bbpd, fld, clkin, spinebuf (command benches in benches/), div8 and ldo (decks in benches/blocks/) |

CI (.ci/run) installs the Python packages, runs `make all` and `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

The kit's standard cells are post-layout netlists whose resistor networks quadruple the equations. `make all` writes a copy of each cell that the benches use with every resistor shorted and every capacitance kept (dllbench/kitcells.py, into build/kitcells/), and signoff/dll.toml names it by the cell's `netlist` key. tests/test_kitcells.py runs both netlists in ngspice: an inverter pair moves from 8.72 to 8.62 ps and a DFFHQNx1's clock-to-Q from 38.76 to 38.47 ps at tt.

## Open items

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in signoff/pending.
