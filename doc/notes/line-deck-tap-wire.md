# Line deck ran 1.3% faster than the line in the IP: the taps' wire

## Seen
At tt, 4.8 GHz, band 9, the whole IP on transistors (the loop bench's fit run in the CI run of 89eda6c) read 199.26 ps from tap 0 to tap 8 at fine 0 and 231.35 ps at fine 63. The line deck, built as the line bench builds it with the clock at 4.8 GHz and the regulator in, read 196.76 and 227.70 ps (design run, schematic): 2.5 to 3.4 ps fast, five or six codes. The pending list blamed the spine (line-deck-loads), because the line deck hangs one spine buffer with open outputs on each of taps 1 to 8 where dll_analog hangs dll_spine with its trunk, wire and four lane buffers a phase.

Design runs of that deck at tt (schematic, band 9, fine 0 then 63, 3.7 ns):

| deck | fine 0 | fine 63 | CPU s |
|---|---|---|---|
| as the line bench builds it | 196.76 | 227.70 | 195 |
| trunk buffers' outputs loaded with the trunk's 24 fF and wire | 196.76 | 227.70 | 135 |
| cwire on taps 1 to 8, one trunk buffer a tap as before | 199.32 | 231.09 | 145 |
| dll_spine with the lanes' loads and cwire on taps 1 to 8, as in the whole IP | 199.32 | 231.09 | 298 |

The same pair of decks (cwire on the taps with one trunk buffer a tap, against dll_spine with the lanes' loads) at ss (band 10, 201.38 / 229.03 ps) and ff (band 8, 194.72 / 231.87 ps) put every edge of every tap, 0 to 8, within 0.0011 ps at tt, 0.0013 ps at ss and 0.0020 ps at ff of each other (design runs; the CPU s above come from runs that shared the machine with others, so they compare only within a row's run).

## Cause
dll_analog puts cwire (0.15 fF) on each of taps 1 to 8; the line deck did not. A tap's own capacitance is small, so its wire slows each stage by about 0.3 ps. The spine's trunk and lanes do not reach back to the tap: the trunk buffer's input sees the same swing on its internal nodes whatever its outputs drive.

## Fix
The line deck puts cwire on taps 1 to 8 as dll_analog does (tap 0 and tap 9 carry theirs inside dll_line), and keeps one trunk buffer a tap in place of dll_spine, which the runs above show moves no tap by more than 0.002 ps at any corner. tests/test_tap_loads.py holds the line deck's taps 1 to 8 to dll_analog's spine inputs and wires. The line bench's delays now read about 1.3% longer, so its range ends move down by about that much.
