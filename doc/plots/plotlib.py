# Plot helpers

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FULLSCALE = 0.9
CLOCK_HZ = 2e6
BAND_HZ = 16e3


def fail(message):
    sys.exit(f"{os.path.basename(sys.argv[0])}: {message}")


def read_raw(path):
    """Return the plots of an ngspice raw file as a list of dicts with the
    keys plotname, complex and vectors (name -> numpy array)."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        fail(f"raw file {path}: {error.strerror}")

    plots = []
    offset = 0
    while offset < len(data):
        # skip blank lines between plots
        if data[offset:offset + 1] in (b"\n", b"\r", b" "):
            offset += 1
            continue
        plot, offset = read_plot(path, data, offset)
        plots.append(plot)
    if not plots:
        fail(f"raw file {path}: no plot in the file")
    return plots


def read_plot(path, data, offset):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            fail(f"raw file {path}: header ends before the data")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, colon, value = line.partition(":")
        if not colon:
            fail(f"raw file {path}: unreadable header line {line[:60]!r}")
        key = key.strip()
        if key in ("Binary", "Values"):
            break
        if key == "Variables":
            count = int(header.get("No. Variables", "0"))
            for index in range(count):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3 or fields[0] != str(index):
                    fail(f"raw file {path}: unreadable variable line {index + 1} of {count}")
                names.append(fields[1])
        else:
            header[key] = value.strip()

    # check the fields the data depends on
    for field in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if field not in header:
            fail(f"raw file {path}: header has no {field!r} line")
    count = int(header["No. Variables"])
    points = int(header["No. Points"])
    if len(names) != count or count < 1:
        fail(f"raw file {path}: header has no variable list")
    flags = header["Flags"].split()
    if "complex" in flags:
        width = 2
    elif "real" in flags:
        width = 1
    else:
        fail(f"raw file {path}: unknown flags {header['Flags']!r}")

    # read the data section
    if key == "Binary":
        size = 8 * width * count * points
        if len(data) - offset < size:
            found = (len(data) - offset) // (8 * width * count)
            fail(f"raw file {path}: truncated data, {found} of {points} points")
        flat = np.frombuffer(data, dtype="<f8", count=size // 8, offset=offset)
        offset += size
    else:
        flat, offset = read_values(path, data, offset, count, points, width)
    table = flat.reshape(points, count, width)
    if width == 2:
        table = table[:, :, 0] + 1j * table[:, :, 1]
    else:
        table = table[:, :, 0]
    vectors = {name.lower(): table[:, index] for index, name in enumerate(names)}
    return {"plotname": header["Plotname"], "complex": width == 2, "vectors": vectors}, offset


def read_values(path, data, offset, count, points, width):
    values = []
    for point in range(points):
        for index in range(count):
            # skip the blank line between points
            while True:
                end = data.find(b"\n", offset)
                if end < 0:
                    end = len(data)
                if offset >= len(data):
                    fail(f"raw file {path}: truncated data, {point} of {points} points")
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if fields:
                    break
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    fail(f"raw file {path}: point {point} is missing its index")
                fields = fields[1:]
            parts = fields[0].split(",")
            try:
                if len(parts) != width:
                    raise ValueError
                values.extend(float(part) for part in parts)
            except ValueError:
                fail(f"raw file {path}: bad value {fields[0]!r} at point {point}")
    return np.array(values), offset


def raw_vectors(path, pattern=""):
    for plot in read_raw(path):
        if pattern.lower() in plot["plotname"].lower():
            return plot["vectors"]
    fail(f"raw file {path}: no plot named {pattern!r}")


def vector(vectors, name, path):
    if name not in vectors:
        fail(f"raw file {path}: no vector {name}")
    return vectors[name]


def sample_bits(time, level, instants, threshold):
    """Read a logic waveform as +1/-1 at each instant."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        fail("bit instants lie outside the record")
    values = np.interp(instants, time, level)
    undecided = (values > 0.4 * threshold) & (values < 1.6 * threshold)
    if undecided.any():
        fail(f"level {values[undecided][0]:.3f} V is not a logic level")
    return np.where(values >= threshold, 1.0, -1.0)


def read_bits(path):
    """Read a bitstream of one value a line, 1/0 or +1/-1."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        fail(f"bit file {path}: {error.strerror}")
    try:
        values = np.array([float(word) for word in words])
    except ValueError:
        fail(f"bit file {path}: a line is not a number")
    if values.size == 0:
        fail(f"bit file {path}: no bits")
    if np.all(np.isin(values, (0.0, 1.0))):
        values = 2.0 * values - 1.0
    if not np.all(np.isin(values, (-1.0, 1.0))):
        fail(f"bit file {path}: values other than 1/0 or +1/-1")
    return values


def read_table(path):
    """Read a CSV file with a header line into a dict of column name -> array."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(line for line in handle if line.strip() and not line.startswith("#")))
    except OSError as error:
        fail(f"table {path}: {error.strerror}")
    if len(rows) < 2:
        fail(f"table {path}: needs a header and at least one row")
    names = [name.strip().lower() for name in rows[0]]
    if any(len(row) != len(names) for row in rows[1:]):
        fail(f"table {path}: a row has a missing or extra value")
    try:
        columns = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        fail(f"table {path}: a row has a non-numeric value")
    return {name: columns[:, index] for index, name in enumerate(names)}


def read_column(path, word):
    """Return the one column of a CSV table whose name contains a word."""
    table = read_table(path)
    found = [name for name in table if word in name]
    if len(found) != 1:
        fail(f"table {path}: no single column named like {word!r} in {list(table)}")
    return table[found[0]]


def spectrum_dbfs(bits):
    """Hann-windowed spectrum of a +1/-1 record, 0 dBFS for a full-scale sine."""
    count = bits.size
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    mean = np.sum(window * bits) / np.sum(window)
    magnitude = np.abs(np.fft.rfft(window * (bits - mean)))
    reference = np.sum(window) / 2.0
    frequency = np.arange(magnitude.size) * CLOCK_HZ / count
    return frequency, 20.0 * np.log10(np.maximum(magnitude / reference, 1e-12))


def inband_sndr(bits, signal_bin):
    """In-band SNDR in dB as the project measures it, the three signal bins apart."""
    count = bits.size
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    mean = np.sum(window * bits) / np.sum(window)
    band = int(np.floor(BAND_HZ / CLOCK_HZ * count))
    power = np.abs(np.fft.fft(window * (bits - mean)))[:band + 1] ** 2
    distance = np.abs(np.arange(band + 1) - signal_bin)
    signal = power[distance <= 1].sum()
    noise = power[distance > 1].sum()
    return 10.0 * np.log10(signal / noise)


def figure(title):
    fig, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.set_title(title, fontsize=11)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, png, source):
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)
    name = os.path.splitext(os.path.basename(png))[0]
    print(f"{name}: read {source}")
    print(f"{name}: wrote {png} ({os.path.getsize(png)} bytes)")
