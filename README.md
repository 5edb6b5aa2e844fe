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

## Results

Every figure below is from the schematic; no block is drawn. "CI" is the clean-clone CI of d989426 (`.ci/run` in a fresh clone with CI=true and an empty HOME, 8 cores, an AMD EPYC of family 25; 5,866 s, SIGNOFF OPEN with exit 0, spec 20 of 23 and faults 4 of 4), which ran every row's bench at every corner; every figure equals that of the clean-clone CI of 0c3fe33 on the same machine. "Release" is the run of `signoff run signoff/dll.toml --release` in a fresh clone of commit 07c8ec8 with an empty HOME (8 cores; its last 20 minutes shared the machine with the wire-load run at the lowest priority), which ran every bench and check that CI runs, on the circuits of a495da6, in 103 minutes, 6,181 s, of which the four planted faults took the last 24 minutes. Its verdict is in Sign-off below. The landed DAC base of J1 is in these circuits, so the CI run of 2229c24, which the earlier tables gave, was on the old base. "Design run" names a `signoff sim` of one bench at one corner or a deck run by hand.

| row of the specification | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 3.2 | 2.492 | 2.406 | 2.757 | CI, line bench | met |
| range_low_fast_crossing (GHz), ff at 125 °C and 0.665 V | at most 3.2 | | | 3.314 | CI, line bench (bands 0 and 31) | not met (J7), three recorded attempts |
| range_high (GHz) | at least 4.8 | 7.232 | 6.416 | 8.188 | CI, line bench | met |
| range_high_slow_crossing (GHz), ss at −40 °C and 0.665 V | at least 4.8 | | no figure | | CI, line bench (stage 1 drops edges at coarse 0); regulator deck at X1, design run of 5711937 (doc/crossings.md) | not met; the line stops at coarse 0, and at coarse 2 at 3.2 GHz |
| band_overlap (%) | at least 10 | 48.8 | 42.1 | 64.0 | CI, line bench | met |
| fine_step (ps), largest of either edge and their mean | at most 1.5 | 1.163 | 0.772 | 2.196 | CI, line bench (31 to 32 carry of the slowest lock band, read with the clock period matched to each code's delay, not at a fixed clock as in lock; band 1 at tt, where the finestep check's run of the same band read 1.454 ps, doc/notes/fine-step-tt-runs.md) | met at tt and ss; not met at ff (band 0) |
| phase_spacing (ps) | at most 4 | 2.56 | 1.45 | 3.47 | CI, mismatch bench (20 seeds, each at its own lock; at the one lock code 2.62, 1.49 and 4.04) | met |
| supply_jitter (ps pp) | at most 4 | 1.20 | 1.05 | 1.84 | CI, supply bench at its own lock (3.2 GHz the worse at every corner) | met |
| random_jitter (ps rms), an estimate | at most 4 | 0.418 | 0.314 | 0.568 | CI, noise bench at its own lock (3.2 GHz the worse) | met |
| strike_recovery (cycles) | at most 8 | 4 | 4 | 4 | CI, strike bench (+5 fC on the DAC's iref the worst at every corner, tied at tt by the regulator's dref) | met |
| lock_typical | 1 | 1 | | | CI, loop bench | met |
| lock_corners | 1 | 1 | 1 | 1 | CI, loop bench | met |
| static_phase_error (ps) | at most 4 | 2.07 | 2.43 | 1.30 | CI, loop bench (the whole IP's threshold pair, each code weighted by the settling run's hold time where the settling run dithers on that pair, equally otherwise) | met |
| model_agreement (%) | at most 20 | 2.53 | 2.52 | 2.02 | CI, loop bench (settling times of the step's response: settling run and model, each from 6 codes above its own pair) | met |
| lock_time (µs) | at most 2 | 0.928 | 0.748 | 0.728 | CI, model bench (model fitted to block runs, with the RTL) | met |
| power (mW) | at most 20 | 4.33 | | | CI, loop bench (whole IP at its first code, the lanes counted eight times from phase 1's) | met |
| logic_bench (failures) | 0 | 0 | | | CI, logic bench | met |
| logic_reset (unknown outputs) | 0 | 0 | | | CI, logic bench | met |
| route_violations | 0 | 0 | | | CI, flow bench (the controller through the stock OpenROAD flow) | met |
| setup_slack_slow (ns) | at least 0 | 0.792 | | | CI, flow bench (slow corner, 5% derate) | met |
| hold_slack_slow (ns) | at least 0 | 0.045 | | | CI, flow bench | met |
| setup_slack_fast (ns) | at least 0 | 1.161 | | | CI, flow bench (fast corner) | met |
| hold_slack_fast (ns) | at least 0 | 0.018 | | | CI, flow bench | met |

The flow's rows are one run at no corner; the flow times its own slow and fast corners, and the table gives them under tt. The three rows not met stand on the pending list with their attempts, and range_low_fast_crossing names its three attempts' records in its out_of_reach.

The benches at fixed codes found their own lock in the release run (coarse/fine, from the table's first guess, every one without a coarse move):

| bench | clock | tt | ss | ff |
|---|---|---|---|---|
| supply | 3.2 GHz | 2/32 | 3/56 | 1/39 |
| supply | 4.8 GHz | 9/24 | 11/34 | 8/30 |
| noise | 3.2 GHz | 2/32 | 3/56 | 1/39 |
| noise | 4.8 GHz | 9/24 | 11/34 | 8/30 |
| strike | 4.8 GHz | 9/24 | 11/34 | 8/30 |
| mismatch (one lock code) | 4.8 GHz | 9/24 | 11/34 | 8/30 |

Other figures of the same run (4.8 GHz unless named):

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| fit: lock band, fitted lock fine code, LSB (ps) | 9, 24, 0.481 | 11, 35, 0.414 | 8, 30, 0.584 | release, loop bench (band run) |
| fit: bit weights from the LSB (ps) | 0.481, 0.975, 1.960, 3.977, 7.977, 15.82 | 0.414, 0.833, 1.657, 3.248, 6.394, 12.66 | 0.584, 1.178, 2.420, 4.869, 9.771, 20.23 | release, loop bench (band run) |
| fit: vreg (V), line current (mA), slope against vreg (1/V) | 0.597, 0.968, +0.12 | 0.602, 0.827, −0.91 | 0.601, 1.249, +1.08 | release, loop bench |
| BBPD by bisection at the lock code: threshold going up / going down, offset (ps) | +1.625 / +1.454, +1.54 | +2.122 / +2.124, +2.12 | +1.112 / +1.129, +1.12 | release, loop bench (BBPD bench's deck) |
| whole IP, tap 8 from one period (ps) by fine code; BBPD | 23: −0.31 to 27: +1.76 early; 28: +2.38 to 31: +4.29 late | 34: −0.56 to 39: +2.21 early; 40: +2.66 (early in 10%), 41: +3.11, 42: +3.55 late | 29: −0.32 to 31: +0.77 early; 32: +1.83 to 37: +6.06 late | release, loop bench |
| whole IP's threshold pair | 27/28 | 39/40 | 31/32 | release, loop bench |
| settling deck: error where its votes turn (ps), scale moved (%), its own pair in the check run | +4.29, +1.65, 25/26 | +7.36, +3.33, 39/40 | +1.06, +0.50, 30/31 | release, loop bench |
| settling run: dither codes and span (ps), walk (codes), LOCKED after reset (ns) | 25/26 and 0.538, 7, 160.5 | 39/40 and 0.392, 7, 160.5 | 30/31 and 0.848, 7, 160.5 | release, loop bench (controller's trace) |
| model: its own pair, walk (codes), dither codes and span (ps) | 27/28, 7, 27/28 and 0.504 | 40/41, 7, 40/41 and 0.414 | 31/32, 7, 31/32 and 1.407 | release, loop bench (model) |
| model's static error: its pair against the whole IP's (codes, ps) | 0, 0 | 1, 0.379 | 0, 0 | release, loop bench (model) |
| settling time of the step's response: settling run / model (ns); both walk 150 codes a µs | 40.22 / 41.24 | 40.23 / 41.24 | 40.43 / 41.24 | release, loop bench |
| whole IP: vreg (V), power (mW) | 0.600, 4.33 | 0.607, 3.83 | 0.601, 5.16 | release, loop bench |
| vreg under the line at 3.2 / 4.8 GHz (V) | 0.600 / 0.597 | 0.603 / 0.602 | 0.607 / 0.601 | release, line bench |
| stage delays at 4.8 GHz, fine 32, stages 0 to 8 (ps), at the band whose middle lies nearest 208 ps | 19.19; 25.68, 26.78, 27.67, 25.38, 25.80, 26.90, 27.72, 25.52 | 18.04; 25.47, 26.02, 26.48, 25.34, 25.43, 25.98, 26.46, 25.37 | 19.63; 25.35, 26.78, 27.73, 24.55, 25.37, 26.80, 27.73, 24.58 | release, line bench |
| fine step of the slowest lock band: largest on the rising edge, the falling edge and their mean (ps), read with the clock period matched to each code's delay, not at a fixed clock as in lock | 1.163, 1.132, 1.143 | 0.759, 0.745, 0.752 | 1.707, 2.079, 1.893 | release, line bench; tt from the clean-clone CI of 064644b (band 1) |
| model fit: BBPD offset / window (ps), regulator time constant (ns), vreg slope (1/V) | +1.56 / 0.52, 0.33, +0.80 | +2.09 / 0.50, 0.94, −0.03 | +1.14 / 0.69, 0.08, +1.69 | release, model bench |
| model fit: band run of the 4.8 GHz search band, bit weights from the LSB (ps) | band 9: 0.482, 0.972, 1.957, 3.960, 7.953, 15.81 | band 10: 0.423, 0.850, 1.697, 3.355, 6.638, 13.19 | band 7: 0.591, 1.235, 2.477, 5.077, 10.74, 21.10 | release, model bench |
| cold-start lock time at 3.2 / 4.0 / 4.8 GHz (µs) | 0.878 / 0.619 / 0.486 | 0.738 / 0.723 / 0.519 | 0.728 / 0.483 / 0.559 | release, model bench (model) |
| spread of stages 1 to 8 (ps), vbn ripple at 3.2 / 4.8 GHz (mV pp) | 2.35, 16.0 / 14.0 | 1.14, 16.3 / 13.5 | 3.18, 15.6 / 14.5 | release, line bench |
| supply bench: vreg ripple at 3.2 / 4.8 GHz (mV pp), jitter at 4.8 GHz (ps pp) | 1.13 / 1.38, 0.37 | 5.15 / 5.39, 0.94 | 0.57 / 0.48, 0.69 | release, supply bench |
| random jitter at 4.8 GHz (ps rms, an estimate) | 0.161 | 0.119 | 0.204 | release, noise bench |
| strike: worst excursion (ps), cycles for vbn / vreg / signal nodes / regulator / DAC | 61.8, 3 / 0 / 2 / 4 / 4 | 60.4, 3 / 0 / 2 / 0 / 4 | 63.6, 3 / 0 / 2 / 3 / 4 | release, strike bench |
| systematic spacing error with no mismatch (ps), own-code reruns | 1.22, 0 | 0.67, 0 | 1.61, 1 | release, mismatch bench |
| FLD window, lower and upper turn at 3.2 GHz (up / down) | 0.782 / 0.784, 1.298 / 1.316 | 0.778 / 0.761, 1.301 / 1.285 | 0.785 / 0.790, 1.304 / 1.326 | design runs, FLD bench |
| FLD window, lower and upper turn at 4.8 GHz (up / down) | 0.777 / 0.761, 1.277 / 1.264 | 0.765 / 0.746, 1.271 / 1.235 | 0.785 / 0.769, 1.283 / 1.300 | design runs, FLD bench |

The loop locks at every corner, and the model settles within 2.6% of the settling run at every corner (2.53, 2.52 and 2.02%). The model takes every parameter from block runs at the corner and nothing from the transistor runs it is compared with: the line from the loop's fit, its BBPD offset from the bisection of the BBPD bench's detector at the lock code, and no metastable window. At fixed codes it turned at the whole IP's pair at tt and ff and one code above it at ss (0.379 ps), so the fit's line and the detector's offset from the block bench put the model's lock where the whole IP's transistors put theirs, to within one code. Each run starts 6 codes above its own pair and walks one code an update (6.7 ns); the settling time runs from TRACK to the reference cycle after which tap 8's error stays within the span of the dither that follows (widened by a quarter LSB each side), judged up to the first sign test. Both walked seven codes at every corner. The settling run's behavioural tap 8 is scaled so that its votes turn at the whole IP's pair, but its check run at fixed codes found its own pair two codes below at tt (25/26 against 27/28) and one below at ff, and the settling run dithered on that pair; the two settling times still lie within one update (6.7 ns) of each other, 14 to 17% of them (doc/notes/model-step-response.md).

The whole IP's static error grew with the landed DAC base at tt (2.07 ps against 1.53 ps in the CI run of 2229c24): its detector now turns between +1.76 and +2.38 ps, and the threshold pair moved from 24/25 to 27/28 while the fit's lock code moved from 22 to 24. ss (2.43 against 2.61 ps) and ff (1.30 against 1.04 ps) moved less.

In the CI run of 2229c24 the mismatch bench's seed 0 gave nominal spacings of 25.64, 26.62, 27.45, 25.08, 25.55, 26.67, 27.43 and 25.14 ps at tt, taps 0 to 1 and 7 to 8 among the others, which shows the stage-0 and stage-9 fixes. The four-stage pattern from vbn's ripple (C8) is the systematic part of every spacing figure; a capacitor on vbn removes it but slows vbn's answer to a coarse step past what the line and model benches allow (doc/notes/line-vbn-decap.md). On the old DAC base the supply bench found the ripple reaching vbn through the DAC's filtered supply (doc/notes/supply-jitter-3g2.md): in design runs by source at tt and 3.2 GHz the clock input alone gave 0.74 ps pp and the line with its regulator alone 0.71 ps pp, against 7.35 ps with every pin rippled (`make supply-sources`; the DAC's run was not finished). The landed base of J1 brings the whole to 1.20 ps at tt (release run).

The regulator from 0 V (design runs of benches/blocks/ldo_start.sp, `make ldo-start`, 4.8 GHz at the corner's lock codes; the operating point at 0 V converged at every corner):

| corner | vreg before the enables (mV) | final vreg, vrep (V) | vreg within 3 mV after the enables (ns) | WAIT's reset value (ns) |
|---|---|---|---|---|
| tt | 0.3 | 0.5971, 0.6032 | 5.2 | 133 |
| ss | 9.1 | 0.6022, 0.6064 | 5.6 | 133 |
| ff | 0.0 | 0.5997, 0.6024 | 4.4 | 133 |

The regulator's steps at 4.8 GHz (benches/ldo_steps.py, `make ldo-steps`; means over one reference period, settling to within 3 mV of the final value; the ff run was stopped for time after its code steps):

| corner | largest move on a coarse or fine step (mV) | settling of code steps (ns) | vref +20 mV and back: overshoot, settling |
|---|---|---|---|
| tt | 0.56 | 0 | 32 %, 1.67 ns; 31 %, 1.88 ns |
| ss | 0.33 | 0 | 1 %, 1.46 ns; 14 %, 2.71 ns |
| ff | 1.80 | 0 | not run |

Through a 300 ns clock gap at ff (design run of `make ldo-gap`, 1,782 CPU s, from the loaded operating point at coarse 8, fine 31) vreg sagged 30.5 mV about 9 ns after the clock stopped, because the replica stops at once, vrep jumps 56 mV and the OTA shuts the pass gate, and the bleeds then brought vreg and vrep together, 6.5 mV above the locked 0.5998 V at the end of the gap. vreg came back within 3 mV 1.9 ns after the restart, and tap 8 ran again 0.65 ps from one period (0.62 ps before the stop), so the restart needs no relock of its own; the relock after a search that ends dead is the logic benches' stuck_line_4g8 case on the model (doc/notes/ldo-dead-line.md).

The strike sweep over the regulator's nodes (design runs of `make strike-sweep SWEEP="--families regulator --phases 2 --ghz 4.8"` at each corner on the circuits of this commit, 5 fC of each sign at phases 0 and 0.5 on the pass gate, vrep, vrep_zero, the OTA's dfb, dref, nmir, tail and tail_en, 32 strikes a corner):

| corner | worst case | cycles until every tap is within 2 ps | largest excursion (ps) | CPU s |
|---|---|---|---|---|
| tt | -5 fC on dref at phase 0 | 4 | 2.44 | 1,608 |
| ss | none leaves 2 ps | 0 | 1.71 | 1,553 |
| ff | -5 fC on dref at phase 0 (9.79 ps, vreg up to 0.6315 V) | 3 | 9.79 | 1,712 |

Every regulator node recovers within 4 cycles, inside the row's 8. At tt the strike on dref (4 cycles) is one cycle worse than CI's worst there (vbn, 3 cycles), so it is in CI's strike bench now.

The DAC's 14 nodes at tt (design runs of `make -j2 strike-sweep-dac GHZ=3.2` and `GHZ=4.8` on the circuits of c233101, four jobs a clock of 12 to 16 strikes, 5 fC of each sign at phases 0 and 0.5, 732 to 1,156 CPU s a job) recovered within 3 cycles, with no edge lost or added. The worst was +5 fC on iref at 4.8 GHz (3 cycles, 67.6 ps), and vddf moved no tap by more than 0.3 ps. iref at 20 phases at 4.8 GHz (two jobs of 20 strikes a corner, 1,097 to 1,438 CPU s) took 4 cycles after +5 fC at tt and ss (at CI's phases 0.25 and 0.75 among others) and at every phase at ff, one more than CI's worst at tt and ss, so iref is in CI's strike bench with dref. −5 fC took at most 3 cycles. Every result is in doc/notes/strike-sweep-dac.md.

### The DAC's base

The DAC's tracking base sets most of vbn's current at the 3.2 GHz codes. Its gates sit on enb, at 0 V while the DAC is enabled, so through vddf alone the filtered supply's whole ripple stood on its Vgs and set the supply jitter at every corner (J1). The landed base (commit a495da6, the third recorded attempt in doc/notes/dac-base.md) keeps the pair and puts its source on a filter of its own, 500 Ohm and 40 pF (a corner near 8 MHz), with Ntrk_a at 11 fins so that it carries within 3% of the unfiltered base's current at the three CI corners. The local code inverters and the disable pull-up run from vddf too. In design runs of a495da6 and again in the release run of 07c8ec8 the supply bench read 1.20, 1.06 and 1.91 ps pp at tt, ss and ff (7.28, 4.06 and 11.39 ps pp before, CI run of 2229c24), and the line bench passed at every corner, at ff on its second pass as the unfiltered base did in the CI run of 0b5c82b. Attempt 2, the same filter at 1 kOhm with 16 fins, lost 3 to 5% of the current to its drop, and in the CI run of a36085e its longer bands failed the line bench on band 0's edge spread, so it was reverted. Attempt 1, a base sourced from vreg like the loads, made band 0 at the fast crossing faster.

The DAC's block deck (`make dac`, benches/blocks/dac.sp) drives dll_dac as dll_analog does and prints vbn/vdd at 100 MHz at every code, and the base current over vdd and temperature at the corner's process. On the landed base (design runs on a495da6) vbn/vdd is 0.0033 at code 0 and 0.0092 at code 31 at tt (0.041 at code 0 before), 0.0055 to 0.0080 at ff and 0.0019 to 0.0257 at ss, the binary branches' share growing with the code (dac-branch-ripple in signoff/pending). The base current at code 0 at tt runs from 52.3 µA at −40 °C to 45.5 µA at 125 °C at 0.70 V, and from 43.0 to 53.9 µA from 0.665 to 0.735 V at 25 °C, so it still follows vdd at DC (L2).

At the fast crossing band 0 reaches 301.7 ps on the landed base (range_low_fast_crossing 3.314 GHz, design run and release run), against 309.4 ps on the unfiltered one, because the base carries 2.7% more there. At ss, −40 °C and 0.665 V stage 1 drops edges at coarse 0 as before. Both crossings want a base higher at ss cold and lower at ff hot than a PMOS at full Vgs gives (J7, L2), and both rows stay pending; range_low_fast_crossing names its three attempts' records (doc/notes/dac-base-attempt-1.md, doc/notes/dac-base-attempt-2.md, doc/notes/dac-base.md) in its out_of_reach. The crossing rows' line runs hold only bands 0 and 31 (range_only in the row's `at`, 312 CPU s at ff 125 °C).

### The crossings

Each block's shortest bench ran once, outside CI, at ss, −40 °C, 0.665 V (X1), ff, 125 °C, 0.665 V (X2) and tt with rfac and cfac crossed (X3: 0.8 and 1.1, X4: 1.2 and 0.9), in design runs of 5711937 on the schematic (doc/crossings.md). The line bench at X3 and X4 (bands 0 and 31) gave range_low 2.488 and 2.452 GHz and range_high 7.210 and 7.251 GHz, both met; at X1 and X2 the line's range is the rows range_high_slow_crossing and range_low_fast_crossing. The divider, clock input, spine, BBPD and FLD benches ran at all four. The divider divided by 8, the FLD's turns stayed within 0.1 of 0.8 and 4/3, and the BBPD's threshold stayed within +1.40 to +2.07 ps. The DAC deck ran again on the landed base at all four (design runs of a495da6): every code solved at X1, where the unfiltered base's deck had found no operating point at six codes, and vbn/vdd at code 0 read 0.0019, 0.0069, 0.0042 and 0.0029 at X1 to X4. Two results are open. At X1 the regulator deck's line stopped at coarse 2 at 3.2 GHz with vreg at 0.652 V, and at X2 the replica branch drew 3.5 to 4.1% less than a line stage, against 2%, on either corner's codes (crossing-ldo-X1 and crossing-ldo-X2 on the pending list). signoff refuses a condition that a deck's text never names, so the DAC and regulator decks ran at X3 and X4 by hand from signoff's own deck with the crossing's header (tool-at-deck-params). Each condition takes its own `--at`, because a comma makes a sweep.

### The vbn pattern and the band steps

Three attempts at the four-stage pattern of the stage delays (C8) are recorded and none is landed (doc/notes/line-vbn-decap.md, doc/notes/line-vbn-kicks.md). The cause is not the full swing at stage 0: every tail kicks vbn by about the same charge, and stages 1 to 8 kick it evenly over a half period near lock, while the five stages beyond them on vbn (stage 0, stage 9 and the replica's copy, replica and next stages) kick only its first three quarters. A capacitor on vbn (0.25 pF: 0.47 ps at tt) slowed vbn's answer to a coarse step past what the line bench reads. Bias nodes of their own through 10 kOhm and 50 fF for stages 0, 9 and the copy stage left 1.57 to 2.65 ps and made stage 0 settle 2 ns after a coarse step. Three dummy stages on vdd that fill the empty quarters gave 0.33 ps at tt and 1.04 ps at ff in design runs, but in the line bench the long bands' delay then scattered up to 24 ps from edge to edge, and the run was stopped. What is left comes mostly from the replica and next stages of the regulator (0.55 ps at tt with all five extra stages filtered, a diagnostic run).

One attempt at even band steps (C11) is recorded (doc/notes/dac-band-steps.md): a reference of 1.43 uA a fin, branches halved and a fixed 4-fin base from iref gave band steps of 2.4 to 9.7 ps over the lock range, against 9 to 31 ps, with range and overlap met at every corner and fine_step 1.43, 0.99 and 0.72 ps at ff, tt and ss (line bench, design runs). It is not landed, because its bank, trimmed under binary to keep the carries down, steps the wrong way at the 15 to 16 carry at every corner, and its lock codes, guesses and BAND reset were not moved. The bank's unit is one fin on eight stages, so the fine range can't shrink with the band steps unless dll_stage or dll_line change (fine-bank-unit in signoff/pending).

The taps' wire was the load that the line deck lacked: with cwire on taps 1 to 8 as in dll_analog, the line deck reads band 9 at tt at 199.32 / 231.09 ps against the whole IP's 199.26 / 231.35 ps, and one trunk buffer a tap stands in for dll_spine to within 0.002 ps on every tap edge at tt, ss and ff (design runs, doc/notes/line-deck-tap-wire.md). Band 1's fine 0 at tt lies just beyond 3.2 GHz, making band 2 the slowest lock band there. The ff miss of fine_step is still band 0's 31 to 32 carry, the MSB about 1 ps over the sum of the lower bits; it waits for even coarse band steps (C5, C11).

The FLD is clocked by tap 0 through a tap buffer and samples taps 2, 3 and 5 through the same buffers. In design runs of the FLD bench (before the taps' wire) both turns of each edge lie within 0.1 of the table's 0.8 and 4/3 at 3.2 and 4.8 GHz at every corner, and every point inside the window reads "window" in both directions; the tightest case is the upper turn at ss and 4.8 GHz on the way down, 1.235 against a bound of 1.233. The line reaches 4/3 T at 3.2 GHz at no corner, so that edge comes from source-driven taps at coarse 0 (doc/notes/fld-tap0-clock.md). The four-stage pattern of the stage delays (C8) is unchanged: the worst of stages 1 to 8 sits 1.3 ps (tt), 0.7 ps (ss) and 1.7 ps (ff) from their mean (CI).

With stage 8 on transistors (`make loop-stage8`, attempt 3 in doc/notes/loop-settling-tap8-edges.md) the settling deck's threshold came to +1.24 ps at tt and +1.80 ps at ss, where the BBPD bench had +1.25 and +1.80 ps, and its settling runs locked at 170.5 and 170.6 ns (design runs before the FLD moved to tap 0), but each cost about 4,900 CPU s, so CI runs the matched behavioural deck.

The plots in doc/plots/ are made by doc/plots/make_plots.py from the release run of 07c8ec8 (`make plots RUN=07c8ec8 KIND="release run"`): the lock transient from the settling.txt and command.log of the loop bench at tt (the settling run's behavioural tap 8, with the lines where the settling deck's detector turns, +4.29 ps, and where the whole IP's turns, +2.07 ps), the tuning curves of every band measured at tt, ss and ff from the line bench logs (band ends in bands.csv), the noise by source from the noise bench's tables and the worst strike's recovery from the strike bench's record. The controller's layout is drawn by `make ctrl-layout`.

## Design

The delay cell is the SET-hardened cell of "A Single-Event-Hardened Scheme for Ring Oscillator Applied to Radiation-Resistant PLL Microsystems" (Section 3): a DCVSL pair with cross-coupled PMOS loads, two added cross-coupled NMOS latch devices and an NMOS tail on vbn. Stage 0 turns the clock input's full-swing edges into the line's own edges, so stage 1 sees the same input as the stages after it, and tap 0 is its output. Stage 9 is a live line stage that loads tap 8 as every stage loads the tap before it. The fine bank's one-fin LSB sits on outp in the even stages and on outn in the odd ones, so both edges of tap 8 step alike.

Every detector input is a tap through one kind of buffer, dll_tapbuf: a pull-down pair on the tap's p and n sides with cross-coupled PMOS loads, which switches where the pair crosses, and an inverter to full swing on vdd from each side. dll_detect holds all of them, so every tap from 0 to 8 carries exactly two buffer inputs (a buffer with open outputs where a tap has fewer detectors). The BBPD compares tap 8 with tap 0 through dll_refbuf, two such buffers with identical loads. The FLD is clocked by tap 0 through a third and samples taps 2, 3 and 5, each data input taking the buffer output that rises when its tap falls, so clock and data arrive on the same kind of edge and the plan's table holds with no advance term. act divides tap 8 from a buffer output. refc stays at the clock input and clocks only the divider, so lclk runs from reset whatever vreg and vbn do. The regulator's replica branch repeats the line on its own supply node: a copy of stage 0 on the clock input's outputs, a replica stage with its fine bank at the live code and a live next stage, so the main pass device carries the line's current at the replica's voltage.

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs on the machine (`signoff help`). Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, with its reason. The configuration is signoff/dll.toml, which includes the locked limits in signoff/dll.limits.toml.

`signoff run signoff/dll.toml --release` was tried once, in a clean clone of 07c8ec8 (the release run of the tables above, 103 minutes, 6,181 s, of which the four planted faults took the last 24 minutes). Its bars allow nothing open, so it cannot pass while signoff/pending holds rows. It failed the spec check with 20 of 23 items passed: fine_step at ff (2.079 ps), range_high_slow_crossing (no value) and range_low_fast_crossing, whose out_of_reach gave its three attempts in words where signoff reads each record as a file. The records are now one note each (doc/notes/dac-base-attempt-1.md, doc/notes/dac-base-attempt-2.md, doc/notes/dac-base.md); the release was not run again after that change. Its faults check passed, 4 of 4: each planted fault turned its row from met to missed (vote_latency: logic_bench 15 failures; bbpd_tail: a cold start at ss that did not lock; fine_bit1: fine step 2.789 ps at tt against 1.072 ps clean; flow_crossing_ns: setup_slack_slow −0.109 ns). Its last line was SIGNOFF FAIL. A release with `--only` is refused ("a release runs every check: drop --only").

## The controller's layout and the planted faults

`make flow` takes dll_ctrl through the stock OpenROAD flow on the asap7 L cells (flow/config.mk, flow/dll_ctrl.sdc and flow/run.sh, about 6.5 CPU minutes on one core). Synthesis runs at the slow corner, the flow repairs and times its slow and fast corners with a 5% derate, lclk is 600 MHz and pclk 400 MHz, and every crossing between them is bounded by one destination period (set_max_delay -ignore_clock_latency, hold left free), as the two-flop synchronisers and the handshake require. A hook writes each corner's worst setup and hold slack to a report of its own, because the flow's reports give only the worst over both corners, and benches/flow.py reads that report and the router's count (dllbench/flow.py, tests/test_flow.py). `make ctrl-layout` draws the routed block to doc/plots/ctrl_layout.png (1,964 cells, 47% of a 495 µm² core). The flow's settings and the traps met are in doc/notes/ctrl-flow.md.

Four faults are planted by signoff in a copy of the project, each a patch in tests/faults/ whose first lines say it is a deliberate test bug (doc/notes/faults.md):

| fault | slip | caught by | clean / patched (design runs; the release run of 07c8ec8 in brackets) |
|---|---|---|---|
| vote_latency | the controller's vote counts samples from one lclk edge after its update (VOTE_LATENCY 1 in place of 3) | logic bench, logic_bench | 0 failures / 15 of 19 cases fail (the same) |
| bbpd_tail | the BBPD's tail at one fin in place of 12 | benches/detector.py at ss: the BBPD's threshold by bisection and the model's cold starts on it, lock_time | offset +2.13 ps, window 0.03 ps, lock 0.748 µs / window 3.97 ps, no lock at 4.0 GHz (clean +2.11 ps, 0.02 ps, 0.748 µs / a cold start that did not lock) |
| fine_bit1 | the fine bank's weight-2 bit at two fins a side in place of one | benches/finestep.py --bits 2 at tt: the line bench's fine steps among fine 0 to 3 (the carries of bits 0 and 1) on the slowest lock band, against fine_step's limit | 0.982 ps / 2.810 ps, band 1 clean and band 2 patched, 351 / 654 CPU s (every carry, the release run: 1.072 / 2.789 ps) |
| flow_crossing_ns | the pclk to lclk bound written in ns in the ps SDC | flow bench, setup_slack_slow | +0.792 ns / −0.109 ns (the same) |

The circuit faults run a short check of their row at one corner, because a fault given by a row reruns its bench at every corner. The finestep check reads only the carries of the two lowest bits, where a slip in bit 0 or 1 shows: the largest step it finds is one of the line bench's steps, so a miss there is a miss of fine_step, and its run holds 9 settings against 30 (351 against 844 CPU s clean at tt, design runs on the tree of 48b512c; doc/notes/faults.md). The bbpd_tail catch rests on the cold start at 4.0 GHz alone (in model runs a 4 ps window still locked at tt), so it is run again whenever the sign test, the model's window or the ss first guesses change.

The datasheet is doc/datasheet.md, with the plots in doc/plots/ (tuning curves, the settling run's lock transient, the noise by source, the worst strike's recovery and the controller's layout), each made by doc/plots/make_plots.py or, for the layout, by `make ctrl-layout`.

## How the loop is checked

The closed loop of the whole IP is about 1,900 devices and reaches LOCKED 160 to 215 ns after reset with a warm start, so a transistor run through lock would take hours a corner. The model bench and the loop bench are one script, benches/loop.py: `loop.py model` and `loop.py loop`. Its two parts share the band run, which measures one band of the line deck (clock input, DAC, regulator, tap buffers, spine inputs and the taps' wire) in one regulated transient from the regulator's loaded operating point: a wait at fine 0, then fine 63, each single bit from 32 down to 1, and fine 0 again, against which every bit's weight is read once vreg has settled (B26). No block is measured twice in one run of the script.

As `model` it measures the bands that the 3.2, 4.0 and 4.8 GHz searches need (fine 0 and 63 of each, in one transient a pass), the band run of the 4.8 GHz search band for the bits' shape (the other bands take it, scaled to their own fine range), the vreg slope, the regulator's step, and the BBPD's offset and window with the BBPD bench's sweep; it fits the model on them and runs the RTL's cold starts on the fit under cocotb: model.lock_time_us.

As `loop` it makes three kinds of run at each corner, all at 4.8 GHz, as the plan's two-run form asks, and then runs the model on the same kind of step.

1. Fit runs. The lock band is first guessed as the band whose middle lies nearest one period on the line's guesses for the corner (the line bench's band ends from CI, in dllbench/line.py). Its band run must bracket one period in its own delays (fine 0 at or below, fine 63 at or above); otherwise the coarse code moves by as many measured band steps as close the gap, the source runs and the band run repeat at the new band, and the bench fails after two moves (it prints fit_band_moves). Runs of the line deck with vreg from a source give the band step, a first line current and the slope against vreg (a second run at 0.57 V). The band run of the lock band gives fine 0, the bit weights, vreg and the line's current with the regulator in, so the behavioural line carries the bank's own weights and the vreg the regulator gives. The BBPD's offset comes from the BBPD bench's deck with its taps on the lock band's stages at the fit's lock code, found by bisection in one transient: a control script pauses the run once a cycle and sets the next cycle's skew, six probes going up (each after a cycle at the range's low end, so the latch comes to it holding early) and six going down, taking turns, over -2 to +8 ps of the sources' skew; each side's threshold lies midway between its latest early and earliest late probe on the taps' measured skews, and the offset is their mean (about 100 CPU s).
2. The whole-IP run puts every analog block on transistors. In place of dll_spine it hangs every trunk buffer with its trunk and only phase 1's four lanes and their loads, on supply sources of their own, and counts their power eight times: the lanes do not reach back to the taps (every tap edge within 0.002 ps of the full spine at tt, ss and ff, doc/notes/line-deck-tap-wire.md), and the stand-in costs about 40% less CPU (doc/notes/loop-whole-ip-spine.md). It holds the nine codes from 1 below to 7 above the fit's lock code, for at least ten reference cycles each, the lowest first and also while vreg settles; where all of them vote the same way, up to two more runs hold three codes each in the direction of the votes. The transistors' threshold is the neighbouring pair of codes where the BBPD's votes turn from early to late, and the lowest and highest of every whole-IP code run, extensions and held codes included, are the preset errors of each sign.
3. The settling run has the behavioural line of the fit (delay, bit weights, slope against vreg and supply current) and behavioural dividers, with the clock input, stage 0, code drivers, DAC, regulator, tap buffers, BBPD and false-lock samplers on transistors, and the RTL inside ngspice through d_cosim and Icarus. Its detector sees a behavioural tap 8 and turns at another error than the whole IP's (B18), so a run of the deck's front end at fixed codes, every third code from 6 below to 24 above the whole IP's pair, finds the error where the deck's votes turn (going on beyond those codes where every vote agrees), and the behavioural line is scaled so that the deck turns at the whole IP's pair, within a code; a second run at every code round the pair finds the deck's own pair on that scale (attempt 4 in doc/notes/loop-settling-tap8-edges.md). The run starts from reset, goes through START with a warm start 6 fine codes above the deck's own pair, and ends one dither period (two updates, 13.3 ns) after LOCKED (250 ns at most). The controller's harness writes its state, codes, lock flag, the BBPD's vote and the sign test's flag to a trace file at every lclk cycle, which the bench reads, and leaves out an APB write whose register already holds the value. Any code the settling run held after LOCKED that the whole IP has not run yet runs then; such a run of one code gives that code's error and votes, while the divider's count comes from the first run's nine codes, since one code's 4.2 ns may hold no whole logic clock period.

The static phase error is the mean of tap 8 against tap 0 plus one period over the transistors' dither: the whole IP's threshold pair, each code weighted by the time the settling run holds it after LOCKED where the settling run dithers on that pair, and equally otherwise.

The model is compared with the settling run on the response to the step alone (doc/model.md). It takes every parameter from block runs at the corner: the line from the fit, its BBPD offset from the bisection and no metastable window, since the settling run has no noise. It finds its own turning pair at fixed codes, as the settling deck's front end finds the deck's, and starts 6 codes above it through the same harness. Each run's settling time runs from TRACK to the reference cycle after which tap 8's error stays within the span of the dither that follows, judged on the record up to the first sign test, and loop.model_error_pct is their difference in percent of the settling run's. The bench prints both runs' walks, dither codes and spans and settling times, and the model's pair against the whole IP's in codes and ps (the model's static error).

Every run with the regulator starts from its loaded operating point, a DC solution of dll_ldo and dll_dac with the line's current on vreg and the replica branch's share on vrep, taken at fine 32, by one start with no fallback (dllbench/regulator.py, doc/notes/ldo-one-start.md). A transient of that deck from rest, 10 ns at 1 ps with the line's and replica's sinks ramped in at 2 ns and then 20 ns from its end at the 100 ps step of the later starts, runs once a corner (61 to 65 CPU s, against 156 to 176 s for the former 30 ns at 1 ps, in design runs side by side on the slower machine of the CI run of 0e10377, with the same vreg and vbn to 0.01 mV at tt, ss, ff and both crossings; doc/notes/ldo-one-start.md), a 10 ns transient carries it to each later code, and a DC solve seeded by every node of the transient's end gives the operating point, which must land within 3 mV of the transient on vreg and vrep. The old start tried a quick solve, seed codes and eight fallbacks, and at ss, −40 °C and 0.665 V none of them converged, because with vrep at 0 V the replica branch's outputs float. loop.locked is 1 when the settling run reaches LOCKED and holds it to the end, the whole IP shows a threshold pair, the preset errors of each sign give the right BBPD decision over every whole-IP code it ran, the extension runs included, and the divider counts 8 reference edges a logic clock.

The settling deck can also hold stage 8 on transistors, driven by the behavioural tap 7 and loaded as in the line (`"stage8"` in the settling setup, dllbench/settling.py). The BBPD then sees line-stage edges on both inputs, and the deck's own front end, run at fixed codes before the settling run, sets the behavioural part's scale and finds the pair of codes where the deck's detector turns, so the warm start is 6 LSB above it. That deck costs about twice what the loop bench can spend on its settling run, so CI still runs the behavioural tap 8 (see Results).

## The spacing, supply, noise and strike benches

These four benches hold the analog part at fixed codes in lock, as dll_analog connects it, from benches/loads/analog_fixed.sp, where each block's supply has a net of its own (clock input, DAC, regulator, the line's drivers, and the logic, detectors and spine). Nothing at fixed codes reads the detectors, the divider or the spine, so the shared deck and the line bench's deck hang them as the stand-ins of benches/loads/tap_pins.sp: every device that a tap drives stays as the product cells hold it (dll_refbuf, every tap buffer and dummy, a trunk buffer's input, latch and middle stages), and the gates behind them are capacitors. Against the whole blocks no edge of any tap moved by more than 0.007 ps at tt, ss or ff, and the line deck ran in about a third less CPU (doc/notes/tap-pins.md). The supply bench keeps the whole blocks (whole_loads=1), because the IP's own switching current flows through its rail model beside the ripple. Each bench's circuit is a deck in benches/ that runs by hand after signoff's header and cell netlist; its Python fills in the codes and the regulator's loaded operating point and reads the results. The clock comes from a source through kit inverters.

Each of them finds its own lock at the corner it is given, inside its own settling transient. The deck runs in ngspice's pipe mode (dllbench/session.py), paused and resumed from Python, and the lock finder (dllbench/lockfind.py) sets the codes through the register outputs. It settles at a first guess (a table of earlier codes gives only that, and tt's codes serve at a corner not listed), reads tap 8 against tap 0 over two cycles 80 ps after each code change, predicts the fine code from the measured LSB, and widens until two adjacent fine codes bracket one period. The nearer of the two is the lock. A band that can't reach one period moves the coarse code by the measured band step, at most twice, and every coarse move or fine jump of more than 4 codes is held until the cycle means of vbn and vreg move less than 0.5 mV over 4 cycles. The bench fails if the line misses one period after both moves, and it prints the codes it found. The regulator's step and gap benches use the same finder.

| bench | what it runs | figure |
|---|---|---|
| mismatch | the line at 4.8 GHz at the lock that the bench finds in its nominal settling run, 20 seeds (1 to 20) of delvtrand with sigma vt_sigma/sqrt(nfin) on every device of dll_line, each seed from an operating point of the settled nominal line; seed 0 is the line with no mismatch. Each seed is judged at its own lock, as the loop would hold it: its spacings are corrected by its own line error over eight, (D_seed − T)/8, and the worst two seeds and the longest line run again at their own fine codes as a check. Where a check differs by more than 0.25 ps, the correction does not hold at that corner, and every seed runs at its own fine code, found by the secant over its runs in at most three rounds, and is judged there (own_code_runs = 1, doc/notes/mismatch-own-code-runs.md) | worst adjacent spacing error of taps 0 to 8 at each seed's own lock (mismatch.spacing_error_ps), the same at the one lock code (spacing_error_fixed_ps), the nominal run's (systematic_ps) |
| supply | the IP in lock at 3.2 and 4.8 GHz at the codes its finder brackets in each clock's run, every supply pin on one rail through 0.2 ohm and 0.3 nH to 200 pF of decoupling, 20 mV pp at 100 MHz on the rail for one ripple period, started by altering the rail's source at a pause once vreg has settled | peak-to-peak of tap 8 against the clean source edges, the worse clock (supply.dj_pp_ps) |
| noise | in lock at the codes its finder brackets in the kick transient, charge kicks of 0.5 fC at 20 phases of the cycle on one stage's outp and tail, and small steps on vbn and vreg, give tap 8's impulse sensitivity; .noise of one stage at 20 points of the cycle and of the DAC and regulator at their operating point at the found codes give each device's noise, integrated from 10 kHz to 100 MHz | an estimate of tap 8's rms jitter (noise.rj_rms_ps) with its five largest contributors |
| strike | in lock at 4.8 GHz at the codes its finder brackets, 5 fC double-exponential pulses (2 ps rise, 20 ps fall) of each sign at two phases on vbn, vreg, the outp and tail of stages 1, 4 and 8, the regulator OTA's dref and the DAC's iref, 40 strikes in the same transient, paused before each | reference cycles until every tap is back within 2 ps of its locked phase, the worst (strike.recovery_cycles) |

The runs by source of the supply bench (`make supply-sources`) and the strike sweep over every node of the line, regulator and DAC (`make strike-sweep`) are make targets. The strike and mismatch benches do not restart from .ic of a settled state, because ngspice can't set the BSIM-CMG devices' internal nodes, which then start at 0 V and kick vreg (H1 in doc/design_review.rst).

The regulator's start from 0 V is a block deck, benches/blocks/ldo_start.sp (`make ldo-start CORNER=...`), and its code and vref steps and a 300 ns clock gap are block benches, benches/ldo_steps.py and ldo_gap.py on the decks of the same names in benches/blocks/ (`make ldo-steps CORNER=...`, `make ldo-gap`). Both start from the regulator's loaded operating point and find their lock first: the step bench in its first pair's run, the gap bench in a run of its own on the gap deck, because a pulse source's restart moved by alter would set no breakpoints on its edges. The gap bench takes steps of up to 20 ps while the clock is stopped and holds them near 1 ps with a breakpoint every 2 ps while it runs, because a larger maximum step stops the run at the clock input (doc/notes/ldo-dead-line.md). The start runs the whole analog part from an operating point with every source at 0 V, ramps the rail in 100 ns, starts the clock at the end of the ramp and raises the enables 10 ns later.

The wire-load study is `make wireload`: every analog bench at every corner with cwire doubled to 0.30 fF, and doc/wireload.md, made by dllbench/wireload.py, with each row's figure and margin at 1x (the last `make signoff`) and 2x.

The run behind doc/wireload.md is the signoff sim of `make wireload` on the circuits of 07c8ec8 (cwire 0.30 fF, every analog bench at tt, ss and ff, 5,615 s from start to end, its first 20 minutes beside the release run at the lowest priority), with the logic bench once with the same setting, against the release run of 07c8ec8 at 0.15 fF. All figures are from the schematic. The table, generated by dllbench/wireload.py:

| row | corner | limit | 1x | 2x | change | margin 1x | margin 2x |
|---|---|---|---|---|---|---|---|
| range_low | ff | at most 3.2 GHz | 2.757 | no value | | 0.4425 | |
| range_low | ss | at most 3.2 GHz | 2.414 | no value | | 0.7859 | |
| range_low | tt | at most 3.2 GHz | 2.51 | no value | | 0.6897 | |
| range_high | ff | at least 4.8 GHz | 8.188 | no value | | 3.388 | |
| range_high | ss | at least 4.8 GHz | 6.412 | no value | | 1.612 | |
| range_high | tt | at least 4.8 GHz | 7.258 | no value | | 2.458 | |
| band_overlap | ff | at least 10 % | 64.11 | no value | | 54.11 | |
| band_overlap | ss | at least 10 % | 41.94 | no value | | 31.94 | |
| band_overlap | tt | at least 10 % | 52.21 | no value | | 42.21 | |
| fine_step | ff | at most 1.5 ps | 2.079 | no value | | -0.5789 | |
| fine_step | ss | at most 1.5 ps | 0.7593 | no value | | 0.7407 | |
| fine_step | tt | at most 1.5 ps | 1.044 | no value | | 0.4559 | |
| phase_spacing | ff | at most 4 ps | 3.467 | 3.441 | -0.0264 | 0.5326 | 0.559 |
| phase_spacing | ss | at most 4 ps | 1.452 | 1.397 | -0.0545 | 2.548 | 2.603 |
| phase_spacing | tt | at most 4 ps | 2.555 | 2.51 | -0.0451 | 1.445 | 1.49 |
| static_phase_error | ff | at most 4 ps | 1.296 | 1.432 | +0.136 | 2.704 | 2.568 |
| static_phase_error | ss | at most 4 ps | 2.431 | 2.901 | +0.47 | 1.569 | 1.099 |
| static_phase_error | tt | at most 4 ps | 2.071 | 2.531 | +0.46 | 1.929 | 1.469 |
| supply_jitter | ff | at most 4 ps | 1.915 | 1.792 | -0.122 | 2.085 | 2.208 |
| supply_jitter | ss | at most 4 ps | 1.056 | 1.086 | +0.0297 | 2.944 | 2.914 |
| supply_jitter | tt | at most 4 ps | 1.199 | 1.145 | -0.0536 | 2.801 | 2.855 |
| random_jitter | ff | at most 4 ps | 0.5686 | 0.5619 | -0.0067 | 3.431 | 3.438 |
| random_jitter | ss | at most 4 ps | 0.3142 | 0.3234 | +0.00918 | 3.686 | 3.677 |
| random_jitter | tt | at most 4 ps | 0.4181 | 0.4343 | +0.0162 | 3.582 | 3.566 |
| strike_recovery | ff | at most 8 cycles | 4 | 4 | +0 | 4 | 4 |
| strike_recovery | ss | at most 8 cycles | 4 | 4 | +0 | 4 | 4 |
| strike_recovery | tt | at most 8 cycles | 4 | 4 | +0 | 4 | 4 |
| lock_time | ff | at most 2 us | 0.7282 | no value | | 1.272 | |
| lock_time | ss | at most 2 us | 0.7382 | no value | | 1.262 | |
| lock_time | tt | at most 2 us | 0.8782 | no value | | 1.122 | |
| lock_typical | tt | at least 1 | 1 | 1 | +0 | 0 | 0 |
| lock_corners | ff | at least 1 | 1 | 1 | +0 | 0 | 0 |
| lock_corners | ss | at least 1 | 1 | 1 | +0 | 0 | 0 |
| lock_corners | tt | at least 1 | 1 | 1 | +0 | 0 | 0 |
| model_agreement | ff | at most 20 % | 2.016 | 2.542 | +0.526 | 17.98 | 17.46 |
| model_agreement | ss | at most 20 % | 2.522 | 2.52 | -0.002 | 17.48 | 17.48 |
| model_agreement | tt | at most 20 % | 2.534 | 2.532 | -0.002 | 17.47 | 17.47 |
| power | tt | at most 20 mW | 4.328 | 4.45 | +0.122 | 15.67 | 15.55 |
| logic_bench | tt | at most 0 | 0 | 0 | +0 | 0 | 0 |
| logic_reset | tt | at most 0 | 0 | 0 | +0 | 0 | 0 |

fine_step: read with the clock period matched to each code's delay, not at a fixed clock as in lock.

Not run with the wire doubled: range_low_fast_crossing at ff range_only=1 temp=125 vdd=0.665; route_violations at tt; setup_slack_slow at tt; hold_slack_slow at tt; setup_slack_fast at tt; hold_slack_fast at tt.

With the wire doubled every row that produced a figure still met: the static error grows by 0.1 to 0.5 ps, the spacing and jitter barely move, and the least margin left is phase_spacing at ff (0.56 ps). Two benches failed at ff, kept open as wireload-line-ff and wireload-model-ff (doc/notes/wireload-2x-ff.md): the line bench's band 0 spread its edges past 5 ps in three passes, so its carries were never taken, and the model bench's regulator start for the vref step stopped on a time step too small at node iref. signoff's value table leaves out a row whose bench failed at any corner, so the line's rows and lock_time show no 2x value at tt and ss; those runs passed and read range_low 2.444 and 2.363 GHz, range_high 7.132 and 6.231 GHz, band_overlap 54.6 and 40.7%, fine_step 0.971 and 0.768 ps and lock_time 0.708 and 0.858 µs (their command logs). The crossing rows, which signoff sim also started at each corner, were stopped by hand. The wire-load run of f0467e0 and its findings, since mended, are in doc/notes/wireload-doubled.md.

## CPU

CPU seconds of each bench in the clean-clone CI of d989426 (`.ci/run` with CI=true and an empty HOME, 8 cores, an AMD EPYC of family 25, one core a bench-corner run), against the plan's budget, with the release run of 07c8ec8 in brackets. Block benches hold no row and are not run by `signoff run`; they are run with `signoff sim`.

| bench | tt | ss | ff | budget (CPU s a corner) | minutes (time limit) |
|---|---|---|---|---|---|
| loop | 3,912 (2,967) | 3,484 (2,834) | 3,922 (3,041) | 4,200 | 95 |
| strike | 1,954 (2,139) | 1,951 (2,039) | 2,111 (2,202) | 2,400 | 75 |
| line | 1,054 (1,185) | 1,082 (1,216) | 1,688 (1,948), a second pass of 32 settings for band 0 | 1,200 | 95 |
| line, crossing rows (range only) | | ss −40 °C 0.665 V: failed at band 0 (pending) | ff 125 °C 0.665 V: 280 (307) | | 95 |
| supply | 1,232 (1,042) | 1,194 (1,171) | 1,117 (1,193) | 1,200 | 60 |
| model | 1,001 (1,170) | 1,077 (1,033) | 1,412 (1,309) | 720 | 80 |
| noise | 881 (1,118) | 964 (1,255) | 901 (1,414) | 900 | 45 |
| mismatch | 689 (685) | 664 (701) | 1,158 (1,357), own-code reruns | 720 | 45 |
| logic | 13 (7) | | | 120 | |
| flow (no corner) | 542 (367) | | | | |
| ldosteps (design runs, no row) | 1,356 | 1,267 | 1,056 (coarse and fine pairs) | | 40 |
| ldogap (design run, no row) | | | 1,782 | | 50 |
| fld (design runs, before the taps' wire) | 2,261 | 2,857 | 3,344 | | 60 |

In that run the model bench at every corner, the line and mismatch benches at ff, the supply bench at tt and the noise bench at ss and ff are over their budgets (bench-cpu on the pending list); the loop and strike benches kept to theirs. The faults' clean checks took 328 CPU s (finestep) and 218 CPU s (detector).

The clean-clone CI of d989426, the last before this work stopped, took 5,866 s (98 minutes), within the plan's 105: build and tests about 3 minutes (901 passed), the spec check 4,916 s, OPEN at 20 of 23 items (the three pending rows), and the faults 4 of 4 in 884 s. It ended SIGNOFF OPEN with exit 0, and every figure equals that of the CI of 0c3fe33. The loop bench ended inside its 95 minutes at every corner, each settling run reaching LOCKED at 160.5 ns. Between the two runs the same benches' CPU seconds moved by up to 20% either way (line at tt 1,054 against 1,312, model at ff 1,412 against 1,176), a measure of the machine's load.

The clean-clone CI of 0c3fe33 took 5,503 s (92 minutes), within the plan's 105: build and tests 3 minutes (901 passed), the spec check 4,880 s, OPEN at 20 of 23 items (fine_step at ff 2.196 ps, range_low_fast_crossing 3.314 GHz and range_high_slow_crossing with no value, all three on the pending list), and the faults 4 of 4 in 553 s, against 2,085 s in the CI of 064644b, because the fault fine_bit1 now reads only the carries of bits 0 and 1. It ended SIGNOFF OPEN with exit 0. The loop bench ended inside its 95 minutes at every corner, with LOCKED at 160.5 ns in each settling run. On the slower machine of the CIs of 0e10377 to 064644b (an AMD EPYC of family 23) the same bench code took 1.2 to 2.0 times these CPU seconds (the line bench at tt 1,654 against 1,312, the noise bench at tt 1,712 against 879, in the CI of 064644b), and there the loop bench ran past its 95 minutes at every corner (pending item bench-cpu).

The last clean-clone CI, of df0c137 (`.ci/run` with CI=true and an empty HOME, 8 cores, a quiet machine), took 6,520 s (109 minutes): build and tests under a minute, the spec check 5,197 s and the faults 1,285 s. It ended SIGNOFF OPEN, past the plan's 105 minutes and inside the landing's 120. Its figures equal the release run's, and its benches took 5 to 12% more CPU a run: loop 3,243 / 3,119 / 3,399, strike 2,337 / 2,241 / 2,408, line 1,243 / 1,292 / 2,058 (crossing at ff 125 °C 322), supply 1,101 / 1,281 / 1,321, model 1,337 / 1,161 / 1,388, noise 1,236 / 1,416 / 1,612, mismatch 752 / 745 / 1,448, logic 7 and flow 400 CPU s at tt / ss / ff.

The clean-clone CI of 0e10377 (`.ci/run` with CI=true and an empty HOME, 8 cores) ran on a machine that took 1.9 to 2.0 times the CPU seconds of the run of df0c137 for the same bench code (the line bench at tt 2,482 against 1,243 s). It took 11,748 s (196 minutes) and ended SIGNOFF FAIL with exit 1. The spec check took 9,321 s and ended ERROR at 13 of 23 items, because signoff stopped the loop bench at tt, ss and ff at its 95 minutes and the mismatch and noise benches at ff at their 45, so static_phase_error, lock_typical, lock_corners, model_agreement, power, and phase_spacing and random_jitter at ff gave no value. Every figure it did read equals the release run's. The faults passed, 4 of 4, in 2,321 s. Its benches took line 2,482 / 2,474 / 3,860 (crossing at ff 125 °C 678), supply 2,033 / 2,396 / 2,358, model 2,516 / 2,304 / 2,676, noise 2,195 / 2,638 / stopped, mismatch 1,510 / 1,520 / stopped, strike 4,423 / 4,192 / 4,377, loop stopped at every corner, logic 34 and flow 936 CPU s at tt / ss / ff.

The clean-clone CI of f461bcc (`.ci/run` with CI=true and an empty HOME, 8 cores, on the slower machine of the run of 0e10377) took 10,871 s (181 minutes) and ended SIGNOFF FAIL with exit 1: build and tests 3 minutes (888 passed), the spec check 8,847 s, ERROR at 14 of 23 items, and the faults 4 of 4 in 1,923 s. signoff stopped the loop bench at its 95 minutes at tt, ss and ff and the noise bench at ff at its 45, so static_phase_error, lock_typical, lock_corners, model_agreement, power and random_jitter at ff gave no value; the mismatch bench at ff ended inside its 45 minutes this time (2,620 CPU s). Every figure it read equals the release run's. Its benches took line 2,227 / 2,377 / 3,594 (crossing at ff 125 °C 579), supply 1,779 / 2,125 / 2,199, model 2,358 / 2,146 / 2,507, noise 2,213 / 2,481 / stopped, mismatch 1,350 / 1,363 / 2,620, strike 4,048 / 3,792 / 3,981, loop stopped at every corner, logic 34 and flow 887 CPU s at tt / ss / ff; the faults' clean finestep run took 933 CPU s and the detector run 195. Its 23 starts from rest took 1,397 CPU s in all, against 3,978 s in the run of 0e10377.

The clean-clone CI of 064644b (`.ci/run` with CI=true and an empty HOME, 8 cores, on the same slower machine) held the stand-ins of the blocks behind the tap buffers (doc/notes/tap-pins.md), the finder's first guesses at the found codes and the line bench's carries on the measured slowest lock band (doc/notes/line-carries-band.md). It took 9,520 s (159 minutes) and ended SIGNOFF FAIL with exit 1: the spec check 7,358 s, ERROR at 11 of 23 items, and the faults 4 of 4 in 2,085 s. signoff stopped the loop bench at its 95 minutes at tt, ss and ff again (the settling run had reached 106, 124 and 64 ns), and the line and model benches at ff failed on band 0's fine-63 end, whose falling edges were still settling at the clocks of that commit's ff guesses (doc/notes/line-ff-band0-clocks.md). The ff guesses are the older ones again since, and design runs of the line and model benches at ff on them took band 0 in their second pass and read range_low 2.757 GHz, range_high 8.188 GHz, band_overlap 64.0%, fine_step 2.196 ps and lock_time 0.728 µs; the line run shared the machine with that CI's last hour and the model run with its faults. Every other figure met as before; at tt the line bench read fine_step 1.163 ps on band 1, range_low 2.492 GHz and band_overlap 48.8%. Its benches took line 1,654 / 1,655 / failed (crossing at ff 125 °C 319), mismatch 922 / 989 / 1,994, supply 2,052 / 1,974 / 1,932, noise 1,712 / 1,631 / 1,533, strike 2,951 / 2,812 / 2,850, model 1,706 / 1,537 / failed, loop stopped at every corner, logic 31 and flow 816 CPU s at tt / ss / ff: against the CI of f461bcc, 23 to 34% less for the line, mismatch, strike and noise benches and 28% less for the model at tt and ss, while the supply bench, which keeps the whole blocks, took 15% more at tt on the same points, a measure of how much the machine's load moves a CPU second. The design runs at ff took line 2,373 and model 1,481 CPU s, against 3,594 and 2,507. A clean-clone CI of 4cde864 (the ff guesses restored, the same benches otherwise) was started on the same machine at the end of this work and had not ended 53 minutes in, when the work stopped, so its verdict and time are not known. By then the benches that had ended took line 1,338 / 1,391 / 2,421, mismatch 846 / 863 / 1,618, supply 1,567 / 1,568 / 1,582 and noise at tt 1,309 CPU s at tt / ss / ff, the machine running about a fifth faster a CPU second than in the CI of 064644b (the supply bench, unchanged, 1,567 against 2,052 s at tt). Its line bench at ff took band 0 in its second pass and read range_low 2.757 GHz, range_high 8.188 GHz, band_overlap 64.0% and fine_step 2.196 ps, and the other figures it had read equal those of the CI of 064644b (supply_jitter 1.20, 1.05 and 1.84 ps pp, phase_spacing 2.56, 1.45 and 3.47 ps). Its loop bench's settling runs were at 66, 57 and 7 ns at tt, ss and ff.

The landing's CI of f7cdbc5 did not finish within its 7,200 s. On a machine like the one of the run of 0e10377 the spec check's runs take about 67,000 CPU s, more than 8 cores run in 105 minutes, and the loop bench alone more than its 95 minutes; the CPU a point is about 80% the BSIM-CMG model's evaluation, and signoff starts the runs in the order of the rows, so the strike and model benches end last (doc/notes/ci-time-landing.md, pending item bench-cpu). The regulator's start from rest now runs 20 of its 30 ns at the 100 ps step, about 100 CPU s less a run there. The fault fine_bit1 now runs the finestep check on the carries of bits 0 and 1 alone (351 against 844 CPU s clean at tt in design runs), so the faults' longest chain is about half as long. The stand-ins of the blocks behind the tap buffers and the finder's first guesses took the spec check from 8,847 to 7,358 s there, but the loop bench, whose settling run holds the blocks the plan puts on transistors, still runs past its 95 minutes on that machine.

The pieces added with the lock finder and the crossings were measured on design runs before CI relied on them (schematic, one core each):

| piece | run | CPU s |
|---|---|---|
| regulator start from rest, once a corner | tt, ss, ff and both crossings, on the slower machine of the CI run of 0e10377 | 61 to 65 (30 ns at 1 ps: 156 to 176) |
| lock finder at 4.8 GHz (first settle and readings) | supply, strike and noise benches at ss | 154 to 183 |
| lock finder at 3.2 GHz | supply and noise benches at ss | 178 to 228 |
| supply bench with its finder | ss | 835 |
| strike bench with its finder (before the dref strikes) | ss | 1,522 |
| noise bench with its finder | ss | 1,003 |
| mismatch bench at each seed's own lock | ff, tt | 615, 623 |
| line bench at ff, 125 °C, 0.665 V (range_low_fast_crossing) | design run | 1,809 |
| line bench at ss, −40 °C, 0.665 V (range_high_slow_crossing), runs its first pass and then stops at band 0 | design run | about 1,050 (the pass's wall time) |
| loop bench with the new start and band check | tt | 2,731 |

The release run of 07c8ec8 took 103 minutes (6,181 s) from start to end, of which the four planted faults took the last 24: the spec check took 79 minutes and the faults run after it, the longest (fine_bit1) running the finestep bench at tt twice in a row, 726 CPU s clean. CI runs the same and its build and tests besides. The CI run of 2229c24 took 77 minutes (4,615 s from start to end) on a quiet machine, within the plan's 105. The landing's CI of 2a69605 had passed in 6,855 s (114 minutes), past the 105, so the crossing rows' line runs now hold only bands 0 and 31 (275 CPU s at ff 125 °C in CI against 1,809 s for the whole bench in a design run). In the CI run of a36085e (the filtered DAC base, not landed) the mismatch bench took 759, 741 and 1,543 CPU s at tt, ss and ff (ff with its own-code runs, 775 s of them) and the supply bench 1,061, 1,037 and 1,052 s. CI of f0467e0 took 77 minutes on 8 cores (4,647 s from start to end) beside the wire-load run, within the plan's 105 minutes and the issue's 90; the run of f9aaae3 alone took 69 minutes (4,126 s). In that run, by the times of the run's files the jobs ended at 541 to 594 s (mismatch), 1,204 to 1,237 s (line), 1,532 to 2,256 s (supply), 1,954 to 2,605 s (noise), 2,865 and 3,016 s (loop ss and tt), 3,028 s (logic), 3,330 to 4,126 s (model), 3,388 to 3,918 s (strike) and 3,977 s (loop ff); signoff did not start the jobs in the file's order, and the model bench at ff, started when a core came free, ended last. The line bench now runs its bands once at every corner (1,156 to 1,191 s, within its budget); the run of 892d482 ran them twice at ff (2,024 s). The model and noise (at ff) benches are over their budgets. The breakdown below is from the CI run of 892d482.

By the times of its runs' files the loop bench at tt spent 316 s on the fit (the band run 217 s), 89 s on the BBPD bisection, 633 s on the whole IP's nine codes, 311 s on the settling deck's matching and check runs and 2,578 s on the settling run (227 simulated ns, about 11.3 CPU s a ns; in the CI run of 37fa225 1,806 s for 174 ns at ss and 1,997 s for 181 ns at ff). The settling run's step count is set by the 1 ps maximum step (about 1,070 points a simulated ns; a 2 ps step moved the line's delay 0.3 ps and changed the controller's path, doc/notes/loop-max-step-2ps.md), and its CPU a point by the devices' model evaluations (a 3 ns piece of its front-end deck at tt from the CI run of 64d7c3a, run by hand with parts left out in turn: 92% of the time in loading the matrix, 3.4 Newton iterations a point, the regulator's 148 devices 37% of it, the false-lock detector 12%, the code drivers 12% and the clock input 9%). Its length is set by the controller: 27 ns of reset and APB writes before START (the harness leaves out writes the registers already hold), one update every 6.7 ns through the walk of 7 or 8 codes, eight reversals and the sign test, and one dither period after LOCKED, 174 to 227 ns in all (the tt run's three-code dither needed more reversals). The whole-IP runs hang the spine's trunk and only phase 1's lanes, which costs 40% less than the full spine (doc/notes/loop-whole-ip-spine.md). The model bench runs its bands in one transient a pass (doc/notes/model-bench-bands.md); its band ends take 417 to 565 s, the regulator's step 283 to 331 s, the BBPD sweep 215 to 312 s and the band run 178 to 210 s.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, each a hand-written subcircuit with the reason for each size beside the device; dll_line, dll_spine, dll_detect and dll_analog are assemblies |
| rtl/ | the controller dll_ctrl and its synchroniser |
| flow/ | the controller's OpenROAD flow: config.mk, the SDC, the run script, the corner-slack hook and the layout picture's script |
| model/ | the loop's time-domain model, edge by edge, with its fit and the comparison with the settling run (doc/model.md) |
| benches/ | the line, loop and model benches, the logic bench, and the BBPD, FLD, clkin and spinebuf block benches (command benches); the detector and finestep checks that the circuit faults run (note "Planted faults"); the div8 and regulator decks in benches/blocks/; the shared fixed-code deck and the stand-ins of the spine and of the blocks behind the tap buffers in benches/loads/; the d_cosim harness in benches/cosim/ |
| dllbench/ | measurement and deck-building code shared by the benches, and the script that makes the kit cells' capacitance-only netlists |
| tests/ | pytest tests of the measurement code and the model; tests/logic/ holds the Icarus reset test, the SystemVerilog loop bench and the cocotb cases; tests/faults/ holds the planted faults' patches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the controller's and the model's descriptions, one note for each design failure met, and the plots |

## Use

The tools are on the machine: ngspice 45, Icarus Verilog, Yosys and `signoff`. Python packages come from requirements.txt, which `make` installs before the targets that need them.

| command | what it does |
|---|---|
| `make loop` | the main job: the closed-loop bench at the typical corner (`CORNER=ss` or `ff` for the others), about 65 minutes at tt (CI run of 892d482) |
| `make loop-stage8` | the same with stage 8 of the settling deck on transistors, about twice the CPU; it holds no row, so only this target runs it |
| `make test` | the pytest tests, the cocotb cases and the SystemVerilog logic benches |
| `make supply-sources CORNER=C` | the supply bench with the ripple on one supply group at a time (clock input, regulator and line, DAC, the rest) |
| `make strike-sweep CORNER=C SWEEP="..."` | the strike bench over the nodes of line, regulator and DAC at 20 phases, or the part SWEEP names (the whole sweep is about 4,300 strikes) ; it writes to STRIKE_OUT (build/strikesweep-C by default), and `--part K/N` in SWEEP runs every Nth strike from the Kth, so a long node runs as jobs inside the time limit |
| `make -j2 strike-sweep-dac CORNER=C GHZ=3.2` | the DAC's 14 nodes at one clock in four jobs of 12 to 16 strikes, two at a time |
| `make flow`, `make ctrl-layout` | the controller through the stock OpenROAD flow, printing the route and slack figures, and the routed picture in doc/plots/ |
| `make dac CORNER=C` | the DAC's block deck: vbn/vdd at 100 MHz at every code, and the base current at 0.665, 0.700 and 0.735 V and at −40, 25 and 125 °C at the corner's process (a few CPU seconds) |
| `make ldo-start CORNER=C` | the regulator and line from 0 V, about an hour of CPU |
| `make ldo-steps CORNER=C`, `make ldo-gap` | the regulator's coarse, fine and vref steps (about 1,300 CPU s), and the regulator and line through a 300 ns clock gap at ff (about 1,800 CPU s); block benches that hold no row, so signoff sim exits 0 when they ran |
| `make wireload` | every analog bench at every corner with cwire doubled, and doc/wireload.md against the last `make signoff` (about as long as CI) |
| `make all` | compiles and synthesises the RTL and makes the kit cells' netlists under build/ |
| `signoff run signoff/dll.toml` | the whole sign-off, every bench that a row needs at every corner |
| `signoff sim signoff/dll.toml NAME --corner C` | one bench at one corner, including the block benches bbpd, fld, clkin, spinebuf (command benches in benches/), div8 and ldo (decks in benches/blocks/) |

`make loop` runs `signoff sim signoff/dll.toml loop --corner $(CORNER)`, which exits non-zero whenever a row misses at that corner, even though the bench ran and printed its figures, so make then ends in an error. Read the figures and the row table above make's error line: when they are printed, the bench ran and the error names a missed row; only a "bench failed" line with no figures means that the bench itself did not run.

CI (.ci/run) installs the Python packages, runs `make all` and `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

The kit's standard cells are post-layout netlists whose resistor networks quadruple the equations. `make all` writes a copy of each cell that the benches use with every resistor shorted and every capacitance kept (dllbench/kitcells.py, into build/kitcells/), and signoff/dll.toml names it by the cell's `netlist` key. tests/test_kitcells.py runs both netlists in ngspice: an inverter pair moves from 8.72 to 8.62 ps and a DFFHQNx1's clock-to-Q from 38.76 to 38.47 ps at tt.

## Open items

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in signoff/pending.
