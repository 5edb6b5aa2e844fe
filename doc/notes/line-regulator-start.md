# Line bench stops at its first band with the regulator in

## Seen
With dll_ldo listed, the line bench fails at its first band at every corner: "too few edges for the setting from 0.00 ns" at tt and ss, and from 1.57 ns at ff (CI run of the sign-off, build/signoff/dll/spec/line). No band end is measured, so the range, overlap and fine-step rows have no figure.

## Cause
The line decks skip the operating point (`uic`) because the tap flip-flops leave it singular, and they preset only the DAC's nodes and the taps. Every node of the regulator starts at 0 V, so vreg has to come up from nothing, which takes 3.7 ns at tt and 8.3 ns at ss from en. The first setting waits only 0.5 ns before it counts edges, and the line has none by then.

## Fix
Not done yet. The loop bench already starts its whole-IP runs from the regulator state that its settling run ended in. The line bench needs the same kind of start: either a regulator state taken from a short run of the regulator and one stage, or a first setting that waits out the start-up. Until then the line rows stay on the pending list.
