# Whole-IP runs spent 40% of their CPU on lanes that do not reach the taps

## Seen
The loop bench's whole-IP runs (the fit's fine 0 and 63, then the codes around the dither) cost about 78 CPU s a simulated ns at tt, and in the CI run of 89eda6c they took about 40 minutes of the loop bench's 90 at tt. dll_spine holds 40 spine buffers (8 trunk and 32 lane buffers, 20 devices each) and the deck hangs a kit inverter and 2 fF on each of its 64 lane outputs: more than half of the deck's devices.

## Runs
The CI run's deck of the four codes around the dither at tt (band 9, fines 27, 26, 25, 28; 11.7 ns), run again alone on this machine (design runs, schematic):

| deck | tap 8 from one period at fines 27 / 26 / 25 / 28 (ps) | BBPD | power (mW) | CPU s |
|---|---|---|---|---|
| dll_spine and every lane load, as run in CI | +3.366 / +2.438 / +1.823 / +3.726 | late at every code | 4.341 | 918 |
| trunk buffers with their trunk, no lanes | +3.366 / +2.438 / +1.823 / +3.726 | late at every code | 2.894 | 455 |
| trunk buffers with their trunk, phase 1's lanes and loads on sources of their own, counted eight times | +3.367 / +2.438 / +1.823 / +3.726 | late at every code | 4.323 | 553 (the regulator's operating point included) |

The line-deck runs of doc/notes/line-deck-tap-wire.md show the same at every corner: a trunk buffer a tap with the taps' wire put every edge of every tap within 0.002 ps of dll_spine with all its lanes and loads at tt, ss and ff.

## Cause
The lanes hang on the trunk buffers' outputs, and nothing of the trunk's load reaches back through a trunk buffer to its tap. The lanes only draw power.

## Fix
The whole-IP runs include benches/loads/spine_phase1.sp in place of spice/dll_spine.sp: every trunk buffer with its trunk capacitors, and phase 1's four lane buffers on a source of their own (vlanes inside the stand-in), with phase 1's lane loads on another (vloads in the deck). The power counts phase 1's lanes and loads eight times, since the eight phases are alike and run at the same rate; it reads 0.4% below the full deck's at tt (4.323 against 4.341 mW). tests/test_tap_loads.py holds the stand-in to dll_spine's ports, trunk buffers, trunk capacitors and phase 1's lanes, and tests/test_loop_measure.py the power's count. wholeip.deck(..., full_spine=True) still builds the full deck. Expected saving: about 40% of the whole-IP runs, about 14 CPU minutes of the loop bench at tt.
