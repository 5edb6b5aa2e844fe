# Receive-clock DLL: build, tests and sign-off
PYTHON ?= python3
CORNER ?= tt
BUILD := build
RTL := $(wildcard rtl/*.sv)

.PHONY: all deps rtl kitcells test pytest logic logic-reset logic-model loop loop-stage8 line strike-sweep strike-sweep-dac ldo-start ldo-gap ldo-steps dac flow ctrl-layout signoff wireload plots clean

all: rtl kitcells

# Python packages, the same list that CI installs
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Kit cells with their resistor networks shorted, named by the cells' netlist key in signoff/dll.toml
KIT_CELLS := INVxp33_ASAP7_75t_L INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx4_ASAP7_75t_L NAND2xp5_ASAP7_75t_L \
	NOR2xp67_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L

kitcells: $(BUILD)/kitcells/.done

$(BUILD)/kitcells/.done: dllbench/kitcells.py
	$(PYTHON) -m dllbench.kitcells --out $(@D) $(KIT_CELLS)
	touch $@

# RTL: compile in Icarus and synthesise in Yosys, which fails on a latch
rtl: $(BUILD)/rtl/dll_ctrl.vvp $(BUILD)/rtl/dll_ctrl_synth.v

$(BUILD)/rtl/dll_ctrl.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

$(BUILD)/rtl/dll_ctrl_synth.v: $(RTL)
	mkdir -p $(@D)
	yosys -q -p "read_slang $(RTL); synth -top dll_ctrl; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; write_verilog -noattr $@"

# Tests: measurement code and the logic
test: deps kitcells pytest logic

# pytest exits 5 when it collects nothing, which counts as a failure here
pytest:
	$(PYTHON) -m pytest -q tests; status=$$?; [ $$status -eq 0 ] || { [ $$status -eq 5 ] && echo "pytest collected no test" && exit 1; exit $$status; }

# Icarus reset test and the closed-loop logic bench; both end in $$fatal on a failure
logic: $(BUILD)/logic/reset.vvp $(BUILD)/logic/loop.vvp
	vvp -n $(BUILD)/logic/reset.vvp | tee $(BUILD)/logic/reset.log
	grep -q "^unknown_outputs = 0$$" $(BUILD)/logic/reset.log
	vvp -n $(BUILD)/logic/loop.vvp | tee $(BUILD)/logic/loop.log
	grep -q "^failures = 0$$" $(BUILD)/logic/loop.log

# the sign-off's logic bench: the reset test and the cocotb cases closed around the model
logic-reset: $(BUILD)/logic/reset.vvp
	vvp -n $(BUILD)/logic/reset.vvp

logic-model:
	$(PYTHON) benches/logic_bench.py

$(BUILD)/logic/%.vvp: tests/logic/%_tb.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL) $<

# The main job: the closed loop at one corner
loop: deps all
	signoff sim signoff/dll.toml loop --corner $(CORNER)

# The same with stage 8 of the settling deck on transistors, about twice the loop bench's CPU
loop-stage8: deps all
	signoff sim signoff/dll.toml loopstage8 --corner $(CORNER)

line: deps all
	signoff sim signoff/dll.toml line --corner $(CORNER)

# Strikes on every node of line, regulator and DAC at 20 phases and both clocks. The whole sweep runs far
# past the bench's 30 minutes, so SWEEP picks a part, for example SWEEP="--families regulator --phases 2
# --ghz 4.8", and --nodes or --part K/N (every Nth strike from the Kth) narrow it further. Each part writes
# to its own STRIKE_OUT, because signoff sim empties its folder first and two parts may run side by side.
STRIKE_OUT ?= build/strikesweep-$(CORNER)

strike-sweep: deps all
	STRIKE_SWEEP="$(SWEEP)" signoff sim signoff/dll.toml strikesweep --corner $(CORNER) --out $(STRIKE_OUT)

# The DAC's nodes at two phases of both signs in four jobs of 12 to 16 strikes at the clock GHZ. All 56
# strikes in one job ran past the time limit, while 16 strikes at 3.2 GHz, the longer slot, take about
# 1,150 CPU s. make -j2 strike-sweep-dac runs two jobs at a time.
DAC_JOBS := dac_vddf,iref,dac_pm,dac_t1 dac_m0,dac_s0,dac_m1,dac_s1 dac_m2,dac_s2,dac_m3 dac_s3,dac_m4,dac_s4
GHZ ?= 4.8

strike-sweep-dac: $(addprefix strike-dac-,$(shell seq $(words $(DAC_JOBS))))

strike-dac-%: deps all
	STRIKE_SWEEP="--families dac --nodes $(word $*,$(DAC_JOBS)) --ghz $(GHZ) --phases 2" \
	signoff sim signoff/dll.toml strikesweep --corner $(CORNER) --out build/strikesweep-dac-$(CORNER)-$(GHZ)-$*

# The regulator and line from 0 V (every corner), through a 300 ns clock gap (ff), and its code and
# vref steps (every corner); block benches that hold no row
# The DAC alone: vbn against the supply at 100 MHz at every code and its base current over vdd and temperature
dac: deps all
	signoff sim signoff/dll.toml dac --corner $(CORNER)

ldo-start: deps all
	signoff sim signoff/dll.toml ldostart --corner $(CORNER)

ldo-gap: deps all
	signoff sim signoff/dll.toml ldogap --corner ff

ldo-steps: deps all
	signoff sim signoff/dll.toml ldosteps --corner $(CORNER)

# The controller through the stock OpenROAD flow (asap7 L cells), its route and slack figures, and a
# picture of the routed layout from that run
flow:
	$(PYTHON) benches/flow.py --work $(BUILD)/flow/bench

ctrl-layout:
	$(PYTHON) flow/layout_png.py $(BUILD)/flow/bench/results/asap7/dll_ctrl/base/6_final.odb doc/plots/ctrl_layout.png

signoff: deps all
	signoff run signoff/dll.toml

# Every analog bench at every corner with each local net's wire load doubled, against the last
# `make signoff` (build/signoff/dll). signoff sim exits 1 when a row misses, which is a finding
# here, so its status is kept and the table is made either way. The logic bench has no corner
# and no wire, but its rows are in the table too, so it runs once with the same setting.
WIRE_BENCHES := loop line model mismatch supply noise strike
WIRE_DOUBLE := 0.30e-15
FINE_STEP_READ := read with the clock period matched to each code's delay, not at a fixed clock as in lock

wireload: deps all
	signoff sim signoff/dll.toml $(WIRE_BENCHES) --corner tt,ss,ff --at cwire=$(WIRE_DOUBLE) --out build/wireload; \
	echo "signoff sim exit status $$?"
	signoff sim signoff/dll.toml logic --at cwire=$(WIRE_DOUBLE) --out build/wireload-logic; \
	echo "signoff sim exit status $$?"
	$(PYTHON) -m dllbench.wireload build/signoff/dll/spec/values.csv signoff/dll.limits.toml \
		build/wireload/spec/values.csv build/wireload-logic/spec/values.csv --benches "$(WIRE_BENCHES) logic" \
		--remark "fine_step=$(FINE_STEP_READ)" --title "make wireload: cwire 0.15 fF (make signoff) against $(WIRE_DOUBLE) F" > doc/wireload.md

# The plots from the data beside them, or with RUN=COMMIT from a CI run of that commit in SIGNOFF_SPEC
# (KIND="release run" for a run of signoff run --release)
SIGNOFF_SPEC ?= $(BUILD)/signoff/dll/spec

plots:
	$(PYTHON) doc/plots/make_plots.py $(if $(RUN),--signoff $(SIGNOFF_SPEC) --run $(RUN) $(if $(KIND),--kind "$(KIND)"))

clean:
	rm -rf $(BUILD)

# Supply jitter with the ripple on one supply group at a time; like the other sim targets it ends in
# make's error when a row misses at that corner
.PHONY: supply-sources
supply-sources: deps all
	signoff sim signoff/dll.toml supplysources --corner $(CORNER)
