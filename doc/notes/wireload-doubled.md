# Wire loads doubled: what moved and which benches broke

## Seen
`make wireload`'s sim (every analog bench at tt, ss and ff with cwire at 0.30 fF, run on f0467e0 beside CI at the lowest priority, patience 3 in its own clone) against the CI run of f0467e0 gave doc/wireload.md. The line slows a little (range_high falls about 0.15 GHz, overlap 2 to 4 points), the loop's threshold pair moves down by 8 to 9 fine codes (24/25 to 16 at tt, 36/37 to 27/28 at ss), and the spacing and static error grow: phase_spacing 2.83 to 3.62 ps at tt (0.38 ps of margin left), 1.85 to 2.49 at ss, 4.17 to 5.18 at ff; static_phase_error 1.53 to 1.98, 2.61 to 3.21 and 1.04 to 1.95 ps. fine_step at ff grows from 2.21 to 2.56 ps. Random jitter, strike recovery, lock time, model agreement and power stay well inside their limits.

Two benches did not give a figure that the circuit earned:

- The loop bench at ss printed locked = 0 although the settling run reached LOCKED at 213.7 ns and the whole IP's votes turned at 27/28. The nine whole-IP codes round the fit's lock code (18 to 26) all voted early, so the bench ran three more codes (27 to 29) and found the pair there, but its check of the preset errors' signs looks only at the first nine codes, whose highest code still votes early.
- The supply bench failed at every corner: its short search tries three fine codes round the lock code it expects, and with the line slower the lock lay at fine 17 against codes 24 to 32 at tt.

## Cause
Both benches assume that the lock sits within a few codes of where the 1x line puts it. The doubled wire load moves it by about 8 codes, which is inside the line's range but outside those benches' first guesses.

## Fix
The loop bench's sign check now takes the lowest and highest of every whole-IP code it ran, the extensions and the codes held after LOCKED included (preset_signs in benches/loop.py). tests/test_loop_measure.py holds the ss case (codes 18 to 26 early, the votes turning at 27/28 in the extension), which passes only with the extension read, and a run where no code turns, which stays unlocked. The bench has not been run again with cwire doubled since.

The supply bench's search must still widen until it brackets the lock (or start from the line's own measurement at the corner), which stays on the pending list (supply-search-range). The specification's wire load is the 0.15 fF of CI, where both benches run, so no row of the specification is in question.
