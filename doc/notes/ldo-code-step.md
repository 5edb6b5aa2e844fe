# Regulator: vreg after a code change

The step bench (benches/ldo_steps.py, `make ldo-steps CORNER=...`) runs the shared analog part at the corner's coarse lock code at 4.8 GHz from the regulator's loaded operating point. It steps the register outputs (the Ec and Ef sources on vdd_dig, through the code drivers) and vref, each there and back, in three runs of 18.9 ns: coarse by one, fine from 31 to 32 (the MSB carry), and vref by +20 mV. Each step waits 26 periods after the start and 32 periods after the step before it. The figures are vreg's means over one reference period, the settling time runs to the end of the last period outside 3 mV of the final value (the mean of the last five periods), and the overshoot is how far a period mean passed the final value.

| corner | coarse | vreg (V) | coarse up, down: largest (mV), settling | fine 31 to 32, back | vref +20 mV: overshoot, settling | vref back | CPU |
|---|---|---|---|---|---|---|---|
| tt | 9 to 10 | 0.5972 | -0.48, +0.56, 0 ns | -0.23, +0.33, 0 ns | 6.7 mV (32 %), 1.67 ns | 6.6 mV (31 %), 1.88 ns | 1,356 s |
| ss | 11 to 12 | 0.6023 | -0.33, +0.25, 0 ns | -0.17, +0.11, 0 ns | 0.3 mV (1 %), 1.46 ns | 3.1 mV (14 %), 2.71 ns | 1,267 s |
| ff | 8 to 9 | 0.5997 | -1.71, +1.80, 0 ns | -0.47, +0.40, 0 ns | not run | not run | 1,056 s (two pairs) |

No code step moved vreg by 3 mV, so every one is within 3 mV in 5 ns with a wide margin. The vref step overshoots by about a third at tt as the model bench found (vreg 597.2 to a peak of 625.1 mV, then 618.4 mV 6.7 ns after the step and still falling about 0.1 mV a ns), and at ss it rises without overshoot and overshoots on the way back. The plan puts no limit on the vref step's overshoot. The tt figures come from the run's own data analysed again with the bench's code, because the run's analysis asked for one period past the end of its data (fixed, covered by the tests); its data were then overwritten by the ss run. A run of all six steps in one transient at tt stopped at 42.5 ns on a time step too small at the clock input's first latch (xclkin.firstp), so the bench runs the pairs apart. At ff the coarse step moves vreg by 1.5 mV to a new level (0.5997 to 0.6012 V) rather than returning, still inside 3 mV. The ff run was stopped for time after its coarse and fine pairs, so its figures come from their data analysed with the bench's code, and the vref step at ff was not run.

## Design runs before the bench

The plan asks for vreg within 3 mV of its final value 5 ns after a code change. We checked it with a copy of the regulator bench in which the coarse code steps by 4 at 5 ns (20 ps edges on the register outputs), at 4.8 GHz, and ran 8 ns past the step. The coarse code moves the tail current of all twelve stages, which is the largest supply-current step the controller makes in one update. The figures are means over one clock period.

| corner | coarse | vreg before (V) | largest excursion from final | vreg 5 ns after (V) | final (V) | CPU |
|---|---|---|---|---|---|---|
| ss | 8 to 12 | 0.6059 | −1.1 mV at 0.2 ns, +0.7 mV at 0.9 ns | 0.6062 | 0.6062 | 764 s |
| ff | 11 to 15 | 0.6047 | −0.9 mV at 0.6 ns | 0.6039 | 0.6038 | 526 s |

vreg is within 0.1 mV of its final value 5 ns after the step at both corners, so the 3 mV requirement is met with margin. Neither corner rings: ss overshoots once and settles within about 2 ns, and ff settles without overshoot in about 1.5 ns. The line and the replica branch move together (at ff the line went from 118.4 to 110.5 uA a stage and the branch from 118.8 to 110.6 uA), so the step barely reaches the OTA.

The ss run used flip-flop D pins as tap dummies and the ff run the matched dummy cell that replaced them; the branch and the line carry the same dummy in both runs. tt was not run. A fine step moves the supply current far less than this step and was not run either.
