# Stage 1 is faster than the other stages

## Seen
In the clkin bench the delay from the refp/refn crossing to the stage 1 output crossing is shorter than the delay of stage 2, with the same load on both outputs (a stage input, a fine bank at code 32 and a flip-flop D pin) and vbn held at 0.34 V. At 4.8 GHz it is 29.4 against 32.6 ps at tt, 21.3 against 27.0 ps at ss and 40.2 against 40.8 ps at ff (build/dev/supply/t3_tt_v1, t3_ss_v1, t3_ff_v1, with the 64-fin stage).

## Cause
refp and refn swing from 0 to vdd with edges near 10 ps, while every later stage sees a tap that swings from 0 to vreg with a slower edge and crosses near 0.30 V. Slower tap 0 edges do not help. With the old 4-fin stage, weaker tap 0 drivers made stage 1 even faster (13.2 ps at 1 fin and 20.9 ps at 2 fins against 30.0 ps for stage 2), because a slow edge starts the input pair well before the crossing.

## Effect and what it needs
The loop sets the sum of the eight stage delays to one period, so a stage 1 that is short by d leaves the phase 8 to phase 1 spacing short by about 7d/8. At ss that is near 5 ps, which is more than the 1 ps of systematic spacing error in the budget and alone breaks the 4 ps spacing row. dll_clkin has no vreg pin, so it cannot drive tap 0 at the line's swing. Two ways out are open to the plan: a vreg-supplied final driver for refp/refn (a vreg pin on dll_clkin), or an extra fixed load on stage 1 chosen from the line bench. Either must be checked with the mismatch bench's spacing figure.

## Since stage 0
Stage 0 was added to take this short delay, so stage 1 now sees a line tap like every later stage (see the note on stage 0 and the detector buffers). The clkin bench, now driven and loaded as in dll_analog with vbn from dll_dac and vreg from dll_ldo at coarse 8, fine 32, measures the stage on refp/refn as stage0_*_ps and the next one as stage1_*_ps. These were stage1_4g8_ps and stage2_4g8_ps in the old bench, which had no stage 0.

| corner | GHz | stage 0 (ps) | stage 1 (ps) |
|---|---|---|---|
| tt | 3.2 | 20.50 | 26.42 |
| tt | 4.8 | 20.84 | 26.51 |
| ss | 3.2 | 20.77 | 27.09 |
| ss | 4.8 | 21.01 | 27.21 |
| ff | 3.2 | 19.44 | 25.06 |
| ff | 4.8 | 19.74 | 25.16 |

These are design runs of `signoff sim signoff/dll.toml clkin` on the schematic. At tt stage 1 sits among the 25.5 to 28.2 ps of stages 1 to 8 in the line bench's CI run at 4.8 GHz. The old bench, run once more at each corner before it was replaced, gave 29.39 and 32.64 ps at tt, 21.25 and 26.96 ps at ss and 40.16 and 40.81 ps at ff for the same two stages, but on its ideal 0.34 V vbn and 0.60 V vreg, so they can't be compared one for one.
