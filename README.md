# geolanephase receive-clock DLL

This is the receive-clock DLL of a four-lane forwarded-clock receiver for a radiation-tolerant payload chip, designed at transistor level on the ASAP7 LVT models. An eight-stage line of SET-hardened DCVSL cells is locked to one period of the forwarded clock (3.2 to 4.8 GHz), so its taps give eight phases 45° apart, which a spine of cross-coupled buffers carries to the four lanes. The line runs from its own LDO at 0.60 V. A bang-bang detector, a false-lock detector and a divide-by-8 feed a SystemVerilog controller, which searches the coarse code (a 5-bit tail-current DAC) and then tracks with the fine code (a 6-bit switched-capacitor bank on every stage).

```
 ck_p/ck_n ─► dll_clkin ─┬─► stage1 ─► stage2 ─► … ─► stage8 ─┬─► dll_spine ─► lanes 0..3 (8 phases each)
                         │     ▲ vbn (dll_dac)   ▲ fine[5:0]   │
                         ├─► dll_bbpd clk ◄─────────────────────┘ tap 8  ─► early
                         ├─► dll_fld clk  ◄── taps 2, 3, 5; tap 8 ÷ 64 ─► q2 q3 q5 act
                         └─► dll_div8 ─► lclk ─► dll_ctrl (RTL) ─► coarse[4:0], fine[5:0], ldo_en, dac_en
 vref, iref ─► dll_ldo (replica stage at the live fine code) ─► vreg 0.60 V for the stages
```

The delay cell is the SET-hardened cell of "A Single-Event-Hardened Scheme for Ring Oscillator Applied to Radiation-Resistant PLL Microsystems" (Section 3): a DCVSL pair with cross-coupled PMOS loads, two added cross-coupled NMOS latch devices and an NMOS tail on vbn.

## How the loop is checked

The closed loop of the whole IP is about 1,100 devices with the extracted kit cells, and LOCKED comes about 100 ns after a warm start, so one transistor run through lock would take hours a corner. The loop bench (benches/loop.py) therefore makes three kinds of run at each corner, all at 4.8 GHz.

1. Fit runs put the transistor line (with its clock input, DAC, tap loads and spine inputs) at a few codes: a secant search for the band whose middle lies nearest one period, then fine 0 and 63 of that band and fine 32 of the next. In these runs vreg comes from a 0.60 V source, because the regulator can't be started from a preset state within one setting (see doc/notes/line-regulator-start.md).
2. The settling run has a behavioural line fitted to those runs and behavioural dividers, with the clock input, code drivers, DAC, regulator, BBPD and false-lock samplers on transistors, and the RTL inside ngspice through d_cosim and Icarus. It starts from reset, goes through START with a warm start 6 fine codes long, and runs 130 ns.
3. The whole-IP run puts every analog block on transistors, with the spine and the lanes' loads, started from the regulator and DAC state that the settling run ended in. It holds each code that the settling run dithered on, and codes 6 below and 6 above, for at least ten reference cycles each. The outer dither codes must see opposite BBPD decisions. Where they don't, the codes are shifted until they do, and the static phase error is the time-weighted mean of tap 8 against tap 0 plus one period over the shifted codes.

loop.locked is 1 when the settling run reaches LOCKED and holds it to the end, the dither codes bracket the BBPD threshold on transistors, the preset errors of each sign give the right BBPD decision, and the divider counts 8 reference edges a logic clock.

## Results

Every figure below is from the schematic (no layout exists). "CI" is the sign-off run of signoff/dll.toml in CI. "loop run" is the loop bench (`python3 benches/loop.py`, the command of `make loop`) run under `signoff run` at all three corners in a clean clone of the commit before the bench moved to benches/loop.toml, with the same command and cells. Its results are recorded here because it does not fit in CI. "block bench" is `signoff sim signoff/dll.toml NAME --corner C` run during design.

| row of the specification | limit | figure | run | status |
|---|---|---|---|---|
| unknown outputs after reset (Icarus) | 0 | 0 | CI, logic bench | met |
| lock at tt: settling run | 1 | LOCKED at 98.9 ns, held to 130 ns, dither over 2 codes | loop run, tt | settling part met, not in CI |
| lock at tt: whole IP on transistors | 1 | not finished: the run was stopped when the session ended | loop run, tt | pending |
| lock at every corner | 1 | settling run: ss LOCKED at 92.2 ns, ff at 105.6 ns, each dithering over 2 codes. Whole IP at ss: vreg 0.514 V, tap 8 late by 13 to 38 ps at every code, no bracket, so loop.locked = 0 | loop run | not met, pending |
| static phase error | 4 ps | not settled at ss (see doc/notes/loop-whole-ip-vreg.md) | loop run, whole-IP runs | pending |
| power at 4.8 GHz | 20 mW | 3.49 mW at ss (whole IP, first code); tt not finished | loop run, whole-IP run | pending |
| range, band overlap, fine step | 3.2 and 4.8 GHz, 10 %, 1.5 ps | not measured: the line bench stops at its first band | CI, line bench | pending |
| every other row | | not built yet | | pending |

Block figures at tt, ss and ff (block benches):

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| dll_bbpd | offset at 4.8 GHz (ps) | -0.75 | -0.82 | -0.58 |
| dll_bbpd | metastable window at 4.8 GHz (ps) | 0.62 | 0.69 | 0.41 |
| dll_div8 | division ratio | 8.00000 | 8.00005 | 8.00001 |
| dll_fld | decoded regions correct, D/T 0.5 to 1.9 at 3.2 and 4.8 GHz | 10 of 10 | 10 of 10 | 10 of 10 |
| dll_clkin | refp to refn skew (ps) | 0.41 | 0.30 | 0.70 |
| dll_clkin | stage 1 / stage 2 delay (ps) | 29.4 / 32.6 | 21.3 / 27.0 | 40.2 / 40.8 |
| dll_ldo | vreg at 4.8 GHz under the line (V) | 0.604 | 0.608 | 0.600 |
| dll_ldo | vreg ripple for 20 mV pp at 100 MHz (mV pp) | 0.70 | 6.74 | 1.99 |
| dll_spinebuf | tap to lane delay (ps) | 68.6 | 95.8 | 50.8 |

The settling run's lock transient at tt is in doc/plots/lock_transient.png, and the line's bands as measured during design (single runs, not the line bench) in doc/plots/tuning_curve.png. Both are made by doc/plots/make_plots.py. The stage 1 figure shows the open fault B1 of the design review: tap 0 is driven at vdd swing, so stage 1 is faster than the rest.

CPU is far above the plan. Decks with the kit's extracted cells cost about 75 CPU s a simulated ns for the line bench and about 28 s a ns for the settling run's transistor blocks, so the loop bench takes about 100 CPU minutes a corner (plan: 27) and the line bench's full sweep 60 to 90 (plan: 15).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, each a hand-written subcircuit with the reason for each size beside the device; dll_line, dll_spine and dll_analog are assemblies |
| rtl/ | the controller dll_ctrl and its synchroniser |
| benches/ | the line and loop benches (command benches), block benches in benches/blocks/, the d_cosim harness in benches/cosim/ |
| dllbench/ | measurement and deck-building code shared by the benches, with pytest tests in tests/ |
| tests/logic/ | the Icarus reset test, the closed-loop logic bench in SystemVerilog and its cocotb cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the controller's description and one note for each design failure met |

## Use

The tools are on the machine: ngspice 45, Icarus Verilog, Yosys and the sign-off command `signoff`. `signoff` is the project's sign-off and only its last line SIGNOFF PASS counts as signed off. Python packages come from requirements.txt.

| command | what it does |
|---|---|
| `make loop` | the main job: the closed-loop bench at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make test` | the pytest tests of the measurement code and the logic benches |
| `make all` | compiles and synthesises the RTL |
| `signoff run signoff/dll.toml` | the whole sign-off, every bench that a row needs at every corner |
| `signoff sim signoff/dll.toml NAME --corner C` | one bench at one corner, including the block benches bbpd, fld, div8, clkin, spinebuf and ldo |

CI (.ci/run) installs the Python packages, runs `make all` and `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Open items

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in signoff/pending.
