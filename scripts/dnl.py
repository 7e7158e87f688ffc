#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# dnl.py   DAC differential nonlinearity from the code sweep
# -----------------------------------------------------------------------------
"""Reads idac_codes.txt (code and output current per line, then the half-step
line) from $SIGNOFF_DIR or the given path, and prints dnl_lsb, the largest
|DNL| over the 64 codes, and half_lsb, the half-step unit in LSB."""

import math
import os
import sys

CODES = 64


def read_sweep(path):
    currents = {}
    half = None
    with open(path) as sweep:
        for number, line in enumerate(sweep, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: expected 'code current', got {line.strip()!r}")
            value = float(words[1])
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: current is not finite")
            if words[0] == "half":
                half = value
            else:
                code = int(words[0])
                if code in currents or not 0 <= code < CODES:
                    raise ValueError(f"{path}:{number}: code {code} repeated or out of range")
                currents[code] = value
    if sorted(currents) != list(range(CODES)):
        raise ValueError(f"{path}: {CODES - len(currents)} of {CODES} codes missing")
    if half is None:
        raise ValueError(f"{path}: half-step line missing")
    return [currents[code] for code in range(CODES)], half


def linearity(currents, half):
    # end-point LSB, so gain error does not count as DNL
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if lsb <= 0:
        raise ValueError("DAC output does not rise with code")
    dnl = [(upper - lower) / lsb - 1 for lower, upper in zip(currents, currents[1:])]
    return max(abs(step) for step in dnl), (half - currents[0]) / lsb


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], "idac_codes.txt")
    dnl, half = linearity(*read_sweep(path))
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"half_lsb = {half:.4f}")


if __name__ == "__main__":
    main(sys.argv)
