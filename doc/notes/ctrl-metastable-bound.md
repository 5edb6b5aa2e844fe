# Dither bound with a metastable detector

The first metastable case used a coin-toss window of ±0.4 ps and expected the dither to stay within three codes. It spanned four (34 to 37 around a lock point at 35.55). With a 0.375 ps LSB that window holds two codes (35 and 36), and a random walk over those reaches one code past each, so four codes is the correct answer and the bound was wrong, not the controller. The case stays with the bound 34 to 37, and a second case with a ±0.2 ps window, which holds only code 36, checks the three-code bound 35 to 37.
