# The loop bench failed at ff on a held code run alone

## Seen
In the CI run of c02d794 the loop bench exited with 1 at ff: "no whole logic clock period after start-up" (dllbench/wholeip.py), so lock_corners, static_phase_error and model_agreement gave no value there and CI failed.

## Cause
After the settling run the bench runs the whole IP at every code that the settling run held after LOCKED and that the whole IP's runs have not held yet. At ff the settling run dithered on 29/30 and the first whole-IP run held 30 to 38, so fine 29 ran alone. A run of one code lasts 4.2 ns, and after the 2 ns the analysis skips at the start it may hold only one rising edge of lclk (one period is 1.67 ns at 4.8 GHz). The analysis read the divider's count from every run and raised where it found no whole period, although only the first run's count is used.

## Fix
wholeip.analyse gives the code's error and votes from any run and the divider's count only where the run holds a whole logic clock period (None otherwise); the loop bench reads the count from the first run through wholeip.divide_ratio, which fails on None. Tests: a run of one code whose lclk has one edge after start-up, and a count of 7 read as 7 (tests/test_loop_measure.py). CI run of 37fa225: at ff fine 29 ran alone (-0.56 ps, early) and the bench printed every row; lock_corners, static_phase_error and model_agreement met at every corner.
