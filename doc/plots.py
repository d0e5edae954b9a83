#!/usr/bin/env python3
"""Datasheet plots from runs of signoff sim"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import inl_fit  # noqa: E402
import noise_window  # noqa: E402

COLUMN_RUNS = ROOT / "build/signoff/pitskim.sim.column/spec/column"
DAC_RUNS = ROOT / "build/signoff/pitskim.sim.dac/spec/dac"
PIXELS = (80000, 100000, 120000)
NOISE_CORNER = "fast"
LOOP_CASES = (
    ("int_low", "integrating, out 0.5 V"),
    ("int_high", "integrating, out 1.4 V"),
    ("reset", "reset"),
)
BLOCK_LABELS = {
    "opamp": "op-amp",
    "dac_fixed": "DAC fixed source",
    "pixel": "pixel and blind",
    "bias": "column bias",
    "ktc": "kT/C",
    "dac_cells": "DAC cells",
    "iref": "iref diode",
    "other": "other",
}
MIN_LOOP_POINTS = 20
SWEEP_RUNS = ROOT / "build/sweeps"
SWEEP_CORNERS = ("tt", "slow", "fast")
SWEEP_LIMIT_MV = 32

# pyplot, loaded by main
plt = None


def run_folder(bench, corner):
    folder = ROOT / f"build/signoff/pitskim.sim.{bench}/spec/{bench}/{corner}"
    if not folder.is_dir():
        raise ValueError(f"no {bench} run at {corner} in {folder.relative_to(ROOT)}; "
                         f"run signoff sim signoff/pitskim.toml {bench} --corner {corner} first")
    return folder


def ramp_residual(time, out, rst):
    """Samples of the inl fit with their residual from its line, in % of the swing, and the fit's result."""
    result = inl_fit.analyse(time, out, rst)
    opened, closed = inl_fit.reset_window(time, rst)
    end = closed if closed is not None else math.inf

    # Pick the samples exactly as the fit does
    picked = [(t, v) for t, v in zip(time, out)
              if opened + inl_fit.SETTLE <= t < end and inl_fit.LOW <= v <= inl_fit.HIGH]
    intercept, slope = inl_fit.fit_line([t for t, _ in picked], [v for _, v in picked])
    residual = [(v - intercept - slope * t) / inl_fit.SWING * 100 for t, v in picked]
    worst = max(abs(value) for value in residual)
    if abs(worst - result["inl_pct"]) > 1e-9 * max(1.0, worst):
        raise ValueError(f"residual {worst:.6f} % disagrees with the fit's {result['inl_pct']:.6f} %")
    return [v for _, v in picked], residual, result


def weighted_noise(freq, onoise, inoise, tint=noise_window.TINT):
    """Window-weighted output density (V/rtHz) at each frequency and the rms (V) accumulated up to it."""
    if not (len(freq) == len(onoise) == len(inoise)) or len(freq) < 2:
        raise ValueError("noise spectrum columns of unequal or too short length")
    weights, _, _ = noise_window.window_weights(freq, onoise, inoise, tint)
    density, cumulative, variance = [], [], 0.0
    for k, (weight, value) in enumerate(zip(weights, onoise)):
        # Each point stands for half the interval on either side, as in the trapezoid weights
        share = (freq[min(k + 1, len(freq) - 1)] - freq[max(k - 1, 0)]) / 2
        density.append(math.sqrt(weight / share) * value)
        variance += weight * value**2
        cumulative.append(math.sqrt(variance))
    return density, cumulative


def worst_pixel(spectra):
    """Name of the spectrum with the largest window variance; the first one wins a tie."""
    if not spectra:
        raise ValueError("no noise spectra")
    worst_name, worst = None, None
    for name, (freq, onoise, inoise) in spectra.items():
        variance, _, _ = noise_window.window_variance(freq, onoise, inoise)
        if worst is None or variance > worst:
            worst_name, worst = name, variance
    return worst_name


def run_temperature(deck):
    """Temperature in C set by a run's deck."""
    found = re.search(r"^\.temp\s+(\S+)", Path(deck).read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ValueError(f"{deck}: no .temp line")
    return float(found.group(1))


def read_loop_gain(path):
    """Frequency, magnitude and phase in degrees of a loop gain written by the stability bench."""
    freq, magnitude, phase = [], [], []
    for fields in read_rows(Path(path), 4):
        if abs(fields[0] - fields[2]) > 1e-9 * abs(fields[0]):
            raise ValueError(f"{path}: the two frequency columns disagree at {fields[0]:g} Hz")
        if not all(math.isfinite(value) for value in fields) or fields[1] <= 0:
            raise ValueError(f"{path}: magnitude not positive and finite at {fields[0]:g} Hz")
        if freq and fields[0] <= freq[-1]:
            raise ValueError(f"{path}: frequencies not rising at {fields[0]:g} Hz")
        freq.append(fields[0])
        magnitude.append(fields[1])
        phase.append(fields[3])
    if len(freq) < MIN_LOOP_POINTS:
        raise ValueError(f"{path}: {len(freq)} frequencies, fewer than {MIN_LOOP_POINTS}")
    return freq, magnitude, phase


def loop_margin(freq, magnitude, phase):
    """Unity-gain frequency, phase there and phase margin, at the last fall through 1 as the bench measures."""
    for k in range(len(freq) - 1, 0, -1):
        if magnitude[k - 1] >= 1 > magnitude[k]:
            fraction = (1 - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
            ugf = freq[k - 1] + fraction * (freq[k] - freq[k - 1])
            phase_u = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
            margin = 180 + phase_u
            while margin > 180:
                margin -= 360
            while margin <= -180:
                margin += 360
            return ugf, phase_u, margin
    raise ValueError("the loop gain never falls through 1")


def least_margin(margins):
    """Name of the case with the smallest phase margin."""
    if not margins:
        raise ValueError("no loop gain cases")
    return min(margins, key=margins.get)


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
    figure.suptitle("Calibration of three pixels, extracted cells, tt (signoff sim column)", fontsize=10)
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
    axis.set_title(f"DAC DNL, {len(samples)} mismatch samples, extracted DAC, tt (signoff sim dac)", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/dac_dnl_tt.png", dpi=90)


def plot_inl():
    folder = run_folder("inl", "tt")
    time, out, rst = inl_fit.read_ramp(folder / inl_fit.RAMP_FILE)
    levels, residual, result = ramp_residual(time, out, rst)
    print(f"plots: inl fit over {result['samples']} samples, inl_pct = {result['inl_pct']:.5f}")

    # Draw the residual and mark its worst point
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(levels, residual, linewidth=0.8)
    axis.axhline(0, color="black", linewidth=0.5)
    worst = max(range(len(residual)), key=lambda k: abs(residual[k]))
    axis.plot(levels[worst], residual[worst], "o", color="tab:red", markersize=4)
    axis.annotate(f"INL {result['inl_pct']:.4f} %", (levels[worst], residual[worst]),
                  textcoords="offset points", xytext=(8, 0), fontsize=8, va="center")
    axis.set_xlabel("CTIA output (V)")
    axis.set_ylabel("residual (% of 0.9 V)")
    axis.set_title("CTIA ramp residual from its line, extracted cells, tt (signoff sim inl)", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/inl_residual_tt.png", dpi=90)
    plt.close(figure)


def plot_noise():
    # Read the run's three pixels and keep the noisiest
    folder = run_folder("noise", NOISE_CORNER)
    noise_window.check_operating_point(folder / noise_window.OP_FILE)
    spectra = {name: noise_window.read_spectrum(folder / name) for name in noise_window.PIXEL_FILES}
    worst = worst_pixel(spectra)
    freq, onoise, inoise = spectra[worst]
    density, cumulative = weighted_noise(freq, onoise, inoise)

    # Split the worst pixel by block, with the hold capacitor's kT/C as the noise bench adds it
    kelvin = run_temperature(folder / "run.sp") + 273.15
    budget = noise_window.noise_budget(noise_window.read_raw(folder / worst.replace(".txt", ".raw")))
    budget[noise_window.KTC_BLOCK] = noise_window.BOLTZMANN * kelvin / noise_window.HOLD_CAP_LOW
    total = sum(budget.values())
    noise_window.print_budget(worst, budget, total)
    unknown = set(budget) - set(BLOCK_LABELS)
    if unknown:
        raise ValueError(f"no label for budget blocks {', '.join(sorted(unknown))}")

    # Draw the weighted spectrum with its running rms, then the budget
    figure, (density_axis, budget_axis) = plt.subplots(1, 2, figsize=(9.6, 3.6))
    density_axis.loglog(freq, [value * 1e6 for value in density], linewidth=0.8, color="tab:blue")
    density_axis.set_xlabel("frequency (Hz)")
    density_axis.set_ylabel("weighted density (uV/rtHz)", color="tab:blue")
    cumulative_axis = density_axis.twinx()
    cumulative_axis.semilogx(freq, [value * 1e6 for value in cumulative], linewidth=0.8, color="tab:red")
    cumulative_axis.set_ylabel("cumulative (uV rms)", color="tab:red")
    cumulative_axis.set_ylim(bottom=0)
    pixel = worst.removeprefix("noise_").removesuffix("k.txt")
    density_axis.set_title(f"{pixel} kOhm pixel, window only, {cumulative[-1] * 1e6:.1f} uV rms", fontsize=9)

    ranked = sorted(budget, key=budget.get)
    budget_axis.barh([BLOCK_LABELS[block] for block in ranked],
                     [math.sqrt(budget[block]) * 1e6 for block in ranked], color="tab:blue")
    budget_axis.set_xlabel("uV rms")
    budget_axis.set_title(f"budget by block, total {math.sqrt(total) * 1e6:.1f} uV rms", fontsize=9)
    budget_axis.tick_params(axis="y", labelsize=8)
    figure.suptitle(f"Held output noise in a 20 us window, extracted cells, {NOISE_CORNER} "
                    f"(signoff sim noise)", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / f"doc/noise_{NOISE_CORNER}.png", dpi=90)
    plt.close(figure)


def plot_loop_gain():
    folder = run_folder("stability", "tt")
    curves = {case: read_loop_gain(folder / f"loop_gain_{case}.txt") for case, _ in LOOP_CASES}
    margins = {case: loop_margin(*curve) for case, curve in curves.items()}
    for case, (ugf, _, margin) in margins.items():
        print(f"plots: loop gain {case}, ugf {ugf / 1e6:.4f} MHz, pm {margin:.3f} deg")
    least = least_margin({case: found[2] for case, found in margins.items()})

    # Draw each case and mark its unity-gain point and margin
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for (case, label), color in zip(LOOP_CASES, ("tab:blue", "tab:orange", "tab:green")):
        freq, magnitude, phase = curves[case]
        ugf, phase_u, margin = margins[case]
        magnitude_axis.semilogx(freq, [20 * math.log10(value) for value in magnitude],
                                linewidth=0.8, color=color, label=f"{label}, pm {margin:.1f} deg")
        magnitude_axis.plot(ugf, 0, "o", color=color, markersize=4)
        phase_axis.semilogx(freq, phase, linewidth=0.8, color=color)
        phase_axis.plot(ugf, phase_u, "o", color=color, markersize=4)
        phase_axis.vlines(ugf, phase_u - margin, phase_u, color=color, linewidth=1.5)
    magnitude_axis.axhline(0, color="black", linewidth=0.5)
    magnitude_axis.set_ylabel("loop gain (dB)")
    magnitude_axis.legend(loc="upper right", fontsize=8)
    phase_axis.axhline(-180, color="black", linestyle="--", linewidth=0.6)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    figure.suptitle(f"CTIA loop gain, extracted cells, tt (signoff sim stability), "
                    f"least margin {margins[least][2]:.1f} deg ({least})", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/loop_gain_tt.png", dpi=90)
    plt.close(figure)


def sweep_summary(rows):
    """Worst error by magnitude, code range and unfinished searches of a sweep's rows."""
    if not rows:
        raise ValueError("a sweep with no pixel")
    errors = [row[3] for row in rows]
    codes = [int(row[1]) for row in rows]
    return {
        "worst_mv": max(errors, key=abs),
        "code_low": min(codes),
        "code_high": max(codes),
        "unfinished": sum(1 for row in rows if row[2] < 0.5),
    }


def read_sweeps():
    """Sweep rows by run: each corner's, then each mismatch sample's at tt."""
    runs = {}
    for corner in SWEEP_CORNERS:
        runs[corner] = SWEEP_RUNS / corner / "spec/model_sweep" / corner / "sweep.txt"
    samples = sorted((SWEEP_RUNS / "mismatch/spec/model_sweep").glob("tt_sample_*/sweep.txt"),
                     key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not samples:
        raise ValueError(f"no mismatch sweeps under {SWEEP_RUNS.relative_to(ROOT)}; run make model-sweeps first")
    for path in samples:
        runs[path.parent.name.replace("tt_sample_", "tt, sample ")] = path
    for name, path in runs.items():
        if not path.is_file():
            raise ValueError(f"no sweep for {name} at {path.relative_to(ROOT)}; run make model-sweeps first")
    return {name: read_rows(path, 4) for name, path in runs.items()}


def plot_model_sweep():
    sweeps = read_sweeps()
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for name, rows in sweeps.items():
        pixels = [row[0] / 1e3 for row in rows]
        errors = [row[3] for row in rows]
        if name in SWEEP_CORNERS:
            axis.plot(pixels, errors, ".", markersize=2.5, label=name, zorder=3)
        else:
            axis.plot(pixels, errors, ".", markersize=1, color="grey", alpha=0.5, zorder=2)
    axis.axhline(SWEEP_LIMIT_MV, color="black", linestyle="--", linewidth=0.6)
    axis.axhline(-SWEEP_LIMIT_MV, color="black", linestyle="--", linewidth=0.6)
    axis.set_xlabel("pixel (kOhm)")
    axis.set_ylabel("held - vref (mV)")
    axis.legend(loc="upper right", fontsize=8, title="grey: tt mismatch", title_fontsize=7, markerscale=4)
    axis.set_title("Model calibration of 401 pixels (make model-sweeps)", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/model_sweep.png", dpi=90)

    # Tabulate every run, misses too
    lines = [".. Generated by doc/plots.py from the runs of make model-sweeps", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Run", "     - Worst error (mV)", "     - Codes", "     - Unfinished searches"]
    for name, rows in sweeps.items():
        summary = sweep_summary(rows)
        lines += [f"   * - {name}", f"     - {summary['worst_mv']:.1f}",
                  f"     - {summary['code_low']} to {summary['code_high']}", f"     - {summary['unfinished']}"]
    (ROOT / "doc/model_sweeps.rst").write_text("\n".join(lines) + "\n")


PLOTS = {
    "calibration": (plot_search, "doc/calibration_tt.png"),
    "dac": (plot_dnl, "doc/dac_dnl_tt.png"),
    "inl": (plot_inl, "doc/inl_residual_tt.png"),
    "noise": (plot_noise, f"doc/noise_{NOISE_CORNER}.png"),
    "loop_gain": (plot_loop_gain, "doc/loop_gain_tt.png"),
    "model_sweep": (plot_model_sweep, "doc/model_sweep.png"),
}


def main(names):
    global plt
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        print(f"plots: no plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}", file=sys.stderr)
        return 2

    # Load matplotlib only here, so that the tests of the measurements run without it
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("plots: matplotlib is missing (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1

    for name in names or PLOTS:
        plot, output = PLOTS[name]
        try:
            plot()
        except (OSError, ValueError, inl_fit.RampError, noise_window.InputError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
        print(f"plots: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
