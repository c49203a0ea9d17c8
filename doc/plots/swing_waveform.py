# First OTA waveform plot

import os
import sys

import numpy as np

import plotlib

PERIOD = 500e-9
START = 100e-9
FIRST = 50
COUNT = 300
SHOWN = 6

if len(sys.argv) != 3:
    plotlib.fail("usage: swing_waveform.py SWING_RAW PNG")
raw, png = sys.argv[1:]

vectors = plotlib.raw_vectors(raw, "tran")
time = plotlib.vector(vectors, "time", raw).real
i1 = (plotlib.vector(vectors, "v(xdut.i1p)", raw).real
      - plotlib.vector(vectors, "v(xdut.i1n)", raw).real) / plotlib.FULLSCALE

# find the cycle of the largest excursion
window = (time >= START + FIRST * PERIOD) & (time <= START + (FIRST + COUNT) * PERIOD)
if not window.any():
    plotlib.fail(f"raw file {raw}: the record ends before cycle {FIRST}")
peak_index = np.argmax(np.abs(np.where(window, i1, 0.0)))
peak_cycle = int((time[peak_index] - START) // PERIOD)
first_cycle = peak_cycle - SHOWN // 2
shown = (time >= START + first_cycle * PERIOD) & (time <= START + (first_cycle + SHOWN) * PERIOD)

fig, axes = plotlib.figure("First integrator output at its peak, typ "
                           "(int1 extracted, the rest schematic)")
origin = START + first_cycle * PERIOD

# shade phase 1 (CLK high)
for cycle in range(SHOWN):
    begin = (cycle * PERIOD) * 1e6
    axes.axvspan(begin, begin + 0.5 * PERIOD * 1e6, color="tab:gray", alpha=0.12,
                 label="phase 1 (CLK high)" if cycle == 0 else None)

axes.plot((time[shown] - origin) * 1e6, i1[shown], color="tab:blue",
          label="v(xdut.i1p) - v(xdut.i1n)")
axes.plot((time[peak_index] - origin) * 1e6, i1[peak_index], "o", color="tab:red",
          label=f"peak {abs(i1[peak_index]):.3f} FS")
for level in (0.5, -0.5):
    axes.axhline(level, color="tab:red", linestyle="--", linewidth=0.8,
                 label="limit 0.5 FS" if level > 0 else None)
axes.set_xlabel(f"time from the start of cycle {first_cycle} (us)")
axes.set_ylabel("differential output (FS = 0.9 V)")
axes.set_ylim(-0.6, 0.6)
axes.legend(fontsize=9, loc="lower left")

plotlib.save(fig, png, os.path.dirname(raw))
