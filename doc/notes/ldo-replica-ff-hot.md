# Regulator: the replica branch runs 3.5 to 4.1% low at ff, 125 C, 0.665 V

## Seen
The regulator's block deck (benches/blocks/ldo.sp, commit 5711937, schematic) compares the line's current per stage with the replica branch's under the whole IP's load. The branch must match a line stage within 2% at every corner and code. At the fast crossing it did not, while at the ff corner it matched within 0.3%:

| run | GHz | coarse, fine | line (uA a stage) | branch (uA a stage) | difference | vreg (V) | vrep (V) | CPU s |
|---|---|---|---|---|---|---|---|---|
| ff, 125 C, 0.665 V | 4.8 | 8, 32 | 110.58 | 106.76 | -3.46% | 0.6062 | 0.6096 | 295 |
| ff, 125 C, 0.665 V | 3.2 | 2, 32 | 81.60 | 78.25 | -4.10% | 0.6077 | 0.6116 | (same run) |
| ff, 125 C, 0.665 V, by hand at the ff corner's codes | 4.8 | 11, 32 | 108.03 | 104.24 | -3.51% | 0.6064 | 0.6098 | 349 |
| ff, 125 C, 0.665 V, by hand at the ff corner's codes | 3.2 | 0, 32 | 84.51 | 81.18 | -3.94% | 0.6074 | 0.6113 | (same run) |
| ff corner (-40 C, 0.735 V) | 4.8 | 11, 32 | 120.64 | 120.37 | -0.22% | 0.6009 | 0.6025 | 305 |
| ff corner (-40 C, 0.735 V) | 3.2 | 0, 32 | 105.92 | 106.21 | +0.27% | 0.6047 | 0.6026 | (same run) |

The first and last runs are design runs of `signoff sim signoff/dll.toml ldo`, the first with `--corner ff --at temp=125 --at vdd=0.665`. The middle one is the first run's deck run by hand with the deck's choice of codes moved to the ff corner's.

## Cause, as far as the runs show
The deck picks its codes by supply, so at 0.665 V it runs the ss corner's codes (8 and 2) rather than the ff corner's (11 and 0). At the ff corner's codes the branch still draws 3.5 and 3.9% less than a line stage, so the codes do not set the difference. It comes with the temperature and the supply of the crossing, which the runs do not separate. The main device carries three times the branch's current, so vreg settles 3.4 to 3.9 mV below vrep at the crossing, where at the ff corner it sits within 2.1 mV of it.

## Fix
None here, because the circuits are not changed in this work. The difference is listed as an open item. A run at ff, 125 C, 0.735 V would tell the temperature's share from the supply's.
