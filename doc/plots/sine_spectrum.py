# Transistor sine spectrum plot

import os
import sys

import numpy as np

import plotlib

PERIOD = 500e-9
START = 100e-9
SETTLE = 64
COUNT = 1024
SIGNAL_BIN = 2

if len(sys.argv) not in (3, 4, 5):
    plotlib.fail("usage: sine_spectrum.py SINE_RAW PNG [MODEL_BITS [MODEL_SEEDS_CSV]]")
raw, png = sys.argv[1:3]
model_bits = sys.argv[3] if len(sys.argv) >= 4 else None
model_seeds = sys.argv[4] if len(sys.argv) == 5 else None

# sample DOUT at each CLK rising edge
vectors = plotlib.raw_vectors(raw, "tran")
time = plotlib.vector(vectors, "time", raw).real
dout = plotlib.vector(vectors, "v(dout)", raw).real
instants = START + (SETTLE + np.arange(COUNT) + 1) * PERIOD
bits = plotlib.sample_bits(time, dout, instants, dout.max() / 2.0)

frequency, level = plotlib.spectrum_dbfs(bits)
sndr = plotlib.inband_sndr(bits, SIGNAL_BIN)

fig, axes = plotlib.figure("Spectrum of DOUT, -3 dBFS at 3.9 kHz, 1024 points, Hann window, typ")
shown = slice(1, None)

# draw the model first, so that the transistors stay on top
sources = os.path.dirname(raw)
if model_bits:
    model = plotlib.read_bits(model_bits)
    if model.size < COUNT:
        plotlib.fail(f"bit file {model_bits}: {model.size} bits, the record needs {COUNT}")
    model = model[-COUNT:]
    model_frequency, model_level = plotlib.spectrum_dbfs(model)
    label = f"model, SNDR {plotlib.inband_sndr(model, SIGNAL_BIN):.2f} dB"
    sources += f" and {model_bits}"

    # add the spread over the noise seeds
    if model_seeds:
        seeds = plotlib.read_column(model_seeds, "sndr")
        label += f" ({seeds.size} seeds: {seeds.min():.1f} to {seeds.max():.1f} dB)"
        sources += f" and {model_seeds}"
    axes.semilogx(model_frequency[shown], model_level[shown], color="tab:orange", linewidth=0.8,
                  label=label)

axes.semilogx(frequency[shown], level[shown], color="tab:blue", linewidth=1.0,
              label=f"transistors (int1 extracted, the rest schematic), SNDR {sndr:.2f} dB")
axes.axvline(plotlib.BAND_HZ, color="black", linestyle="--", linewidth=0.8,
             label="band edge 16 kHz")
axes.set_xlabel("frequency (Hz)")
axes.set_ylabel("level (dBFS)")
axes.set_ylim(-120, 10)
axes.legend(fontsize=9, loc="lower right")

plotlib.save(fig, png, sources)
