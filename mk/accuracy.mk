# Integration settings judged on forced first-integrator steps, outside CI
# (make forced-steps-typ, or STEPS_SETTINGS and STEPS_JOBS to choose)

STEPS_OUT := $(BUILD)/steps
STEPS_SETTINGS ?= trap_tenth_5n gear_trtol2_5n gear_tenth_3n333 gear_trtol1_10n
STEPS_JOBS ?= 1
STEPS_TARGETS := $(addprefix forced-steps-,typ slow_cold fast_hot)

.PHONY: $(STEPS_TARGETS)

# swing run at the corner, for its header and netlist
$(STEPS_OUT)/signoff_%/.signoff: | netlist layout
	signoff sim signoff/jolcif.toml swing --corner $* --out $(STEPS_OUT)/signoff_$*

$(STEPS_TARGETS): forced-steps-%: $(STEPS_OUT)/signoff_%/.signoff
	tclsh benches/forced_steps.tcl -jobs $(STEPS_JOBS) $(STEPS_OUT)/signoff_$* $(STEPS_OUT)/$* $(STEPS_SETTINGS)
