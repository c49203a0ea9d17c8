# JOLCIF build and checks

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := ota cmfb bias sc1 sc2 summer comparator clkgen
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))

.PHONY: all netlist test check run cpu clean
all: netlist

netlist: $(NETLISTS)

# netlist one leaf cell as a subcircuit
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# measurement tests
test:
	tclsh tests/all.tcl

# tests, then every configuration signed off
check: netlist test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# the modulator at typical: sine spectrum
run: netlist
	signoff sim signoff/jolcif.toml sine --corner typ

# CPU seconds per clock cycle of the whole modulator at typical
cpu: netlist
	signoff sim signoff/jolcif.toml cpu --corner typ

clean:
	rm -rf $(BUILD)
