Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. Each finding was worked through a concrete case, and the plan was changed where the case held. A second reading of the plan added the cases F1 to F6. The table keeps each case, how bad it is, what was done and what covers it now. A case whose cover is not built yet names its row on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The LDO's replica stage sits at rest. A DCVSL stage at rest draws only leakage, so the pass device supplies only leakage and vreg collapses once the line switches (about 4 mA at 4.8 GHz).
     - fatal
     - The replica is one line stage with its fine bank at the live code, clocked by the reference and loaded like a tap. The main pass device is eight replicas.
     - line bench prints vreg_3g2_v and vreg_4g8_v with the line running
   * - R2
     - The search tests band ends at fine 32, so a line that just reaches its range at code 31 (ss, 4.8 GHz) or code 0 (ff, 3.2 GHz) ends in cal_fail although a lower fine code locks.
     - serious
     - Codes 0 and 31 go to TRACK like any other result. cal_fail needs the fine code at its rail at code 0 still too short or at code 31 still too long.
     - logic bench cases at both range ends
   * - R3
     - The forwarded clock stops while locked. lclk stops with it and the controller freezes with locked high.
     - serious
     - A watchdog in the pclk domain clears locked, sets lol and holds the controller in reset until lclk returns.
     - logic bench case with the reference stopped and restarted
   * - R4
     - Locked at 4.8 GHz, the clock moves to 3.6 GHz. D/T stays inside the FLD window and no flag rises while the fine code crawls.
     - serious
     - In LOCKED, more than 8 fine updates one way without a reversal, or the fine code at its rail at code 0 or 31, clears locked, raises lol and restarts the search.
     - logic bench case with a frequency step inside the window
   * - R5
     - The DAC's mirrors on the raw 0.7 V rail move every tail current by 2 to 4% for 20 mV of ripple, so tap 8 moves by 1.3 to 8 ps.
     - serious
     - The DAC's reference and branches run from an RC-filtered copy of vdd with cascoded branches. vbn is not filtered, because that would slow strike recovery.
     - supply bench (pending: dll:spec:supply_jitter)
   * - R6
     - The whole loop on transistors is about 1,060 devices, so one run from a 6-LSB warm start to LOCKED costs over an hour a corner.
     - serious
     - The loop bench uses two runs. The settling run has a behavioural line and dividers fitted at the corner, the rest on transistors and the RTL in d_cosim. The whole IP on transistors, started in lock, runs at each dither code and with a preset error of each sign.
     - loop bench, whose figures each name their run
   * - R7
     - A warm start entering TRACK directly leaves ldo_en low, so the preset vreg discharges into the line.
     - serious
     - A warm start goes through START, which raises ldo_en and dac_en and waits the time held in the WAIT register.
     - settling run starts from reset through a warm start
   * - R8
     - Measuring every fine step of every band costs about 95 CPU minutes a corner.
     - serious
     - The line bench measures both ends of all 32 bands, the bit weights of the lock bands and the carry steps of the slowest lock band. Every bench prints its CPU time.
     - line and loop benches print cpu_s
   * - R9
     - With two retiming flip-flops and a registered vote, two of the four samples behind each update predate the previous update. Near lock every second update ties and the dither doubles.
     - minor
     - Samples taken before the last update reached the line are not counted.
     - settling run prints the dither span
   * - F1
     - At D = 4T/3 the tap-3 and tap-6 windows only touch. With the taps' 0.60 V swing into 0.7 V flip-flops their apparent high time shrinks, so a search trial at 4.8 GHz with D = 280 ps reads "too short" on all three samplers and the search runs away from the window forever.
     - serious
     - The FLD samples tap 5 instead of tap 6. Tap 5 is high at the reference edge for D/T from 0.8 to 1.6, so it overlaps q3 at 4T/3. The window becomes 0.8T to 4T/3 and the rest of the table stands.
     - FLD block bench sweep of D/T; logic bench cold starts
   * - F2
     - SEARCH ends with fine at 32 and an error of up to one band step. With the lock point at fine 50, TRACK needs 18 updates one way, so the one-way guard fires at the ninth and the loop never locks.
     - serious
     - The one-way rule applies only in LOCKED. TRACK may run to the fine rail.
     - logic bench cases with lock points near both ends of the fine range
   * - F3
     - A dead line counts as too long, so SEARCH ends at code 31 and TRACK starts. The guard returns to SEARCH after four samples, long before the fine code reaches its rail, so cal_fail never rises.
     - serious
     - After a completed SEARCH, cal_fail is raised when the FLD still reads too long or dead at code 31, or too short at code 0.
     - logic bench cases with a dead line and a clock outside the range
   * - F4
     - The supply-jitter and strike benches have no set frequency. At 3.2 GHz the line delay is 1.5 times longer, so a bench that just passes at 4.8 GHz can fail at 3.2 GHz (3.5 ps becomes about 4.75 ps).
     - serious
     - The supply, strike and noise benches run in lock at both 3.2 and 4.8 GHz at every corner and report the worse figure.
     - pending: dll:spec:supply_jitter, dll:spec:strike_recovery, dll:spec:random_jitter
   * - F5
     - The dither codes come from the settling run's fitted line. A fit 3 ps long against the transistors makes the transistor runs read 2 ps where the real loop would settle at 5 ps.
     - serious
     - The transistor runs must find the pair of neighbouring codes where the BBPD's votes turn from early to late, among the dither codes, the codes either side and two more in the direction of the votes, and only there is the mean taken. Where no such pair is found, lock fails and no static phase error is given. An earlier search that moved the codes toward zero error was dropped (B13).
     - loop bench prints bracketed, threshold_found and bracket_shift_codes, and fails lock when no pair is found
   * - F6
     - act as tap 8 divided by 16 toggles once per lclk cycle at a fixed phase, so a retiming flip-flop with unequal setup for rising and falling data can alias it into a constant and call a live line dead.
     - serious
     - act is tap 8 divided by 64, so each level lasts four lclk cycles, and the line counts as dead only after 8 retimed samples with no change.
     - FLD block bench; logic bench dead-line case

Found while building
--------------------

These cases came up while the first cut of each block was designed. Each has a note under doc/notes/.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B1
     - The clock input drives tap 0 at vdd swing into a stage whose other inputs swing to vreg, so stage 1 is 3.2 ps faster than stage 2 at tt and 5.7 ps at ss. That alone breaks the 4 ps phase-spacing row.
     - serious
     - Stage 0, a line stage on vreg, between the clock input and stage 1 (V1). In the line bench in CI (tt, coarse 8, fine 32, 4.8 GHz) stage 1 takes 25.74 ps among 25.50 to 28.19 ps for stages 1 to 8.
     - line bench prints stage0_ps to stage8_ps; pending: dll:spec:phase_spacing (mismatch bench)
   * - B2
     - Stage 8 has no next stage and tap 8 p also feeds the activity divider, so tap 8 carries less load than the others and its p and n sides differ.
     - serious
     - A live stage 9 with its fine bank inside dll_line, and a 1/1-fin kit inverter on t8n (V2).
     - line bench prints every stage's delay at 4.8 GHz
   * - B3
     - A DAC base current mirrored from iref is the same at every corner, but the least tail current that overpowers the PMOS loads moves 2.2 times from ss to ff. A base that clears the ff stall leaves ss short of its longest delay.
     - serious
     - The base current comes from a PMOS pair on the filtered supply, so it tracks PMOS strength.
     - line bench (pending: dll:spec:range_low)
   * - B4
     - A one-fin varactor on a 4 fF output gave a fine LSB of 3.6 ps of line delay.
     - serious
     - The stage was scaled up (input pair 64 fins) and the LSB is one fin on one output. At ff the step is still 1.34 ps and the 31 to 32 carry 1.88 ps.
     - pending: dll:spec:fine_step
   * - B5
     - The StrongARM flipped at 12 ps of tap-8 skew because of its sampling aperture.
     - serious
     - Input inverters ahead of the pair cancel the aperture. The offset is now within 0.9 ps at every corner and crossing.
     - bbpd block bench
   * - B6
     - The regulator passes 6.7 mV pp of the 20 mV supply ripple at ss, where the OTA gain is only about 20.
     - serious
     - Open. More OTA gain at ss.
     - pending: dll:spec:supply_jitter
   * - B7
     - Decks with the kit's extracted cells cost about 75 CPU s a simulated ns for the line and 23 s for the settling run's blocks, seven times the plan's figure, so the line bench's sweep takes 60 to 90 minutes a corner.
     - serious
     - KLU was dropped (it stalled on the kit flip-flops) and XSPICE's reduced trtol was restored. Then the repairs of V6: capacitance-only kit cells, a 1 ps maximum step, saved vectors only, a smoother behavioural line and a settling run that ends once lock has held.
     - every bench prints cpu_s; pending: bench-cpu
   * - B8
     - The whole-IP run started from the settling run's regulator state held vreg at 0.514 V at ss, so tap 8 was 13 to 38 ps late at every code and the dither codes did not bracket the detector.
     - serious
     - The replica branch copies the line (V3), every regulated run starts from the regulator's loaded operating point (V4) and the fit comes from the whole IP with the regulator in (V5, doc/notes/loop-fit-on-line-deck.md).
     - loop bench at every corner (doc/notes/loop-whole-ip-vreg.md)
   * - B9
     - Under uic a capacitor from the pass gate to vdd starts charged to the gate voltage, so the gate starts above vdd and vreg falls 120 mV in the first nanosecond of a regulated run.
     - serious
     - vdd goes into `.ic` with the regulator's operating point.
     - line and loop benches (doc/notes/loop-ic-pass-gate.md)
   * - B10
     - The behavioural line's sharp edges set the settling run's step: 1,850 points and 36 CPU s a simulated ns.
     - serious
     - Edges a few picoseconds wide: 1,070 points and 22 CPU s a ns, the delay restored by the scale calibration.
     - loop bench cpu_s (doc/notes/loop-behavioural-line-step.md)
   * - B11
     - A fit on the line deck put the dither 6.25 ps late on the whole IP at tt, beyond the bracket search.
     - serious
     - The fit's delays and current come from the whole IP with the regulator in.
     - loop bench prints the fit (doc/notes/loop-fit-on-line-deck.md)
   * - B12
     - The regulator's operating point does not converge at ff with every fine bit low, so the ff loop and line benches stop.
     - serious
     - The operating point is taken at fine 32 for every run; the replica's bank carries no DC current, so its code does not move the solution.
     - line and loop benches at ff (doc/notes/loop-regulator-operating-point.md)
   * - B13
     - The whole IP's BBPD changes its vote near -4 ps at tt, while the settling run locks near -1.3 ps, so the dither codes never bracket the threshold on transistors.
     - serious
     - Stage 0 and dll_refbuf (V1, A2): the BBPD compares tap 8 with tap 0 through matched buffers, in the settling run as on the whole IP. The whole-IP runs hold the codes either side of the dither too, and two more codes in the direction of the votes where all agree, and take the static phase error at the pair where the transistors' votes turn.
     - loop bench prints threshold_found and bracket_shift_codes (doc/notes/loop-bbpd-threshold.md)
   * - B14
     - The line bench's bit weights are measured while vreg drifts 7 mV after its start, so the low bits come out -0.29 to 1.6 ps and the derived fine step reads 7.87 ps at tt.
     - serious
     - The weights run measures the six carries of the slowest lock band, each against the code below on either side, so drift that is linear in time cancels; design runs of the weights run give 1.19 ps at tt and 0.79 ps at ss (doc/notes/line-fine-lsb.md).
     - tests/test_fine_weights.py; line bench (fine_step_ps)
   * - B15
     - The settling run's stop condition read a vector that was not saved, and a run that paused on it looked aborted.
     - minor
     - The vector is saved and the log check accepts a pause on the deck's own condition.
     - tests/test_ngspice.py (doc/notes/loop-stop-condition.md)
   * - B16
     - A plain inverter on each tap net in dll_refbuf switches on the falling side of a DCVSL edge about 20 ps before the rising side, so the BBPD's clock and data came from different sides of their edges and its threshold sat at +3 to +4 ps (threshold deck, tt; whole IP at coarse 8: early at +1.32 ps, late at +5.37 ps).
     - serious
     - Each buffer's input is a differential pull-down pair with cross-coupled PMOS loads, which switches at the crossing: +1 to +2 ps on the same deck.
     - loop bench whole-IP runs (doc/notes/line-stage0-refbuf.md)
   * - B17
     - refc runs ahead of tap 0 by stage 0's delay, which is about three quarters of a line stage because stage 0 is driven at full swing, so the FLD's taps 1, 2 and 4 give a window of about 0.84 to 1.45 instead of 0.8 to 4/3. The FLD block bench at tt, 3.2 GHz, with the advance fixed at coarse 8's, read too short up to D/T 0.90 and the window up to 1.42.
     - serious
     - The FLD is clocked by tap 0 through a tap buffer and samples taps 2, 3 and 5 through the same buffers (C3), so the table holds with no advance term.
     - FLD bench at tt, ss and ff (doc/notes/fld-window-advance.md, doc/notes/fld-tap0-clock.md)
   * - B18
     - At ss the settling run locked on fine 35/36 (coarse 9) while the whole IP read tap 8 +6.2 to +8.0 ps late at fines 34 to 37 with every BBPD vote late, and the loop bench ran out of its 120 minutes (CI, loop bench at ss). Read against the whole IP at the same codes, the behavioural line put tap 8 within about 1 ps of the transistors; the settling deck's BBPD turned near +6.2 ps at ss and +2.3 ps at tt, against +1.80 and +1.25 ps in the BBPD bench, because tap 8 came from the behavioural line with edges unlike a DCVSL tap's.
     - serious
     - Attempt 3 (C2) puts the settling deck's threshold where the BBPD bench has it and locks at tt and ss in design runs, but costs about twice the settling run's budget. Attempt 4 (C2), in CI: the behavioural line is scaled until the deck's votes turn at the whole IP's threshold pair, found first; the loop locked at tt, ss and ff in the CI run of 0b5c82b (doc/notes/loop-settling-tap8-edges.md). The deck's own detector still differs from the IP's; the scale stands in for it.
     - loop bench (lock_corners); tests/test_settling.py; pending: settling-stage8-cost, settling-stop
   * - B19
     - The model's BBPD offset is its default -0.75 ps where the BBPD bench measures +1.25 ps at tt, so the model locks near the fit's centre and walks the whole 6-code warm start (220 ns) while the settling run starts within a code of its lock (86.7 ns): model_error_pct 153.8% (CI, loop bench at tt).
     - serious
     - The model bench fits the offset and window at the corner for the lock time. The loop's model comparison took the offset where the whole IP's detector turns, in the model's own delays (the fit's error midway between the pair), and no window, on the fit with the bank's measured bit weights (C9); it now takes the offset from the BBPD bench's detector by bisection (E1, G4). CI of eb9df88 gave 123.1% at tt, 30.4% at ss and 93.3% at ff, CI of 0b5c82b 84.2%, 30.8% and 90.0% with binary bits; see C9 for the design runs of the one script. On the step's response alone, CI of 37fa225 gave 2.53, 2.52 and 12.0%, met (E1).
     - loop bench (model_agreement); tests/test_loop_measure.py
   * - B20
     - The one-fin LSB of the fine bank sits on one output side, so each edge steps about twice as far as the line's mean delay: 2.36 ps on the falling edge at 31 to 32 (tt) against 1.19 ps for the mean (weights design runs).
     - moderate
     - The LSB sits on outp in even stages and on outn in odd ones, and the row judges the larger step of either edge and their mean (C4).
     - line bench (fine_step_rise_ps, fine_step_fall_ps, fine_step_mean_ps); tests/test_fine_step_edges.py (doc/notes/line-fine-edges.md)
   * - B21
     - After the 31 to 32 switch at tt the first edge launched more than 80 ps after the switch still arrived 2.5 ps late (weights design run), so a code change settles slower than the line bench's 80 ps allows.
     - moderate
     - Open: the weights run holds the major carries for two settings; the controller's update and the jitter benches must allow for the settling.
     - pending: code-switch-settle
   * - B22
     - The line deck read tap 0 to tap 8 2.5 to 3.4 ps shorter than the whole IP at tt (196.76 / 227.70 against 199.26 / 231.35 ps, band 9, fine 0 / 63), because it left out the wire that dll_analog puts on taps 1 to 8; the spine's trunk and lanes made no difference.
     - serious
     - The line deck puts cwire on taps 1 to 8 and keeps one trunk buffer a tap for dll_spine, which moved no tap edge by more than 0.002 ps against dll_spine with the lanes' loads at tt, ss and ff (design runs). The line bench's guesses of the band ends follow.
     - tests/test_tap_loads.py; doc/notes/line-deck-tap-wire.md
   * - B23
     - The whole-IP runs spent about 40% of their CPU on the spine's lanes, which draw power but do not reach back to the taps.
     - moderate
     - The whole-IP runs hang every trunk buffer with its trunk and only phase 1's lanes and loads, on sources of their own, and count their power eight times: tap 8 within 0.001 ps of the full deck at four codes, power 4.323 against 4.341 mW, 553 against 918 CPU s (design runs at tt).
     - tests/test_tap_loads.py, tests/test_loop_measure.py; doc/notes/loop-whole-ip-spine.md
   * - B24
     - With the model bench's bands in one transient, band 1's fine 0 at ff fell 6 ps over its first three edges after the coarse step from band 0, so its edges spread 6.5 to 7.1 ps and it ran again at every pass.
     - moderate
     - Each band's fine 0 is held once more first, so the setting that follows the coarse step is not measured.
     - tests/test_model_bands.py; model bench
   * - B25
     - A 2 ps maximum step moved the line's delay by 0.3 ps, sent the settling run back from TRACK to SEARCH, and made the whole IP slower to run.
     - minor
     - Every deck keeps its 1 ps maximum step.
     - doc/notes/loop-max-step-2ps.md
   * - B26
     - The one script's band run read fine 0 first, while vreg still fell from its operating point (0.6088 to 0.6020 V over 5 ns at ss), so the bit weights read against it came out high: an LSB of 0.74 ps at ss against 0.42 ps, and a lock code 9 codes below the whole IP's pair (design runs).
     - serious
     - The run waits once at fine 0, then reads fine 63 and the bits from the largest down, and ends on fine 0, against which every bit is read once vreg has settled.
     - tests/test_modelfit.py, tests/test_model_bands.py; doc/notes/loop-band-run-vreg-drift.md

Review of the first transistor cut
----------------------------------

The first cut of every block and the loop bench were read as at a design review, with short runs of one block at one corner and a study of the simulation cost. Each case was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - V1
     - Tap 0 comes from full-swing drivers, so stage 1 takes 21.0 ps against 28.3 to 29.8 ps for stages 2 to 5 (ss, code 8, fine 50, 4.8 GHz), a spacing error of 6.6 ps before any mismatch.
     - serious
     - Stage 0, a line stage on vreg with its fine bank, between the clock input and stage 1; tap 0 is its output and carries a spine buffer input for its missing lane. With it came dll_refbuf (A2), the FLD's move to tap 0 (C3) and a pass device of 1600 fins for ten stages on vreg. Line bench in CI (coarse 8, fine 32, 4.8 GHz): stage 1 25.74 ps among 25.50 to 28.19 ps at tt, 25.63 ps among 25.61 to 26.99 ps at ss.
     - line bench prints stage0_ps to stage8_ps; mismatch bench's nominal run (seed 0) prints the eight tap spacings, in a design run at tt 25.64 ps from tap 0 to 1 and 25.14 ps from tap 7 to 8 among 25.08 to 27.45 ps (doc/notes/line-stage0-refbuf.md)
   * - V2
     - The tail-off dummy on tap 8 has a floating source that bootstraps its input, so stage 8 takes 26.22 ps against 28.49 ps with a live next stage.
     - serious
     - Stage 9, a live line stage with its fine bank and a tap's load on its outputs, sits inside dll_line. The dummy is gone from dll_analog.
     - ldo bench (line current per stage); line bench prints every stage's delay at 4.8 GHz; mismatch bench's nominal spacing from tap 7 to 8
   * - V3
     - The replica stage is driven by kit inverters and loaded by a tail-off stage, so it draws 67.8 µA against 82 µA for a line stage (ss) and vreg settles at 0.586 V, 0.531 V in a loop run at tt.
     - serious
     - The replica branch copies the line on vrep: a copy of the first stage on refp and refn, the replica stage with its bank at the live code and a live next stage, each output loaded like a tap. The main device is the replica times the measured ratio of line to branch current.
     - ldo bench prints both currents per stage and vreg under the IP's load; loop bench prints fit_vreg_v
   * - V4
     - Under uic the regulator starts from rest and needs 3.7 ns (tt) to 8.3 ns (ss), but the line bench waited 0.5 ns and the whole-IP run averaged its first code inside that transient.
     - serious
     - Every run with the regulator starts from its loaded operating point: a DC operating point of dll_ldo and dll_dac with the line's current on vreg and the branch's share on vrep (dllbench/regulator.py). vdd is preset too, because a capacitor from the pass gate to vdd would otherwise start charged and turn the pass device off.
     - line bench prints vreg at the start and end of its supply runs; loop bench
   * - V5
     - The fit runs held vreg at 0.60 V from a source and the behavioural line had no vreg slope and a fixed load, so the settling run's codes sat 13 to 18 ps off the transistors' lock point.
     - serious
     - The fit's delays come from runs with the regulator in, started from its operating point. The behavioural line carries the fitted slope against vreg (from a second run at 0.57 V) and the line current scaled with vreg.
     - loop bench prints fit_vreg_v, fit_kv_per_v and bracketed
   * - V6
     - The decks cost 0.11 s per device-ns: extracted kit cells, no maximum step on the line decks, every vector kept.
     - serious
     - Kit cells with resistors shorted and capacitances kept (dllbench/kitcells.py, built by make), an explicit 1 ps maximum step and a `.save` of the written vectors on every deck, a behavioural line whose edges no longer set the step, and a settling run that ends once lock has held 20 ns.
     - every bench prints cpu_s; tests/test_kitcells.py compares clock-to-Q and an inverter pair with the kit's netlist
   * - V7
     - The watchdog fired after 128 pclk cycles, so at pclk 100 MHz a 1 µs reference stop was never seen.
     - serious
     - A request and echo through lclk. No echo within 16 pclk cycles clears locked, sets lol and holds the controller in reset. The echo side is outside that reset.
     - logic bench cases stop_pclk50, stop_pclk100, stop_pclk400; SystemVerilog loop bench stop cases
   * - V8
     - With the BBPD deciding at random, LOCKED came 34 to 79 ps off one period.
     - serious
     - A sign test before LOCKED (A3).
     - logic bench cases random_bbpd_seed1 and random_bbpd_seed2
   * - V9
     - Block benches drove their blocks unlike the IP (kit inverters with 10 ps edges on the BBPD and FLD taps, ideal vbn and vreg on clkin and spinebuf, a regulator bench lighter than the IP).
     - minor
     - The regulator bench runs under the whole IP's load and the line bench starts from the regulator's operating point. The BBPD, FLD, clkin and spinebuf benches (benches/bbpd.py, fld.py, clkin.py, spinebuf.py) take their taps from line stages on the regulator and the DAC, and their clocks from the clock input through the source inverters; the spine buffer carries its trunk and the lanes' loads.
     - BBPD, clkin and spinebuf benches (design runs at tt, ss and ff); tests/test_blocks_drive.py; pending: fld-window-bench
   * - V10
     - An FLD stuck at "window" lets the BBPD steer the search to 2T at 5.2 GHz.
     - minor
     - None in this version.
     - this table

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - A1
     - With refc and the divider on tap 0, lclk needs vreg and vbn, which need enables that only lclk raises, so the loop never leaves RESET.
     - fatal
     - refc stays at the clock input in the vdd domain, and the watchdog's echo side is outside the reset that the watchdog drives.
     - logic bench cold starts and stop cases; Icarus reset test
   * - A2
     - bbclk needs an inverter from a 0.6 V tap and nothing on tap 8's side matches it, so tap 8 would lock 12 to 23 ps late.
     - serious
     - dll_refbuf: identical buffers for tap 0 (to the BBPD's clock) and tap 8 (to its data), each output loaded to the BBPD clock's 12 N and 6 P gate fins, each input a differential pair that switches at the crossing (B16).
     - loop bench whole-IP runs: threshold_found, static_phase_error_ps (doc/notes/line-stage0-refbuf.md)
   * - A3
     - A span rule still lets a random detector qualify, with a median of 125 updates.
     - serious
     - After 8 reversals, the code 4 LSB above the dither centre must vote down and 4 below must vote up, twice each, a tie failing. A coin-toss detector passes 1 attempt in 256.
     - logic bench random-detector cases; doc/ctrl.md
   * - A4
     - The FLD table ignored its sampling delay, so refc 26 ps behind tap 0 at ss put the window's lower edge at T.
     - serious
     - The first fix (refc ahead of tap 0, taps 1, 2 and 4, an advance term in the model) left the window at about 0.84 to 1.45 (B17). The FLD is now clocked by tap 0 through a tap buffer and samples taps 2, 3 and 5 (C3, D2), so there is no sampling delay to write into the table.
     - logic bench (model with no advance term); FLD bench at tt, ss and ff (doc/notes/fld-tap0-clock.md)
   * - A5
     - Two workers per bench oversubscribe the cores, the loop bench exceeded 30 minutes and CI's time was understated.
     - serious
     - One worker per bench, `minutes` on the line and loop benches, CI's time measured and stated in the README.
     - README
   * - A6
     - End stages drawing half a loaded stage's current made the branch's current per stage 12% low.
     - minor
     - Each end stage of the branch is loaded like a tap (V3).
     - ldo bench
   * - A7
     - The power split counted the stages at the old figure.
     - minor
     - The power figure is measured on the whole IP at tt in lock.
     - loop bench prints power_mw

Review of the corners
---------------------

The landed design and its benches were read again as at a design review, with CI in a clean clone, the main job run as a new user would, and closed-loop logic scenarios that the project's own bench does not hold. Each case was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - CI took 68 minutes and 364 CPU minutes for three row families (loop 48 to 62 CPU minutes a corner, line 42 to 46, model 19 to 20), with four benches, the flow and the faults still to come.
     - serious
     - A CPU budget for every bench (loop 70, line 20, model 12 CPU minutes a corner). The line bench runs each pass as one regulated transient from one operating point, with the coarse code stepping inside it, and only the bands, carries and supply settings its rows read, clocked first at the band ends of the last CI run. The model bench runs the bands it needs in one transient a pass (B24). The whole-IP runs hang the spine's trunk and only phase 1's lanes, counted eight times for power (B23), and the loop bench takes its lock band from the line's guesses with no search runs. CI run of 0b5c82b: 89 minutes; loop 4,749 to 5,271, line 1,958 to 3,070, model 1,504 to 1,811 CPU s a corner, all still over their budgets, the loop bench's settling run about 51 to 56 minutes of it. A 2 ps maximum step was tried and rejected (B25). The loop's fit now comes from a band run of the line deck in place of the whole IP's run at fine 0 and 63 (C9), the settling run's APB sequence leaves out writes the registers already hold and starts one edge after the controller's pclk reset (START 10 ns sooner), and the settling deck's matching window leans upward so that ss needs one matching run: CI run of d0856e5: 77 minutes; loop 4,424, 4,242 and 4,554, line 1,797 to 2,744, model 1,613 to 1,842 CPU s a corner, still over their budgets. Open: see bench-cpu.
     - every bench prints cpu_s; README CPU table
   * - C2
     - The settling deck's detector saw tap 8 from the behavioural line and turned at +6.2 ps at ss against +1.80 ps in the BBPD bench, so the settling run locked ten codes from the transistors' threshold.
     - serious
     - Attempt 3: stage 8 of the settling deck on transistors on behavioural tap 7, loaded as in the line ("stage8" in the settling setup); design runs put the deck's threshold at +1.24 ps (tt) and +1.80 ps (ss) against +1.25 and +1.80 ps in the BBPD bench, but the run costs about 4,900 CPU s a corner, so it runs only by make loop-stage8. Attempt 4, in CI: the whole IP runs first and gives its threshold pair; a front-end run of the settling deck finds the error where the deck's votes turn, the behavioural line is scaled so the deck turns at the whole IP's pair, a run at every code round the pair checks it, and the warm start lies 6 codes above the pair. CI run of 0b5c82b: LOCKED at 170.5, 217.2 and 177.2 ns at tt, ss and ff, dither on the pair at tt, round it at ss and one code below at ff; lock_corners and static_phase_error met at every corner (1.42, 2.61 and 1.05 ps). CI run of d0856e5, on the band-run fit with one matching run from 6 below to 24 above the pair: LOCKED at 167.2, 160.5 and 160.5 ns, dither one code below the pair at tt and on it at ss and ff; static phase error 1.53, 2.53 and 0.86 ps.
     - loop bench (lock_corners, static_phase_error); tests/test_settling.py; doc/notes/loop-settling-tap8-edges.md; pending: dll:spec:model_agreement, settling-stop, settling-stage8-cost
   * - C3
     - The FLD, clocked by refc and sampling single-ended taps 1, 2 and 4, put its upper edge at D/T 1.46 to 1.61 and read "too short" above the window at ss and 4.8 GHz.
     - serious
     - The FLD is clocked by tap 0 through dll_tapbuf (one half of dll_refbuf) and samples taps 2, 3 and 5 through the same buffer, so the table holds with no advance term. refc clocks only the divider. The model's FLD has no advance term.
     - FLD bench at tt, ss and ff: both edges within 0.1 of 0.8 and 4/3 at 3.2 and 4.8 GHz, every point inside the window read as window; tests/test_fld.py (doc/notes/fld-tap0-clock.md)
   * - C4
     - The one-fin LSB on outp alone made one edge of tap 8 step about twice the mean: 2.36 ps on the falling edge at the 31 to 32 carry at tt.
     - serious
     - The one-fin LSB sits on outp in even stages and on outn in odd ones (the odd stages' banks are connected with outp and outn swapped in dll_line), and the replica stage's bank follows stage 1's. The row takes the largest of the rising edge's step, the falling edge's and their mean. CI run of 89eda6c at tt: 1.296, 1.299 and 1.297 ps on the rising edge, the falling edge and the mean (band 1).
     - line bench prints fine_step_rise_ps, fine_step_fall_ps and fine_step_mean_ps; fine_step_ps is the largest
   * - C5
     - At ff the slowest lock band is band 0, whose 31 to 32 carry is 1.82 ps.
     - serious
     - Open. The DAC's first attempt at even band steps (C11) came with bits 4 and 5 trimmed under binary and gave 1.43 ps at ff (line bench, design run), but the trimmed bank stepped the wrong way at the 15 to 16 carry, so it is not landed. The bank's unit is one fin on eight stages, so the range can't shrink far without a change of dll_stage or dll_line (doc/notes/dac-band-steps.md).
     - line bench at ff; pending: dll:spec:fine_step, fine-bank-unit
   * - C6
     - A 20 mV vref step at tt overshoots by a third with a 2.5 ns tail from the doublet on vrep; vreg's settling after a code step is not measured.
     - minor
     - None needed for the code steps. The step bench (benches/ldo_steps.py) found every one-code coarse step and every 31 to 32 fine step within 3 mV in every reference period at tt, ss and ff (largest move 1.8 mV, coarse at ff). The vref step overshoots by 32% at tt and settles within 3 mV in 1.7 ns, where the plan sets no limit (doc/notes/ldo-code-step.md). The strike sweep over the regulator's nodes recovered within 4, 0 and 3 cycles at tt, ss and ff (design runs); the strike on dref at tt is one cycle worse than CI's worst there.
     - make ldo-steps (every corner); make strike-sweep SWEEP="--families regulator"; pending: ldo-vref-step (the vref step at ff), strike-sweep-dref
   * - C7
     - The regulator starts singular from 0 V at -40 °C, and at ff a stopped line lets vreg rise toward 0.72 V, where the line stays stopped.
     - serious
     - dll_ldo bleeds 5 µA from vrep and the same times the pass ratio from vreg, so vrep has a DC path from the first instant, and pulls vreg and vrep down while en is low. A search that ends dead at code 31 drops ldo_en and dac_en for 16 lclk cycles and starts once more through START; a line still dead then raises cal_fail. Start from 0 V, rail ramped in 100 ns, enables 10 ns later: the operating point at 0 V converged at every corner, and vreg settled within 3 mV of 0.5971, 0.6022 and 0.5997 V 5.2, 5.6 and 4.4 ns after the enables at tt, ss and ff, inside the WAIT register's 133 ns (design runs, doc/notes/ldo-start-from-zero.md).
     - make ldo-start (every corner), make ldo-gap (ff, see D1); logic benches: stuck_line_4g8, dead_line (one restart); tests/test_model_edges.py
   * - C8
     - The stage delays repeat every four stages (25.50 to 28.19 ps at tt, 4.8 GHz), because stage 0 and the replica's copy stage kick vbn 13 mV twice a period.
     - serious
     - Open after three recorded attempts, none landed. The kick is the same at any input swing; the five stages beyond 1 to 8 on vbn kick only the first three quarters of a half period (I1). 1: a capacitor on vbn (0.47 ps at tt with 0.25 pF) slowed vbn's answer to a coarse step so that the line bench read its bands long (doc/notes/line-vbn-decap.md). 2: bias nodes of their own through 10 kOhm and 50 fF for stages 0, 9 and the copy stage left 1.57 to 2.65 ps and made stage 0 settle 2 ns after a coarse step. 3: three dummy stages on vdd that fill the empty quarters gave 0.33 ps at tt and 1.04 ps at ff in design runs, but the line bench saw the long bands scatter up to 24 ps from edge to edge (doc/notes/line-vbn-kicks.md). The line bench prints the spread and vbn's ripple.
     - line bench: stage_spread_ps, stage_deviation_ps, vbn_ripple_4g8_mv; mismatch bench: systematic_ps, stage_spread_ps; pending: dll:spec:phase_spacing, vbn-ripple
   * - C9
     - The model and loop benches were two scripts, and the model's fit took the bit weights as binary.
     - serious
     - benches/loop.py is both benches (`loop.py model`, `loop.py loop`). A band run of the line deck with the regulator in (a wait at fine 0, fine 63, the single bits from 32 down, fine 0 again) gives the model part the 4.8 GHz search band's bit shape, which every band of the model's fit takes, and gives the loop part its lock band's fine 0, bit weights, vreg and line current in place of the whole IP's run at fine 0 and 63; the loop part takes the BBPD's offset from the whole IP's pair, so no block is measured twice. The model of the loop comparison took that offset in its own delays, at the pair, and no metastable window, since the settling run has no noise (replaced by the comparison of E1). The first build lost lock at tt because the line deck lacked the taps' wire (B22); the first band run read its weights while vreg drifted (B26). Design runs of 541f858: the loop locked at every corner, and the model on the same warm start settled in the same 126.7 ns as the settling run at tt, ss and ff (offline on those runs' traces with the offset and window of the landed code; 52.6% at tt and ss with the measured window). CI run of d0856e5: model_agreement 5.0%, 0.0% and 0.0% (settling run 133.3, 126.7 and 126.7 ns, the model 126.7 ns at each corner), met.
     - tests/test_model_bands.py, tests/test_modelfit.py, tests/test_loop_measure.py; loop bench (model_agreement); doc/notes/model-one-script.md
   * - C10
     - The controller reaches LOCKED only while a code change reaches the BBPD's output within about 0.8 of an lclk cycle; at 1.6 ns of latency the sign test fails every attempt. The IP's path is about 0.3 of a cycle.
     - minor
     - None needed. The settling run's harness keeps the IP's latency (code drivers, one pass of the line, one reference edge).
     - this table; loop bench settling run
   * - C11
     - The coarse DAC adds 18 µA a code, so the band step falls from 33 ps at code 0 to 7 ps at code 10 and codes 11 to 31 never serve the lock range.
     - serious
     - Open after one recorded attempt: a reference of 1.43 uA a fin, branches halved and a fixed 4-fin base from iref gave band steps of 2.4 to 9.7 ps over the lock range with range and overlap met at every corner (line bench, design runs), but not landed with its under-binary bank (C5) and without new lock codes, guesses or BAND reset (doc/notes/dac-band-steps.md).
     - line bench (design runs of the attempt); pending: dac-band-steps

Review of the plan changed for the corners
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - At ff a 300 ns clock gap stops the line and the replica, the bleed lifts vreg toward vdd, and the search ends dead at code 31 with nothing dropping ldo_en.
     - serious
     - vreg's bleed matches vrep's in the pass ratio, both are pulled down while en is low, and a search that ends dead restarts once through START (as C7). The relock after the restart is the logic benches' stuck_line_4g8 case on the model.
     - make ldo-gap (ff, design run): with the bleeds, vreg sagged 30.5 mV in the gap (the replica stops, vrep jumps and the OTA shuts the pass gate) rather than rising, ended it 6.5 mV high, came back within 3 mV 1.9 ns after the restart, and tap 8 ran again 0.65 ps from one period; logic benches: stuck_line_4g8
   * - D2
     - A buffer's rising output lags its falling one, and the FLD clock buffer drives three clock pins where each data buffer drives one D pin, so the clock lags the data and the upper edge moves 0.0128 of D/T a ps.
     - serious
     - Each data input takes the buffer output that rises when its tap falls, so clock and data both arrive on a rising buffer output, and the sense is restored at QN. The clock net carries a D pin's dummy and each data net three clock pins' dummy, so all four buffers carry one load (14.16 and 14.01 ps for the clock and a data buffer at tt, 15.67 and 15.48 ps at ss, design runs).
     - FLD bench (doc/notes/fld-tap0-clock.md)
   * - D3
     - The CPU table left out the faults' reruns and a whole-IP relock after a dead line.
     - serious
     - The faults are budgeted (about 70 CPU minutes); long closed-loop sequences go to the model.
     - README CPU table; pending: fault rows
   * - D4
     - The loop bench's slowest corner took 92 of its 98 minutes, and its model part 25 to 33 minutes against 12.
     - serious
     - The one script (C9) is built; its loop part measures only its lock band's band run, the slope and the current, and no BBPD sweep. The settling deck's CPU was measured at tt and ss before relying on it (about 28 CPU s a ns over the run), which kept its stage 8 out of CI. The loop bench is still over 70 CPU minutes a corner (C1).
     - every bench prints cpu_s; pending: bench-cpu, settling-stage8-cost
   * - D5
     - Tap 0 fed two detector buffers where every other tap fed one, and act loaded the bare tap 8.
     - minor
     - Every tap carries exactly two tap-buffer inputs (dll_detect holds the BBPD's, the FLD's, act's and the dummies in one place), and act divides tap 8 from a buffer output. Design run at tt (4.8 GHz, coarse 8, fine 32): stage 0 grew 1.13 ps and stage 1 1.28 ps against 0.38 to 1.39 ps for stages 2 to 8.
     - tests/test_tap_loads.py; line bench stage delays
   * - D6
     - The line reaches D/T 4/3 at 3.2 GHz at no corner, so a bench that sets D with the line can't show that edge.
     - minor
     - The FLD bench shows that edge with taps driven from the sources through line stages at coarse 0, and states that it is out of the IP's reach.
     - FLD bench (doc/notes/fld-tap0-clock.md)

Review of the one script
------------------------

The landed design was read again as at a design review: the changed netlists, the loop bench's script and its whole-IP deck, the settling trace and lock transient, the pending list, the notes, CI in a clean clone with an empty HOME, and closed-loop logic scenarios that the project's own bench does not hold. Each case was shown by a run, by the project's own recorded runs or by its code.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E1
     - model_agreement read 5.0, 0.0 and 0.0% (CI of d0856e5), but it compared two runs that could hardly differ: the settling time ended at the last update outside ±1 code of the dither mean, the sign test's 4-code steps fall outside that band just before LOCKED, so both settling times ran to LOCKED, about 80 ns of them the reversals and the sign test that both runs share through one RTL. The model's BBPD offset was also set where the whole IP's votes turn, the pair to which the settling deck is scaled.
     - serious
     - The step's response is compared on its own. The model takes every parameter from block runs, its BBPD offset from the BBPD bench's detector by bisection, and finds its own pair at fixed codes; each run starts 6 codes above its own pair; the settling time runs from TRACK to the reference cycle after which tap 8's error stays within the span of the dither that follows, up to the first sign test, which the harness traces. The model's pair against the whole IP's is printed as its static error. CI run of 37fa225: model_agreement 2.53, 2.52 and 12.0% at tt, ss and ff, met (settling run 40.22, 40.23 and 46.89 ns, model 41.24 ns at each corner); the model's pair equals the whole IP's at every corner (static error 0 codes, 0 ps), with its BBPD offset from the bisection (+1.54, +2.15 and +1.13 ps). Before attempt 1 the design run of de56152 at tt read 20.84%, missed: the settling deck started 6 codes above the whole IP's pair while its own lay one code below, and its error at its first visit of the upper dither code sat 0.005 ps above the dither's span (doc/notes/model-step-response.md).
     - loop bench: model_agreement, model_static_codes and model_static_ps at tt, ss and ff; tests/test_model_compare.py (records with and without a sign test, a three-code dither, a dither that never reverses, garbled records); tests/test_bbpd.py (the bisection, with a run in ngspice); doc/notes/model-step-response.md
   * - E2
     - The static phase error took the whole IP's threshold pair (24/25 at tt, 1.53 ps) where the settling run dithered one code below it (23/24), while the row's text said the dither codes weighted by the settling run's hold times.
     - minor
     - The locked limits' text now says the whole IP's pair, weighted by the settling run's hold times where it dithers on that pair and equally otherwise, which is what the bench measures; the project copies the lock. No change to the figure.
     - loop bench: static_phase_error
   * - E3
     - At the plan's first strike content the strike bench needs about 180 CPU minutes a corner, which with the other new benches would carry CI past its 120-minute limit.
     - serious
     - CI is planned as a schedule within 105 minutes: every bench's `minutes` is at most 95 (loop, line and loopstage8 were 110, 100 and 150), the loop chain does not grow (the bisection, about 100 CPU s, is paid by ending the settling run one dither period after LOCKED instead of 20 ns), and the strike and supply benches' CI content is the plan's, with the sweeps as make targets (pending rows). bench-cpu stays pending with its three recorded attempts.
     - README CPU table and CI time; signoff/dll.toml; pending: bench-cpu, dll:spec:strike_recovery, dll:spec:supply_jitter
   * - E4
     - The tuning-curve plot drew a straight line from the last measured lock band to code 31.
     - minor
     - The plot joins only neighbouring codes that a run measured and marks the others alone.
     - doc/plots/tuning_curve.png; tests/test_plots.py

Review of the plan changed for the one script
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - Striking every bias node of line, regulator and DAC in CI needs about 67 CPU minutes a corner, not 40.
     - serious
     - Not built yet. CI strikes vbn, vreg and the outp and tail of stages 1, 4 and 8, both polarities at two phases; the regulator's and DAC's nodes are in the sweep, whose cases worse than CI's join CI.
     - pending: dll:spec:strike_recovery
   * - G2
     - The planned table summed to about 860 CPU minutes, more than eight cores finish in 105 minutes, and a fault that reran the model bench after the benches would end at about 129 minutes.
     - serious
     - The loop chain runs first and does not grow, every bench's `minutes` is at most 95, and faults on long rows are to run as short commands at one corner (not built yet).
     - signoff/dll.toml; README CPU table; pending: fault rows
   * - G3
     - With the model on its block-bench offset and the settling run's warm start, a static error of the line fit puts the model's pair about three codes from the deck's at ss, so it would walk three codes where the settling run walks six and fail on a static error rather than on the settling.
     - serious
     - Each run starts 6 codes above its own pair, the settling is judged on tap 8's error at every reference cycle, and the pairs' difference is printed in codes and ps. CI run of 37fa225: the model's own pair at fixed codes equals the whole IP's at tt, ss and ff (24/25, 36/37, 31/32), so the model walked seven codes at every corner; the settling run walked eight at tt and ff, where its check run found its own pair one code below the whole IP's, and seven at ss, and the two settling times stayed within one update (12.0% at ff, the widest).
     - loop bench: model_static_codes, model_static_ps, settle_walk_codes, model_walk_codes
   * - G4
     - The loop bench had no block-run BBPD offset to give the model, and a sweep there would add 350 to 400 CPU s to the chain that sets CI's length.
     - serious
     - The loop bench finds the offset by bisection of the BBPD bench's detector in one transient, a control script pausing once a cycle to set the next skew (design run at tt: +1.626 ps going up and +1.455 ps going down, offset +1.54 ps, about 95 CPU s with the regulator's operating point; the model bench's sweep gave +1.57 ps in CI). CI run of 37fa225: +1.54, +2.15 and +1.13 ps at tt, ss and ff in about 92 CPU s a corner, against the model bench's sweep at +1.57, +1.98 and +1.13 ps; the loop bench stayed within its budget (3,817, 3,099 and 3,504 CPU s).
     - loop bench: bbpd_offset_ps, bbpd_window_ps; tests/test_bbpd.py
   * - G5
     - A three-code dither (36 to 38 at ss in an earlier CI) excludes its outer codes from a ±1 band round its mean, so one visit there restarts the settling.
     - minor
     - The settling ends when tap 8's error first enters the span of the dither that follows and stays in it; both runs print their dither codes and spans.
     - tests/test_model_compare.py (three-code dither); loop bench: settle_dither_codes, model_dither_codes

Found while building the spacing, supply, noise and strike benches
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - H1
     - A run started with uic from .ic of a settled state is not settled: ngspice can't set the BSIM-CMG devices' internal nodes (#di, #t), which start at 0 V, and vreg fell 56 mV (mismatch) or tap 8 wandered up to 39 ps (strike).
     - serious
     - The strike bench settles one transient and pauses it before each strike; the mismatch bench starts each seed from an operating point with every circuit node held.
     - tests/test_strike.py, tests/test_mismatch.py; doc/notes/strike-state-start.md, doc/notes/mismatch-restart.md; pending: plan-ic-restart
   * - H2
     - 20 mV of 100 MHz ripple on the rail puts 0.8 to 1.0 mV on vbn through the DAC's filtered supply, and tap 8 moves 7.35, 4.25 and 11.38 ps pp at 3.2 GHz at tt, ss and ff (design runs).
     - serious
     - Open: a lower corner for the DAC's supply filter or a regulated supply for it (doc/notes/supply-jitter-3g2.md).
     - supply bench; pending: dll:spec:supply_jitter
   * - H3
     - At ff the worst spacing over 20 seeds is 4.17 ps: 1.66 ps of the four-stage pattern (C8) and 0.84 ps rms of mismatch (design run; CI run of 9c92c17 the same).
     - serious
     - Open, with C8 (doc/notes/mismatch-ff-spacing.md).
     - mismatch bench; pending: dll:spec:phase_spacing
   * - H4
     - measure.py defined EDGES twice, so crossings accepted "mean" and returned falling edges.
     - minor
     - The fine-step edges have a name of their own (STEP_EDGES).
     - tests/test_measure.py
   * - H5
     - The start-up deck at ff stopped on a time step too small in the clock input's first latch with a 2 ps maximum step.
     - minor
     - Both regulator decks step at 1 ps at most, as every other deck (doc/notes/ldo-start-from-zero.md).
     - make ldo-start

Found while repairing vbn, the band steps and the regulator
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - I1
     - The review's reading of C8 was that stage 0 and the copy stage kick vbn hardest because their inputs swing the full 0.7 V. On bias nodes of their own, stage 0 moved its node 5.1 mV pp and stage 9, with a tap's swing, 4.8 mV pp: the kicks are alike, and the pattern comes from where the extra stages kick in the half period.
     - serious
     - Recorded with C8's attempts (doc/notes/line-vbn-kicks.md). The replica and next stages of dll_ldo carry most of what is left.
     - pending: vbn-ripple
   * - I2
     - Even band steps alone make the fine step worse: the slowest lock band at each corner then starts just below 313 ps, nearest the stall, and the bank's unit (one fin on eight stages) fixes the fine range at about 16 to 20% of the line delay.
     - serious
     - Open: a smaller unit needs a larger tap capacitance in dll_stage or the low bits on fewer stages (doc/notes/dac-band-steps.md).
     - pending: fine-bank-unit, dll:spec:fine_step
   * - I3
     - The clock input's first latch stops a transient on a time step too small at any maximum step of 2 ps or more, and once at tt at 1 ps, so the clock-gap run could not take long steps while nothing switched.
     - minor
     - The gap bench holds steps near 1 ps with a breakpoint every 2 ps while the clock runs and lets them grow to 20 ps in the gap (2,351 points a ns running, 65 in the gap, 1,782 CPU s for 330 ns at ff, against about 7,800 s before).
     - make ldo-gap; pending: clkin-first-latch
   * - I4
     - Dummy stages that fill vbn's empty quarters follow tap 8 and feed its timing back into vbn: at ff on coarse 0 with a 330 ps clock, tap 8's period varied from 319 to 346 ps with them and held within 0.1 ps without.
     - serious
     - Not landed (C8 attempt 3).
     - design runs in doc/notes/line-vbn-kicks.md
   * - I5
     - With cwire doubled the loop bench at ss printed locked = 0 while its settling run locked, because its check of the preset errors' signs looks only at the first nine whole-IP codes and not at the codes it runs beyond them.
     - minor
     - Open; the bench's check must take every code it ran (doc/notes/wireload-doubled.md).
     - make wireload (doc/wireload.md); pending: loop-signs-extension
   * - I6
     - With cwire doubled the supply bench failed at every corner: its three-code search does not reach a lock code that moved about 8 codes.
     - minor
     - Open; the search must widen until it brackets the lock (doc/notes/wireload-doubled.md).
     - make wireload (doc/wireload.md); pending: supply-search-range

Review of the jitter, spacing and strike benches
------------------------------------------------

The landed design and its four new benches were read again as at a design review, with the CI runs, AC and DC runs of dll_dac alone and line runs at the crossings of the specification's ranges. Each case was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - J1
     - supply_jitter misses at every corner (7.36 / 4.25 / 11.40 ps pp in CI, 3.2 GHz the worse): the DAC's tracking base has its gate on enb, at 0 V while enabled, so the filtered supply's whole ripple sits on its Vgs, and it carries about 47 of vbn's 55 µA at the 3.2 GHz codes (vbn/vdd 0.038 at 100 MHz at tt, 0.00014 with the base an ideal source).
     - serious
     - Fixed at the third recorded attempt (doc/notes/dac-base.md). The old pair keeps its gates on enb and its source sits on a filter of its own (Rtrk 500 Ohm, Ctrk 40 pF, Ntrk_a at 11 fins, commit a495da6), which carries within 3% of the unfiltered base's current at the CI corners. Design runs of the supply bench read 1.20, 1.06 and 1.92 ps pp at tt, ss and ff, and the line bench passed at every corner; the release run of 07c8ec8 read 1.20, 1.06 and 1.91 ps pp. Attempt 2 (1 kOhm, 16 fins) lost 3 to 5% of the current to its drop and failed the line bench in CI on band 0's edge spread, and attempt 1, a base sourced from vreg, was dropped on J7.
     - supply and line benches in CI; DAC block deck (make dac, benches/blocks/dac.sp)
   * - J2
     - A capacitor on vbn was not landed because the line and model benches read a band 80 ps after a coarse step, while the controller waits 8 lclk cycles after a search step.
     - serious (after the specification is built)
     - Later work: benches that read a setting once their own check shows the bias settled, and the capacitor weighed again at those holds (K1). The lock finder already holds every coarse move until vbn and vreg settle.
     - pending: vbn-ripple
   * - J3
     - The benches at fixed codes took their codes from tables of earlier CI runs, so with cwire doubled the supply bench failed at every corner, and a crossing took its corner's codes.
     - serious
     - One lock finder (dllbench/lockfind.py) runs inside each bench's own paused transient (dllbench/session.py, ngspice in pipe mode): it predicts from one settled delay and the measured LSB, brackets one period between two adjacent fine codes, moves the coarse code by the measured band step at most twice, and fails if the line misses one period after both moves. The table gives the first guess only, tt's at a corner not listed. The supply, strike, noise and mismatch benches and the regulator's step and gap benches use it and print the codes.
     - tests/test_lockfind.py; design run of the supply bench at tt with cwire 0.30 fF (locked at 2/18 and 9/13); every bench's printed codes in CI
   * - J4
     - The lock transient plot showed the settling deck's tap 8 dithering near +4 ps beside a static phase error of 1.53 ps, with no word that that deck's detector turns at +4.14 ps.
     - minor
     - The plot names the settling run's behavioural tap 8 and draws where the settling deck's and the whole IP's detectors turn.
     - doc/plots/make_plots.py, tests/test_plots.py
   * - J5
     - The README's table of results started about 110 lines down.
     - minor
     - The README opens with what the IP is, its block diagram and its table of results; the methods follow.
     - README
   * - J6
     - At ss, −40 °C and 0.665 V the regulator's DC operating point converged at no coarse code with any of eight fallbacks, so no bench could start there.
     - serious
     - One start, no fallback: a transient of the operating-point deck from rest, 10 ns at 1 ps and 20 ns more at 100 ps from its end, once a corner, carried to later codes by a 10 ns transient, then a DC solve seeded by every node of its end (doc/notes/ldo-one-start.md). It starts at tt, ss, ff, ss −40 °C and ff 125 °C 0.665 V in 61 to 65 CPU s on the slower machine. A DC path for every floating node in dll_ldo, the plan's final form, is later work.
     - tests/test_regulator.py; design runs of the start at five conditions and of the line and noise benches at both crossings
   * - J7
     - At ff, 125 °C and 0.665 V the line misses range_low (3.232 GHz, band 0 reaching 309.4 ps against 312.5 ps), because the line is faster hot than cold at these voltages.
     - serious
     - Open after three recorded attempts at the base, each measured at this crossing (doc/notes/dac-base-attempt-1.md, doc/notes/dac-base-attempt-2.md and doc/notes/dac-base.md), which stand as the row's out_of_reach in signoff/dll.toml. A base sourced from vreg, whose current tracks a load at its own bias, gave 293.5 ps there, the wrong way, because the line's stall current falls with temperature much faster than a load's current. The filtered base at 1 kOhm gave 310.84 ps (3.217 GHz, design run of 4d64c3b). The landed base of J1 carries 2.7% more there than the unfiltered one, and band 0 reaches 301.7 ps (3.314 GHz, design run of a495da6). At ss, −40 °C and 0.665 V stage 1 still drops edges at coarse 0. A fourth attempt needs a base that is higher at ss cold yet lower at ff hot than a PMOS at full Vgs gives. The crossing rows' line runs hold only bands 0 and 31.
     - line bench at both crossings (CI rows); pending: dll:spec:range_low_fast_crossing, dll:spec:range_high_slow_crossing

Review of the plan changed for the jitter benches
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - K1
     - Holding every setting 8 lclk cycles after a coarse step would stretch the line, model and loop benches past their time limits.
     - serious
     - Later work, with J2: a capacitor on vbn lands only with the line, model and loop benches' CPU counted at settling-aware holds.
     - pending: vbn-ripple
   * - K2
     - A lock finder run as separate transients would cost about 4,000 CPU s a corner over four benches.
     - serious
     - The finder runs inside each bench's own settling transient, paused. At ss it took 154 to 183 CPU s at 4.8 GHz and 178 to 228 CPU s at 3.2 GHz, most of it the first settle from the operating point that the benches paid before; the noise bench's 228 s is over the 180 s planned.
     - design runs of the supply, strike and noise benches at ss; pending: bench-cpu
   * - K3
     - The loop bench picked its lock band from the line's guesses and nothing checked that its band run brackets one period.
     - serious
     - The fit checks that its band run brackets one period, moves the coarse code by the measured band step if not and fails after two moves.
     - tests/test_loop_measure.py; loop bench in CI
   * - K4
     - The mismatch bench ran every seed at one code, so each spacing carried (D_seed − T)/8, about 0.3 ps rms at ff.
     - serious
     - Each seed is judged at its own lock: its spacings are corrected by (D_seed − T)/8 and the worst two seeds and the longest line run again at their own fine codes as a check (bound 0.25 ps). The fixed-code figure is printed beside it. At ff 3.47 ps against 3.98 ps at one code (design run).
     - tests/test_mismatch.py; mismatch bench in CI
   * - K5
     - The planned strike sweep of the DAC's nodes would take 17 to 19 CPU hours a corner, and a 56-strike run was stopped by the time limit.
     - serious
     - The sweep runs in jobs of one block and one clock (make strike-sweep-dac, --part for a node at 20 phases). The OTA's dref node is in CI's strike bench.
     - strike bench in CI; doc/notes/strike-sweep-dac.md
   * - K6
     - vbn/vdd of at most 0.003 was set from tt's sensitivity and lets 0.70 ps through at ff.
     - minor
     - The DAC's block deck prints vbn/vdd at 100 MHz at every code and corner. With the landed base of J1 it reads 0.0032 to 0.0092 at tt (over 0.003 at every code) and 0.0055 to 0.0080 at ff (over 0.0022 at every code), 0.0019 to 0.0257 at ss, the part that grows with the code coming from the binary branches, while the supply bench meets 4 ps at every corner with at least 2 ps to spare. ss's own share is not worked out yet.
     - DAC block deck (design runs on a495da6); pending: dac-branch-ripple
   * - K7
     - At a fine rail the RTL jumps by BAND's reset value, which does not follow the line's measured band step, so a slow drift across a rail in LOCKED can raise lol.
     - minor
     - Later work: BAND's reset value follows the measured band step, or the controller measures it after the search, with a logic case that drifts across a rail. The DAC's repair moves every band step first.
     - none yet

Review of the fixes for the crossings
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - A start that carries a state by a transient leaves no DC operating point, but the noise bench's .noise needs one.
     - serious
     - The start ends in a DC solve seeded by every node of the transient. The noise bench's bias run converged at ss −40 °C (on its third try, with that solve's nodes as the guess; random_jitter 1.114 ps) and at ff on its first try (0.401 ps).
     - design runs of the noise bench at ss −40 °C and ff
   * - L2
     - J7's gap was measured on a base that follows vdd at DC, so a base that stops following vdd moves band 0 at the fast crossing further.
     - serious
     - Open. The landed base of J1 still follows vdd at DC (at tt 43.0, 48.4 and 53.9 µA at 0.665, 0.700 and 0.735 V, DAC block deck on a495da6), and it was sized to keep the unfiltered base's current, with band 0 then measured at the crossing with it in (301.7 ps). A base that no longer follows vdd at DC carries more current at 0.665 V and so shortens band 0 there further; it waits for J7's fourth attempt, a base that also falls faster with temperature.
     - DAC block deck; pending: dll:spec:range_low_fast_crossing
   * - L3
     - A finder that probes only the guessed band fails where the lock crosses a band edge.
     - serious
     - The finder moves the coarse code by the measured band step, at most twice, each move held until vbn and vreg settle. No design run so far needed a move.
     - tests/test_lockfind.py (a guessed band that misses while the next reaches, a move of several codes, a line that never reaches one period)
   * - L4
     - Nothing in the CPU table covered the finder, the second mismatch runs, the crossing rows or the dref strike.
     - minor
     - Each is measured and entered in the README's CPU table. The mismatch bench reruns only its check seeds (about 66 CPU s at ff).
     - README, CPU
   * - L5
     - The datasheet implied lock at ss −40 °C 0.665 V at the range's low end, and fine_step at a fixed clock.
     - minor
     - Datasheet and README state that neither crossing is shown to lock over the whole range, and fine_step's matched clock.
     - datasheet, README

Found while cutting the benches' CPU
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - M1
     - The benches at fixed codes evaluated 266 devices of the BBPD, the FLD's flip-flops, the activity and lclk dividers and the spine's output stages that no tap sees and nothing reads, about a quarter of each run's CPU.
     - minor
     - Stand-ins keep every device that a tap drives and put the gates behind them as capacitors; no tap edge moved by more than 0.007 ps at tt, ss or ff. The supply bench keeps the whole blocks for its rail current (doc/notes/tap-pins.md).
     - tests/test_tap_loads.py; design runs in the note
   * - M2
     - The line bench judged fine_step at tt on band 2's carries while its measured ends made band 1 the slowest lock band, because it planned the carries from stale guesses.
     - serious
     - The bench and the finestep check take the carries of the measured slowest lock band, and the guesses are the last CI's ends (doc/notes/line-carries-band.md).
     - tests/test_line_bench.py; line bench in CI
   * - M3
     - The finestep check with every carry read band 1's 31 to 32 carry at tt at 1.454 ps, where the line bench read 1.163 ps, so tt's fine_step moves 0.29 ps with what the run holds before the carries.
     - serious
     - None yet; the datasheet gives tt's margin from the larger reading (doc/notes/fine-step-tt-runs.md, pending item code-switch-settle).
     - design run of the finestep check at tt; no test
