# Regulator deck: the line stops at coarse 2 at ss, -40 C

## Seen
The regulator's block deck (benches/blocks/ldo.sp) at ss, -40 C, 0.665 V (`signoff sim signoff/dll.toml ldo --corner ss --at temp=-40`, commit 5711937, schematic, 315 CPU s) ran its 4.8 GHz case at coarse 8 and then failed its 3.2 GHz case at coarse 2: the measure of tap 8's first rising crossing after refp/refn (m_next) found nothing, so signoff voided the run.

| case | coarse, fine | line (uA a stage) | branch (uA a stage) | difference | vreg (V) | vrep (V) | tap 8 late (ps) |
|---|---|---|---|---|---|---|---|
| 4.8 GHz | 8, 32 | 105.43 | 106.45 | +0.97% | 0.6019 | 0.6001 | -80.5 |
| 3.2 GHz | 2, 32 | 34.08 | 96.43 | +182.9% | 0.6520 | 0.6003 | none |

## Cause, as far as the run shows
In the 3.2 GHz case tap 8 has no rising crossing in the last 0.98 ns (three clock periods), and the line draws about a third of what the replica branch draws per stage. The line has stopped while the branch, driven from refp and refn like stage 1, still runs. The main pass device still carries three times the branch's current, so vreg rises 52 mV above vref. This points to a tail current at coarse 2 near the stage's stall current at -40 C. The line bench at this crossing sees stage 1 drop rising edges at coarse 0, and the noise bench ran there at coarse 3. The deck's codes for 0.665 V (coarse 8 and 2) are those of the ss corner at 125 C.

The FLD bench at the same crossing ran its stages at coarse 2 and fine 32 (64.4 ps a stage at its 3.2 GHz upper edge, design run of the same commit), so coarse 2 does not stall in every deck. A line that stops draws less, so vreg rises, and a higher vreg strengthens the stage's cross-coupled loads against its tail. The deck saves no waveform, so the run does not tell whether the line stopped first and vreg rose after or the other way round, nor whether it ever ran.

## Fix
None here. The stall at low coarse codes at ss, -40 C waits for the DAC's base that keeps coarse 0 above the stall at this crossing (range_high_slow_crossing), and the deck's 3.2 GHz code must then be chosen for the crossing.
