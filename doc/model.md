# Loop model

The model in model/ follows the DLL loop one reference edge at a time, so that the controller's RTL can be closed around it under cocotb and there is only one controller. It holds the reference, the delay line and its taps, the regulator, the bang-bang and false-lock detectors, the activity divider, the divide-by-8 and the path of a code from the controller to the line. Every number it uses sits in one dataclass (LoopParams), which a fit to the block benches fills in. Left alone it carries typical values close to the plan.

## Equations

The reference gives rising edges t(n+1) = t(n) + T, where T can step at a set time and the edges can stop for a while. In the model an edge enters the line at tap 0 at the time of the reference edge, because stage 0 and the detectors' buffers are common to both inputs of each detector.

The delay of the whole line (tap 0 to tap 8) for coarse code c, fine code f and regulator voltage v is

    D(c, f, v) = (D0[c] + sum over set bits j of f of w[c][j]) * (1 + kv[c] * (v - v0))

with D0 the band's delay at fine 0, w its six bit weights and kv its relative slope against vreg. Tap k lies k * D / 8 after tap 0, plus the sum of the first k stage offsets. The offsets are made zero-mean first, so tap 8 stays at D. Each edge keeps the delay of the code in the line when it entered, and every tap is high for half the period that followed the edge.

The BBPD samples tap 8 at t(m) + offset, and early = 1 (line short) when it reads high. Within half the metastable window of a tap-8 transition the decision is drawn from a seeded numpy generator instead. In steady state this is

    early = frac((offset - D) / T) < 1/2

which for D between T/2 and 3T/2 means D < T + offset, so the loop settles where tap 8 crosses offset after tap 0. Note that a line of 2T passes the same test, which is why the false-lock detector guards the loop.

The FLD samples taps 2, 3 and 5 at tap 0's own edge t(m), because in the IP its clock and its data come through the same tap buffers. In steady state tap k reads high when frac(k * D / 8T) lies in (1/2, 1), which gives the controller's table:

| D/T | q2 | q3 | q5 | decision |
|---|---|---|---|---|
| 0.7 | 0 | 0 | 0 | short |
| 1.0 | 0 | 0 | 1 | window |
| 1.5 | 0 | 1 | 1 | long |

The activity output toggles once every 32 edges that enter the line, and a dead line never toggles. The line passes edges only while dac_en is high and vreg is above line_alive_v.

The regulator is a first-order lag toward its target,

    v_target = ldo_en * (v0 + dc_error + rejection * (vdd - vdd0))
    v(t + dt) = v_target + (v(t) - v_target) * exp(-dt / tau)

stepped exactly from one edge to the next. The divider raises lclk on every eighth reference edge and lowers it four edges later, and lclk pauses while the reference stops. A code written at an lclk edge reaches the line code_delay_ps later.

## Parameters

| parameter | default | meaning | from |
|---|---|---|---|
| bands | 430 to 150 ps at fine 32 over codes 0 to 31, LSB 1.0 to 0.4 ps | D0, bit weights and kv of each band | line bench, lock bands |
| vreg0_v | 0.60 V | vreg at which the bands were measured | line bench |
| stage_offsets_ps | 0 | deviation of each stage from D/8 | mismatch bench |
| bbpd_offset_ps | -0.75 ps | tap 8 crossing after tap 0 at the decision threshold | BBPD bench |
| bbpd_window_ps | 0.6 ps | full width of the metastable window | BBPD bench |
| fld_taps | 2, 3, 5 | taps on fld[2:0], MSB first | design |
| ldo_tau_ns | 2.0 ns | regulator time constant | LDO step response |
| ldo_dc_error_v | 0 | DC error of vreg | LDO bench |
| ldo_rejection | 0.035 | vreg change per volt of vdd | LDO bench (0.70 mV pp of 20 mV pp at tt) |
| vdd0_v | 0.70 V | supply at which vreg0_v holds | the corner's vdd |
| line_alive_v | 0.45 V | vreg below which the line passes no edges | design |
| code_delay_ps | 1000 ps | from an lclk edge to the new delay in the line | design |
| divide, act_divide | 8, 64 | divider ratios | design |

The default bands are even steps of 9.03 ps at fine 32, with an LSB that grows linearly with the delay from 0.4 ps at code 31 to 1.0 ps at code 0. The line then reaches 137 to 461 ps (2.2 to 7.3 GHz). kv is 0 by default because the line bench has not measured it yet.

## Fit

fit_params() builds LoopParams from a dict of block measurements: the two ends (or fine 0 and the bit weights) of at least two measured bands, the BBPD offset and window, either the regulator's time constant or its step response, and the corner's supply, which becomes vdd0_v so that the regulator's target at that supply is the measured vreg. Bands that were not measured follow 1/D linear in the code, which is how a tail current rising with the code sets the delay, and take the bit shape of the nearest measured band scaled to their own fine range. The time constant of a step response is the time to 63% of its change, with the last sample taken as the final value, so a record shorter than 7 time constants is refused. A missing band entry, a band that is longer at a higher code, a negative window and the like raise ValueError. params_to_dict() and params_from_dict() carry a fit to the logic bench as JSON.

## Logic bench

benches/logic_bench.py builds rtl/ in Icarus and runs the cocotb cases of tests/logic/model_cases.py through the cocotb runner, on the typical parameters or on a fit given by `--params FILE`. For every reference edge the harness drives lclk 10 ps after the edge and the detector outputs (bbpd, fld, act) 30 ps after it. At each lclk rising edge it reads coarse, fine, ldo_en and dac_en back into the model. pclk runs at 100 MHz unless a case sets it. The bench prints each case with PASS or FAIL, then `failures`, `cases`, `lock_time_us` (the worst cold start over 3.2, 4.0 and 4.8 GHz, from the release of rst_n) and `cpu_s`. It exits non-zero only when the simulator could not run or left a case without a result. A cold start that never locks leaves lock_time_us out, so its limit fails. tests/logic/test_model_loop.py runs the same cases under pytest.

| case | setup | passes when |
|---|---|---|
| warm_4g8_plus6, warm_4g8_minus6, warm_3g2_plus6, warm_3g2_minus6 | PRESET 6 fine codes above or below the lock point of the band nearest it, WAIT 20 | LOCKED within 2 µs without leaving the band, first move toward lock, dither straddles T + offset |
| cold_3g2, cold_4g0, cold_4g8 | enable only, register defaults | LOCKED within 2 µs of reset, dither straddles T + offset, STATUS reads LOCKED |
| cal_fail_2g0, cal_fail_8g0 | a clock outside the line's range | cal_fail within 4 µs and held, never LOCKED |
| dead_line | 4.0 GHz, no edges through the line | cal_fail, never LOCKED, fine stays 32 |
| step_4g8_to_4g0 | locked at 4.8 GHz, then T steps to 250 ps | lol within 1 µs, LOCKED again within 2 µs at the new period |
| stop_pclk50, stop_pclk100, stop_pclk400 | locked at 4.0 GHz, reference stopped for 1 µs | locked falls and lol rises within 500 ns of the stop, LOCKED again within 2 µs of the return |
| harmonic_warm_4g8 | PRESET at a line of 2T | lol raised, a harmonic event counted, LOCKED at 1T |
| random_bbpd_seed1, random_bbpd_seed2 | BBPD decides at random (seeds 1 and 2), warm start at lock | never LOCKED in 4 µs, while the codes keep moving (more than 20 changes) |
| reset_while_locked | rst_n pulled low for 100 ns while locked at 4.0 GHz | locked low at once, enables and flags low, LOCKED again within 2 µs |

Results on the controller of 7f31589 (typical parameters, `python3 benches/logic_bench.py`):

| case | result | figures |
|---|---|---|
| warm starts, four cases | PASS | LOCKED 226 to 288 ns after enable, dither over 3 or 4 codes around T + offset |
| cold_3g2, cold_4g0, cold_4g8 | PASS | lock time from reset 0.638, 0.651 and 0.539 µs |
| cal_fail_2g0, cal_fail_8g0, dead_line | PASS | cal_fail 1249, 332 and 379 ns after reset |
| step_4g8_to_4g0 | PASS | lol 84 ns after the step, LOCKED again 496 ns after it |
| stop_pclk50, stop_pclk100, stop_pclk400 | PASS | locked falls and lol rises 349, 159 and 44 ns after the stop, LOCKED again 444 to 484 ns after the return |
| harmonic_warm_4g8 | PASS | LOCKED at coarse 24 from a preset at 415.8 ps |
| random_bbpd_seed1, random_bbpd_seed2 | PASS | never LOCKED in 4 µs, 294 and 289 code changes |
| reset_while_locked | PASS | LOCKED again 571 ns after reset |

The bench prints failures = 0, cases = 18 and lock_time_us = 0.651, and runs 30 µs of simulated time in about 26 CPU seconds. On the controller before it (737f557) the same cases gave 14 of 18. Its watchdog needed 128 pclk cycles, so stop_pclk50 and stop_pclk100 never saw the 1 µs stop, and both random_bbpd cases reached LOCKED (386 and 686 ns after reset) on eight reversals alone.

## Comparison with the settling run

The model is compared with the settling run on the response to a 6-LSB step. model/compare.py builds benches/cosim/loop_harness.sv, the settling run's wrapper with its APB sequencer, as the toplevel in Icarus and closes it around the model under cocotb (tests/logic/model_warm.py), so the register writes and the wait after reset are exactly those of the settling run. As in the settling deck, the reference starts at 0.5 ns, pclk at 0.125 ns and rst_n rises at 1.01 ns, and pclk runs at 400 MHz unless set. The settling run's behavioural line passes edges from reset with vreg preset at 0.6 V, so by default the model's line is alive and vreg sits at vreg0_v from reset as well. The harness traces the controller's state, codes, locked and its sign-test flag at every lclk cycle, and the model also records tap 8's error from one period at every edge through the line, as the settling run does from its taps.

The sequencer leaves out a write whose register already holds the value (BAND at its reset value of 24) and starts its writes one pclk edge after the controller's pclk reset releases; tests/test_loop_harness.py holds the registers and the start times.

Each run starts 6 LSB above its own turning pair. The settling deck's pair is the whole IP's, to which its behavioural line is scaled and checked at fixed codes (README, How the loop is checked). The model finds its own pair at fixed codes too (`model_pair`): every fine code of the band is held for 48 edges with vreg at its target, and the pair is where the last 16 decisions turn from early to late. The model takes every parameter from block runs at the corner: the line from the loop's band-run fit, and its BBPD offset from the BBPD bench's detector at the lock code, found by bisection in the loop bench. It has no metastable window, because the settling run is a transient with no noise, whose detector decides every sample by its input alone.

params_from_lock_band() turns the line fit of the settling run into LoopParams. Band c has the lock band's bit weights and vreg slope and its fine-0 delay shortened by band_step * (c - coarse0), which is the behavioural line's formula over every code. The fit's scale is left out because it only corrects the behavioural netlist, whose delay after that correction is the formula with a scale of 1. A band step that would take band 31 to zero delay is refused.

The step's response is judged on tap 8's error at every reference cycle from TRACK to the first sign test (or the end of the record where no test comes), because the sign test's 4-LSB steps are the controller's check of the detector and not part of the settling. The walk runs from the preset code one way until the code first turns back, or until it stops. The dither is every code held from that turning code on, and its span is the least and greatest error over its cycles, less the first two cycles after the turn, which can still carry the code before it, widened by a quarter LSB each side (SPAN_TOLERANCE_LSB): the error at one code drifts by a few hundredths of a ps as vreg settles, while a neighbouring code lies a whole LSB out. The settling time runs from TRACK to the cycle after the last one outside that span. A dither over three codes so counts from the cycle the error first enters it, wherever the walk passes its outer code. loop.model_error_pct is the difference of the two settling times in percent of the settling run's. Both runs walk one code an update of four lclk cycles (6.7 ns at 4.8 GHz), so the figure moves in steps of about 17%: it passes with the runs one update apart and fails at two.

| function | result |
|---|---|
| `code_record(trace)` | the fine code at TRACK and after each change up to the first sign test, with the TRACK time and the record's end, from a trace's arrays (time in s, fine, coarse, state, locked, testing) |
| `step_response(record, cycle_ns, errors_ps, lsb_ps)` | settling time, walk (codes and time), dither codes and span, from the record and tap 8's error at each reference cycle |
| `model_pair(params, period_ps, coarse)` | the model's turning pair in the band, at fixed codes |
| `model_error_pct(model_ns, settling_ns)` | 100 * abs(model - settling) / settling |
| `run_warm_start(params, period_ps, preset_coarse, preset_fine, wait_cycles=4, band_offset=24, pclk_mhz=400, stop_ns=600, build_dir, alive_from_reset=True)` | the model's trace in the settling run's form, one sample at each change and one at stop_ns, with tap 8's arrival and error at every edge through the line |

A trace that never enters TRACK or changes its coarse code before the sign test raises ValueError, as do a code that moves by more than one code, cycle times that do not rise, an error that is not finite and a dither that holds fewer than 8 cycles before the record ends. run_warm_start raises CompareError when the harness does not build or the simulator leaves no trace.

On the typical parameters at 4.8 GHz with no window (band 25, the model's pair 38/39, preset 45, WAIT 4, BAND 24), TRACK comes at 32.0 ns, the code walks seven codes to 38 in 46.7 ns and dithers on 38/39, and the error enters that dither's span at 41.2 ns after TRACK: six updates and the model's code delay of 1 ns (tests/test_model_compare.py runs the same start from 6 codes above and below the pair).

In the CI run of 37fa225 (schematic, 4.8 GHz) the model's pair equalled the whole IP's at tt, ss and ff, the model settled 41.24 ns after TRACK at each corner and the settling run 40.22, 40.23 and 46.89 ns, so loop.model_error_pct read 2.53, 2.52 and 12.0% (README, Results).

Until the review of the one script the settling time ran to LOCKED: it ended at the last update outside ±1 code of the dither mean, and the sign test's 4-LSB steps fall outside that band just before LOCKED, so about 80 ns of the 127 to 133 ns were the eight reversals and the sign test that both runs share through one RTL. The model's BBPD offset was also set where the whole IP's detector turns, the pair to which the settling deck is scaled, so both runs dithered on one pair by construction (doc/notes/model-step-response.md).

With alive_from_reset=False the line stays dead until the controller's enables, as in the IP. The dead-line detector then reads too long until 32 edges have passed the line and act has been retimed, which takes longer than a WAIT of 4, so TRACK sees four samples outside the window and the guard sends the loop to SEARCH. On the typical parameters at 4.8 GHz, +6, TRACK came at 42.0 ns, SEARCH at 48.6 ns and LOCKED at 428.6 ns in band 24, and the detector cleared in the very cycle the guard fired. A WAIT of 5 kept the band with one lclk cycle to spare. The settling run's behavioural line does not show this.
