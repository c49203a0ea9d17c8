# Datasheet plots

PLOT_PYTHON := /usr/bin/python3
PLOT_RUNS := $(BUILD)/plots
MODEL_RESULTS := $(BUILD)/model
PLOTS := doc/swing_waveform.png doc/loop_gain.png doc/sine_spectrum.png \
  doc/model_spectrum.png doc/model_amplitude.png

SINE_RAW := $(PLOT_RUNS)/sine/spec/sine/typ/sine.raw
SWING_RAW := $(PLOT_RUNS)/swing/spec/swing/typ/swing.raw
LOOP1_RAW := $(PLOT_RUNS)/loop1/spec/loop1/typ/loopgain.raw
LOOP2_RAW := $(PLOT_RUNS)/loop2/spec/loop2/typ/loopgain.raw
MODEL_BITS := $(PLOT_RUNS)/model/spec/model/typ/model_bits.txt
AMPLITUDE_CSV := $(MODEL_RESULTS)/amplitude.csv

# The model's bitstream on the sine record is drawn over the transistor
# spectrum only when `make model-sine` has left them in build/model.
SINE_MODEL_BITS = $(firstword $(wildcard $(MODEL_RESULTS)/sine*bits*.txt))
SINE_MODEL_SEEDS = $(if $(SINE_MODEL_BITS),$(wildcard $(MODEL_RESULTS)/sine_seeds.csv))

.PHONY: plots plot-packages
plots: $(PLOTS)

# install matplotlib and numpy from Debian
plot-packages:
	@$(PLOT_PYTHON) -c 'import matplotlib, numpy' 2>/dev/null \
	  || apt-get install -y -qq python3-matplotlib python3-numpy \
	  || { apt-get update -qq && apt-get install -y -qq python3-matplotlib python3-numpy; }
	@$(PLOT_PYTHON) -c 'import matplotlib, numpy'

# run a missing bench at typ
plot_run = signoff sim signoff/jolcif.toml $(1) --corner typ --out $(PLOT_RUNS)/$(1) \
  && test -s $@ || { echo "the $(1) run left no $@"; exit 1; }

$(SINE_RAW):
	$(call plot_run,sine)

$(SWING_RAW):
	$(call plot_run,swing)

$(LOOP1_RAW):
	$(call plot_run,loop1)

$(LOOP2_RAW):
	$(call plot_run,loop2)

$(MODEL_BITS):
	$(call plot_run,model)

$(AMPLITUDE_CSV):
	$(MAKE) model-amplitude

# draw each plot
doc/swing_waveform.png: doc/plots/swing_waveform.py doc/plots/plotlib.py $(SWING_RAW) | plot-packages
	$(PLOT_PYTHON) doc/plots/swing_waveform.py $(SWING_RAW) $@

doc/loop_gain.png: doc/plots/loop_gain.py doc/plots/plotlib.py $(LOOP1_RAW) $(LOOP2_RAW) | plot-packages
	$(PLOT_PYTHON) doc/plots/loop_gain.py $(LOOP1_RAW) $(LOOP2_RAW) $@

doc/sine_spectrum.png: doc/plots/sine_spectrum.py doc/plots/plotlib.py $(SINE_RAW) \
  $(SINE_MODEL_BITS) $(SINE_MODEL_SEEDS) | plot-packages
	$(PLOT_PYTHON) doc/plots/sine_spectrum.py $(SINE_RAW) $@ $(SINE_MODEL_BITS) $(SINE_MODEL_SEEDS)

doc/model_spectrum.png: doc/plots/model_spectrum.py doc/plots/plotlib.py $(MODEL_BITS) | plot-packages
	$(PLOT_PYTHON) doc/plots/model_spectrum.py $(MODEL_BITS) $@

doc/model_amplitude.png: doc/plots/model_amplitude.py doc/plots/plotlib.py $(AMPLITUDE_CSV) | plot-packages
	$(PLOT_PYTHON) doc/plots/model_amplitude.py $(AMPLITUDE_CSV) $@
