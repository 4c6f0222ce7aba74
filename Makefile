# Dahrin build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

# use the project's virtual environment where it exists
VENV := $(CURDIR)/build/venv
ifneq ($(wildcard $(VENV)/bin/python3),)
export PATH := $(VENV)/bin:$(PATH)
endif

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAF_CELLS := sense_element opamp rppd_array rhigh_array converter_mirror bias_startup ring_oscillator
NETLISTS := $(LEAF_CELLS:%=build/xschem/%.spice)

LOGIC_RTL := rtl/ripple_counter.sv rtl/reference_divider.sv rtl/ptat_counter.sv rtl/conversion_control.sv rtl/dahrin_logic.sv
LOGIC_DIR := build/logic

.PHONY: all netlists logic synth build test sim check sweep crossings lock-crossings layout clean plots

all: build

build: netlists logic synth layout

netlists: $(NETLISTS)

logic: $(LOGIC_DIR)/dahrin_logic_cosim.so $(LOGIC_DIR)/dahrin_logic_cosim.model.spice

synth: $(LOGIC_DIR)/dahrin_logic.syn.v

# netlist one leaf schematic as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# draw the current core in Magic, with the netlist that its LVS compares against
layout: build/layout/current_core.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/current_core.tcl

CORE_CELLS := sense_element opamp converter_mirror bias_startup rppd_array rhigh_array

build/layout/current_core.spice: $(CORE_CELLS:%=build/xschem/%.spice) spice/current_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

# build the d_cosim library with Verilator
# vlnggen names its output after a .v argument and exits 0 on a Verilator
# error, so the output is renamed from .so and checked here.
$(LOGIC_DIR)/dahrin_logic_cosim.so: $(LOGIC_RTL) rtl/dahrin_logic_cosim.sv
	@mkdir -p $(@D)
	rm -rf $(@D)/_obj_dir $(@D)/.so $@
	cd $(@D) && ngspice vlnggen -- --top-module dahrin_logic_cosim \
	  $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1
	@test -s $(@D)/.so || { tail -20 $(@D)/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv $(@D)/.so $@

# write the d_cosim model line with the library's absolute path
$(LOGIC_DIR)/dahrin_logic_cosim.model.spice: $(LOGIC_DIR)/dahrin_logic_cosim.so
	printf '* Dahrin logic co-simulation model\n.model dahrin_logic_cosim d_cosim simulation="%s" delay=10p\n' \
	  "$(CURDIR)/$<" > $@

# synthesise the logic onto sg13g2_stdcell
$(LOGIC_DIR)/dahrin_logic.syn.v: $(LOGIC_RTL) syn/synth.tcl
	@mkdir -p $(@D)
	yosys -q -l $(@D)/synth.log -c syn/synth.tcl

# run the measurement tests
test: synth
	python3 -m pytest -q tests

# run one conversion at typical and 27 C
sim: build
	signoff sim signoff/dahrin.toml top --corner tt

# build from source, test, and sign off
check: build test
	status=0; \
	  signoff run signoff/current_core.toml || status=1; \
	  signoff run signoff/dahrin.toml || status=1; \
	  echo "Pending items:"; cat signoff/pending; exit $$status

# sweep the element length, outside CI
sweep: build/xschem/sense_element.spice build/xschem/rppd_array.spice
	python3 benches/element_sweep.py

# run the shortest bench of each block at the crossing corners, outside CI
# A failed run is reported and the next one starts. The whole conversion runs
# at ff_wcs alone, where its row stands.
CROSSING_CORNERS := ss_low_cold ss_low_hot ff_low_hot ff_high_cold ss_bcs ff_wcs
CROSSING_BENCHES := loop startup ring_linearity

crossings: build
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim crossings/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	      > build/crossings/$$bench.$$corner.log 2>&1 || echo "crossings: $$bench at $$corner failed"; \
	    grep -E "^$$bench " build/crossings/$$bench.$$corner.log || tail -n 3 build/crossings/$$bench.$$corner.log; \
	  done; \
	done
	@echo "crossings: top at ff_wcs"; \
	  signoff sim crossings/crossings.toml top --corner ff_wcs --out build/crossings/top.ff_wcs \
	    > build/crossings/top.ff_wcs.log 2>&1 || echo "crossings: top at ff_wcs failed"; \
	  grep -E "^(top|row) " build/crossings/top.ff_wcs.log || tail -n 3 build/crossings/top.ff_wcs.log

# step the lock bench through every simple ratio that each corner crosses, outside CI
# Each corner writes its own table. A failed corner is reported and the next one starts.
LOCK_CORNERS := tt slow fast

lock-crossings: build
	@mkdir -p build/lock
	@for corner in $(LOCK_CORNERS); do \
	  echo "lock-crossings: $$corner"; \
	  rm -f build/lock/crossings_$$corner.md; \
	  LOCK_OPTIONS="--crossings $(CURDIR)/build/lock/crossings_$$corner.md" \
	    signoff sim signoff/dahrin.toml lock --corner $$corner --out build/lock/$$corner \
	    > build/lock/$$corner.log 2>&1 || echo "lock-crossings: $$corner failed"; \
	  cat build/lock/crossings_$$corner.md 2>/dev/null || tail -n 3 build/lock/$$corner.log; \
	done

clean:
	rm -rf build

# datasheet curves from the last whole sign-off run, generated files kept in doc/plots
plots:
	python3 doc/plots.py build/signoff/dahrin --out doc/plots

# picture of the routed logic, a generated file kept in doc/plots
doc/plots/dahrin_logic_routed.png: $(LOGIC_RTL) flow/config.mk flow/dahrin_logic.sdc flow/render_routed.py layout/render.py
	python3 benches/flow.py --folder build/flow
	python3 flow/render_routed.py build/flow --png $@

# picture of the drawn core for the README, a generated file kept in doc/plots
doc/plots/current_core_layout.png: build/layout/current_core.gds layout/render.py
	@mkdir -p $(@D)
	python3 layout/render.py $< $@
