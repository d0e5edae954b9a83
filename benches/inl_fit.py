#!/usr/bin/env python3
"""CTIA ramp linearity fit"""

import math
import os
import sys

LOW = 0.5
HIGH = 1.4
SWING = HIGH - LOW
SETTLE = 0.5e-6
MIN_SAMPLES = 50
MIN_SPAN = 0.8
RAMP_FILE = "inl_ramp.txt"


class RampError(Exception):
    pass


def read_ramp(path):
    """Return (time, out, rst) lists from a wrdata file of v(out) and v(rst_sw)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RampError(f"cannot read {path}: {error}")
    time, out, rst = [], [], []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise RampError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
        if len(fields) == 4:
            if abs(fields[0] - fields[2]) > 1e-15 + 1e-9 * abs(fields[0]):
                raise RampError(f"{path}:{number}: the two time columns disagree")
            row = (fields[0], fields[1], fields[3])
        elif len(fields) == 3:
            row = tuple(fields)
        else:
            raise RampError(f"{path}:{number}: {len(fields)} columns, expected 3 or 4")
        if not all(math.isfinite(value) for value in row):
            raise RampError(f"{path}:{number}: value is not finite")
        if time and row[0] <= time[-1]:
            raise RampError(f"{path}:{number}: time does not increase")
        time.append(row[0])
        out.append(row[1])
        rst.append(row[2])
    if len(time) < 2:
        raise RampError(f"{path}: no ramp in the file")
    return time, out, rst


def crossing(time, values, index, level):
    """Time at which values crosses level between samples index - 1 and index."""
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def reset_window(time, rst):
    """Times at which the reset opens and, if it does, closes again."""
    high, low = max(rst), min(rst)
    if high - low < 0.5:
        raise RampError("the reset gate never switches")
    half = (high + low) / 2
    opened = closed = None
    for index in range(1, len(time)):
        if opened is None and rst[index - 1] >= half > rst[index]:
            opened = crossing(time, rst, index, half)
        elif opened is not None and rst[index - 1] < half <= rst[index]:
            closed = crossing(time, rst, index, half)
            break
    if opened is None:
        raise RampError("the reset never opens")
    return opened, closed


def fit_line(xs, ys):
    """Least-squares line through the points, as (intercept, slope)."""
    count = len(xs)
    x_mean = sum(xs) / count
    y_mean = sum(ys) / count
    sxx = sum((x - x_mean) ** 2 for x in xs)
    sxy = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys))
    if sxx == 0:
        raise RampError("all samples at one time")
    slope = sxy / sxx
    return y_mean - slope * x_mean, slope


def analyse(time, out, rst):
    """Return a dict with inl_pct, ramp_us and the details of the fit."""
    opened, closed = reset_window(time, rst)
    end = closed if closed is not None else math.inf

    # keep settled samples inside the linear swing
    picked = [(t, v) for t, v in zip(time, out)
              if opened + SETTLE <= t < end and LOW <= v <= HIGH]
    if len(picked) < MIN_SAMPLES:
        raise RampError(f"{len(picked)} samples between {LOW} and {HIGH} V, "
                        f"fewer than {MIN_SAMPLES}")
    span = max(v for _, v in picked) - min(v for _, v in picked)
    if span < MIN_SPAN:
        raise RampError(f"the samples span {span:.3f} V of the {SWING:.1f} V swing")

    # find where the ramp reaches the top of the swing
    top = None
    for index in range(1, len(time)):
        if time[index] > opened and time[index] < end and out[index - 1] < HIGH <= out[index]:
            top = crossing(time, out, index, HIGH)
            break
    if top is None:
        raise RampError(f"the output never reaches {HIGH} V while the reset is open")

    # fit and take the worst residual
    xs = [t for t, _ in picked]
    ys = [v for _, v in picked]
    intercept, slope = fit_line(xs, ys)
    worst_time, worst = max(((t, v - (intercept + slope * t)) for t, v in picked),
                            key=lambda pair: abs(pair[1]))
    return {
        "opened": opened,
        "samples": len(picked),
        "low": min(ys),
        "high": max(ys),
        "slope": slope,
        "worst": worst,
        "worst_time": worst_time,
        "ramp_us": (top - opened) * 1e6,
        "inl_pct": abs(worst) / SWING * 100,
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 1
        path = os.path.join(folder, RAMP_FILE)
    print(f"reading {path}")
    try:
        time, out, rst = read_ramp(path)
        print(f"read {len(time)} samples from {time[0]*1e6:.3f} to {time[-1]*1e6:.3f} us")
        result = analyse(time, out, rst)
    except RampError as error:
        print(f"inl fit failed: {error}", file=sys.stderr)
        return 1
    print(f"reset opens at {result['opened']*1e6:.4f} us")
    print(f"fit over {result['samples']} samples from {result['low']:.4f} to "
          f"{result['high']:.4f} V, slope {result['slope']/1e3:.4f} V/ms")
    print(f"worst residual {result['worst']*1e3:+.4f} mV at {result['worst_time']*1e6:.3f} us")
    print(f"ramp_us = {result['ramp_us']:.4f}")
    print(f"inl_pct = {result['inl_pct']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
