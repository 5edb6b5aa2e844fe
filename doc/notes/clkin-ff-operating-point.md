# Clock input bench: no operating point at ff

## Seen
The first clkin bench ran at tt and ss but stopped at ff before the transient started: gmin stepping, true gmin stepping and source stepping all failed (run build/dev/supply/run_clkin_ff_20, ngspice reported a singular matrix at the stand-in loads). Removing the stand-ins let the point converge, and removing the flip-flops on refc also let it converge, while each block alone converged (build/dev/supply/op_a to op_d).

## Cause
Two things. The stand-in loads on refc, and the first mirror load inside dll_clkin, were MOS capacitors with drain, source and bulk tied together, which left the BSIM-CMG internal nodes of those devices without a DC path at the fast corner. The five DFFHQNx1 on refc then made the operating point bistable, because one latch of each flip-flop holds whatever it starts with.

## Fix
The mirror load in dll_clkin is an inverter whose output carries only cwire, and the refc stand-ins were replaced by the real dll_bbpd, dll_fld and dll_div8. Every bench that carries flip-flops (clkin, spinebuf, ldo) starts the transient with uic from zero and measures after at least 1.4 ns, when the circuit has settled.
