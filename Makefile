XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := tcam_store tcam_compare row_decoder write_driver input_register sl_driver pulse_gen sense_amp output_latch bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3
# a whole-macro run holds about 6 GB, so three at a time fit the 24 GB machines
SIGNOFF_JOBS ?= 3

.PHONY: all netlists layout stimulus sim check test duty40 crossings clean

all: netlists

netlists: $(NETLISTS) stimulus

STIMULI := build/stim/search.sp build/stim/wake.sp build/stim/energy.sp build/stim/power.sp

stimulus: $(STIMULI)

build/stim/power.sp: tests/cases/power_pattern.txt tools/make_stimulus.py
	@mkdir -p build/stim
	$(PYTHON) tools/make_stimulus.py --random-searches 6 --seed 1 $< $@

build/stim/wake.sp: tests/cases/wake_pattern.txt tools/make_stimulus.py
	@mkdir -p build/stim
	$(PYTHON) tools/make_stimulus.py --first-correct $< $@

build/stim/%.sp: tests/cases/%_pattern.txt tools/make_stimulus.py
	@mkdir -p build/stim
	$(PYTHON) tools/make_stimulus.py $< $@

# undo_type memory avoids the cut-off netlists seen when many runs start in one second
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x -r --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	  --tcl 'set undo_type memory' -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	$(PYTHON) tools/check_netlist.py $@

# magic leaves with status 0 after a Tcl error, so the drawing counts only once its GDS exists
layout: build/layout/sa_array.gds build/netlist/sa_array.spice

build/netlist/sa_array.spice: netlist/sa_array.sp tools/lvs_netlist.py
	@mkdir -p build/netlist
	$(PYTHON) tools/lvs_netlist.py $< $@

build/layout/sa_array.gds: layout/sa_array.tcl build/netlist/sense_amp.spice build/netlist/bias.spice build/netlist/sa_array.spice
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sa_array.tcl \
	  >build/layout/magic.log 2>&1 </dev/null; test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

sim: netlists layout
	signoff sim signoff/wolmatchline.toml search --corner tt

test:
	$(PYTHON) -m pytest -q tests

check: netlists layout test
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done
	@echo "signoff/pending:"; cat signoff/pending

# the 40 % duty search runs outside CI from a root of its own, so that its
# stimulus never stands in build/stim where the CI search would read it
DUTY_ROOT := build/duty40
DUTY_CORNER ?= ss_cold

duty40: netlists
	rm -rf $(DUTY_ROOT)
	mkdir -p $(DUTY_ROOT)/build/stim
	cp -r benches netlist signoff $(DUTY_ROOT)/
	cp -r build/netlist $(DUTY_ROOT)/build/
	$(PYTHON) tools/make_stimulus.py --duty 0.4 tests/cases/search_pattern.txt $(DUTY_ROOT)/build/stim/search.sp
	cd $(DUTY_ROOT) && signoff sim signoff/wolmatchline.toml search --corner $(DUTY_CORNER)

# the corner crossings run outside CI, each block's shortest bench at the five corners of
# signoff/crossings/crossings.toml; CROSSING_BENCHES can add the whole-macro search
CROSSING_CORNERS := fs_cold_1v62,fs_hot_1v62,ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high
CROSSING_BENCHES ?= bias sense_iv

crossings: netlists
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(SIGNOFF_JOBS)

clean:
	rm -rf build
