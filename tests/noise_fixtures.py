"""Synthetic noise bench outputs"""

import math

KT300 = 1.380649e-23 * 300.0
CINT = 16e-12


def log_grid(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def integrator_spectrum(current_density, corner=0.0, cint=CINT, per_decade=200):
    """A lossy integrator fed by white current noise at vg."""
    freq = log_grid(0.1, 1e9, per_decade)
    onoise, inoise = [], []
    for f in freq:
        transfer = 1 / (2 * math.pi * cint * math.hypot(f, corner))
        inoise.append(current_density)
        onoise.append(current_density * transfer)
    return freq, onoise, inoise


def write_spectrum(path, freq, onoise, inoise):
    with open(path, "w") as handle:
        for f, o, i in zip(freq, onoise, inoise):
            handle.write(f" {f:.9e} {o:.9e} {f:.9e} {i:.9e}\n")


def write_op(path, rows):
    """Rows of vg, out and vcm, each after a scale column, as wrdata writes an operating point."""
    with open(path, "w") as handle:
        for vg, out, vcm in rows:
            handle.write(f" 1 {vg:.6e} 1 {out:.6e} 1 {vcm:.6e}\n")


def write_raw(path, freq, onoise, inoise, vectors):
    """An ASCII raw file as ngspice writes the noise1 plot, with extra vectors by name."""
    columns = [("frequency", freq), ("inoise_spectrum", inoise)]
    columns += list(vectors.items())
    columns.append(("onoise_spectrum", onoise))
    with open(path, "w") as handle:
        handle.write("Title: synthetic\nDate: today\nPlotname: Noise Spectral Density Curves\n")
        handle.write(f"Flags: real\nNo. Variables: {len(columns)}\nNo. Points: {len(freq)}\n")
        handle.write("Variables:\n")
        for number, (name, _) in enumerate(columns):
            handle.write(f"\t{number}\t{name}\tvoltage-density\n")
        handle.write("Values:\n")
        for point in range(len(freq)):
            handle.write(f" {point}\t{columns[0][1][point]:.15e}\n")
            for _, values in columns[1:]:
                handle.write(f"\t{values[point]:.15e}\n")
            handle.write("\n")


def scaled(values, factor):
    return [value * factor for value in values]
