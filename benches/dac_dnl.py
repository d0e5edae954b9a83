#!/usr/bin/env python3
"""DAC linearity from the current at every code"""

import math
import os
import sys

CODES = 256
FILE_NAME = "dac_codes.txt"

# An end-point LSB outside half to twice iref/128 means the reference or the bench failed.
LSB_RANGE = (0.5 * 1.5e-6 / 128, 2.0 * 1.5e-6 / 128)


class BadInput(Exception):
    pass


def read_currents(path):
    """The current at codes 0 to 255, from lines of 'code current'."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")
    if len(lines) != CODES:
        raise BadInput(f"{path} holds {len(lines)} codes, not {CODES}")
    currents = []
    for expected, words in enumerate(lines):
        if len(words) != 2:
            raise BadInput(f"line {expected + 1} of {path} has {len(words)} fields, not 2")
        try:
            code, current = float(words[0]), float(words[1])
        except ValueError:
            raise BadInput(f"line {expected + 1} of {path} is not two numbers: {' '.join(words)}")
        if code != expected:
            raise BadInput(f"line {expected + 1} of {path} is code {words[0]}, not {expected}")
        if not math.isfinite(current):
            raise BadInput(f"code {expected} of {path} has no finite current")
        currents.append(current)
    return currents


def linearity(currents):
    """End-point LSB, the DNL of each step from code k-1 to k, and the count of steps down."""
    if len(currents) != CODES:
        raise BadInput(f"{len(currents)} codes, not {CODES}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not LSB_RANGE[0] <= lsb <= LSB_RANGE[1]:
        raise BadInput(f"end-point LSB {lsb * 1e9:.4g} nA is outside {LSB_RANGE[0] * 1e9:.4g} to {LSB_RANGE[1] * 1e9:.4g} nA")
    steps = [after - before for before, after in zip(currents, currents[1:])]
    dnl = [step / lsb - 1 for step in steps]
    reversals = sum(step < 0 for step in steps)
    return lsb, dnl, reversals


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], FILE_NAME)
    else:
        print("dac_dnl: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        currents = read_currents(path)
        lsb, dnl, reversals = linearity(currents)
    except BadInput as error:
        print(f"dac_dnl: {error}", file=sys.stderr)
        return 1

    # Report the worst step and the one-unit current
    # unit_lsb is the bit-0 cell against the DAC's own LSB, free of the reference's spread.
    print(f"dac_dnl: read {len(currents)} codes from {path}")
    worst = max(range(len(dnl)), key=lambda index: abs(dnl[index]))
    print(f"dac_dnl: worst step is code {worst} to {worst + 1}, DNL {dnl[worst]:+.4f} LSB")
    print(f"dnl_lsb = {abs(dnl[worst]):.6g}")
    print(f"reversals = {reversals}")
    print(f"lsb_na = {lsb * 1e9:.6g}")
    print(f"unit_na = {(currents[1] - currents[0]) * 1e9:.6g}")
    print(f"unit_lsb = {(currents[1] - currents[0]) / lsb:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
