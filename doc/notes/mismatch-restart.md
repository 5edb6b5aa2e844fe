# Seed runs of the mismatch bench kicked vreg when restarted under uic

## Seen
The mismatch bench settles the nominal line once and starts every seed from the node voltages at the end of that run. In the first version each seed's transient ran under `uic` with `.ic` on all 420 circuit nodes. At tt the nominal seed (every delvtrand at 0) did not pick up where the settling run stopped: vreg fell from 597 mV to 541 mV in the first 0.4 ns, came back to 610 mV by 1 ns, and the first wavefront's stage delays were up to 14 ps long. Over the three periods measured the spacings moved by up to 1.4 ps, and the nominal seed read up to 0.43 ps off the settling run.

## Cause
Each BSIM-CMG instance of the OSDI model has internal nodes (`#di` and `#t` in ngspice's vector list) that `.ic` can't set ("IC on non-existent node"). Under `uic` they start at 0 V, so on the first step every device's drain charge was pulled through its drain resistance, most of it from vreg.

## Fix
The seed runs no longer use `uic`. Each transient starts from an operating point in which `.ic` holds every circuit node at its settled voltage, and only the internal nodes are solved. With that the nominal seed repeats the settling run's stage delays within 0.01 ps from the first wavefront, vreg is continuous, and a seed's spacings move by less than 0.02 ps over ten periods (seed 8 at tt), so each seed is measured over two periods after a quarter period.

The settling run itself still starts under `uic` from the regulator's operating point with the line at rest, as the other regulated benches do.

Note that `alter @n.<path>[delvtrand]` on an OSDI device takes effect at the next analysis, but not when a paused transient is resumed, so every seed needs its own transient.
