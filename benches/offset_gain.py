#!/usr/bin/env python3
# ------------------------------------------------------------------------
# offset_gain.py   change of an offset's carrier from idle to full scale
# ------------------------------------------------------------------------

import argparse
import os
import sys

import spectrum

STEP_LSB = 4


def offset_change_lsb(idle, full, step, step_lsb=STEP_LSB):
    """Carrier phasor change from idle to full scale, in LSB of DAC current.

    `step` is the idle carrier with `step_lsb` of DAC code added, so the
    difference step - idle is the carrier of step_lsb."""
    per_lsb = abs(step - idle) / step_lsb
    if per_lsb == 0:
        raise spectrum.SpectrumError("the DAC step moved no carrier")
    return abs(full - idle) / per_lsb, abs(idle) / per_lsb


def carrier(path, lo_hz, baseband_hz, periods):
    times, values = spectrum.read_waveform(path)
    times, values = spectrum.last_window(times, values, periods / baseband_hz)
    return spectrum.tone_phasor(times, values, lo_hz)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--lo", type=float, default=2.0e9)
    parser.add_argument("--baseband", type=float, default=10.0e6)
    parser.add_argument("--periods", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        idle, full, step = (carrier(os.path.join(args.folder, f"offset_{name}.txt"),
                                    args.lo, args.baseband, args.periods)
                            for name in ("idle", "full", "step"))
        change, offset = offset_change_lsb(idle, full, step)
    except spectrum.SpectrumError as error:
        print(f"offset_gain: {error}", file=sys.stderr)
        return 1
    print(f"offset_carrier_lsb = {offset:.3f}")
    print(f"offset_change_lsb = {change:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
