# Model SNDR against amplitude plot

import sys

import numpy as np

import plotlib

if len(sys.argv) != 3:
    plotlib.fail("usage: model_amplitude.py AMPLITUDE_CSV PNG")
table, png = sys.argv[1:]

amplitude = plotlib.read_column(table, "amplitude")
sndr = plotlib.read_column(table, "sndr")
if amplitude.size < 2:
    plotlib.fail(f"table {table}: needs at least two amplitudes")
order = np.argsort(amplitude)
amplitude, sndr = amplitude[order], sndr[order]

fig, axes = plotlib.figure("Model SNDR against input amplitude, 16 kHz band, "
                           "blocks characterised at typ")
axes.plot(amplitude, sndr, "o-", color="tab:orange", markersize=4, label="model")
best = np.argmax(sndr)
axes.plot(amplitude[best], sndr[best], "s", color="tab:red",
          label=f"peak {sndr[best]:.1f} dB at {amplitude[best]:.1f} dBFS")
axes.plot(-3, 56, "v", color="black", label="specification: 56 dB at -3 dBFS")
axes.set_xlabel("input amplitude (dBFS)")
axes.set_ylabel("in-band SNDR (dB)")
axes.set_xlim(-62, 2)
axes.legend(fontsize=9, loc="upper left")

plotlib.save(fig, png, table)
