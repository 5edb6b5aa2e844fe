# Regulator: vreg after a code change

The plan asks for vreg within 3 mV of its final value 5 ns after a code change. We checked it with a copy of the regulator bench in which the coarse code steps by 4 at 5 ns (20 ps edges on the register outputs), at 4.8 GHz, and ran 8 ns past the step. The coarse code moves the tail current of all twelve stages, which is the largest supply-current step the controller makes in one update. The figures are means over one clock period.

| corner | coarse | vreg before (V) | largest excursion from final | vreg 5 ns after (V) | final (V) | CPU |
|---|---|---|---|---|---|---|
| ss | 8 to 12 | 0.6059 | −1.1 mV at 0.2 ns, +0.7 mV at 0.9 ns | 0.6062 | 0.6062 | 764 s |
| ff | 11 to 15 | 0.6047 | −0.9 mV at 0.6 ns | 0.6039 | 0.6038 | 526 s |

vreg is within 0.1 mV of its final value 5 ns after the step at both corners, so the 3 mV requirement is met with margin. Neither corner rings: ss overshoots once and settles within about 2 ns, and ff settles without overshoot in about 1.5 ns. The line and the replica branch move together (at ff the line went from 118.4 to 110.5 uA a stage and the branch from 118.8 to 110.6 uA), so the step barely reaches the OTA.

The ss run used flip-flop D pins as tap dummies and the ff run the matched dummy cell that replaced them; the branch and the line carry the same dummy in both runs. tt was not run. A fine step moves the supply current far less than this step and was not run either.
