# geolanephase receive-clock DLL

This is the receive-clock DLL of a four-lane forwarded-clock receiver for a radiation-tolerant payload chip, designed at transistor level on the ASAP7 LVT models. An eight-stage line of SET-hardened DCVSL cells is locked to one period of the forwarded clock (3.2 to 4.8 GHz), so its taps give eight phases 45° apart, which a spine of cross-coupled buffers carries to the four lanes. The line runs from its own LDO at 0.60 V. A bang-bang detector, a false-lock detector and a divide-by-8 feed a SystemVerilog controller, which searches the coarse code (a 5-bit tail-current DAC) and then tracks with the fine code (a 6-bit switched-capacitor bank on every stage).

```
 ck_p/ck_n ─► dll_clkin ─┬─► stage0 ─► stage1 ─► … ─► stage8 ─┬─► stage9 (load only)
                         │   │ tap 0   ▲ vbn (dll_dac) ▲ fine  ├─► dll_spine ─► lanes 0..3 (8 phases each)
                         │   ▼                                 ▼ tap 8
                         │  dll_detect: two tap buffers (dll_tapbuf) on every tap 0 to 8
                         │   ├─► tap 0, tap 8 (dll_refbuf) ─► dll_bbpd ─► early
                         │   ├─► tap 0 clocks, taps 2, 3, 5 data ─► dll_fld ─► q2 q3 q5
                         │   └─► tap 8 ─► dll_act (÷ 64) ─► act
                         └─► refc ─► dll_div8 ─► lclk ─► dll_ctrl (RTL) ─► coarse[4:0], fine[5:0], ldo_en, dac_en
 vref, iref ─► dll_ldo (replica branch on refp/refn at the live fine code) ─► vreg 0.60 V for stages 0 to 9
```
The delay cell is the SET-hardened cell of "A Single-Event-Hardened Scheme for Ring Oscillator Applied to Radiation-Resistant PLL Microsystems" (Section 3): a DCVSL pair with cross-coupled PMOS loads, two added cross-coupled NMOS latch devices and an NMOS tail on vbn. Stage 0 turns the clock input's full-swing edges into the line's own edges, so stage 1 sees the same input as the stages after it, and tap 0 is its output. Stage 9 is a live line stage that loads tap 8 as every stage loads the tap before it. The fine bank's one-fin LSB sits on outp in the even stages and on outn in the odd ones, so both edges of tap 8 step alike.

Every detector input is a tap through one kind of buffer, dll_tapbuf: a pull-down pair on the tap's p and n sides with cross-coupled PMOS loads, which switches where the pair crosses, and an inverter to full swing on vdd from each side. dll_detect holds all of them, so every tap from 0 to 8 carries exactly two buffer inputs (a buffer with open outputs where a tap has fewer detectors). The BBPD compares tap 8 with tap 0 through dll_refbuf, two such buffers with identical loads. The FLD is clocked by tap 0 through a third and samples taps 2, 3 and 5, each data input taking the buffer output that rises when its tap falls, so clock and data arrive on the same kind of edge and the plan's table holds with no advance term. act divides tap 8 from a buffer output. refc stays at the clock input and clocks only the divider, so lclk runs from reset whatever vreg and vbn do. The regulator's replica branch repeats the line on its own supply node: a copy of stage 0 on the clock input's outputs, a replica stage with its fine bank at the live code and a live next stage, so the main pass device carries the line's current at the replica's voltage.

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs on the machine (`signoff help`). Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, with its reason. The configuration is signoff/dll.toml, which includes the locked limits in signoff/dll.limits.toml.

## How the loop is checked

The closed loop of the whole IP is about 1,900 devices and reaches LOCKED 130 to 200 ns after a warm start, so a transistor run through lock would take hours a corner. The loop bench (benches/loop.py) makes three kinds of run at each corner, all at 4.8 GHz, as the plan's two-run form asks.

1. Fit runs. The lock band is the band whose middle lies nearest one period on the line's guesses for the corner (the line bench's band ends from CI, in dllbench/line.py). Runs of the line deck (with its clock input, DAC, tap buffers, spine inputs and the taps' wire, vreg from a source) give the band step, the line's current and its slope against vreg (a second run at 0.57 V). Fine 0 and 63 of that band are then measured on the whole IP, regulator in, so the fit sees the taps and the regulator exactly as the transistor runs will.
2. The whole-IP run puts every analog block on transistors. In place of dll_spine it hangs every trunk buffer with its trunk and only phase 1's four lanes and their loads, on supply sources of their own, and counts their power eight times: the lanes do not reach back to the taps (every tap edge within 0.002 ps of the full spine at tt, ss and ff, doc/notes/line-deck-tap-wire.md), and the stand-in costs about 40% less CPU (doc/notes/loop-whole-ip-spine.md). It holds the seven codes from 4 to 10 above the fit's lock code, for at least ten reference cycles each, the lowest first and also while vreg settles; where all of them vote the same way, up to two more runs hold three codes each in the direction of the votes. The transistors' threshold is the neighbouring pair of codes where the BBPD's votes turn from early to late.
3. The settling run has a behavioural line fitted to those runs (delay, slope against vreg and supply current) and behavioural dividers, with the clock input, stage 0, code drivers, DAC, regulator, tap buffers, BBPD and false-lock samplers on transistors, and the RTL inside ngspice through d_cosim and Icarus. Its detector sees a behavioural tap 8 and turns at another error than the whole IP's (B18), so a run of the deck's front end at fixed codes, every other code for ten codes each side of the whole IP's pair, finds the error where the deck's votes turn (going on beyond those codes where every vote agrees), and the behavioural line is scaled so that the deck turns at the whole IP's pair; a second run at every code round the pair checks it and moves the scale once more where the deck still turns beside the pair (attempt 4 in doc/notes/loop-settling-tap8-edges.md). The run starts from reset, goes through START with a warm start 6 fine codes above that pair, and ends 20 ns after LOCKED (220 ns at most). The controller's harness writes its state, codes, lock flag and the BBPD's vote to a trace file at every lclk cycle, which the bench reads. Any code the settling run held after LOCKED that the whole IP has not run yet runs then. The static phase error is the mean of tap 8 against tap 0 plus one period at the whole IP's pair, weighted by the settling run's hold times when the pair is its dither. The fit's runs at fine 0 and 63 of the lock band are the preset errors of each sign. The model runs the same warm start through the same harness on the same fit, with its BBPD offset where the whole IP's detector turns, and loop.model_error_pct compares the two settling times.

Every run with the regulator starts from its loaded operating point, a DC solution of dll_ldo and dll_dac with the line's current on vreg and the replica branch's share on vrep, taken at fine 32 (dllbench/regulator.py). loop.locked is 1 when the settling run reaches LOCKED and holds it to the end, the whole IP shows a threshold pair, the preset errors of each sign give the right BBPD decision, and the divider counts 8 reference edges a logic clock.

The settling deck can also hold stage 8 on transistors, driven by the behavioural tap 7 and loaded as in the line (`"stage8"` in the settling setup, dllbench/settling.py). The BBPD then sees line-stage edges on both inputs, and the deck's own front end, run at fixed codes before the settling run, sets the behavioural part's scale and finds the pair of codes where the deck's detector turns, so the warm start is 6 LSB above it. That deck costs about twice what the loop bench can spend on its settling run, so CI still runs the behavioural tap 8 (see Results).

## Results

Every figure below is from the schematic; no block is drawn. "CI" is the run of .ci/run with CI=true and an empty HOME in a fresh clone of commit 89eda6c (8 cores, 92 minutes), the first with the FLD on tap 0, the two-buffer tap loads and the fine bank's alternating LSB. It ended SIGNOFF FAIL on three rows that are not on the pending list. lock_time had no figure at ss, because the model bench's BBPD sweep ended just short of the detector's turn, which the heavier tap loads moved up (doc/notes/model-bbpd-sweep.md); the sweep was widened after it and the model bench rerun alone at ss (`signoff sim`, "rerun" below). lock_typical and power had no figure, because the loop bench ran out of time. Every other row that the run failed stands on the pending list. The loop bench reached its 90-minute limit at every corner in that run: at tt and ff in its second whole-IP run, at ss after a settling run that never locked. Its figures at tt and ff below come from the same bench code replayed on the decks and outputs that run left, with ngspice run again only where a deck had not finished (the second whole-IP run and the regulator's quick operating point of the fit), marked "CI and replay". The bench needs about 99 minutes at tt, so its limit is now 110. "Design run" names a `signoff sim` of one bench at one corner or a deck run by hand.

| row of the specification | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 3.2 | 2.47 | 2.38 | 2.77 | CI, line bench | met |
| range_high (GHz) | at least 4.8 | 7.43 | 6.56 | 8.32 | CI, line bench | met |
| band_overlap (%) | at least 10 | 51.0 | 42.3 | 63.9 | CI, line bench | met |
| fine_step (ps), largest of either edge and their mean | at most 1.5 | 1.30 | 0.80 | 2.10 | CI, line bench (31 to 32 carry of the slowest lock band) | met at tt and ss; not met at ff (band 0) |
| lock_typical | 1 | 1 | | | CI and replay, loop bench | met (CI stopped the bench at 90 minutes; see below) |
| lock_corners | 1 | 1 | no figure (the trace shows no LOCKED) | 0 | CI and replay, loop bench | not met at ss and ff |
| static_phase_error (ps) | at most 4 | 1.53 | no figure | no figure | CI and replay, loop bench (whole IP at the threshold pair) | met at tt; open at ss and ff |
| model_agreement (%) | at most 20 | 86.7 | no figure | 113.3 | CI and replay, loop bench (settling run and model) | not met |
| lock_time (µs) | at most 2 | 0.908 | 0.748 | 0.715 | CI, model bench (model fitted to block runs, with the RTL); ss from the rerun | met |
| power (mW) | at most 20 | 4.34 | | | CI and replay, loop bench (whole IP at the first code) | met |
| logic_bench (failures) | 0 | 0 of 18 | | | CI, logic bench | met |
| logic_reset (unknown outputs) | 0 | 0 | | | CI, logic bench | met |
| every other row | | | | | | not built yet, see signoff/pending |

Other figures of the same CI run (4.8 GHz unless named):

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| fit: lock band, fitted lock fine code, LSB (ps) | 9, 18, 0.509 | 11 (the trace's coarse code; the stopped bench printed no fit) | 8, 23, 0.591 | CI and replay, loop bench |
| fit: vreg (V), line current (mA), slope against vreg (1/V) | 0.599, 0.973, +0.12 | | 0.602, 1.245, +0.97 | CI and replay, loop bench |
| settling run: warm start, dither codes, LOCKED after reset (ns) | fine 24, 26/27, 143.9 | fine 34, 49/50 at 220 ns, no LOCKED (sign test failed at 204 ns) | fine 29, 26/27, 143.9 | CI, loop bench (controller's trace) |
| whole IP, tap 8 from one period (ps) by fine code, BBPD vote | 23: +0.85, 24: +1.23 early; 25: +1.82 to 28: +3.73 late | not run | 25: -3.41 to 30: -0.19, all early | CI and replay, loop bench |
| transistors' threshold pair, shift from the dither (codes) | 24/25, -2 | | not found | CI and replay, loop bench |
| settling time of the 6-LSB step: settling run / model (ns) | 100 / 186.7 | | 100 / 213.3 | CI and replay, loop bench |
| whole IP: divider count, vreg (V), power (mW) | 8, 0.600, 4.34 | | 8, 0.601, 5.17 | CI and replay, loop bench |
| vreg under the line at 3.2 / 4.8 GHz (V) | 0.601 / 0.600 | 0.604 / 0.604 | 0.606 / 0.603 | CI, line bench |
| stage delays at 4.8 GHz, fine 32, stages 0 to 8 (ps), at the band whose middle lies nearest 208 ps | band 9: 19.49; 25.59, 26.57, 27.48, 25.08, 25.53, 26.60, 27.48, 25.13 | band 10: 18.94; 25.91, 26.40, 27.01, 25.61, 25.75, 26.41, 27.01, 25.63 | band 8: 19.81; 25.26, 26.50, 27.47, 24.18, 25.05, 26.34, 27.39, 24.02 | CI, line bench |
| fine step of the slowest lock band: largest on the rising edge, the falling edge and their mean (ps) | band 1: 1.296, 1.299, 1.297 | 0.799, 0.773, 0.786 | band 0: 1.983, 2.103, 2.043 | CI, line bench |
| model fit: BBPD offset / window (ps), regulator time constant (ns), vreg slope (1/V) | +1.57 / 0.52, 0.33, +0.77 | +1.98 / 0.76, 0.93, +0.01 | +1.13 / 0.69, 0.14, +1.57 | CI, model bench; ss from the rerun |
| cold-start lock time at 3.2 / 4.0 / 4.8 GHz (µs) | 0.908 / 0.611 / 0.566 | 0.748 / 0.707 / 0.572 | 0.688 / 0.715 / 0.552 | CI, model bench (model); ss from the rerun |
| FLD window, lower and upper turn at 3.2 GHz (up / down) | 0.782 / 0.784, 1.298 / 1.316 | 0.778 / 0.761, 1.301 / 1.285 | 0.785 / 0.790, 1.304 / 1.326 | design runs, FLD bench |
| FLD window, lower and upper turn at 4.8 GHz (up / down) | 0.777 / 0.761, 1.277 / 1.264 | 0.765 / 0.746, 1.271 / 1.235 | 0.785 / 0.769, 1.283 / 1.300 | design runs, FLD bench |

The fine bank's one-fin LSB now sits on outp in the even stages and on outn in the odd ones, so the two edges of tap 8 step within a few hundredths of a ps of each other at every carry (band 1 at tt: 0.91, 0.74, 0.90, 0.89, 1.01 and 1.30 ps on the rising edge, 0.83, 0.96, 0.81, 0.93, 1.06 and 1.30 ps on the falling edge), where one edge used to take nearly the whole LSB (2.36 ps on the falling edge at tt). The ff miss is band 0's 31 to 32 carry on both edges, the MSB running about 1.2 ps over the sum of the lower bits; it waits for even coarse band steps (C5, C11). The 31 to 32 carry settles by about 0.2 ps during its second setting, so that figure carries that much uncertainty (doc/notes/line-fine-edges.md).

The FLD is now clocked by tap 0 through a tap buffer and samples taps 2, 3 and 5 through the same buffers. In design runs of the FLD bench both turns of each edge lie within 0.1 of the table's 0.8 and 4/3 at 3.2 and 4.8 GHz at every corner, and every point inside the window reads "window" in both directions. Both edges sit a little low, because the samplers need about 3 ps (tt) to 5 ps (ss) of setup on a rising D, and the tightest case is the upper turn at ss and 4.8 GHz on the way down, 1.235 against a bound of 1.233. The line reaches 4/3 T at 3.2 GHz at no corner, so that edge comes from source-driven taps at coarse 0 and shows the detector, not a state the IP can reach (doc/notes/fld-tap0-clock.md). Every tap now carries two buffer inputs, which lengthens each stage by about 1 ps: stage 0 and stage 1 grew 1.13 and 1.28 ps against 0.38 to 1.39 ps for stages 2 to 8 (line deck design run at tt, coarse 8, fine 32), so neither is slowed against the others. The four-stage pattern of the stage delays (C8) is unchanged: the worst of stages 1 to 8 sits 1.3 ps (tt), 0.8 ps (ss) and 1.8 ps (ff) from their mean.

The settling deck's detector sees tap 8 from the behavioural line in CI, and turns late against the BBPD bench (B18). With stage 8 on transistors (`make loop-stage8`, attempt 3 in doc/notes/loop-settling-tap8-edges.md) the deck's threshold came to +1.24 ps at tt and +1.80 ps at ss, where the BBPD bench had +1.25 and +1.80 ps, and the settling runs locked at 170.5 and 170.6 ns on the pairs where the deck's votes turn (15/16 at tt, 22/23 at ss; design runs before the FLD moved to tap 0). Each settling run cost about 4,900 CPU s against the 2,500 s the loop bench can give it, so that deck stays out of CI. A `make loop-stage8` run at tt with the tap buffers found the deck's threshold between fine 20 and 21 at +1.55 ps (the model bench's BBPD sweep in CI: +1.57 ps) and was stopped once its settling run had begun. The one script for the model and the loop (C9) was built and run at tt, but its loop fitted the line deck, whose taps are loaded lighter than the IP's (about 4 ps at band 8), and lost lock, so it was not landed (doc/notes/model-one-script.md).

The plots in doc/plots/ (lock transient of the settling run at tt, tuning curves of every band measured at tt, ss and ff, with the band ends in bands.csv) are made by doc/plots/make_plots.py from the settling.txt and line bench logs of the CI run of eb9df88, before the tap buffers.

## CPU

CPU seconds of each bench in the CI run, one core a bench-corner run, against the plan's budget. Block benches hold no row and are not run by `signoff run`; they are run with `signoff sim`.

| bench | tt | ss | ff | budget (CPU s a corner) |
|---|---|---|---|---|
| loop | stopped at 90 minutes; about 99 minutes in all | stopped at 90 minutes | stopped at 90 minutes; about 99 minutes in all | 4,200 |
| line | 2,595 | 4,240 | 2,297 | 1,200 |
| model | 2,365 | 2,446 (rerun) | 2,631 | 720 |
| logic | 28.4 | | | 120 |
| fld (design runs) | 2,261 | 2,857 | 3,344 | |

CI took 92 minutes on 8 cores, against the plan's 75 for today's rows (bench-cpu on the pending list). The loop bench's cost is set by its settling run (about 60 CPU minutes at tt for 164 ns, the behavioural line and the transistor blocks at about 22 CPU s a simulated ns) and its whole-IP runs (about 20 CPU minutes). The line bench now runs one regulated transient a pass at about 40 CPU s a simulated ns; its carries (31 settings of about 1 ns) take about half, and at tt and ss a second pass re-ran the bands whose first clocks, guessed from the line before the tap buffers, landed more than 3% from their delays. The two-buffer tap loads cost a line deck 64% more CPU (143 against 87 s for one deck at tt). The model bench spends about half its time on the band ends.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, each a hand-written subcircuit with the reason for each size beside the device; dll_line, dll_spine, dll_detect and dll_analog are assemblies |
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
| `make loop` | the main job: the closed-loop bench at the typical corner (`CORNER=ss` or `ff` for the others), about 100 minutes at tt |
| `make loop-stage8` | the same with stage 8 of the settling deck on transistors, about twice the CPU; it holds no row, so only this target runs it |
| `make test` | the pytest tests, the cocotb cases and the SystemVerilog logic benches |
| `make all` | compiles and synthesises the RTL and makes the kit cells' netlists under build/ |
| `signoff run signoff/dll.toml` | the whole sign-off, every bench that a row needs at every corner |
| `signoff sim signoff/dll.toml NAME --corner C` | one bench at one corner, including the block benches bbpd, fld, clkin, spinebuf (command benches in benches/), div8 and ldo (decks in benches/blocks/) |

`make loop` runs `signoff sim signoff/dll.toml loop --corner $(CORNER)`, which exits non-zero whenever a row misses at that corner, even though the bench ran and printed its figures, so make then ends in an error. Read the figures and the row table above make's error line: when they are printed, the bench ran and the error names a missed row; only a "bench failed" line with no figures means that the bench itself did not run.

CI (.ci/run) installs the Python packages, runs `make all` and `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

The kit's standard cells are post-layout netlists whose resistor networks quadruple the equations. `make all` writes a copy of each cell that the benches use with every resistor shorted and every capacitance kept (dllbench/kitcells.py, into build/kitcells/), and signoff/dll.toml names it by the cell's `netlist` key. tests/test_kitcells.py runs both netlists in ngspice: an inverter pair moves from 8.72 to 8.62 ps and a DFFHQNx1's clock-to-Q from 38.76 to 38.47 ps at tt.

## Open items

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in signoff/pending.
