#!/usr/bin/env python3
# ------------------------------------------------------------------------
# sign_flip.py   carrier change of DAC code +0 against -0
# ------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import spectrum  # noqa: E402

STEP_LSB = 4


def sign_change_lsb(zero, minus, step, step_lsb=STEP_LSB):
    """Carrier phasor change from code +0 to -0, in LSB of DAC current.

    `step` is the carrier at code +step_lsb, so step - zero is the carrier
    of step_lsb. Returns the change and the carrier of one LSB."""
    per_lsb = abs(step - zero) / step_lsb
    if per_lsb == 0:
        raise spectrum.SpectrumError("the DAC step moved no carrier")
    return abs(minus - zero) / per_lsb, per_lsb


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--lo", type=float, default=2.0e9)
    parser.add_argument("--window", type=float, default=10e-9)
    args = parser.parse_args(argv)

    names = ("zero", "i_minus", "i_step", "q_minus", "q_step")
    try:
        zero, i_minus, i_step, q_minus, q_step = (
            spectrum.file_phasor(os.path.join(args.folder, f"sign_{name}.txt"),
                                 args.lo, args.window)
            for name in names)
        i_change, i_lsb = sign_change_lsb(zero, i_minus, i_step)
        q_change, q_lsb = sign_change_lsb(zero, q_minus, q_step)
    except spectrum.SpectrumError as error:
        print(f"sign_flip: {error}", file=sys.stderr)
        return 1
    print(f"carrier_zero_uv = {abs(zero) * 1e6:.2f}")
    print(f"lsb_carrier_i_uv = {i_lsb * 1e6:.2f}")
    print(f"lsb_carrier_q_uv = {q_lsb * 1e6:.2f}")
    print(f"sign_change_i_lsb = {i_change:.3f}")
    print(f"sign_change_q_lsb = {q_change:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
