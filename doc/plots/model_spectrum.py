# Model spectrum plot

import os
import sys

import plotlib

COUNT = 8192
SIGNAL_BIN = 19

if len(sys.argv) != 3:
    plotlib.fail("usage: model_spectrum.py MODEL_BITS PNG")
bits_file, png = sys.argv[1:]

# Take the last 8192 bits, because a bits file may carry the settling
# cycles ahead of the record.
bits = plotlib.read_bits(bits_file)
if bits.size < COUNT:
    plotlib.fail(f"bit file {bits_file}: {bits.size} bits, the record needs {COUNT}")
bits = bits[-COUNT:]

frequency, level = plotlib.spectrum_dbfs(bits)
sndr = plotlib.inband_sndr(bits, SIGNAL_BIN)

fig, axes = plotlib.figure("Model spectrum, -3 dBFS at 4.6 kHz, 8192 points, Hann window, "
                           "blocks characterised at typ")
axes.semilogx(frequency[1:], level[1:], color="tab:orange", linewidth=0.8,
              label=f"model, SNDR {sndr:.1f} dB")
axes.axvline(plotlib.BAND_HZ, color="black", linestyle="--", linewidth=0.8,
             label="band edge 16 kHz")
axes.set_xlabel("frequency (Hz)")
axes.set_ylabel("level (dBFS)")
axes.set_ylim(-140, 10)
axes.legend(fontsize=9, loc="lower right")

plotlib.save(fig, png, os.path.dirname(bits_file) or bits_file)
