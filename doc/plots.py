#!/usr/bin/env python3
"""Datasheet plots from the column and dac runs of signoff sim"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMN_RUNS = ROOT / "build/signoff/pitskim.sim.column/spec/column"
DAC_RUNS = ROOT / "build/signoff/pitskim.sim.dac/spec/dac"
PIXELS = (80000, 100000, 120000)


def read_rows(path, width):
    rows = [[float(field) for field in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != width for row in rows):
        raise ValueError(f"{path}: expected rows of {width} numbers")
    return rows


def plot_search():
    figure, (held_axis, code_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for pixel in PIXELS:
        rows = read_rows(COLUMN_RUNS / f"tt_rbolo_{pixel}" / "column_wave.txt", 6)
        time_us = [row[0] * 1e6 for row in rows]
        label = f"{pixel // 1000} kOhm"
        held_axis.plot(time_us, [row[1] for row in rows], linewidth=0.8, label=label)
        code_axis.step(time_us, [row[5] for row in rows], where="post", linewidth=0.8, label=label)
    held_axis.axhline(0.95, color="black", linestyle="--", linewidth=0.6)
    held_axis.set_ylabel("held (V)")
    held_axis.legend(loc="upper left", fontsize=8)
    code_axis.set_ylabel("code")
    code_axis.set_xlabel("time (us)")
    figure.suptitle("Calibration of three pixels, extracted core, tt (signoff sim column)", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/calibration_tt.png", dpi=90)


def plot_dnl():
    samples = sorted(DAC_RUNS.glob("tt_sample_*/dac_codes.txt"))
    if len(samples) < 2:
        raise ValueError(f"no mismatch samples under {DAC_RUNS}")
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for path in samples:
        currents = [row[1] for row in read_rows(path, 2)]
        lsb = (currents[-1] - currents[0]) / 255
        dnl = [(after - before) / lsb - 1 for before, after in zip(currents, currents[1:])]
        axis.plot(range(1, 256), dnl, linewidth=0.5, color="tab:blue", alpha=0.4)
    axis.axhline(0.75, color="black", linestyle="--", linewidth=0.6)
    axis.axhline(-0.75, color="black", linestyle="--", linewidth=0.6)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title(f"DAC DNL, {len(samples)} mismatch samples, schematic, tt (signoff sim dac)", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/dac_dnl_tt.png", dpi=90)


def main():
    try:
        plot_search()
        plot_dnl()
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print("plots: wrote doc/calibration_tt.png and doc/dac_dnl_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
