# Controller layout flow

We take dll_ctrl and dll_sync through the stock OpenROAD-flow-scripts flow on the asap7 platform with its L (LVT) cells. flow/run.sh calls the flow's own Makefile with flow/config.mk and writes everything under build/flow (the flow bench uses its own run folder), so nothing of the flow is copied into the repository. The flow bench (`make flow`, and the bench `flow` in signoff/dll.toml) runs it once from an empty folder and reads its figures from the flow's reports.

## Settings

| setting | value | why |
|---|---|---|
| ASAP7_USE_VT | LVT | the IP's kit cells are the L cells |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNER | WC | the platform maps at the fast corner by default |
| CORNERS | slow fast, on the WC and BC NLDM lists | repair and report at both corners |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | small die, an easy route |
| HOLD_SLACK_MARGIN | 20 ps | hold repaired with some margin at both corners |
| NUM_CORES | 1 | the flow bench shares the CI machine |
| POST_FINAL_REPORT_TCL | flow/corner_slack.tcl | the slack of each corner, see below |

The SDC (flow/dll_ctrl.sdc) is in ps and fF. lclk runs at 600 MHz and pclk at 400 MHz, with 20 ps of setup and 10 ps of hold uncertainty, and a 5% derate on every cell and net (early 0.95, late 1.05). The APB port takes a fifth of pclk outside on each side, and the codes and enables to the analog a fifth of lclk.

Every crossing lands on the first flop of a dll_sync or on a reset pipe. We bound each direction with `set_max_delay -ignore_clock_latency` of one destination period (1,666.667 ps into lclk, 2,500 ps into pclk) and drop only its hold check, so the crossings stay timed. The detector outputs (bbpd, fld, act) and rst_n are asynchronous and get the same bound of one lclk period from the pin. In the routed run, 33 endpoints carry the bound into lclk (the first stages of ctrl_sync, setting_sync and echo_sync, and the two lrst_pipe resets behind the watchdog's hold) and 22 into pclk (status_sync and event_sync), all with more than 1.5 ns of slack at the slow corner. check_setup reports no unconstrained endpoint.

## Results

Design runs of the flow bench (`signoff sim` with no corner, and one by hand) on the flow files of commit f34089b, routed layout, with the flow's own extraction (asap7 has one RC set for both corners). Both runs gave the same figures:

| figure | value |
|---|---|
| router violations | 0 |
| worst setup slack, slow | 0.792 ns |
| worst hold slack, slow | 0.045 ns |
| worst setup slack, fast | 1.161 ns |
| worst hold slack, fast | 0.018 ns |
| standard cells | 1,964 (234 µm², 47% of a 495 µm² core) |
| CPU, wall | 380 and 385 s, about 6.5 minutes |

Detailed routing takes 244 of the 385 CPU s of the run by hand. It starts at 404 violations and is clean after its fourth iteration. After clock tree synthesis, 89 endpoints sit below the 20 ps hold margin (the worst at 2.6 ps), and the repair inserts 116 hold buffers. The fast corner's 18 ps after routing is the margin less what the route moved.

## Traps

**No slack for each corner.** OpenSTA's report_worst_slack takes no corner, and the flow's final report and metrics give the worst over both corners only. flow/corner_slack.tcl runs in the flow's final report session (after extraction) and writes 6_corner_slack.rpt with the time unit and `worst_slack -corner` of each corner, setup (max) and hold (min). dllbench/flow.py reads that file and the router's count from 5_2_route.json, and fails on a missing file, corner or line, on an unknown unit, and on a slack of 1e30, which OpenSTA gives when nothing is timed.

**Unconstrained detector inputs.** With only the max delay from bbpd, fld and act, check_setup listed their synchroniser flops as unconstrained endpoints and the ports as missing input delays. A zero input delay on lclk fixes both, and the max delay still sets the bound.

**No display for the picture.** openroad aborts with GUI-0077 when it tries to draw without an X server. flow/layout_png.py (`make ctrl-layout`) starts it with QT_QPA_PLATFORM=offscreen, draws 6_final.odb without the power nets and saves doc/plots/ctrl_layout.png in 64 colours.

**Tie cells.** The platform's only flops with an asynchronous reset (DFFASRHQNx1) carry both SETN and RESETN, and each unused pin gets its own tie cell, about 290 in all (12.6 µm²).

## Layout fault

tests/faults/flow_crossing_ns.patch writes the bound into lclk in ns (1.667) in the ps SDC, a slip that the kit's units invite. The flow cannot meet it, and a run of the flow bench on a patched copy gave a worst setup slack of −0.109 ns at the slow corner and −0.051 ns at the fast corner, hold unchanged (412.7 CPU s). The fault is entered against setup_slack_slow.
