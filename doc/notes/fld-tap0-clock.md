# FLD clocked by tap 0 through tap buffers

## Design
The FLD's three kit flip-flops (DFFHQNx1) are now clocked by tap 0 and sample taps 2, 3 and 5, each through a tap buffer (dll_tapbuf). The buffer is one half of dll_refbuf: a pull-down pair on the tap's p and n sides with cross-coupled PMOS loads, which switches where the pair crosses, and an inverter to full swing on vdd from each side. Each window edge is a data tap falling while tap 0 rises, so the clock takes the buffer output that rises with tap 0 and each sampler's D takes the output that rises when its tap falls. Clock and data then both arrive on a rising buffer output. With D carrying the tap's complement, the flip-flop's QN carries the tap's own sense, so q2, q3 and q5 keep their meaning and the controller is unchanged.

The clock buffer drives three clock pins and each data buffer one D pin, so dll_fld adds a D-pin dummy (3 N and 3 P fins with the pin's wire) on the clock and a three-clock-pin dummy (6 N and 6 P fins, with the pins' wire and their coupling to the inverted clock) on each data net. All four buffers then carry one load.

refc now clocks only the divider, so lclk still runs from reset. A dead line stops the FLD's clock, and act catches it as before.

## Tap loads
Every tap from 0 to 8 carries exactly two buffer inputs, besides its next stage, its fine bank and one spine buffer. spice/dll_detect.sp holds them all in one place:

| tap | first buffer | second buffer |
|---|---|---|
| 0 | BBPD clock (dll_refbuf) | FLD clock |
| 2, 3, 5 | FLD data | dummy |
| 1, 4, 6, 7 | dummy | dummy |
| 8 | BBPD data (dll_refbuf) | act |

A dummy is a dll_tapbuf with its outputs left open. dll_act now takes a full-swing clock, and its input inverter on the bare t8p (with a kit inverter as a dummy on t8n) is gone. dll_analog, the line deck, the clock-input, spine-buffer and regulator benches include dll_detect. The BBPD and FLD benches, which hold only some taps, place the same buffers and dummies on the taps they hold, and the settling deck places a buffer on tap 8 for its behavioural act and on tap 0 when its FLD is behavioural.

The heavier tap load (two 6-fin gates a side where there was one gate a side) lengthens every stage by about 1 ps. Stages 0 and 1 are not slowed against the others, because tap 0 now carries the same two inputs as every other tap. Design run of a line deck (line_deck with the regulator, tt, 4.8 GHz, coarse 8, fine 32, schematic), against the same deck with the first cut's loads:

| loads | stage 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | line (ps) | vreg (V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first cut | 19.92 | 25.75 | 26.85 | 28.10 | 25.51 | 25.86 | 27.08 | 28.19 | 25.74 | 213.81 | 0.6050 | 87 |
| two buffers a tap | 21.05 | 27.03 | 27.55 | 29.10 | 26.68 | 27.05 | 28.32 | 28.57 | 27.13 | 222.12 | 0.6017 | 143 |
| change | +1.13 | +1.28 | +0.70 | +1.00 | +1.17 | +1.19 | +1.24 | +0.38 | +1.39 | +8.31 | | |

Stage 0 runs from the clock input's full-swing outputs and is faster than the line stages in both runs. Stage 1 grows by 1.28 ps and stage 0 by 1.13 ps, against 0.38 to 1.39 ps for stages 2 to 8 (mean 1.01 ps). The four-stage pattern of the stage delays (vbn ripple, "Review of the corners", C8) is unchanged, and the deck costs 64% more CPU for the 88 dummy and buffer devices.

## Window
benches/fld.py drives tap 0 and taps 2, 3 and 5 from four copies of the clock input, each through a line stage loaded as a tap, with the sources delayed by k D/8, one D/T a cycle, up and then down again. D/T is read from the tap whose sample turns (tap 5 at the lower edge, tap 3 at the upper one). The lower sweep runs from 0.66 to 0.94 in steps of 0.02 and on to 1.06 in steps of 0.04, and the upper sweep from 1.02 to 1.18 in steps of 0.04 and from 1.22 to 1.44 in steps of 0.02, so every point of the window is read in both directions. A sweep fails on a third decision or on more than one turn, and the bench fails unless both turns of each edge lie within 0.1 of the table's D/T (0.8 and 4/3).

The line reaches 4/3 T at 3.2 GHz (417 ps) at no corner, so that edge comes from taps driven by the sources at coarse 0, where the line stage is 51 ps at tt. It shows the detector, not a state the IP can reach.

## Results
Design runs of the FLD bench (signoff sim, schematic). The aperture is where the turning tap's falling crossing lies against tap 0's rising one, from the mean of the two turns, and a negative figure means the flip-flops sample ahead of tap 0.

| corner | frequency | edge | code | line stage (ps) | turn up | turn down | aperture (ps) |
|---|---|---|---|---|---|---|---|
| tt | 3.2 GHz | lower | 5 | 32.4 | 0.782 | 0.784 | −3.3 |
| tt | 3.2 GHz | upper | 0 | 51.3 | 1.298 | 1.316 | −3.1 |
| tt | 4.8 GHz | lower | 11 | 24.8 | 0.777 | 0.761 | −4.1 |
| tt | 4.8 GHz | upper | 5 | 34.3 | 1.277 | 1.264 | −4.9 |
| ss | 3.2 GHz | lower | 6 | 31.0 | 0.778 | 0.761 | −6.0 |
| ss | 3.2 GHz | upper | 0 | 53.4 | 1.301 | 1.285 | −4.7 |
| ss | 4.8 GHz | lower | 18 | 22.5 | 0.765 | 0.746 | −5.8 |
| ss | 4.8 GHz | upper | 5 | 34.4 | 1.271 | 1.235 | −6.3 |
| ff | 3.2 GHz | lower | 4 | 31.9 | 0.785 | 0.790 | −2.4 |
| ff | 3.2 GHz | upper | 0 | 44.3 | 1.304 | 1.326 | −2.2 |
| ff | 4.8 GHz | lower | 12 | 23.0 | 0.785 | 0.769 | −3.0 |
| ff | 4.8 GHz | upper | 4 | 34.0 | 1.283 | 1.300 | −3.3 |

Every sweep read "window" at every point between its edges, and nothing but "too short" below the lower edge and "too long" above the upper one. The ss and ff runs and a first tt run (2,817 s of CPU) used finer sweeps (0.02 from 0.66 to 0.94 and from 1.22 to 1.44) and repeated the 4.8 GHz lower edge at a code nearer its D, costing 2,857 s at ss and 3,344 s at ff. The repeats moved that edge by under 0.002 of D/T (tt: 0.7766 and 0.7600 at code 11, 0.7764 and 0.7600 at code 14; ss: 0.7650 and 0.7493 at code 13, 0.7645 and 0.7462 at code 18), because the sources set D/T whatever the code. The bench now runs each edge once with the sweeps above, and its tt run gave the same turns to within 0.0002 in 2,261 s of CPU; the table's tt rows come from it.

Both edges sit below the table's D/T, and the upper edge at 4.8 GHz comes closest to the limit: at ss its turn down lies 0.0985 under 4/3. The cause is the kit flip-flop's own setup for a rising D. A characterisation deck (dll_fld alone, its taps from 0.6 V sources with 15 ps edges, tap 3 stepped by 1 ps a cycle against tap 0, schematic) gives the clock buffer 14.16 ps and a data buffer 14.01 ps at tt (15.67 and 15.48 ps at ss), so the buffers and their dummy loads match within 0.2 ps. The sampler still reads the tap high when it falls up to 2 ps ahead of tap 0 on the way up and 4 ps on the way down at tt (3 and 6 ps at ss). That is a setup of about 3 ps at tt and 5 ps at ss with 2 to 3 ps of memory, against the 5 to 18 ps that the first cut's samplers leaned on the bare taps. Tap 3 at 4.8 GHz turns 1 ps into 0.0128 of D/T, which is why that edge has the least margin.

The setup could be cancelled by a trim load on the FLD's clock. In the same deck at ss, 2 fF on the clock net delays it by 5.5 ps and moves the turns to +2.5 and −0.5 ps, so about 1.6 fF would centre the upper edge at 4.8 GHz. That breaks the equal loads that the plan asks of the clock and data buffers, and it is not in the design or run in the bench.
