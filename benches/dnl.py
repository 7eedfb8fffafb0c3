#!/usr/bin/env python3
# ------------------------------------------------------------------------
# dnl.py   DNL, monotonicity and LSB of the caldac sweep
# ------------------------------------------------------------------------

import math
import os
import sys

TABLE = "dac_codes.txt"
CODES = list(range(-31, 32))


class TableError(Exception):
    pass


def parse_table(text):
    """Return the currents of codes -31..+31 from 'code current' lines."""
    codes, currents = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise TableError(f"line {number}: expected code and current")
        try:
            code, current = float(fields[0]), float(fields[1])
        except ValueError:
            raise TableError(f"line {number}: not a number") from None
        if not (math.isfinite(code) and math.isfinite(current)):
            raise TableError(f"line {number}: not finite")
        if code != round(code):
            raise TableError(f"line {number}: code {code} is not an integer")
        codes.append(int(code))
        currents.append(current)
    if codes != CODES:
        raise TableError(f"codes are not -31..+31 in order ({len(codes)} rows)")
    return currents


def measure(currents):
    """Figures of a signed sweep, currents in A for codes -31..+31."""
    if len(currents) != len(CODES):
        raise TableError(f"{len(currents)} currents, expected {len(CODES)}")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if lsb == 0:
        raise TableError("no span between codes -31 and +31")
    steps = [upper - lower for lower, upper in zip(currents, currents[1:])]
    dnl = [step / lsb - 1 for step in steps]
    worst = max(range(len(dnl)), key=lambda k: abs(dnl[k]))
    inl = [(current - currents[0]) / lsb - k for k, current in enumerate(currents)]
    return {
        "dnl_lsb": abs(dnl[worst]),
        "monotonic": int(all(step > 0 for step in steps)),
        "lsb_ua": lsb * 1e6,
        "inl_lsb": max(abs(value) for value in inl),
        "dnl_code": CODES[worst + 1],
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], TABLE)
    else:
        print("dnl.py: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        with open(path) as handle:
            figures = measure(parse_table(handle.read()))
    except (OSError, TableError) as error:
        print(f"dnl.py: {path}: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
    print(f"monotonic = {figures['monotonic']}")
    print(f"lsb_ua = {figures['lsb_ua']:.4f}")
    print(f"inl_lsb = {figures['inl_lsb']:.4f}")
    print(f"dnl_code = {figures['dnl_code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
