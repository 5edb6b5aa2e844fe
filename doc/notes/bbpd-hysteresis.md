# BBPD: decision that depends on the previous one

## Seen

With the NAND2 SR latch driven straight from the latch outputs, the flip point was 11.95 ps when the previous decision was early and 11.02 ps when it was late (tt, 3.2 GHz, exploration runs on a copy of benches/blocks/bbpd.sp). Two later variants showed the same kind of memory: removing the x-node precharge with nothing in its place gave 0.35 ps (tt, 3.2 GHz), and output inverters skewed to 3 n fins and 1 p fin gave 0.66 to 0.75 ps.

## Cause

A NAND input loads its latch output with a capacitance that depends on the state the SR latch holds, so the two sides of the StrongARM are loaded unequally according to the previous result. Without a reset, the x nodes keep part of the previous decision. The skewed inverters couple the slow rising edge of the set node back into the latch outputs by an amount that again depends on the SR latch state.

## Fix

The latch outputs drive plain inverters (nfin=2 a side), which load them the same way whatever the SR latch holds, and the inverters set a NOR2 SR latch. A PMOS equalizer joins the x nodes while clk is low. The bench measures the flip point from both previous decisions in the same run and prints the difference as hysteresis_ps. It is 0.11 ps at 4.8 GHz at tt and under 0.2 ps at every locked corner, and the bench window figure includes it. At ss and -40 C it is still 0.25 ps at 3.2 GHz and 0.52 ps at 4.8 GHz. A wider equalizer (nfin=4) and prior edges only 6.5 ps from the tested one left it at 0.49 ps in exploration runs, so its source there is not yet known.
