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

all: netlists corners rtl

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

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config -j $(JOBS) || exit 1; done

test: all pytest stress signoff

clean:
	rm -rf build spec

# datasheet plots from the last signoff run, committed with this generator
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py
