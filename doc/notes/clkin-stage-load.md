# Clock input: refc ran 4.8 ps early after the stage grew

## Seen
dll_clkin was first aligned against a stage input of 4 fins. When dll_stage moved to a 24-fin input pair, refc crossed 4.8 ps before the refp/refn crossing at tt and 4.8 GHz, and refp and refn were 1.1 ps apart (build/signoff/clkin_tt, 07:40). The budget for the clock path and the detector offset together is 1.5 ps.

## Cause
refp and refn drive the input pair of stage 1 directly, so their edge slows in proportion to the stage's input capacitance, while refc drives the detector, FLD and divider clocks, which did not change.

## Fix
The second inverters went from 6 to 12 fins, the tap 0 drivers from 4/3 to 10/8 fins (N/P) and the refc driver was retuned to 14 fins, which put refc within 0.4 ps of the crossing at all three corners (build/signoff/clkin_ss and clkin_ff, 07:50, ss -0.21 ps, ff -0.63 ps). The stage has since grown to a 64-fin input pair, so the refc driver must be retuned whenever the stage input changes. The clkin bench prints refc_skew_*_ps for that reason.
