PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2
MODELS := $(KIT)/libs.tech/ngspice/models
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

LEAVES := bootswitch comparator cdac dacdriver
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CORNERS := typical slow fast fast_lowv

# process mos res/cap/hbt vdd temp
corner_typical := tt typ 1.2 27
corner_slow := ss wcs 1.08 -40
corner_fast := ff bcs 1.32 85
corner_fast_lowv := ff bcs 1.08 85

.PHONY: all netlists corners rtl sim test pytest stress signoff plots clean

all: netlists corners rtl build/layout/frontend_extracted.spice

netlists: $(NETLISTS)

# xschem fails without a settings folder, and starts that come together need the undo in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --rcfile $(KIT)/libs.tech/xschem/xschemrc -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1
	@grep -qi '^\.subckt $*' $@ || { cat $@.log; rm -f $@; exit 1; }

corners: build/spice/.spiceinit $(CORNERS:%=build/corners/%.spice)

build/spice/.spiceinit:
	@mkdir -p $(@D)
	{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; \
	  for f in $(KIT)/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$f"; done; \
	  echo "setcs sourcepath = ( \$$sourcepath $(CURDIR) )"; } >$@

# hand-run headers; signoff writes its own
build/corners/%.spice: Makefile
	@mkdir -p $(@D)
	set -- $(corner_$*); { \
	  echo ".lib $(MODELS)/cornerMOSlv.lib mos_$$1"; echo ".lib $(MODELS)/cornerMOShv.lib mos_$$1"; \
	  echo ".lib $(MODELS)/cornerRES.lib res_$$2"; echo ".lib $(MODELS)/cornerCAP.lib cap_$$2"; \
	  echo ".lib $(MODELS)/cornerHBT.lib hbt_$$2"; \
	  echo ".lib $(MODELS)/cornerDIO.lib dio_$$(case $$1 in tt) echo tt;; *) echo $$1;; esac)"; \
	  echo ".include $(MODELS)/sg13g2_bondpad.lib"; \
	  echo ".include $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
	  echo ".temp $$4"; echo ".param vdd=$$3 vref=1.0"; } >$@

rtl: build/rtl/sar_cosim.vvp

build/rtl/sar_cosim.vvp: rtl/sar_sequencer.sv rtl/sar_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s sar_cosim $^

sim: all
	$(SIGNOFF) sim signoff/ikabin.toml dc_linearity --corner typical --out build/sim
	@grep 'gives code' build/sim/spec/dc_linearity/typical/post.log

stress: netlists corners
	$(PYTHON) -m benches.stress

pytest: netlists
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# one target a configuration, so that make -j runs them side by side
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(SIGNOFF_RUNS)
signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: all
	$(SIGNOFF) run signoff/$*.toml -j $(JOBS)

# everything is built first; the checks then run side by side, each one's output kept whole
test: all
	$(MAKE) --no-print-directory -O -j 6 pytest stress lvs signoff

clean:
	rm -rf build spec

# datasheet plots from the last signoff run, committed with this generator
plots: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	PYTHONPATH=. $(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) doc/layout_plot.py build/layout/frontend.gds doc/frontend_layout.png frontend

# each block's shortest bench at the corners beside the specification's, outside CI
.PHONY: crossings
crossings: all
	$(PYTHON) -m benches.crossings

# rate of the isolated well's timestep stop over 16 seeded orders of the extracted capacitors, outside CI
.PHONY: stop-rate
STOP_RATE_JOBS ?= 3
stop-rate: all
	$(PYTHON) -m benches.stop_rate -j $(STOP_RATE_JOBS)

# front-end layout: Magic in batch; the script writes the GDS and the .mag files beside it
.PHONY: layout
layout: build/layout/frontend.gds

build/layout/frontend.gds: layout/frontend.tcl layout/comparator.tcl layout/bootswitch.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/frontend.tcl </dev/null >$(@D)/frontend.log 2>&1
	@test -s $@ || { tail -20 $(@D)/frontend.log; exit 1; }

# own extraction of a drawn cell with isolboxes, which Magic leaves out; never committed
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
schematic_frontend := spice/frontend.spice
schematic_bootswitch := build/netlist/bootswitch.spice

build/layout/%_extracted.spice: build/layout/%.gds layout/extract.py spice/frontend.spice $(NETLISTS)
	$(KLAYOUT_PYTHON) layout/extract.py $< $* $(schematic_$*) $@

# the kit's KLayout LVS of the front end, in place of the sign-off LVS, whose reader has no isolbox
.PHONY: lvs
lvs: build/layout/frontend.gds spice/frontend.spice $(NETLISTS)
	$(KLAYOUT_PYTHON) layout/lvs.py --kit $(KIT) build/layout/frontend.gds frontend $(schematic_frontend) build/lvs/frontend

# real-number model, built by Verilator into one binary that ikabin/model.py runs
.PHONY: model
all: model
model: build/rtl/ikabin_model

build/rtl/ikabin_model: rtl/ikabin_model.sv
	@mkdir -p $(@D)
	verilator --binary -j 2 --Mdir build/rtl/ikabin_model.obj -o ikabin_model --top-module ikabin_model $< >build/rtl/ikabin_model.log 2>&1 \
	  || { tail -20 build/rtl/ikabin_model.log; exit 1; }
	cp build/rtl/ikabin_model.obj/ikabin_model $@

# ikabin_logic: the reset test in Icarus, and the OpenROAD flow by hand
LOGIC_RTL := rtl/sar_sequencer.sv rtl/cal_engine.sv rtl/ikabin_logic.sv

.PHONY: logic logic-flow
all: logic
logic: build/rtl/logic_reset_tb.vvp

build/rtl/logic_reset_tb.vvp: $(LOGIC_RTL) rtl/tb/logic_reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s logic_reset_tb $^

logic-flow:
	flow/run.sh build/flow

# calibration engine: lint, then the Verilator harness that benches/engine_bench.py runs
.PHONY: engine
all: engine
engine: build/rtl/engine_harness

build/rtl/engine_harness: rtl/cal_engine.sv rtl/tb/engine_harness.sv
	@mkdir -p $(@D)
	verilator --lint-only -Wall rtl/cal_engine.sv
	verilator --binary -j 2 -O3 -Wno-fatal --Mdir build/rtl/engine_harness.obj -o engine_harness \
	  --top-module engine_harness $^ >build/rtl/engine_harness.log 2>&1 \
	  || { tail -20 build/rtl/engine_harness.log; exit 1; }
	cp build/rtl/engine_harness.obj/engine_harness $@
