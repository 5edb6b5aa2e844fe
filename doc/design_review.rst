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
     - The transistor runs must see opposite BBPD decisions at the outer dither codes. Where they agree, the codes are shifted until they bracket the detector's threshold, and only then is the weighted mean taken.
     - loop bench prints bracket_shift and fails lock when no bracket is found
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
     - Open. A vreg pin for the tap-0 drivers of dll_clkin, or a fixed trim load on stage 1, both plan changes.
     - pending: dll:spec:phase_spacing
   * - B2
     - Stage 8 has no next stage and tap 8 p also feeds the activity divider, so tap 8 carries less load than the others and its p and n sides differ.
     - serious
     - dll_analog adds a ninth stage with its tail off on tap 8 and a 1/1-fin kit inverter on t8n.
     - pending: tap8-load (the phase-spacing effect is not measured yet)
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
     - Open. KLU was dropped (it stalled on the kit flip-flops) and XSPICE's reduced trtol was restored, which bought a factor of 2 to 10 where they applied.
     - pending: bench-cpu
   * - B8
     - The whole-IP run started from the settling run's regulator state held vreg at 0.514 V at ss, so tap 8 was 13 to 38 ps late at every code and the dither codes did not bracket the detector.
     - serious
     - Open. The settling run's behavioural load does not match the real line, tap loads and spine inputs, and the first code is too short for the regulator to recover.
     - pending: dll:spec:lock_corners (doc/notes/loop-whole-ip-vreg.md)
