# Tap 8 was loaded by a stage with its tail off

## Seen
Stage 8 had no next stage, so dll_analog hung a ninth dll_stage on tap 8 with its tail gate at vss. At ss, code 8, fine 50 and 4.8 GHz stage 8 took 26.22 ps where a live next stage gives 28.49 ps, so the last phase came 2.3 ps early.

## Cause
With the tail off, the input pair's common source floats. It follows the higher input less one threshold, so the conducting device never gets more than a threshold of gate drive and the pair presents little more than half its input capacitance to the tap.

## Fix
dll_line now holds stage 9, a live line stage on vreg and vbn with its own fine bank, so tap 8 sees the same input as every other tap. The tail-off stage is gone from dll_analog. Stage 9's outputs carry a tap's load: its fine bank, a detector dummy on each side, a spine buffer and the input pair of a further dll_stage with every other pin on vss. That last stage stands in for a tenth stage without drawing from vreg. Its input devices see a grounded channel, which is close to the inverted channel of a switching stage, where a tail-off stage would bootstrap its gates.

Stage 9 draws from vreg like any line stage, so the regulator's main device is sized for nine stages (see the note "Regulator: the replica stage drew less than a line stage"). In a run of the regulator bench with the stage delays printed (whole IP's load, ss, code 8, fine 50, 4.8 GHz) stage 7 took 29.42 ps and stage 8 28.65 ps. At tt, code 12, stage 8 took 24.35 ps against 23.51 ps for stage 7. These differences of under 1 ps are within the spread of the inner stages, whose taps carry different detector inputs. At ss, code 1 and 3.2 GHz the same run gave 46.22 ps for stage 7 and 40.87 ps for stage 8, which is not explained yet. The line bench must print every stage's delay to settle it.

Stage 9's flip-flop D pins were later replaced by dll_tapload, as on every tap without a detector.
