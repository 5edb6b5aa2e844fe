# Clock input: refc ran 4.8 ps early after the stage grew

## Seen
dll_clkin was first aligned against a stage input of 4 fins. When dll_stage moved to a 24-fin input pair, refc crossed 4.8 ps before the refp/refn crossing at tt and 4.8 GHz, and refp and refn were 1.1 ps apart (build/signoff/clkin_tt, 07:40). The budget for the clock path and the detector offset together is 1.5 ps.

## Cause
refp and refn drive the input pair of stage 1 directly, so their edge slows in proportion to the stage's input capacitance, while refc drives the detector, FLD and divider clocks, which did not change.

## Fix
The second inverters went from 6 to 12 fins, the tap 0 drivers from 4/3 to 10/8 fins (N/P) and the refc driver was retuned to 14 fins, which put refc within 0.4 ps of the crossing at all three corners (build/signoff/clkin_ss and clkin_ff, 07:50, ss -0.21 ps, ff -0.63 ps). The stage has since grown to a 64-fin input pair, so the refc driver must be retuned whenever the stage input changes. The clkin bench prints refc_skew_*_ps for that reason.

## Driven and loaded as in dll_analog
The clkin bench is now a command bench (benches/clkin.py) that drives the clock input from the forwarded clock through the whole-IP bench's source inverters and loads it as the IP does. refp and refn carry stage 0 and the regulator's replica branch, and refc carries the FLD and dll_div8. The whole dll_line runs on dll_ldo and dll_dac at coarse 8, fine 32, started from the regulator's loaded operating point, with every tap loaded as in dll_analog. In this bench refc crosses 4.3 to 6.1 ps before refp and refn do, where the old bench read within 0.5 ps. refp and refn now drive two 64-fin input pairs (stage 0 and the replica's copy of it) where the old bench had one, and refc no longer carries the BBPD or the old regulator's clock inverters.

That lead no longer matters, because refc clocks only the FLD and the divider. What the FLD's table needs is refc's advance over tap 0 (refc_advance), which should be near one stage delay. Stage 0's delay and refc's lead add up to about one stage at coarse 8:

| corner | GHz | refc_skew (ps) | stage 0 (ps) | refc_advance (ps) | stage 1 (ps) | old refc_skew (ps) |
|---|---|---|---|---|---|---|
| tt | 3.2 | −4.96 | 20.50 | 25.46 | 26.42 | −0.12 |
| tt | 4.8 | −4.96 | 20.84 | 25.79 | 26.51 | −0.13 |
| ss | 3.2 | −6.11 | 20.77 | 26.88 | 27.09 | +0.40 |
| ss | 4.8 | −6.10 | 21.01 | 27.12 | 27.21 | +0.40 |
| ff | 3.2 | −4.28 | 19.44 | 23.72 | 25.06 | −0.45 |
| ff | 4.8 | −4.28 | 19.74 | 24.02 | 25.16 | −0.46 |

The new figures are design runs of `signoff sim signoff/dll.toml clkin` on the schematic. The old figures come from the old deck, run once more at each corner on the same schematic just before it was replaced. The residual of the advance against a stage is 1.4 ps or less here, before the flip-flops' aperture offset is taken off, well inside the 13 ps the FLD table allows. Stages 0 and 1 scale with the coarse code and refc's lead does not, so the residual moves with the code, and the bench holds coarse 8 only. The comment on the refc driver in dll_clkin still says it aligns refc with the crossing within 0.5 ps, which is no longer true or needed.

The bench's other figures at 4.8 GHz, from the same runs (at 3.2 GHz the times are within 0.02 ps and the duty cycles within 0.25% of these, and vreg is up to 1.5 mV higher):

| figure | tt | ss | ff | old tt | old ss | old ff |
|---|---|---|---|---|---|---|
| delay, ck_p/ck_n to refp/refn (ps) | 19.03 | 24.67 | 15.50 | 16.52 | 21.32 | 13.44 |
| refp/refn p/n skew (ps) | 0.82 | 0.05 | 1.48 | 0.41 | 0.29 | 0.69 |
| refc_skew_se, refc against refp (ps) | −4.54 | −6.08 | −3.52 | +0.09 | +0.45 | −0.09 |
| refp duty (%) | 50.38 | 50.01 | 50.70 | 50.09 | 49.89 | 50.26 |
| refc duty (%) | 49.82 | 49.72 | 49.86 | 49.95 | 49.81 | 50.05 |
| dll_clkin power (mW) | 0.093 | 0.077 | 0.118 | 0.082 | 0.069 | 0.103 |
| vreg (V) | 0.606 | 0.611 | 0.606 | | | |

The delay grew by 2 to 3 ps with the heavier refp/refn load, and the p/n skew at ff is twice the old bench's.
