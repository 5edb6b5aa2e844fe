# Fixed-code decks spent a quarter of their CPU on blocks that no tap sees

## Seen
The benches at fixed codes (line, strike, noise, mismatch, the lock finder and the regulator decks) hang dll_detect, dll_div8 and a trunk buffer of the spine on the taps, as dll_analog does, so that each tap carries its real load. Of the 1,097 devices of the shared fixed deck, 171 sit in the BBPD, the FLD's flip-flops and the activity divider, 31 in the divider and 64 in the output stages of the trunk buffers. None of them drives a tap, and no bench at fixed codes reads what they put out. About 80% of a run's CPU is the BSIM-CMG evaluation, once for every device at every Newton iteration, so each device costs the same whether it switches or not. On the slower machine (CI-time note) these decks run at 40 to 48 CPU s a simulated ns.

## Runs
The line bench's first-pass deck from the clean-clone CI of f461bcc, 4 ns from its start at each corner, with dll_detect and whole trunk buffers against the stand-ins of benches/loads/tap_pins.sp (design runs, schematic; six runs shared the machine, so the CPU compares only within a row):

| corner | largest move of any edge of taps 0 to 8 (ps) | vreg (V) | CPU s, whole blocks | CPU s, detector stand-in | CPU s, detector and trunk stand-ins |
|---|---|---|---|---|---|
| tt | 0.0030 | 0.60679 both | 171 | 131 | 107 |
| ss | 0.0038 | 0.60842 both | 158 | 133 | 106 |
| ff | 0.0069 | 0.60656 both | 180 | 151 | 114 |

The Newton iterations fell by 2 to 4% beside the devices, because the flip-flops' internal nodes no longer need their own iterations.

## Cause
What reaches a tap from a buffer is the buffer's input gates and the Miller charge of its first stage's drain. The stages behind that first stage move its drain's edge only through another gate's overlap, so they reach the tap only at third order. The same holds for the spine: its output stage loads the middle stage, two stages from the tap.

## Fix
benches/loads/tap_pins.sp holds dll_detect_pins, dll_div8_pins and dll_spinebuf_pins. Each keeps every device that a tap drives, as the product cells hold it: dll_refbuf, the FLD's and the activity detector's tap buffers, the eleven dummies and a trunk buffer's input, latch and middle stages. The gates behind them are capacitors, 0.107 fF a fin (INVx1_ASAP7_75t_L's input over its six fins in the typical LVT Liberty of the flow's asap7 platform) and the flip-flop's pin capacitance from the same Liberty. The shared fixed deck takes them unless a bench sets whole_loads=1, and the line deck takes them always. The supply bench sets whole_loads=1, because the IP's own switching current flows through its rail model beside the ripple. The whole-IP runs and the settling deck are unchanged, because they read the detectors. tests/test_tap_loads.py holds the stand-ins to dll_detect's tap buffer inputs and ports, and to dll_spinebuf's devices up to the middle stage.

In the clean-clone CI of 064644b on the slower machine the line, mismatch, strike and noise benches took 23 to 34% less CPU than in the CI of f461bcc, and the model bench 28% less at tt and ss, with every figure read still within its row (the line at ff aside, doc/notes/line-ff-band0-clocks.md); the supply bench, which keeps the whole blocks, took 15% more on the same points.
