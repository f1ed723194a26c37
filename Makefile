CELLS := ring_stage inject_stage divider window_gen pfd sampler charge_pump loop_filter bias out_buffer
SCHEMATICS := $(CELLS:%=xschem/cells/%.sch)
NETLISTS := $(CELLS:%=build/spice/%.spice)
RTL := $(wildcard rtl/*.sv)
PYTHON ?= python3

.PHONY: all setup netlists rtl logic test check ci loop-tt loop-split-tt loop-preset-ss ring-fit block-benches \
	window-margins model-params loop-settle clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem writes a netlist with 'IS MISSING' lines and exits 10 when a symbol is missing
build/spice/%.spice: xschem/cells/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi

# LOGIC
# The product's top is built alone to check it, and the loop bench takes it inside
# its own wrappers, which write the registers as the bench preset needs.
RTL_TOP := biome_ctrl
VVP := build/rtl/$(RTL_TOP).vvp
BENCH_VVP := build/rtl/$(RTL_TOP)_bench.vvp
TRACKING_VVP := build/rtl/$(RTL_TOP)_tracking.vvp

rtl: $(VVP) $(BENCH_VVP) $(TRACKING_VVP)

$(VVP): $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s $(RTL_TOP) -o $@ $(RTL)

$(BENCH_VVP): $(RTL) benches/$(RTL_TOP)_bench.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s $(RTL_TOP)_bench -o $@ $^

# The logic bench: every testbench in benches/logic/ and the reset test, in Icarus
logic:
	$(PYTHON) benches/logic.py

# The loop bench's transistor run starts the logic in tracking
$(TRACKING_VVP): $(RTL) benches/$(RTL_TOP)_bench.sv benches/$(RTL_TOP)_tracking.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s $(RTL_TOP)_tracking -o $@ $^

# TOOLS
setup:
	@command -v patch >/dev/null || \
		{ apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q patch; }
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest
	@mkdir -p $(HOME)/.xschem

test: setup all
	$(PYTHON) -m pytest -q tests

check: all
	signoff run signoff/biome_pulse.toml

# The sign-off verdict decides, and the open items are printed either way.
ci:
	$(MAKE) test
	status=0; signoff run signoff/biome_pulse.toml || status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Block testbenches in benches/*.sp run from benches/ with ngspice -b, once these exist.
# Their kit cells are the command benches' own: the schematic netlists, renamed for OSDI.
KIT_CDL := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.cdl
block-benches: netlists build/spice/kit_cells.spice benches/.spiceinit

benches/.spiceinit:
	printf 'osdi %s/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n' "$(PDK_ROOT)" > $@

build/spice/kit_cells.spice: benches/spicebench.py $(KIT_CDL)
	$(PYTHON) benches/spicebench.py kit-cells $@

# LOOP AT TT
# loop-tt: the settling run on transistors alone for up to 60 cycles, the run that the
# split stands in for. loop-split-tt: the loop bench as CI runs it, with its lock transient.
LOOP_TT := build/signoff/biome_pulse.sim.loop/spec/loop/tt
lock_plot = $(PYTHON) -m measure.plot $(LOOP_TT)/$(1).dat --vdd 0.7 --n 16 --cycles $$(cat $(LOOP_TT)/$(1)_cycles.txt) \
	--step-time $$(cat $(LOOP_TT)/$(1)_step_time.txt) --out $(2)

# signoff sim fails while a row of the bench is pending, so the plot is drawn either way.
loop-tt: setup all
	status=0; LOOP_WHOLE=1 signoff sim signoff/biome_pulse.toml loop --corner tt || status=$$?; \
	$(call lock_plot,whole,doc/lock_whole.png) && exit $$status

loop-split-tt: setup all
	status=0; signoff sim signoff/biome_pulse.toml loop --corner tt || status=$$?; \
	$(call lock_plot,settle,doc/lock.png) && exit $$status

# LOOP FROM VMID AT SS_HOT
# The settling run alone, with VCTRL and C1 at the corner's VMID as PRESET leaves them.
loop-preset-ss: setup all
	LOOP_PRESET=1 signoff sim signoff/biome_pulse.toml loop --corner ss_hot

# RING FIT
# The loop bench's ring session, balance run and fits alone, with stage 1's feedthrough and the
# first cycle after an injected edge, at one corner (make ring-fit CORNER=ss_hot).
CORNER ?= tt

ring-fit: all
	LOOP_FIT=1 signoff sim signoff/biome_pulse.toml loop --corner $(CORNER) --out build/ring_fit_$(CORNER)

# MODEL PARAMETERS
# The model bench writes the model's parameters at each corner into its run folder. The loop and
# logic benches take the committed copies in model/params/, which this target writes from a fresh
# run (make model-params CORNER=ss_hot).
MODEL_RUN = build/model_$(CORNER)/spec/model/$(CORNER)

model-params: all
	status=0; signoff sim signoff/biome_pulse.toml model --corner $(CORNER) --out build/model_$(CORNER) || status=$$?; \
	$(PYTHON) -m measure.model $(MODEL_RUN)/params.json model/params/$(CORNER).json \
		"make model-params CORNER=$(CORNER) (model bench)" && exit $$status

# SETTLING RUN AND THE MODEL
# The loop bench's settling run and the model's step run from the same start, without the
# transistor runs, at one corner (make loop-settle CORNER=ss_hot).
loop-settle: all
	LOOP_SETTLE=1 signoff sim signoff/biome_pulse.toml loop --corner $(CORNER) --out build/loop_settle_$(CORNER)

# SELECT WINDOW MARGINS
# Not part of CI. Every corner and wire load runs at once, each with one ngspice at a time,
# logs in build/window/.
WINDOW_CORNERS := tt ss_hot ff_cold
WINDOW_WIRES := 1 2
WINDOW_JOBS ?= 6
WINDOW_RUN = $(PYTHON) benches/window.py --corner $$0 --wire $$1 > build/window/$$0_$${1}x.txt 2>&1

window-margins: netlists
	@mkdir -p build/window
	status=0; \
	for corner in $(WINDOW_CORNERS); do for wire in $(WINDOW_WIRES); do echo $$corner $$wire; done; done | \
		xargs -L 1 -P $(WINDOW_JOBS) sh -c '$(WINDOW_RUN)' || status=1; \
	for corner in $(WINDOW_CORNERS); do for wire in $(WINDOW_WIRES); do \
		cat build/window/$${corner}_$${wire}x.txt; \
	done; done; exit $$status

clean:
	rm -rf build
