# geolanephase receive-clock DLL

This is the receive-clock DLL of a four-lane forwarded-clock receiver for a radiation-tolerant payload chip, designed at transistor level on the ASAP7 LVT models. An eight-stage line of SET-hardened DCVSL cells is locked to one period of the forwarded clock (3.2 to 4.8 GHz), so its taps give eight phases 45° apart, which a spine of cross-coupled buffers carries to the four lanes. The line runs from its own LDO at 0.60 V. A bang-bang detector, a false-lock detector and a divide-by-8 feed a SystemVerilog controller, which searches the coarse code (a 5-bit tail-current DAC) and then tracks with the fine code (a 6-bit switched-capacitor bank on every stage).

```
 ck_p/ck_n ─► dll_clkin ─┬─► stage1 ─► stage2 ─► … ─► stage8 ─┬─► stage9 (load only)
                         │     ▲ vbn (dll_dac)   ▲ fine[5:0]   ├─► dll_spine ─► lanes 0..3 (8 phases each)
                         ├─► dll_bbpd clk ◄─────────────────────┘ tap 8  ─► early
                         ├─► dll_fld clk  ◄── taps 2, 3, 5; tap 8 ÷ 64 (dll_act) ─► q2 q3 q5 act
                         └─► dll_div8 ─► lclk ─► dll_ctrl (RTL) ─► coarse[4:0], fine[5:0], ldo_en, dac_en
 vref, iref ─► dll_ldo (replica branch on refp/refn at the live fine code) ─► vreg 0.60 V for stages 1 to 9
```

The delay cell is the SET-hardened cell of "A Single-Event-Hardened Scheme for Ring Oscillator Applied to Radiation-Resistant PLL Microsystems" (Section 3): a DCVSL pair with cross-coupled PMOS loads, two added cross-coupled NMOS latch devices and an NMOS tail on vbn. Stage 9 is a live line stage that loads tap 8 as every stage loads the tap before it. The regulator's replica branch repeats the line on its own supply node: a copy of stage 1 on the clock input's outputs, a replica stage with its fine bank at the live code and a live next stage, each loaded like a tap, so the main pass device carries the line's current at the replica's voltage. Taps without a detector carry dll_tapload, two devices whose input charge matches a flip-flop's D pin at the crossing.

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs on the machine (`signoff help`). Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, with its reason. The configuration is signoff/dll.toml, which includes the locked limits in signoff/dll.limits.toml.

## How the loop is checked

The closed loop of the whole IP is about 1,800 devices and reaches LOCKED about 120 ns after a warm start, so a transistor run through lock would take hours a corner. The loop bench (benches/loop.py) makes three kinds of run at each corner, all at 4.8 GHz, as the plan's two-run form asks.

1. Fit runs. A secant search on the line (with its clock input, DAC, tap loads and spine inputs, vreg from a source) finds the band whose middle lies nearest one period. Runs of the same deck give the band step, the line's current and its slope against vreg (a second run at 0.57 V). Fine 0 and 63 of that band are then measured on the whole IP, regulator in, so the fit sees the taps, the spine and the regulator exactly as the transistor runs will.
2. The settling run has a behavioural line fitted to those runs (delay, slope against vreg and supply current) and behavioural dividers, with the clock input, code drivers, DAC, regulator, BBPD and false-lock samplers on transistors, and the RTL inside ngspice through d_cosim and Icarus. It starts from reset, goes through START with a warm start 6 fine codes long, and ends 20 ns after LOCKED (220 ns at most). The model then runs the same warm start through the same harness on the same fit, and loop.model_error_pct compares the two settling times.
3. The whole-IP run puts every analog block on transistors, with the spine and the lanes' loads. It holds each code that the settling run dithered on, and codes 6 below and 6 above, for at least ten reference cycles each. The outer dither codes must see opposite BBPD decisions. Where they don't, the codes are moved by the measured error over the LSB until they do, and the static phase error is the time-weighted mean of tap 8 against tap 0 plus one period over those codes.

Every run with the regulator starts from its loaded operating point, a DC solution of dll_ldo and dll_dac with the line's current on vreg and the replica branch's share on vrep (dllbench/regulator.py). loop.locked is 1 when the settling run reaches LOCKED and holds it to the end, the dither codes bracket the BBPD threshold on transistors, the preset errors of each sign give the right BBPD decision, and the divider counts 8 reference edges a logic clock.

## Results

RESULTS_TABLE

## CPU

CPU_TABLE

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, each a hand-written subcircuit with the reason for each size beside the device; dll_line, dll_spine and dll_analog are assemblies |
| rtl/ | the controller dll_ctrl and its synchroniser |
| model/ | the loop's time-domain model, edge by edge, with its fit and the comparison with the settling run (doc/model.md) |
| benches/ | the line and loop benches and the logic bench (command benches), block benches in benches/blocks/, the d_cosim harness in benches/cosim/ |
| dllbench/ | measurement and deck-building code shared by the benches, and the script that makes the kit cells' capacitance-only netlists |
| tests/ | pytest tests of the measurement code and the model; tests/logic/ holds the Icarus reset test, the SystemVerilog loop bench and the cocotb cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the controller's and the model's descriptions, one note for each design failure met, and the plots |

## Use

The tools are on the machine: ngspice 45, Icarus Verilog, Yosys and `signoff`. Python packages come from requirements.txt, which `make` installs before the targets that need them.

| command | what it does |
|---|---|
| `make loop` | the main job: the closed-loop bench at the typical corner (`CORNER=ss` or `ff` for the others), about LOOP_MINUTES minutes |
| `make test` | the pytest tests, the cocotb cases and the SystemVerilog logic benches |
| `make all` | compiles and synthesises the RTL and makes the kit cells' netlists under build/ |
| `signoff run signoff/dll.toml` | the whole sign-off, every bench that a row needs at every corner |
| `signoff sim signoff/dll.toml NAME --corner C` | one bench at one corner, including the block benches bbpd, fld, div8, clkin, spinebuf and ldo |

CI (.ci/run) installs the Python packages, runs `make all` and `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

The kit's standard cells are post-layout netlists whose resistor networks quadruple the equations. `make all` writes a copy of each cell that the benches use with every resistor shorted and every capacitance kept (dllbench/kitcells.py, into build/kitcells/), and signoff/dll.toml names it by the cell's `netlist` key. tests/test_kitcells.py runs both netlists in ngspice: an inverter pair moves from 8.72 to 8.62 ps and a DFFHQNx1's clock-to-Q from 38.76 to 38.47 ps at tt.

## Open items

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in signoff/pending.
