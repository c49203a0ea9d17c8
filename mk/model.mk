# Model sweeps at typ

MODEL_OUT := $(BUILD)/model
MODEL_TYP_PARAMS := $(MODEL_OUT)/typ/spec/model/typ/model_params.txt

.PHONY: model-amplitude model-sine

# model bench at typ, run only when its parameters are missing (netlist and
# layout are order-only, so their phony targets do not force a rerun)
$(MODEL_TYP_PARAMS): | netlist layout
	signoff sim signoff/jolcif.toml model --corner typ --out $(MODEL_OUT)/typ
	@test -s $@ || { echo "the model run at typ left no $@"; exit 1; }

model-amplitude: $(MODEL_TYP_PARAMS)
	tclsh benches/model_sweep.tcl amplitude $(MODEL_TYP_PARAMS) $(MODEL_OUT)

model-sine: $(MODEL_TYP_PARAMS)
	tclsh benches/model_sweep.tcl sine $(MODEL_TYP_PARAMS) $(MODEL_OUT) \
	  $(BUILD)/plots/sine/spec/sine/typ/sine.raw

# transient check of the noise referral at typ, outside CI
# (make model-noise-check NOISE_CAP=0.33n cuts the step cap)
NOISE_CAP ?= 1n
.PHONY: model-noise-check
model-noise-check: $(MODEL_TYP_PARAMS)
	tclsh benches/noise_check.tcl $(dir $(MODEL_TYP_PARAMS)) $(MODEL_OUT)/noise_check_$(NOISE_CAP) $(NOISE_CAP)
