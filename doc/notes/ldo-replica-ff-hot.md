# Regulator: the replica branch runs 3.5 to 4.1% low at ff, 125 C, 0.665 V

## Seen
The regulator's block deck (benches/blocks/ldo.sp, commit 5711937, schematic) compares the line's current per stage with the replica branch's under the whole IP's load. The branch must match a line stage within 2% at every corner and code. At the fast crossing it did not, while at the ff corner it matched within 0.3%:

| run | GHz | coarse, fine | line (uA a stage) | branch (uA a stage) | difference | vreg (V) | vrep (V) | CPU s |
|---|---|---|---|---|---|---|---|---|
| ff, 125 C, 0.665 V | 4.8 | 8, 32 | 110.58 | 106.76 | -3.46% | 0.6062 | 0.6096 | 295 |
| ff, 125 C, 0.665 V | 3.2 | 2, 32 | 81.60 | 78.25 | -4.10% | 0.6077 | 0.6116 | (same run) |
| ff corner (-40 C, 0.735 V) | 4.8 | 11, 32 | 120.64 | 120.37 | -0.22% | 0.6009 | 0.6025 | 305 |
| ff corner (-40 C, 0.735 V) | 3.2 | 0, 32 | 105.92 | 106.21 | +0.27% | 0.6047 | 0.6026 | (same run) |

Both are design runs of `signoff sim signoff/dll.toml ldo`, the first with `--corner ff --at temp=125 --at vdd=0.665`.

## Cause, as far as the run shows
The deck picks its codes by supply, so at 0.665 V it runs the ss corner's codes (8 and 2) rather than the ff corner's (11 and 0). The branch then draws less than a line stage, and vreg sits 3.4 and 3.9 mV below vrep, where at the ff corner it sits within 2.1 mV of it. The runs do not separate the effect of temperature from that of the codes, and the deck was not run at the ff corner's codes at 125 C.

## Fix
None here, because the circuits are not changed in this work. The difference is listed as an open item. A run of the deck at 125 C, 0.665 V at coarse 11 and 0 would tell whether the branch or the codes set it.
