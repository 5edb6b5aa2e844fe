# Regulator: the replica stage drew less than a line stage

## Seen
The first replica was one dll_stage on vrep with its fine bank at the live code, driven by kit inverters from the clock and loaded by a second stage with its tail off. At ss it drew 67.8 uA against 81.6 to 83.0 uA for a stage of the line. With the main device at eight replicas, vreg settled at 0.586 V, and in the loop run at tt the transistor regulator under the fitted line current held vreg at 0.531 V.

## Cause
A DCVSL stage draws no static current. Its supply current is the charge that its loads and the next stage's input take on every edge, plus the current that flows while the cross-coupled loads fight the input pair. The replica saw neither the line's conditions nor its load:
- its inputs came from full-swing kit inverters 7.7 to 16.3 ps apart, where a line stage sees the vreg-swing outputs of the stage before it, crossing together;
- its next stage had its tail off, so that stage's floating source bootstrapped its input capacitance (the same fault as on tap 8, see the note "Tap 8 was loaded by a stage with its tail off");
- the main device had to feed nine stages, not eight, once tap 8 got a live load.

A branch of end stages that each carry only half a tap's load would still run about 12% low per stage.

## Fix
The replica branch now copies the line on vrep:
- a copy of the line's first stage, driven from refp and refn like stage 1;
- the replica stage, driven by the copy, with its fine bank at the live code;
- a live next stage with its tail on vbn;
- on every output of the three, a tap's load: the next stage's input, a fine bank, a detector dummy on each side and a spine buffer. The last output gets the grounded input pair that also ends the line (see the tap 8 note).

dll_ldo's clock port and its kit inverters are gone, and the block takes refp and refn in their place. The replica device is 480 fins (160 a stage) and the main device 1440 fins for the nine stages of the line (stages 1 to 9), three times the replica. The regulator bench measures the current ratio of line to branch under the whole IP's load (signoff sim, one run a corner, with flip-flop D pins as the detector dummies; the matched dummy cell that replaced them gave +0.28% at ff and 4.8 GHz):

| corner | GHz | coarse, fine | line (uA a stage) | branch (uA a stage) | difference | ratio | vreg (V) | tap 8 late (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.8 | 9, 32 | 96.20 | 96.31 | +0.11% | 2.997 | 0.6038 | −2.6 |
| tt | 3.2 | 2, 32 | 76.06 | 76.05 | −0.02% | 3.001 | 0.6037 | +4.4 |
| ss | 4.8 | 8, 32 | 80.86 | 80.49 | −0.46% | 3.014 | 0.6060 | +14.9 |
| ss | 3.2 | 2, 32 | 61.17 | 60.68 | −0.80% | 3.024 | 0.6070 | +20.2 |
| ff | 4.8 | 11, 32 | 118.62 | 118.98 | +0.30% | 2.991 | 0.6049 | −24.1 |
| ff | 3.2 | 0, 32 | 103.44 | 103.86 | +0.40% | 2.988 | 0.6056 | +14.5 |

The ratio stays within 0.8% of 3.00 at every corner and at both ends of the range, so the main device is the replica times 3.00. vreg sits 4 to 7 mV above vref, which is the OTA's own offset (the replica node sits within 2.4 mV of vreg). The codes are those nearest lock that the bench tries at each corner, and tap 8 lands within 25 ps of one period. The branch's three stages add three stage-equivalents to the power, as planned.

Two things move with this branch and must be followed up in their own blocks. refp and refn now drive two 64-fin input pairs (stage 1 and the branch's copy), which slows their edges, and refc no longer drives the regulator's two kit inverters, so the clock input's refc alignment must be retuned. When stage 0 enters the line, the line holds ten stages, and the main device must grow to 480 × 10/3 fins or the branch must be measured again.

The flip-flop D pins on the branch's outputs were then replaced by dll_tapload, whose charge matches a D pin at the crossing and over the swing, because the flip-flops' storage nodes kept the regulator's operating point from converging (loop-regulator-operating-point.md). The table above was measured with the flip-flops and has not been measured again with dll_tapload.
