# BBPD: latch aperture offset

## Seen

The first detector was a plain StrongARM with the tap-8 pair (nfin=4) on the taps themselves, x nodes precharged to vdd and a NAND2 SR latch on the latch outputs. Its decision flipped when tap 8 crossed 11 to 12 ps after the refc midpoint (tt, 3.2 GHz, pin-skew bisection in build/dev/detect/explore.py on a copy of benches/blocks/bbpd.sp). The static-phase-error budget allows 1.5 ps for the detector offset and the clock skew together, so this was about ten times too much.

## Cause

It is the aperture of the latch. The taps cross at about 0.30 V, so the pair has little overdrive, and the x nodes have to fall a threshold from vdd before the latch devices conduct. The decision is made by the input over that whole integration time, whose centre lies well after the refc edge.

## Fix

An inverter on each input (nfin=4 a side, so the tap sees about the charge of a DFFHQNx1 D pin) delays the data by about the aperture and gives the pair rail-to-rail inputs, which shortens the aperture. Both taps go through identical inverters, so a shift of the inverter threshold moves the two crossings in opposite directions and cancels to first order. The x-node precharge was replaced by an equalizer, the pair grew to nfin=8 for better tracking over corners, and the tail size sets the centre. Flip points from the exploration runs at 3.2 GHz (pin skew, ps):

| variant | tt | ss | ff |
|---|---|---|---|
| plain StrongARM, pair 4, tail 8 | +12.0 | | |
| inverters 3/3, pair 4, tail 8, x precharge | +0.6 | +1.4 | +0.3 |
| inverters 3/3, pair 4, tail 8, x equalizer | +0.2 | +1.0 | +0.1 |
| inverters 3/3, pair 8, tail 8, x equalizer | -0.3 | +0.2 | -0.3 |
| inverters 4/4, pair 8, tail 8, x equalizer | -0.2 | +0.3 | -0.2 |

The last row met the three locked corners with at most 0.32 ps (benches/blocks/bbpd.sp), but the same bench at ff, 125 C and 0.665 V gave +1.44 ps at 3.2 GHz, because the aperture grows faster than the inverter delay as vdd falls at the fast hot corner. A tail of nfin=12 moves every figure by about -0.45 ps and was kept, so the worst offset over the three corners and the two crossings is 0.87 ps instead of 1.44 ps. Offsets of the final circuit from benches/blocks/bbpd.sp (ss_cold and ff_hot_low are extra corners of a private configuration, not locked ones):

| corner | 3.2 GHz | 4.8 GHz |
|---|---|---|
| tt, 0.70 V, 25 C | -0.62 | -0.75 |
| ss, 0.665 V, 125 C | -0.42 | -0.82 |
| ff, 0.735 V, -40 C | -0.53 | -0.58 |
| ss, 0.665 V, -40 C | -0.66 | -0.72 |
| ff, 0.665 V, 125 C | +0.87 | +0.56 |

The remaining spread comes from the supply. At ff and 125 C the offset moves by about 1 ps between 0.735 V and 0.665 V, while the tap swing stays at 0.60 V.

The deck benches/blocks/bbpd.sp was later replaced by benches/bbpd.py, which drives the detector as dll_analog does: tap 0 and tap 8 from line stages on the regulator, through dll_refbuf (doc/notes/line-stage0-refbuf.md). The figures above are from the old deck, with the clock from kit inverters and the taps from kit inverters on a 0.6 V source; they are not the IP's threshold.
