# Line: the stage delays' four-stage pattern and the extra stages on vbn

## Seen
At 4.8 GHz the delays of stages 1 to 8 repeat every four stages, because vbn ripples at twice the clock (C8). In the CI run of f9aaae3 the line bench read a spread of stages 1 to 8 of 2.38, 1.22 and 3.22 ps at tt, ss and ff (vbn 13.6 to 14.5 mV pp), and the mismatch bench's nominal line 2.37, 1.28 and 3.18 ps at the lock codes. With vbn held by an ideal source at its mean the spread fell to 0.14 ps. A decoupling capacitor on vbn removed the pattern but slowed vbn's answer to a coarse step past what the benches allow (attempt 1, doc/notes/line-vbn-decap.md).

## Cause
Every tail kicks vbn when its stage switches, by about the same charge whatever the swing at the stage's input: on nodes of their own (50 fF each) stage 0, with the clock input's full swing, moved its bias 5.1 mV pp and stage 9, with a tap's swing, 4.8 mV pp. When the line is near one period, stages 1 to 8 kick once in each quarter of a half period, twice each, so their kicks are spread evenly. The stages beyond them are not:

| quarter of the half period | 1st | 2nd | 3rd | 4th |
|---|---|---|---|---|
| line stages | 4, 8 | 1, 5 | 2, 6 | 3, 7 |
| extra stages on vbn | stage 0, replica copy | stage 9, replica stage | replica next stage | none |

So vbn carries a ripple at twice the clock whose phase follows the first two quarters, and stages 3 and 7 come out slowest. The full swing at stage 0 and the copy stage is not what matters; their position is.

## Attempt 2: keep the extra stages' kicks off vbn
Stage 0, stage 9 and the copy stage took their tail bias from vbn through a series resistor with a capacitor to ground, which carries no DC current, so the bias equals vbn. Design runs of a copy of the regulator bench's deck at tt (coarse 9, fine 32, 4.8 GHz, benches/loads/analog_fixed.sp, 6.5 ns, about 160 CPU s each), stages 1 to 8 judged from 4.6 ns:

| stages on their own bias node | R, C | spread, ps | vbn, mV pp |
|---|---|---|---|
| none | | 2.35 | 12.1 |
| 0 and copy | 10 kΩ, 50 fF | 2.65 | 14.6 |
| 0, copy and 9 | 10 kΩ, 50 fF | 1.87 | 11.8 |
| 0 and 9 | 10 kΩ, 50 fF | 1.59 | 9.7 |
| copy and 9 | 10 kΩ, 50 fF | 1.57 | 9.7 |
| 0 and 9 | 10 kΩ, 10 fF | 1.86 | 10.2 |
| 0 and copy, 9 | 2 kΩ, 5 fF; 10 kΩ, 5 fF | 1.92 | 11.4 |
| 0 and copy, 9 | 4 kΩ, 5 fF; 10 kΩ, 5 fF | 1.94 | 12.3 |
| all five extra stages (replica and next stage too) | 10 kΩ, 50 fF | 0.55 | 7.0 |

Attempt 2 ran at tt only. Taking stage 0 and the copy stage off vbn alone made the pattern worse, as the quarter table above predicts: the kicks of the second and third quarters were then left alone. The small capacitors were meant to pass the kicks back to vbn a quarter period late, and did not. The best choice that stays inside the line and the copy stage, stages 0 and 9 (or the copy stage and 9) on their own node, still left 1.6 ps, because the replica stage and next stage keep kicking the second and third quarters. Moving those two as well reached 0.55 ps (most of the rest is likely the line running 9 ps longer than a period on this deck), but only as a diagnostic: they are the replica of the line's stages and the part of the regulator that this repair must not change.

The slow bias also fails the coarse step. With stages 0 and 9 on 10 kΩ and 50 fF, a step from coarse 9 to 2 at 5 ns and back at 10.5 ns (same deck, 16 ns, about 400 CPU s) gave, for one rising wave, the delay from tap 0 to tap 8:

| after the step | 9 to 2, no filter | 9 to 2, filter | 2 to 9, no filter | 2 to 9, filter |
|---|---|---|---|---|
| 0.4 ns | 335.7 | 313.2 | 217.6 | 224.1 |
| 0.8 ns | 337.7 | 326.2 | 215.7 | 220.5 |
| 1.6 ns | 335.4 | 332.8 | 215.4 | 216.5 |

Stage 0's delay took about 2 ns to settle (base about 0.4 ns), and the line bench reads its band ends 80 ps after a step, so this would move them by up to 20 ps. Not landed.

## Attempt 3: fill the empty quarters
Rather than remove kicks, three dummy stages after stage 9 add the missing ones: stage 10 takes tap 9 and kicks the third quarter, and stages 11a and 11b take stage 10's outputs and kick the fourth. They run from vdd, so the regulator's pass ratio never sees their current (about 0.2 mW at tt against a 20 mW limit), and their tails sit on vbn like every other stage, so nothing on vbn gets slower than before but for three more tail gates. Stage 10 replaces the grounded input pair that stood in for a tenth stage on tap 9.

Design runs of the mismatch bench's settled deck at the lock codes (4.8 GHz, 6.5 ns, about 130 CPU s each), against the CI run of f9aaae3:

| corner, codes | before, ps | two dummies at the 4th quarter, ps | one dummy there, ps |
|---|---|---|---|
| tt, 9/24 | 2.37 | 0.33 | 1.76 |
| ff, 8/31 | 3.18 | 1.04 | 2.12 |

Attempt 3 was not run at ss. With two dummies the stages at tt read 26.31, 26.13, 25.99, 26.00, 26.21, 26.14, 26.01, 25.97 ps. At ff stages 3 and 7 came out 0.6 ps fast, so the fourth quarter is now slightly overfilled there. vbn still ripples about 11 mV pp, but mostly at eight times the clock, which every stage sees alike.

The line bench did not accept it. In `signoff sim signoff/dll.toml line` at tt and ff (build/vbn-line, build/vbn-line-ff) the bands it accepted lay within 2.3 ps of CI (tt band 9: 195.76 to 227.34 ps against 196.49 to 227.47 ps, ff band 7: 201.06 to 236.62 ps against 198.83 to 237.02 ps), but the long bands scattered from edge to edge within one setting, where CI saw at most 5.4 ps:

| corner | bands with edges spread over 5 ps (first pass) | largest spread, ps | CPU s, passes 0 and 1 |
|---|---|---|---|
| tt | 0 to 4 and band 2's carries | 23.9 (band 0) | 954 + 670 |
| ff | 0 to 6 and band 0's carries | 26.7 (band 0) | 982 + 767 |

Each pass ran these bands again and they did not settle, so both runs were stopped in their third pass and printed no stage spread. Design runs of the mismatch bench's deck at ff with coarse 0, fine 32 and a 330 ps clock (started from coarse 8's operating point, 6.5 ns, about 140 CPU s each) show it without the bench: the dummies switched every cycle, so they do not stall on vdd, but tap 8's period varied from 319 to 346 ps over six cycles, where the same deck without them held it at 329.8 to 329.9 ps. The dummies' kicks follow tap 8, so they carry tap 8's timing back into vbn, and on the long bands that loop apparently does not settle. So attempt 3 is not landed. The count of dummies also has no single right value: two overfill the fourth quarter at ff, one leaves tt at 1.8 ps.

## Fix
None landed. Both ways tried here trade the pattern against something the benches need. What is left, each outside the files this repair could change:

- Give the replica stage and next stage a bias filter as well (0.55 ps at tt in the diagnostic above). With 10 kΩ and 50 fF this lags a coarse step as attempt 2 did, and the replica's current would lag with it, so it needs a filter fast enough for the line bench's 80 ps reading or benches that wait out each coarse step (attempt 1's cost).
- A stiffer DAC output, so that a kick of the same charge moves vbn less without slowing it (dll_dac).

