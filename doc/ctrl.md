# DLL controller

dll_ctrl (rtl/dll_ctrl.sv, with the synchroniser in rtl/dll_sync.sv) runs on lclk, the reference divided by 8, and keeps its registers on the APB clock pclk. It powers up the LDO and the DAC, finds the coarse band by a binary search, tracks the lock point with the fine code and reports lock. Higher coarse codes give more tail current and a shorter line, and higher fine codes add capacitance and lengthen it.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| lclk | in | 1 | logic clock, 400 to 600 MHz |
| pclk | in | 1 | APB clock, 50 to 400 MHz (the watchdog sets these bounds) |
| rst_n | in | 1 | asynchronous reset, active low, released inside each clock domain by two flops |
| bbpd | in | 1 | BBPD early output, 1 when the line is short |
| fld | in | 3 | {q2, q3, q5}, the FLD samples of taps 2, 3 and 5 taken on tap 0, each through a tap buffer |
| act | in | 1 | tap 8 divided by 64, which changes every four lclk cycles on a live line |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | | APB slave |
| prdata[31:0], pready | out | | APB slave, pready is always 1 |
| coarse | out | 5 | DAC code |
| fine | out | 6 | capacitor bank code |
| ldo_en, dac_en | out | 1 | high in every state but RESET |
| locked | out | 1 | high in LOCKED |
| lol | out | 1 | sticky loss of lock (pclk domain) |
| cal_fail | out | 1 | sticky calibration failure |

bbpd, fld and act are retimed into lclk by two flops each, because lclk and the detectors both switch just after the reference edge.

## Operation

After reset the controller sits in RESET until CTRL.enable is set. It waits one more lclk cycle there, because warm_start is usually written together with enable and its synchroniser may resolve a cycle later. START then raises ldo_en and dac_en and waits WAIT lclk cycles for vreg. A cold start goes on to SEARCH, while a warm start (CTRL.warm_start) loads the PRESET codes at the entry to START and goes straight to TRACK when the wait ends. Clearing enable returns the controller to RESET from any state.

The FLD samples give the decision used by the search and the guard:

| q2 or q3 | q5 | D/T | decision |
|---|---|---|---|
| 1 | any | 4/3 to 4 | too long |
| 0 | 1 | 0.8 to 4/3 | window |
| 0 | 0 | 0 to 0.8 | too short |

A line whose act input has not changed for 8 retimed samples is dead and counts as too long.

SEARCH holds fine at 32 and decides the five coarse bits from the MSB down. Each trial code settles for 8 lclk cycles, then 8 samples are taken. A sample counts as long when the FLD reads too long, or when it reads the window and the BBPD says late, and the trial bit is kept on 5 or more long samples out of 8. The result is the highest code whose line at fine 32 is still one period or longer, so the lock point lies below fine 32 by at most one band step. Codes 0 and 31 go on to TRACK like any other. One more settle and count is then made at the result. If that count still reads too long at code 31, or too short at code 0, cal_fail is set and the search starts again. A dead line or a clock far outside the range therefore never reaches TRACK, while a clock just outside it fails at a fine rail in TRACK (see below).

TRACK moves fine by one code every 4 lclk cycles. A new code reaches the BBPD output within one lclk cycle and needs two more to pass the retiming flops, so only the samples seen 3 and 4 edges after an update are counted (VOTE_LATENCY = 3). Samples outside the FLD window are not counted. The code moves toward the majority of the counted samples and holds on a tie. Near lock this gives a dither over two codes with a reversal at every update, and LOCKED, where tracking goes on in the same way, follows after 8 reversals with the window held and a sign test.

Reversals alone can't tell a real detector from one that decides at random, which also reverses at about every fourth update. The sign test therefore moves the code away from the dither and checks that the detector points back. The update that makes the eighth reversal sets fine to the dither centre (the code that update would have given) plus 4 instead. The next two votes must both go down, then fine moves to the centre minus 4 and the two votes after that must both go up. Each is the ordinary vote over the two samples counted after the step reached the line, so a tie fails. When all four pass, fine returns to the centre and LOCKED begins. A failed vote returns fine to the centre at once and tracking goes on, with the reversals counted again from zero. For example, with the dither at 35 and 36 and the eighth reversal moving up to 36, the test holds fine at 40 for two votes and at 32 for two, and LOCKED starts at 36. Near a rail the test codes stop at 0 or 63. The test costs four updates (16 lclk cycles). A real detector 3 LSB or more off with 1 LSB rms of noise passes nearly always (every noisy case in the bench passed its first test), while one that decides at random passes a vote with a chance of 1/4 and the whole test with a chance of 1/256.

When an update would take fine past a rail, the coarse code moves by one band and fine jumps by the band offset instead (BAND, 24 codes at reset). For example, fine 63 with the line still short becomes coarse − 1 and fine 63 − 24 = 39. In this version the band offset is a register, set by software or the bench, and is not measured after the search.

## Guard and flags

TRACK and LOCKED go back to SEARCH, toggle a loss-of-lock event and clear locked when:

- the FLD reads outside the window for 4 consecutive samples (this also counts a harmonic event);
- in LOCKED only, a ninth fine update goes the same way without a reversal;
- an update would carry past coarse 0 (line still short at fine 63) or past coarse 31 (line still long at fine 0).

TRACK may run a long way in one direction after a search (up to about 30 updates when the lock point sits near a fine rail), so the one-way rule is left out of TRACK. The rail rule also sets cal_fail when it fires in TRACK. cal_fail is cleared only by reset or by clearing enable.

The watchdog in the pclk domain sends a toggle request through a two-flop synchroniser on lclk, which echoes it back through another on pclk. A new request goes out as soon as the echo of the last one is back, which takes 3 to 4 pclk cycles at 400 MHz with lclk at 400 MHz. With enable set and a request left unanswered for 16 pclk cycles, the watchdog sets lol, clears CTRL.warm_start and holds the lclk side in reset, which drops locked, ldo_en and dac_en at once. We use the handshake rather than a slow lclk heartbeat because a heartbeat needs a count long enough to span its own period, which at pclk 100 MHz took over 1.28 µs. The echo flops on lclk have their own reset from rst_n and are outside the watchdog's reset, so the first echo after lclk returns releases the hold and the loop starts again through START and SEARCH. lol stays set until written 1 in STATUS.

## Registers

Addresses are byte offsets on paddr[7:0]. Unlisted bits read 0 and ignore writes.

| offset | name | bits | access | reset | field |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | RW | 0 | enable |
| | | 1 | RW | 0 | warm_start (cleared by the watchdog) |
| | | 2 | RW | 0 | hold: freezes both codes in TRACK and LOCKED, and LOCKED qualification (a sign test under way ends at its centre code) |
| 0x04 | PRESET | 4:0 | RW | 16 | coarse code for a warm start |
| | | 13:8 | RW | 32 | fine code for a warm start |
| 0x08 | WAIT | 9:0 | RW | 80 | START wait in lclk cycles |
| 0x0C | BAND | 5:0 | RW | 24 | fine codes per coarse band, used at a rail carry |
| 0x10 | STATUS | 2:0 | R | 0 | state: 0 RESET, 1 START, 2 SEARCH, 3 TRACK, 4 LOCKED |
| | | 3 | R | 0 | locked |
| | | 4 | R/W1C | 0 | lol, sticky |
| | | 5 | R | 0 | cal_fail |
| | | 11:8 | R | 0 | harmonic events, saturating at 15, cleared by reset |
| 0x14 | CODES | 4:0 | R | 16 | live coarse code |
| | | 13:8 | R | 32 | live fine code |

PRESET, WAIT and BAND reach lclk through plain two-flop synchronisers and are copied into the controller at the entry to START, so a write takes effect at the next start (enable set, or a watchdog restart) and must not coincide with one. STATUS and CODES cross the other way bit by bit, so a value read while a code is changing can be torn.

The reset value of WAIT is 80 cycles, 0.2 µs at 400 MHz, which is the start-up share of the lock-time budget. A wait of 1023 cycles would take 2.56 µs at 3.2 GHz and alone break the specification's 2 µs lock time from reset.

## Timing from reset

With the register defaults the logic bench locks within 0.7 µs of reset across the range. At 3.2 GHz START takes 0.2 µs, SEARCH 96 lclk cycles (0.24 µs) and the sign test 16 lclk cycles (40 ns), and fine acquisition with its 8 reversals takes the rest. The bench releases rst_n, writes CTRL 47 ns later and counts from the release.

| reference | coarse | lock from reset | lock from enable |
|---|---|---|---|
| 3.2 GHz | 15 | 685 ns | 638 ns |
| 4.0 GHz | 22 | 553 ns | 503 ns |
| 4.8 GHz | 26 | 569 ns | 519 ns |
| 3.2 GHz, line just reaching at code 0 | 0 | 918 ns | 868 ns |
| 4.8 GHz, line just reaching at code 31 | 31 | 629 ns | 579 ns |

The watchdog drops locked and raises lol between 12 and 21 pclk cycles after the reference stops. The bench measures this over six stops at shifted instants at each pclk:

| pclk | locked low after the stop |
|---|---|
| 50 MHz | 344 to 373 ns |
| 100 MHz | 162 to 185 ns |
| 400 MHz | 36.5 to 46.4 ns |

## Tests

The reset test (tests/logic/reset_tb.sv) checks that every output and every register read is 0 or 1 before the first clock edge, with clocks in reset and after release, and prints unknown_outputs. The loop bench (tests/logic/loop_tb.sv) closes the loop around a behavioural line D = D0 − 9 ps × coarse + 0.375 ps × fine, whose codes reach the BBPD five reference edges late, with the FLD sampling taps by the rule frac(kD/8T) in (1/2, 1) and act from a divide-by-64. Each case prints its name and PASS or FAIL, and the bench ends with failures = N. Every lock case also checks that exactly one sign test ran, on the centre ±4 codes, and one case sets hold during a test, which must end it at the centre. The watchdog cases stop the reference while locked and check the times above and a relock through SEARCH after the clock returns:

- 500 ns stops at pclk 50, 100 and 400 MHz, six each;
- a 1 µs stop at pclk 100 MHz, which the heartbeat watchdog missed;
- a 2 µs stop at 4.0 GHz that returns at 3.2 GHz.

Four more run locked for 20 µs at pclk 50 and 400 MHz (slightly inside the range so the clock phases slide) at 3.2 and 4.8 GHz, where the watchdog must never fire. The longest round trip there is 4 pclk cycles. For the sign test, a BBPD that decides at random (seeds 1 to 4, 4 µs each, at 3.2, 4.0 and 4.8 GHz) must never reach LOCKED. Each of these runs starts 9 to 18 sign tests and none passes. A real loop with Gaussian detector noise of 1 LSB rms (0.375 ps) must lock and hold it for 2 µs, warm at 4.8 GHz and cold at 3.2 and 4.0 GHz. Note that the random-detector cases are a fixed sample and not a bound. In a run outside the bench over seeds 101 to 300, 4 of 200 runs of 4 µs reached LOCKED, with 4 tests passed out of 2,488. Against 1/256 per test and about 15 tests in 4 µs, up to about 6% of such runs can be expected to lock.

tests/logic/test_dll_ctrl.py runs seven of the lock and failure cases under cocotb with the same line in Python, as the start of the bench that will close the loop around the model, and also ends with failures = N. It builds under build/logic/cocotb unless LOGIC_BUILD names another folder.

## Co-simulation in ngspice

benches/cosim/loop_harness.sv wraps the controller for d_cosim with scalar detector inputs (lclk, pclk, rst_n, bbpd, fld2, fld3, fld5, act) and the outputs coarse[4:0], fine[5:0], ldo_en, dac_en, locked, lol, cal_fail and state[2:0]. Once rst_n rises, a small sequencer on pclk waits three cycles and writes PRESET, WAIT, BAND and then CTRL = enable | warm_start, two pclk cycles a write. The values are the parameters PRESET_COARSE, PRESET_FINE, WAIT_CYCLES (4 by default, because the loop bench presets vreg) and BAND_OFFSET, set at compile time with `iverilog -P loop_harness.PRESET_FINE=41` and so on.

In the ngspice instance the first bracket lists the input nodes and the second the output nodes, bit by bit in the order the ports are declared, and a bus goes MSB first. For example, the outputs start with coarse[4] .. coarse[0] in positions 0 to 4 and fine[5] .. fine[0] in positions 5 to 10, and state[0] is the last of 19. The shim in ngspice finds the top module and its ports through VPI, sets every input to 0 at time zero and reports outputs as they change. Icarus runs in step with the SPICE time and its time unit comes from the `timescale` of the harness (1 ps). An output event reaches the XSPICE node after the model's delay parameter (1 ns unless set, 1 ps at least), and a count of nodes that does not match the ports only gives a warning. benches/cosim/demo.sp shows a working setup with the delays set to 1 to 10 ps. Its 200 ns run takes about 1.4 s with a 10 ps step and about 10 s with a 1 ps step, nearly all of it in the bridges and sources, so the controller adds little to a transistor deck.

A deck should run pclk within its 50 to 400 MHz range, because the watchdog's round trip must stay well inside 16 pclk cycles. With pclk at 2 GHz and lclk at 400 MHz it takes 10 cycles in Icarus, which works but leaves little margin.

The vote latency assumes that a code written at an lclk edge reaches the BBPD output before the next lclk edge, 1.67 ns at 4.8 GHz. In the settling run that path runs through the d_cosim delay, the code bridges and drivers, the DAC or capacitor bank, the line and the BBPD, and it should be kept well inside one lclk cycle.
