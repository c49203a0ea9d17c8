# JOLCIF build and checks

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := ota cmfb bias sc1 sc2 summer comparator clkgen
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))

.PHONY: all deps netlist test check run cpu clean
all: netlist

# Debian packages that the build, the benches and the flow use
DEB_PACKAGES := tcl tcllib make rsync iverilog time
deps:
	@missing=""; \
	for package in $(DEB_PACKAGES); do \
	  dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	  echo "installing$$missing"; \
	  apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing >/dev/null; \
	fi

netlist: $(NETLISTS)

# netlist one leaf cell as a subcircuit
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# measurement tests
test: deps
	tclsh tests/all.tcl

# tests, then every configuration signed off
check: deps netlist test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# the modulator at typical: sine spectrum
run: deps netlist layout
	signoff sim signoff/jolcif.toml sine --corner typ

# CPU seconds per clock cycle of the whole modulator at typical
cpu: netlist layout
	signoff sim records/jolcif.toml cpu --corner typ

clean:
	rm -rf $(BUILD)

# model, decimator and plot targets
include $(wildcard mk/*.mk)

# first integrator layout in batch Magic, and its LVS schematic
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
.PHONY: layout
layout: $(BUILD)/layout/int1.gds $(BUILD)/int1/int1.spice
check: layout

$(BUILD)/layout/int1.gds: layout/int1.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

$(BUILD)/int1/int1.spice: $(BUILD)/xschem/ota.spice $(BUILD)/xschem/cmfb.spice $(BUILD)/xschem/sc1.spice spice/int1.spice
	@mkdir -p $(@D)
	cat $^ > $@

# picture of the first integrator layout
doc/int1_layout.png: $(BUILD)/layout/int1.gds doc/int1_layout.py
	$(PYTHON_EXE) doc/int1_layout.py $< $@

# first integrator sweep of IB1 and the DAC resistor, outside CI
# (make sweep-int1 SWEEP="-points '4:93 4:140' -corners typ" runs a part)
.PHONY: sweep-int1 crossings
sweep-int1: netlist
	tclsh sweep/int1.tcl $(SWEEP)

# each block's shortest bench once at the corner crossings, outside CI
CROSSING_JOBS ?= 2
CROSSING_CORNERS := slow_cold,slow_cold_low_rc,fast_hot_low_vdd,fast_hot_high_rc
CROSSING_BENCHES := loop1 loop2 supply startup $(if $(shell grep -s 'name = "latch"' signoff/jolcif.toml),latch)
crossings: netlist layout
	signoff sim crossings/jolcif.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j $(CROSSING_JOBS) --out $(BUILD)/crossings; status=$$?; \
	tclsh crossings/table.tcl $(BUILD)/crossings/spec/values.csv $(BUILD)/crossings/table.rst \
	  && exit $$status
