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

RESULTS

The flip-flops now sample a few ps before tap 0's crossing (the aperture is where the turning tap's falling crossing lies against tap 0's rising one), and their memory on full-swing edges is 0.02 of D/T or less, against 0.09 to 0.3 of D/T for the first cut on the bare taps ("FLD window with stage 0: refc runs ahead of tap 0, the samplers lag refc").
