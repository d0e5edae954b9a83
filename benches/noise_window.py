#!/usr/bin/env python3
"""Integrated noise of the reset integrator, weighted by the integration window."""

import math
import os
import sys

BOLTZMANN = 1.380649e-23
TINT = 20e-6
SWING = 0.9
HOLD_CAP_LOW = 0.89e-12
PIXEL_FILES = ("noise_80k.txt", "noise_100k.txt", "noise_120k.txt")
OP_FILE = "noise_op.txt"
OP_TOLERANCE = 1e-3
SERVO_SET = 0.45


class InputError(Exception):
    pass


def read_columns(path, count):
    """Read rows of floats; every line must hold the same number of columns."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise InputError(f"{path}:{number}: not a row of numbers")
            if len(values) != count:
                raise InputError(f"{path}:{number}: {len(values)} columns, expected {count}")
            if not all(math.isfinite(value) for value in values):
                raise InputError(f"{path}:{number}: value not finite")
            rows.append(values)
    if not rows:
        raise InputError(f"{path}: empty")
    return rows


def read_spectrum(path):
    """Frequency, output noise (V/rtHz) and input-referred current noise (A/rtHz) at vg."""
    rows = read_columns(path, 4)
    freq = [row[0] for row in rows]
    onoise = [row[1] for row in rows]
    inoise = [row[3] for row in rows]
    if len(freq) < 20:
        raise InputError(f"{path}: only {len(freq)} frequencies")
    for low, high in zip(freq, freq[1:]):
        if not high > low:
            raise InputError(f"{path}: frequencies not rising")
    if any(value <= 0 for value in onoise + inoise):
        raise InputError(f"{path}: noise density not positive")
    return freq, onoise, inoise


def windowed_cos_integral(f1, f2, s1, s2, omega):
    """Integral of s(f) cos(omega f) over [f1, f2], with s linear between its ends."""
    slope = (s2 - s1) / (f2 - f1)
    offset = s1 - slope * f1

    def primitive(f):
        return (offset + slope * f) * math.sin(omega * f) / omega + slope * math.cos(omega * f) / omega**2

    return primitive(f2) - primitive(f1)


def effective_cint(freq, onoise, inoise):
    """Integration capacitance from the transfer |H| = onoise/inoise, taken from 100 Hz to 10 kHz."""
    estimates = [1 / (2 * math.pi * f * (o / i)) for f, o, i in zip(freq, onoise, inoise) if 100 <= f <= 1e4]
    if len(estimates) < 3:
        raise InputError("no points between 100 Hz and 10 kHz for the integration capacitance")
    estimates.sort()
    return estimates[len(estimates) // 2]


def loop_corner(freq, onoise, inoise, cint):
    """Lowest frequency above which the loop integrates: |H| 2 pi f Cint reaches 1/sqrt(2)."""
    for f, o, i in zip(freq, onoise, inoise):
        if (o / i) * 2 * math.pi * f * cint >= 1 / math.sqrt(2):
            return f
    raise InputError("the transfer never reaches an integrator")


def window_variance(freq, onoise, inoise, tint=TINT):
    """Output variance of one window: .noise above the loop corner, referred current below it."""
    cint = effective_cint(freq, onoise, inoise)
    corner = loop_corner(freq, onoise, inoise, cint)
    omega = 2 * math.pi * tint
    variance = 0.0
    for k in range(len(freq) - 1):
        f1, f2 = freq[k], freq[k + 1]
        if f2 <= corner:
            # below the corner: a reset integrator still has its full gain
            s1 = inoise[k] ** 2 * (tint / cint) ** 2
            s2 = inoise[k + 1] ** 2 * (tint / cint) ** 2
            variance += 0.5 * (s1 + s2) * (f2 - f1)
        elif (f2 - f1) * tint < 0.05:
            # short against the window's ripple: the weighted density is smooth
            w1 = onoise[k] ** 2 * 4 * math.sin(math.pi * f1 * tint) ** 2
            w2 = onoise[k + 1] ** 2 * 4 * math.sin(math.pi * f2 * tint) ** 2
            variance += 0.5 * (w1 + w2) * (f2 - f1)
        else:
            # Integrate the ripple exactly, as 4 sin^2(pi f T) = 2 - 2 cos(2 pi f T), to avoid aliasing
            # it on a logarithmic grid.
            s1, s2 = onoise[k] ** 2, onoise[k + 1] ** 2
            variance += (s1 + s2) * (f2 - f1) - 2 * windowed_cos_integral(f1, f2, s1, s2, omega)
    return variance, cint, corner


def check_operating_point(path):
    """vg must sit within 1 mV of vcm, and out where the servo set it."""
    rows = read_columns(path, 6)
    for number, row in enumerate(rows, 1):
        vg, out, vcm = row[1], row[3], row[5]
        if abs(vg - vcm) > OP_TOLERANCE:
            raise InputError(f"operating point {number}: vg {vg:.4f} V is not within 1 mV of vcm {vcm:.4f} V")
        if abs(out - vg - SERVO_SET) > OP_TOLERANCE:
            raise InputError(f"operating point {number}: out - vg = {out - vg:.4f} V, set {SERVO_SET} V")
    return len(rows)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        print("noise_window: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    try:
        kelvin = float(temp) + 273.15
        points = check_operating_point(os.path.join(folder, OP_FILE))
        if points != len(PIXEL_FILES):
            raise InputError(f"{points} operating points for {len(PIXEL_FILES)} pixels")
        hold_variance = BOLTZMANN * kelvin / HOLD_CAP_LOW
        worst = None
        for name in PIXEL_FILES:
            freq, onoise, inoise = read_spectrum(os.path.join(folder, name))
            variance, cint, corner = window_variance(freq, onoise, inoise)
            sigma = math.sqrt(variance + hold_variance)
            print(f"{name}: window {math.sqrt(variance) * 1e6:.1f} uV, Cint {cint * 1e12:.2f} pF, "
                  f"loop corner {corner:.3g} Hz, with kT/C {sigma * 1e6:.1f} uV rms")
            if worst is None or sigma > worst:
                worst = sigma
    except InputError as error:
        print(f"noise_window: {error}", file=sys.stderr)
        return 1
    print(f"noise_uv = {worst * 1e6:.2f}")
    print(f"dr_db = {20 * math.log10(SWING / worst):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
