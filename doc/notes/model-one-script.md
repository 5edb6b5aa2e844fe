# One script for the model and loop benches lost lock at tt

## Seen
We built benches/loop.py as both benches: as `model` it measured the band ends at 3.2, 4.0 and 4.8 GHz, the bit weights of the 4.8 GHz search band from the carries (fine_weights), the vreg slope, the BBPD's sweep and the regulator's vref step, fitted the model with the measured weights and ran the RTL's cold starts; as `loop` it measured the 4.8 GHz band and its weights, the slope and the BBPD once and built the behavioural line from them, with no secant search and no whole-IP runs for the fit. The whole-IP codes ran as one transient after one settle.

Design runs at tt (schematic, before the FLD moved to tap 0):

| run | result | CPU s |
|---|---|---|
| model | lock_time_us 0.838 (cold starts 0.838 / 0.635 / 0.526 µs at 3.2 / 4.0 / 4.8 GHz, model with the RTL); band 8 weights 0.513, 1.015, 2.048, 4.115, 8.299, 16.618 ps | 3,075 (bands 1,149, weights 928, BBPD 431, regulator 486) |
| loop | fit's lock code fine 25, preset 31; settling run LOCKED at 130.6 ns on fine 30/31; whole IP +8.68 to +10.50 ps at fines 29 to 32, every vote late, so no threshold pair and locked 0 | about 6,891 (settling run 3,403, whole IP 1,888) |

## Cause
The line deck that the fit now came from loads the taps lighter than the IP. It hangs one dll_spinebuf with open outputs on each of taps 1 to 8 and no wire on them, where dll_analog hangs the trunk buffer with 24 fF of trunk, cwire and four lane buffers on each tap. A copy of the band-8 deck with the taps loaded as in dll_analog gave 200.85 / 233.08 ps against 196.04 / 228.44 ps as run (design run, tt, 300 CPU s). The whole IP sits about 4 ps, eight codes, slower than the line deck, so the settling run dithered far above the codes where the whole IP's detector turns. The old loop bench fits fine 0 and 63 on the whole IP itself, which hides the gap.

## Fix
Not landed. The line deck must hang dll_spine with the lanes' loads and put cwire on taps 1 to 8, as the whole IP does (line-deck-loads on the pending list); the one script can then take its fit from the model part's runs. Both benches were also over their CPU budgets (720 and 4,200 CPU s a corner): the weights run (31 settings, about 23 ns) and the settling run set the cost. The script stays on its branch, and CI runs the two scripts as before.

## Since
The taps' wire was the missing load (doc/notes/line-deck-tap-wire.md): with it the line deck reads band 9 at tt at 199.32 / 231.09 ps against the whole IP's 199.26 / 231.35 ps, so the gap above is gone.

The script is rebuilt on today's benches as benches/loop.py, `loop.py model` and `loop.py loop`. The weights run of 31 settings gave way to a band run of nine (a wait at fine 0, fine 63, the single bits from 32 down, fine 0 again; about 250 to 300 CPU s a corner), which the model part runs once, on the 4.8 GHz search band, for the bits' shape of every band, and the loop part runs on its lock band for its fit, in place of the whole IP's run at fine 0 and 63. The loop part takes the BBPD's offset from the whole IP's threshold pair, not from the sweep, so it adds no BBPD run. Its first band run read fine 0 while vreg still drifted and the weights came out high at ss (B26, doc/notes/loop-band-run-vreg-drift.md).

Design runs of 541f858 (signoff sim, schematic, started together at every corner):

| corner | model part: lock_time, band-run bits 0 to 5 (ps), CPU s | loop part: fit's lock code, whole IP's pair |
|---|---|---|
| tt | 0.608 µs; band 9: 0.485 0.974 1.962 3.972 8.006 15.880; 1,707 (band run 262) | band 9, 22; 24/25 |
| ss | 0.868 µs; band 10: 0.422 0.853 1.711 3.388 6.709 13.324; 1,680 (253) | band 11, 31; 36/37 |
| ff | 0.758 µs; band 7: 0.611 1.247 2.555 5.053 10.852 21.669; 1,945 (257) | band 8, 31; 31/32 |

The lock times equal those of the CI run of 0b5c82b, where the bits were binary, to the nanosecond; the cold starts' traces were not compared.
