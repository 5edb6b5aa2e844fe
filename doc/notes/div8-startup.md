# Divider: power-up states and the maximum-frequency search

## Seen

The first bench forced power-up states with .ic on the stage outputs and solved an operating point. At ff (-40 C) the operating point failed for the states with q1 or q3 high (div8 bench, cases 2 and 3). After switching to uic, so that every node starts at 0 except the forced stage outputs, the state q1, q2, q3 = 0, 1, 1 gave a ratio of 5.67 at ff, counted from the second lclk edge.

The first maximum-frequency search reported 37 GHz at ss. A direct run at 37 GHz showed the first stage output swinging only between 0.03 and 0.48 V.

## Cause

The TSPC stage outputs hold their state on capacitance while their clock is low, and at -40 C the fast models leak so little that a forced node gives the solver almost no conductance to work with. With uic, the bench clock buffer and every internal node start at 0, and for the first 1.6 cycles the stages toggle on the settling of their own internal nodes rather than on clock edges, so the first lclk edges are not periodic. This is a start-up transient. Any set of stage outputs is a legal count, so there is no state the divider can lock up in.

The search ran with a 1 ps step, which is 27 steps a cycle at 37 GHz, and judged only the spacing of lclk edges.

## Fix

The power-up cases run with uic and count lclk and clk edges from the fourth reference cycle on. All four cases then divide by 8.000 at tt, ss and ff. The search now steps at a hundredth of the period at most and also requires clk and the first stage output to swing rail to rail. It gives 26.9 GHz at tt, 20.6 GHz at ss and 35.0 GHz at ff for the first stage at one fin.
