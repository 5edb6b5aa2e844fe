# Line bench stopped at its first band with the regulator in

## Seen
With dll_ldo listed, the line bench failed at its first band at every corner: "too few edges for the setting from 0.00 ns" at tt and ss, and from 1.57 ns at ff. No band end was measured, so the range, overlap and fine-step rows had no figure.

## Cause
The line decks skip the operating point (`uic`) because the tap flip-flops leave it singular, and they preset only the DAC's nodes and the taps. Every node of the regulator started at 0 V, so vreg had to come up from nothing, which takes 3.7 ns at tt and 8.3 ns at ss from en.

## Fix
Every run with the regulator now starts from its loaded operating point: a DC operating point of dll_ldo and dll_dac at the run's code, with the line's current as a DC load on vreg and the replica branch's share of it on vrep, read back into `.ic` (dllbench/regulator.py). The line bench takes the current from the nearest band it has measured, through the main pass device, and runs a band again when the current was more than 3% off.

One transient remains. The run starts with the line at rest, so for the first few hundred picoseconds the replica branch switches while the line does not, and vreg dips by about 20 mV and settles within about 1.5 ns at tt. The first setting of a regulated run therefore waits 1.8 ns before its edges count.
