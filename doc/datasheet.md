# geolanephase receive-clock DLL datasheet

geolanephase is the receive-clock DLL of a four-lane forwarded-clock receiver for a radiation-tolerant payload chip, designed at transistor level on the ASAP7 LVT models. It locks an eight-stage line of SET-hardened DCVSL cells to one period of the forwarded clock (3.2 to 4.8 GHz), so its taps give eight phases 45° apart, and a spine of cross-coupled buffers carries them to the four lanes. The line runs from its own replica-biased LDO at 0.60 V. A bang-bang phase detector, a false-lock detector and a divide-by-8 feed the SystemVerilog controller, which searches the coarse code (a 5-bit tail-current DAC) and then tracks with the fine code (a 6-bit switched-capacitor bank on every stage).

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

Every analog figure here comes from simulation of the schematic or from the loop's model, and the logic's from the RTL. No analog block is drawn, so no figure is from an extracted layout.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| ck_p, ck_n | in | vdd | forwarded clock, 3.2 to 4.8 GHz, differential at CMOS levels |
| vref | in | analog | regulator reference, 0.60 V |
| iref | in | analog | DAC reference current, 20 µA drawn from the pin by the chip's bias |
| rst_n | in | asynchronous | reset, active low, released inside each clock domain by two flops |
| pclk | in | pclk | APB clock, 50 to 400 MHz |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | pclk | APB slave |
| prdata[31:0], pready | out | pclk | APB slave read data, and pready, which is always 1 |
| lNpKp, lNpKn (N 0 to 3, K 1 to 8) | out | vdd | phase K of lane N, tap K through two spine buffers. Phase 8 is tap 8, one period after tap 0 |
| lclk | out | lclk | logic clock, the forwarded clock divided by 8 (400 to 600 MHz) |
| locked | out | lclk | high while the controller is in LOCKED |
| lol | out | pclk | loss of lock, sticky until written 1 in STATUS |
| cal_fail | out | lclk | calibration failure, sticky until reset or enable is cleared |
| vdd, vss | supply | | 0.7 V ±5% |

The benches load every lane output with one kit INVx2 input and 2 fF, as a lane will. The spine's trunk carries 8 fF of wire a net for each of the three gaps between lanes.

## Operating conditions

| quantity | least | typical | most | unit |
|---|---|---|---|---|
| vdd | 0.665 | 0.70 | 0.735 | V |
| temperature | −40 | 25 | 125 | °C |
| forwarded clock | 3.2 | | 4.8 | GHz |
| vref | | 0.60 | | V |
| iref | | 20 | | µA |
| pclk | 50 | | 400 | MHz |

The process is ASAP7 LVT (predictive FinFET models, corners tt, ss and ff). Resistors spread ±20% and capacitors ±10%, every local net carries 0.15 fF of wire, and mismatch is a threshold offset of 15 mV σ for one fin, scaling with the inverse root of the fin count. ASAP7 has no resistor or capacitor devices, so passives are scaled by rfac and cfac at each corner.

The sign-off corners are those of the locked limits:

| corner | process | vdd (V) | temperature (°C) | rfac | cfac |
|---|---|---|---|---|---|
| tt | tt | 0.70 | 25 | 1.0 | 1.0 |
| ss | ss | 0.665 | 125 | 1.2 | 1.1 |
| ff | ff | 0.735 | −40 | 0.8 | 0.9 |

Every corner also takes a strike of 5 fC with a 2 ps rise and a 20 ps fall, and a supply ripple of 20 mV pp at 100 MHz. At these voltages the line is faster hot than cold, so two crossings of the ranges are rows of their own: ff at 125 °C and 0.665 V for the low end of the range, and ss at −40 °C and 0.665 V for the high end. Neither is met. At ff, 125 °C and 0.665 V the line reaches no clock below 3.314 GHz. At ss, −40 °C and 0.665 V the line stopped at coarse 0 in the line bench and at coarse 2 with a 3.2 GHz clock in the regulator deck, so lock is shown there at neither end of the range. A range-only run of the line bench at tt, −40 °C and 0.665 V (a design run, not a row) stopped at coarse 0 in the same way, so the cold, low-supply corner of the ranges is not shown to lock at tt either.

## Operation

After reset the controller waits in RESET until CTRL.enable is set. START raises ldo_en and dac_en and waits WAIT lclk cycles for vreg. A cold start then goes to SEARCH, which holds fine at 32 and decides the five coarse bits from the MSB down, each from 8 samples of the false-lock detector and the BBPD after 8 cycles of settling. The result is the highest code whose line at fine 32 is still one period or longer. TRACK moves fine by one code every 4 lclk cycles toward the majority of the BBPD votes, and carries into the coarse code by BAND fine codes at a fine rail. After 8 reversals inside the false-lock window the controller runs a sign test (fine stepped 4 codes above and then 4 below the dither centre, where the detector must point back twice each) and enters LOCKED. Tracking goes on in LOCKED in the same way.

A warm start (CTRL.warm_start with enable) loads the PRESET codes at the entry to START and goes straight to TRACK when the wait ends. CTRL.hold freezes both codes in TRACK and LOCKED, and a sign test under way ends at its centre code. PRESET, WAIT and BAND are copied into the lclk domain at the entry to START, so a write takes effect at the next start.

The guard sends TRACK and LOCKED back to SEARCH, clears locked and toggles a loss-of-lock event when the false-lock detector reads outside its window for 4 samples in a row (a harmonic, also counted in STATUS), when a ninth fine update in LOCKED goes the same way as the eight before it, or when an update would carry past coarse 0 or 31. The rail case in TRACK also sets cal_fail. SEARCH sets cal_fail when its result still reads too long at code 31 or too short at code 0, and starts again. A search that ends at code 31 on a dead line (act unchanged for 8 samples) first switches the regulator and the DAC off for 16 lclk cycles and starts once more through START, because a line stopped with vreg high stays stopped.

The watchdog runs on pclk. It sends a toggle through lclk and back, and when a toggle is not answered within 16 pclk cycles it sets lol, clears CTRL.warm_start and holds the lclk side in reset, which drops locked, ldo_en and dac_en at once. The first answer after lclk returns releases the hold and the loop starts again through START and SEARCH. In the logic bench of the CI run of 2229c24 (RTL around the model's line) locked fell 348.8, 158.8 and 43.8 ns after the forwarded clock stopped at pclk 50, 100 and 400 MHz, and the loop locked again 443.5 to 483.5 ns after the clock returned.

## Registers

Offsets are bytes on paddr[7:0]. Unlisted bits read 0 and ignore writes.

| offset | register | bits | access | reset | field |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | RW | 0 | enable |
| | | 1 | RW | 0 | warm_start, cleared by the watchdog |
| | | 2 | RW | 0 | hold |
| 0x04 | PRESET | 4:0 | RW | 16 | coarse code for a warm start |
| | | 13:8 | RW | 32 | fine code for a warm start |
| 0x08 | WAIT | 9:0 | RW | 80 | START wait in lclk cycles |
| 0x0C | BAND | 5:0 | RW | 24 | fine codes a coarse band, used at a rail carry |
| 0x10 | STATUS | 2:0 | R | 0 | state (0 RESET, 1 START, 2 SEARCH, 3 TRACK, 4 LOCKED) |
| | | 3 | R | 0 | locked |
| | | 4 | R/W1C | 0 | lol |
| | | 5 | R | 0 | cal_fail |
| | | 11:8 | R | 0 | harmonic events, saturating at 15 |
| 0x14 | CODES | 4:0 | R | 16 | live coarse code |
| | | 13:8 | R | 32 | live fine code |

STATUS and CODES cross into pclk bit by bit, so a value read while a code changes can be torn. WAIT's reset value is 0.2 µs at 400 MHz. A wait of 1023 cycles alone would take 2.56 µs at 3.2 GHz, past the specification's lock time.

## Performance

Every figure in this table is from the clean-clone CI of d989426 (`.ci/run` in a fresh clone with an empty HOME, 8 cores, 5,866 s), which ran every row's bench at every corner and ended SIGNOFF OPEN: spec 20 of 23, faults 4 of 4; the CI of 0c3fe33 read the same figures. The release run of 07c8ec8 and its verdict are in the section Release check below. The margin is the distance from the limit at the worst corner, negative where the row is missed.

| row of the specification | limit | tt | ss | ff | margin | from | status |
|---|---|---|---|---|---|---|---|
| range_low (GHz) | at most 3.2 | 2.492 | 2.406 | 2.757 | 0.443 (ff) | schematic, line bench | met |
| range_high (GHz) | at least 4.8 | 7.232 | 6.416 | 8.188 | 1.616 (ss) | schematic, line bench | met |
| band_overlap (%) | at least 10 | 48.8 | 42.1 | 64.0 | 32.1 (ss) | schematic, line bench | met |
| fine_step (ps) | at most 1.5 | 1.163 | 0.772 | 2.196 | −0.696 (ff) | schematic, line bench, read with the clock period matched to each code's delay, not at a fixed clock as in lock; tt on band 1, where the finestep check's run of the band alone read 1.454 ps | not met at ff |
| phase_spacing (ps) | at most 4 | 2.56 | 1.45 | 3.47 | 0.53 (ff) | schematic, mismatch bench (20 seeds) | met |
| static_phase_error (ps) | at most 4 | 2.07 | 2.43 | 1.30 | 1.57 (ss) | schematic, loop bench (whole IP) | met |
| supply_jitter (ps pp) | at most 4 | 1.20 | 1.05 | 1.84 | 2.16 (ff) | schematic, supply bench | met |
| random_jitter (ps rms) | at most 4 | 0.418 | 0.314 | 0.568 | 3.43 (ff) | estimate from the schematic, noise bench | met |
| strike_recovery (cycles) | at most 8 | 4 | 4 | 4 | 4 (every corner) | schematic, strike bench | met |
| lock_time (µs) | at most 2 | 0.928 | 0.748 | 0.728 | 1.07 (tt) | model fitted at the corner, with the RTL | met |
| lock_typical | at least 1 | 1 | | | | schematic, loop bench | met |
| lock_corners | at least 1 | 1 | 1 | 1 | | schematic, loop bench | met |
| model_agreement (%) | at most 20 | 2.53 | 2.52 | 2.02 | 17.5 (tt) | settling run (schematic) and model | met |
| power (mW) | at most 20 | 4.33 | | | 15.7 | schematic, loop bench (whole IP) | met |
| logic_bench (failures) | 0 | 0 | | | | RTL, logic bench | met |
| logic_reset (unknown outputs) | 0 | 0 | | | | RTL, logic bench | met |
| range_low_fast_crossing (GHz), ff at 125 °C and 0.665 V | at most 3.2 | | | 3.314 | −0.114 | schematic, line bench (bands 0 and 31) | not met, three recorded attempts |
| range_high_slow_crossing (GHz), ss at −40 °C and 0.665 V | at least 4.8 | | no figure | | | schematic, line bench | not met; the line stops at coarse 0, and at coarse 2 at 3.2 GHz |
| route_violations | 0 | 0 | | | | controller's routed layout, flow bench | met |
| setup_slack_slow (ns) | at least 0 | 0.792 | | | 0.792 | routed layout, flow bench (slow corner, 5% derate) | met |
| hold_slack_slow (ns) | at least 0 | 0.045 | | | 0.045 | routed layout, flow bench | met |
| setup_slack_fast (ns) | at least 0 | 1.161 | | | 1.161 | routed layout, flow bench (fast corner) | met |
| hold_slack_fast (ns) | at least 0 | 0.018 | | | 0.018 | routed layout, flow bench | met |

The random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise bench weights each device's .noise at points of the cycle by tap 8's sensitivity from charge kicks, from 10 kHz to 100 MHz. The loop rows come from the specification's two-run form at 4.8 GHz. The settling run has a behavioural line and dividers fitted at the corner, with the rest on transistors and the RTL in d_cosim, and the whole IP on transistors runs at fixed codes around lock. Static phase error and power are read on the whole IP. Power counts the regulator and the spine, whose lanes are counted as eight times phase 1's. The flow's rows are one run at no corner that times its own slow and fast Liberty corners; they are given under tt.

Three rows are not met, and each stands on the pending list with its attempts:

- fine_step is read with the clock period matched to each code's delay, not at a fixed clock as in lock. At ff it is band 0's 31 to 32 carry, which stepped 2.20 ps on the falling edge and 1.62 ps on the rising edge in the CIs of 0c3fe33 and d989426 (2.08 and 1.71 ps in the release run) against an LSB of about 1.1 ps, because the MSB outweighs the five lower bits together. The bank's unit is one fin on eight stages, so a margin needs a change of dll_stage or dll_line. At tt the finestep check's full run, which holds band 1's ends and carries alone, read band 1's 31 to 32 carry at 1.454 ps on the falling edge (design run on the tree of 48b512c), against 1.163 ps in the line bench, so tt's margin is as small as 0.046 ps (doc/notes/fine-step-tt-runs.md).
- range_low_fast_crossing misses because band 0 reaches only 301.7 ps against the period of 312.5 ps. The line's stall current falls with temperature faster than the DAC base's current. Three attempts at the base are recorded, and the row names them in its out_of_reach: a base from vreg (293.5 ps), a base behind a 1 kOhm filter (310.84 ps, reverted on the line bench), and the landed 500 Ohm filter (301.7 ps).
- range_high_slow_crossing has no figure. At ss, −40 °C and 0.665 V the line bench stops at band 0, where stage 1 drops rising edges near its stall current. It waits for a base that is higher there yet lower at the fast crossing.

supply_jitter, which missed at every corner on the old base (7.28, 4.06 and 11.39 ps pp in the CI run of 2229c24), is met with the DAC's filtered base (J1).

The jitter benches run at both clocks at the lock codes they find themselves (coarse/fine). The row takes the worse clock.

| figure | tt | ss | ff |
|---|---|---|---|
| supply jitter at 3.2 / 4.8 GHz (ps pp) | 1.20 / 0.37 | 1.06 / 0.94 | 1.91 / 0.69 |
| random jitter at 3.2 / 4.8 GHz (ps rms, an estimate) | 0.418 / 0.161 | 0.314 / 0.119 | 0.569 / 0.204 |
| lock codes at 3.2 / 4.8 GHz (supply and noise benches) | 2/32, 9/24 | 3/56, 11/34 | 1/39, 8/30 |
| cold-start lock time at 3.2 / 4.0 / 4.8 GHz (µs, model) | 0.878 / 0.619 / 0.486 | 0.738 / 0.723 / 0.519 | 0.728 / 0.483 / 0.559 |
| whole IP at 4.8 GHz: power (mW), vreg (V) | 4.33, 0.6001 | 3.83, 0.6065 | 5.16, 0.6009 |
| worst spacing at each seed's own lock / at the one lock code (ps) | 2.55 / 2.62 | 1.45 / 1.49 | 3.47 / 4.03 |
| systematic spacing error with no mismatch (ps) | 1.22 | 0.67 | 1.61 |

## Plots

The plots are in doc/plots/ and `make plots` draws them again from the data beside them. `make plots RUN=COMMIT` rereads a CI run in build/signoff/dll/spec, SIGNOFF_SPEC names another folder, and KIND="release run" names a release run. The four below were drawn from the release run of 07c8ec8 (`make plots RUN=07c8ec8 KIND="release run"`).

![tuning curves](plots/tuning_curve.png)

The tuning curves give every band that the line bench runs at each corner, with its fine range from fine 0 (the dot) to fine 63 (the line bench at tt, ss and ff in the release run of 07c8ec8, schematic). The bench runs bands 0 to 12 at tt, 0 to 14 at ss and 0 to 11 at ff, which hold every lock band, and band 31 for the high end of the range; at ff it ran bands 0 and 1 twice, after their edges spread on the first pass. The bands between the last of these and band 31 are not measured. The band ends are in bands.csv.

![lock transient](plots/lock_transient.png)

The lock transient is the loop bench's settling run at tt and 4.8 GHz in the release run of 07c8ec8. Its tap 8 is behavioural, so its error sits near where the settling deck's detector turns (+4.29 ps) and not at the whole IP's static error (+2.07 ps). The run warm-starts at fine 32, 6 codes above its own pair, walks 7 codes, dithers on 25 and 26, runs the sign test (29, then 21) and locks at 160.5 ns.

![noise by source](plots/noise_shares.png)

The noise plot gives each source's share of tap 8's random jitter estimate at both clocks (noise bench at tt, ss and ff in the release run of 07c8ec8, schematic). The DAC's diode (xdac.ndio) leads at every corner and clock with 25 to 39% of the variance. At 3.2 GHz, the worse clock, the stages' tails (12 to 23%) and the DAC's tracking base (xdac.ntrk_b, 13 to 15%) come next. Its data are the bench's own tables, copied as noise_contributors_07c8ec8_CORNER.csv.

![strike recovery](plots/strike_recovery.png)

The strike plot follows every tap edge after the worst strike at each corner, +5 fC on iref at 4.8 GHz, against the settled edges (strike bench in the release run of 07c8ec8, schematic). Edges move up to 60 to 64 ps and are back within 2 ps 4 cycles after the strike. The edges are drawn from the bench's own record of that run (strike_recovery_07c8ec8.csv), which gives the bench's cycles and excursion again. By node family the same runs read:

| family | tt | ss | ff |
|---|---|---|---|
| vbn | 3 | 3 | 3 |
| vreg | 0 | 0 | 0 |
| signal nodes of stages 1, 4 and 8 | 2 | 2 | 2 |
| regulator (the OTA's dref) | 4 | 0 | 3 |
| DAC (iref) | 4 | 4 | 4 |
| largest excursion (ps) | 61.8 | 60.4 | 63.6 |

## Strike sweep

CI strikes the line's bias nodes, the signal nodes of stages 1, 4 and 8, dref and iref at two phases. `make strike-sweep` strikes every node of the line, the regulator and the DAC at 20 phases at 3.2 and 4.8 GHz, about 4,300 strikes in jobs of one block. Only the parts below were run, all as design runs of the schematic with 5 fC of each sign. The line's own nodes were not swept beyond CI's.

| part | run | corners | worst | cycles |
|---|---|---|---|---|
| regulator: pass gate, vrep, vrep_zero, dfb, dref, nmir, tail and tail_en, phases 0 and 0.5, 4.8 GHz | design runs on 5b2fc1e, 32 strikes a corner | tt, ss, ff | −5 fC on dref at phase 0 (tt, ff), nothing outside 2 ps (ss) | 4, 0, 3 |
| DAC: its 14 nodes, phases 0 and 0.5, 3.2 and 4.8 GHz | design runs on c233101, four jobs a clock | tt | +5 fC on iref at 4.8 GHz (67.6 ps) | 3 |
| iref at 20 phases, 4.8 GHz | design runs on c233101, two jobs of 20 strikes a corner | tt, ss, ff | +5 fC at several phases | 4 |
| dref at 4 phases, 4.8 GHz | design run on c233101, 8 strikes | tt | −5 fC at phases 0, 0.25 and 0.75 | 4 |

No sweep found a strike past 4 cycles, and none lost or added an edge in the DAC's runs. The two nodes that took one cycle more than CI's worst at the time (dref at tt, iref at tt and ss) joined CI's strike bench, which is why strike_recovery now reads 4 at every corner.

## Wire load

`make wireload` runs every analog bench at every corner with cwire doubled to 0.30 fF. The table below is that of doc/wireload.md (made by dllbench/wireload.py): the signoff sim of `make wireload` on the circuits of 07c8ec8 against the release run of 07c8ec8 at 0.15 fF, schematic.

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

With the wire doubled every row that produced a figure still met, and the least margin left is phase_spacing at ff (0.56 ps). Two benches failed at ff, both findings kept open (doc/notes/wireload-2x-ff.md): the line bench, whose band 0 edges spread past its 5 ps limit in three passes so that its carries were never taken, and the model bench, whose regulator start for the vref step stopped on a time step too small at node iref. signoff's value table leaves out a row whose bench failed at any corner, so the line's rows and lock_time show no 2x value at tt and ss either; those runs passed and read range_low 2.444 and 2.363 GHz, range_high 7.132 and 6.231 GHz, band_overlap 54.6 and 40.7%, fine_step 0.971 and 0.768 ps and lock_time 0.708 and 0.858 µs at tt and ss (their command logs).

## Crossings

Each block's shortest bench ran once, outside CI, at four crossings that the specification's ranges allow: X1 ss, −40 °C, 0.665 V; X2 ff, 125 °C, 0.665 V; X3 tt with rfac 0.8 and cfac 1.1; X4 tt with rfac 1.2 and cfac 0.9 (design runs, schematic, of 5711937, and of a495da6 for the DAC deck on the landed base). doc/crossings.md gives every run.

| block | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| line, range (GHz) | row range_high_slow_crossing: no figure, stage 1 drops edges at coarse 0 | row range_low_fast_crossing: 3.314, not met | 2.488 to 7.210 | 2.452 to 7.251 |
| DAC, vbn/vdd at code 0 / code 31 | 0.0019 / 0.0123 | 0.0069 / 0.0147 | 0.0042 / 0.0101 | 0.0029 / 0.0088 |
| regulator, replica branch against a line stage (4.8 / 3.2 GHz) | +0.97% / line stopped at coarse 2, vreg 0.652 V | −3.46% / −4.10%, against 2% | −0.92% / −0.59% | −0.96% / −0.52% |
| divider | divides by 8 | divides by 8 | divides by 8 | divides by 8 |
| BBPD threshold (ps, 3.2 / 4.8 GHz) | +1.68 / +1.70 | +2.07 / +1.63 | +1.48 / +1.41 | +1.47 / +1.40 |
| FLD turns (lower, upper) | 0.762 to 0.770, 1.283 to 1.286 | 0.770 to 0.776, 1.279 to 1.297 | 0.769 to 0.783, 1.271 to 1.290 | 0.769 to 0.783, 1.282 to 1.306 |
| clock input, spine buffers | ran | ran | ran | ran |

The regulator's two results at X1 and X2 are open items (crossing-ldo-X1, crossing-ldo-X2).

## Controller layout

![controller layout](plots/ctrl_layout.png)

dll_ctrl goes through the kit's stock OpenROAD flow on the asap7 L cells (`make flow`: flow/config.mk, flow/dll_ctrl.sdc, flow/run.sh): synthesis at the slow corner, the slow and fast corners repaired and timed with a 5% derate, lclk at 600 MHz and pclk at 400 MHz, and every crossing between them bounded by one destination period as the RTL's two-flop synchronisers and handshake require. The routed block holds 1,964 cells at 47% of a 495 µm² core (`make ctrl-layout` draws doc/plots/ctrl_layout.png from the routed database). The flow bench read, in the release run of 07c8ec8 (routed layout, 367 CPU s):

| figure | limit | value |
|---|---|---|
| route violations | 0 | 0 |
| setup slack, slow corner (ns) | at least 0 | 0.792 |
| hold slack, slow corner (ns) | at least 0 | 0.045 |
| setup slack, fast corner (ns) | at least 0 | 1.161 |
| hold slack, fast corner (ns) | at least 0 | 0.018 |

The flow's own `make lvs` fails as installed, and nothing here depends on it; the layout's figures are the router's and OpenSTA's on the routed database.

## Release check

`signoff run signoff/dll.toml --release` ran every bench and check in a clean clone of 07c8ec8 (103 minutes, 6,181 s, of which the four planted faults took the last 24 minutes). Its bars allow no open item, so it cannot pass while the pending list holds rows. It failed the spec check with 20 of 23 items passed: fine_step at ff (2.079 ps, open), range_high_slow_crossing (no value, the line bench stops at band 0) and range_low_fast_crossing, whose out_of_reach then gave the three attempts in words, where signoff reads each record as a file. The records are now one note each (doc/notes/dac-base-attempt-1.md, doc/notes/dac-base-attempt-2.md and doc/notes/dac-base.md); the release was not run again after that change. Its faults check passed, 4 of 4: each planted fault turned its row from met to missed (vote_latency: logic_bench 15 failures; bbpd_tail: a cold start at ss that did not lock; fine_bit1: fine step 2.789 ps at tt against 1.072 ps clean; flow_crossing_ns: setup_slack_slow −0.109 ns). Its last line was SIGNOFF FAIL.
