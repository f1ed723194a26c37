CELLS := ring_stage inject_stage divider window_gen pfd sampler charge_pump loop_filter bias out_buffer
SCHEMATICS := $(CELLS:%=xschem/cells/%.sch)
NETLISTS := $(CELLS:%=build/spice/%.spice)
RTL := $(wildcard rtl/*.sv)
PYTHON ?= python3

.PHONY: all setup netlists rtl test check ci loop-tt block-benches clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem writes a netlist with 'IS MISSING' lines and exits 10 when a symbol is missing
build/spice/%.spice: xschem/cells/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi

# LOGIC
RTL_TOP := biome_ctrl
VVP := build/rtl/$(RTL_TOP).vvp

rtl: $(VVP)

$(VVP): $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s $(RTL_TOP) -o $@ $(RTL)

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
# Their kit cells come from the kit's extracted netlist, renamed for OSDI, with its
# 10 micro-ohm resistors raised to 1 ohm, which otherwise stall the time step.
KIT_SP := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.sp
block-benches: netlists build/spice/asap7sc7p5t_28_R.sp build/spice/asap7_bufx2.spice benches/.spiceinit

benches/.spiceinit:
	printf 'osdi %s/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n' "$(PDK_ROOT)" > $@

build/spice/asap7sc7p5t_28_R.sp: $(KIT_SP)
	@mkdir -p $(@D)
	sed -E -e 's/^M/N/' -e '/^N/s/ W=[^ ]*//' -e '/^N/s/ \$$X=.*//' -e 's/^(r[0-9]+ [^ ]+ [^ ]+) 1e-05 /\1 1 /' $< > $@

build/spice/asap7_bufx2.spice: build/spice/asap7sc7p5t_28_R.sp
	awk '/^\.subckt (PM_)?BUFx2_ASAP7_75t_R[ %]/,/^\.ends/' $< > $@

# The typical closed loop, and its lock transient for the datasheet
LOOP_TT := build/signoff/biome_pulse.sim.loop/spec/loop/tt
loop-tt: setup all
	signoff sim signoff/biome_pulse.toml loop --corner tt
	$(PYTHON) -m measure.plot $(LOOP_TT)/loop.dat --vdd 0.7 --n 16 --cycles $$(cat $(LOOP_TT)/cycles.txt) \
		--step-time $$(cat $(LOOP_TT)/step_time.txt) --out doc/lock.png

clean:
	rm -rf build
