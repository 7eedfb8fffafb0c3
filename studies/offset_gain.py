#!/usr/bin/env python3
# ------------------------------------------------------------------------
# offset_gain.py   change of an offset's carrier from idle to full scale
# ------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import spectrum  # noqa: E402

STEP_LSB = 4


def offset_change_lsb(idle, full, step, step_lsb=STEP_LSB):
    """Carrier phasor change from idle to full scale, in LSB of DAC current.

    `step` is the idle carrier with `step_lsb` of DAC code added, so the
    difference step - idle is the carrier of step_lsb."""
    per_lsb = abs(step - idle) / step_lsb
    if per_lsb == 0:
        raise spectrum.SpectrumError("the DAC step moved no carrier")
    return abs(full - idle) / per_lsb, abs(idle) / per_lsb


def axis_changes_lsb(idle, full, step_i, step_q, step_lsb=STEP_LSB):
    """Change from idle to full scale on the I and Q axes, in LSB of each.

    The change is resolved on the carriers of one LSB of I code and one of
    Q code, which need not be at right angles."""
    unit_i = (step_i - idle) / step_lsb
    unit_q = (step_q - idle) / step_lsb
    return resolve(full - idle, unit_i, unit_q)


def optimum_codes(idle, step_i, step_q, step_lsb=STEP_LSB):
    """I and Q codes, in LSB, whose carrier cancels the idle carrier."""
    unit_i = (step_i - idle) / step_lsb
    unit_q = (step_q - idle) / step_lsb
    return resolve(-idle, unit_i, unit_q)


def resolve(vector, unit_i, unit_q):
    """Components of a carrier vector along the two code carriers."""
    determinant = unit_i.real * unit_q.imag - unit_i.imag * unit_q.real
    if unit_i == 0 or unit_q == 0 or abs(determinant) < 1e-3 * abs(unit_i) * abs(unit_q):
        raise spectrum.SpectrumError("the I and Q steps do not span the carrier plane")
    along_i = (vector.real * unit_q.imag - vector.imag * unit_q.real) / determinant
    along_q = (unit_i.real * vector.imag - unit_i.imag * vector.real) / determinant
    return along_i, along_q


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--lo", type=float, default=2.0e9)
    parser.add_argument("--baseband", type=float, default=10.0e6)
    parser.add_argument("--periods", type=int, default=1)
    parser.add_argument("--idle-window", type=float, default=10e-9)
    args = parser.parse_args(argv)

    # idle runs are periodic in the LO, the full-scale run in the baseband
    windows = {"idle": args.idle_window, "step": args.idle_window,
               "step_q": args.idle_window, "full": args.periods / args.baseband}
    try:
        carriers = {name: spectrum.file_phasor(
                        os.path.join(args.folder, f"offset_{name}.txt"), args.lo, window)
                    for name, window in windows.items()}
        idle, full = carriers["idle"], carriers["full"]
        change, offset = offset_change_lsb(idle, full, carriers["step"])
        along_i, along_q = axis_changes_lsb(idle, full, carriers["step"], carriers["step_q"])
        optimum_i, optimum_q = optimum_codes(idle, carriers["step"], carriers["step_q"])
    except spectrum.SpectrumError as error:
        print(f"offset_gain: {error}", file=sys.stderr)
        return 1
    print(f"offset_carrier_lsb = {offset:.3f}")
    print(f"offset_change_lsb = {change:.3f}")
    print(f"offset_change_i_lsb = {along_i:.3f}")
    print(f"offset_change_q_lsb = {along_q:.3f}")
    print(f"optimum_code_i = {optimum_i:.2f}")
    print(f"optimum_code_q = {optimum_q:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
