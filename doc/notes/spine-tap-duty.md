# Spine bench: lane duty cycle 46%

## Seen
The first spinebuf bench gave a lane duty cycle of 47.2% at tt and 46.4% at ss at 4.8 GHz (build/signoff/spine_tt and spine_ss, 07:41). The half periods were already unequal at the tap (97.5 ps high, 110.9 ps low at ss) and even at the first stage output, while ckp and ckn crossed at exactly 104.2 ps.

## Cause
The dummy flip-flops on the tap had their clocks on ckp. Their clock pins loaded ckp but not ckn, so the input pair of the first stage saw a slow rising edge on one side and a fast one on the other, and the stage turned that into a duty error. Removing the flip-flops gave 104.2 ps for both halves (build/dev/supply/sbd2.sp).

## Fix
The dummy flip-flops in the bench have their clocks held low, as dll_analog does for taps without a detector. The lane duty cycle is now 49.7% at tt and ss and 49.8% at ff (build/signoff/spine_tt, spine_ss and spine_ff, 09:15).

## Driven and loaded as in dll_analog
With phase 3 taken from a tap of the whole line on the regulator and the lane loads of the whole-IP bench (see the note on the spine's input load), the lane duty cycle and p/n skew stay where they were:

| corner | duty at 3.2 GHz (%) | duty at 4.8 GHz (%) | old duty at 4.8 GHz (%) | p/n skew at 4.8 GHz (ps) | old p/n skew (ps) |
|---|---|---|---|---|---|
| tt | 49.77 | 49.65 | 49.73 | 0.59 | 0.56 |
| ss | 49.78 | 49.70 | 49.74 | 0.55 | 0.55 |
| ff | 49.73 | 49.63 | 49.77 | 0.52 | 0.48 |

These are design runs of `signoff sim signoff/dll.toml spinebuf` on the schematic, and the old figures come from the old deck run once more at each corner just before it was replaced.
