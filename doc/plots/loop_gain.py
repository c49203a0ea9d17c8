# Integrator loop gain plot

import os
import sys

import numpy as np

import plotlib

if len(sys.argv) != 4:
    plotlib.fail("usage: loop_gain.py LOOP1_RAW LOOP2_RAW PNG")
raws = sys.argv[1:3]
png = sys.argv[3]

fig, (magnitude_axes, phase_axes) = plotlib.plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
fig.suptitle("Loop gain of each integrator with CLK held low, typ (int1 extracted, the rest schematic)",
             fontsize=11)

for raw, label, colour in zip(raws, ("int1", "int2"), ("tab:blue", "tab:orange")):
    vectors = plotlib.raw_vectors(raw, "ac")
    frequency = plotlib.vector(vectors, "frequency", raw).real
    gain_db = plotlib.vector(vectors, "tdb", raw).real
    phase_deg = plotlib.vector(vectors, "tph", raw).real

    # find the unity-gain frequency and phase margin
    crossing = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if crossing.size:
        k = crossing[0]
        fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        ugf = frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction
        margin = 180 + phase_deg[k] + fraction * (phase_deg[k + 1] - phase_deg[k])
        label += f" (UGF {ugf / 1e6:.2f} MHz, PM {margin:.1f} deg)"
    else:
        label += " (no 0 dB crossing)"

    magnitude_axes.semilogx(frequency, gain_db, color=colour, label=label)
    phase_axes.semilogx(frequency, phase_deg, color=colour)

magnitude_axes.axhline(0, color="black", linewidth=0.8)
magnitude_axes.set_ylabel("|T| (dB)")
magnitude_axes.legend(fontsize=9)
phase_axes.axhline(-180, color="black", linewidth=0.8)
phase_axes.set_ylabel("phase of T (deg)")
phase_axes.set_xlabel("frequency (Hz)")
for axes in (magnitude_axes, phase_axes):
    axes.grid(True, which="both", alpha=0.3)

plotlib.save(fig, png, " and ".join(os.path.dirname(raw) for raw in raws))
