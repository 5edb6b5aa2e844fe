# Behavioural line set the settling run's time step

## Seen
With the regulator's replica branch on transistors, an 8 ns piece of the settling deck at tt took 286 CPU s and 14,793 points, about 1,850 points and 36 CPU s a simulated ns. At that rate the run to LOCKED and a dither period (about 180 ns) would take close to two hours a corner.

## Cause
The behavioural stages switched their integrators through a tanh 0.02 V wide and took the reference edge through one 0.008 V wide. Each of the eight integrators then turned its current on and off within about a picosecond, 16 times a period, and the step control followed every one of them.

## Fix
The widths are 0.1 V in the stages and 0.05 V on the reference, which makes each turn a few picoseconds long. The same 8 ns took 176 CPU s and 8,549 points (1,070 points and 22 s a ns). The calibration of the behavioural line against its own fit puts the lock code's delay back where the fit has it, so the delay the controller sees is unchanged. The settling run now also ends 20 ns after LOCKED instead of at a fixed time.
