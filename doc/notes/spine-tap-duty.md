# Spine bench: lane duty cycle 46%

## Seen
The first spinebuf bench gave a lane duty cycle of 47.2% at tt and 46.4% at ss at 4.8 GHz (build/signoff/spine_tt and spine_ss, 07:41). The half periods were already unequal at the tap (97.5 ps high, 110.9 ps low at ss) and even at the first stage output, while ckp and ckn crossed at exactly 104.2 ps.

## Cause
The dummy flip-flops on the tap had their clocks on ckp. Their clock pins loaded ckp but not ckn, so the input pair of the first stage saw a slow rising edge on one side and a fast one on the other, and the stage turned that into a duty error. Removing the flip-flops gave 104.2 ps for both halves (build/dev/supply/sbd2.sp).

## Fix
The dummy flip-flops in the bench have their clocks held low, as dll_analog does for taps without a detector. The lane duty cycle is now 49.7% at tt and ss and 49.8% at ff (build/signoff/spine_tt, spine_ss and spine_ff, 09:15).
