#!/usr/bin/env python3
"""DNL and INL of shaft-trip's 6-bit test DAC from the dac bench's 64 code voltages.

Input: dac_codes.txt in $SIGNOFF_DIR (or the path given as the first argument), 64 lines
"code value", codes 0..63 in order, value = injected differential voltage in microvolts (the
half difference of V(inp) - V(inn) between the two chop states). Blank lines and lines that
start with * or # are comments.

End-point line: LSB = (v63 - v0) / 63.  DNL(k) = (v(k) - v(k-1)) / LSB - 1, k = 1..63.
INL(k) = (v(k) - v0) / LSB - k, k = 0..63 (zero at both ends).
Prints (one "name = number" line each):
  dnl_lsb      max |DNL| over all codes
  inl_lsb      max |INL| over all codes
  inl_mid_lsb  max |INL| over codes 10..30 (where the test trip is read)
  lsb_uv       mean LSB in uV (end-point slope)
  lsb_mt       LSB in mT-equivalent at 31 uV/mT
Any input that cannot give these (missing file, wrong count or order of codes, a value that is
not a finite number, a DAC whose output does not rise with the code) exits non-zero and prints
no figure.
"""

import math
import os
import sys

NCODES = 64
UV_PER_MT = 31.0
MID = (10, 30)
FILENAME = "dac_codes.txt"


class LinearityError(Exception):
    """The input cannot give a DNL/INL figure."""


def read_codes(path):
    """Return the 64 values of a "code value" file, in code order."""
    try:
        with open(path, encoding="ascii") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise LinearityError(f"cannot read {path}: {e}") from e
    values = []
    for n, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith(("*", "#")):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise LinearityError(f"{path}:{n}: expected 'code value', got {line!r}")
        try:
            code = int(fields[0])
            value = float(fields[1])
        except ValueError as e:
            raise LinearityError(f"{path}:{n}: {e}") from e
        if code != len(values):
            raise LinearityError(f"{path}:{n}: code {code} where {len(values)} was expected")
        if not math.isfinite(value):
            raise LinearityError(f"{path}:{n}: value {fields[1]} is not finite")
        values.append(value)
    if len(values) != NCODES:
        raise LinearityError(f"{path}: {len(values)} codes, expected {NCODES}")
    return values


def linearity(values):
    """DNL and INL (in LSB, end-point line) of a list of 64 code values."""
    if len(values) != NCODES:
        raise LinearityError(f"{len(values)} codes, expected {NCODES}")
    if not all(math.isfinite(v) for v in values):
        raise LinearityError("a value is not finite")
    lsb = (values[-1] - values[0]) / (NCODES - 1)
    if not lsb > 0:
        raise LinearityError(f"end-point LSB {lsb} is not positive: output does not rise with code")
    dnl = [(values[k] - values[k - 1]) / lsb - 1.0 for k in range(1, NCODES)]
    inl = [(values[k] - values[0]) / lsb - k for k in range(NCODES)]
    return lsb, dnl, inl


def figures(values):
    """The bench's figures as an ordered list of (name, value)."""
    lsb, dnl, inl = linearity(values)
    lo, hi = MID
    return [
        ("dnl_lsb", max(abs(x) for x in dnl)),
        ("inl_lsb", max(abs(x) for x in inl)),
        ("inl_mid_lsb", max(abs(x) for x in inl[lo:hi + 1])),
        ("lsb_uv", lsb),
        ("lsb_mt", lsb / UV_PER_MT),
    ]


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("dac_linearity: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, FILENAME)
    try:
        result = figures(read_codes(path))
    except LinearityError as e:
        print(f"dac_linearity: {e}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
