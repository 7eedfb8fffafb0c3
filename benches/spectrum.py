#!/usr/bin/env python3
# ------------------------------------------------------------------------
# spectrum.py   sideband, image and carrier of the modulator output
# ------------------------------------------------------------------------
"""Reads the differential output written by a bench and prints the wanted
sideband (at the LO plus the baseband tone), the image and the carrier."""

import argparse
import math
import os
import sys

import numpy as np

LOAD_OHM = 100.0


class SpectrumError(Exception):
    pass


# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

def read_waveform(path, uniform=True):
    if not os.path.isfile(path):
        raise SpectrumError(f"no waveform file {path}")
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise SpectrumError(f"{path}:{number}: expected time and value")
            try:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
            except ValueError:
                raise SpectrumError(f"{path}:{number}: not a number") from None
    if len(times) < 16:
        raise SpectrumError(f"{path}: only {len(times)} points")
    times = np.array(times)
    values = np.array(values)
    if not np.all(np.isfinite(values)):
        raise SpectrumError(f"{path}: value not finite")
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise SpectrumError(f"{path}: time does not rise")
    if uniform and np.ptp(steps) > 1e-3 * np.mean(steps):
        raise SpectrumError(f"{path}: time step not uniform")
    return times, values


def resample(times, values, step):
    """Linear interpolation onto a uniform grid that ends at the last point."""
    count = int(np.floor((times[-1] - times[0]) / step)) + 1
    grid = times[-1] - step * np.arange(count)[::-1]
    return grid, np.interp(grid, times, values)


# ------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------

def last_window(times, values, span):
    """The last stretch of exactly `span` seconds, as whole samples."""
    step = times[1] - times[0]
    count = int(round(span / step))
    if abs(count * step - span) > 1e-3 * step:
        raise SpectrumError("window is not a whole number of samples")
    if count > len(times):
        raise SpectrumError(f"record {times[-1] - times[0]:.3g} s is shorter than the window {span:.3g} s")
    return times[-count:], values[-count:]


def tone_phasor(times, values, frequency):
    """Complex peak amplitude of one tone over a window of whole periods,
    as a cosine phasor (a cos(wt + p) gives a exp(jp))."""
    phase = np.exp(-2j * math.pi * frequency * times)
    return 2.0 * np.sum(values * phase) / len(values)


def file_phasor(path, frequency, window):
    """Phasor of one tone over the last `window` seconds of a waveform
    file, a whole number of its periods."""
    if abs(window * frequency - round(window * frequency)) > 1e-6:
        raise SpectrumError("window holds no whole number of periods")
    times, values = read_waveform(path)
    times, values = last_window(times, values, window)
    return tone_phasor(times, values, frequency)


def tone_amplitude(times, values, frequency):
    return abs(tone_phasor(times, values, frequency))


def dbm(amplitude):
    if amplitude <= 0:
        return -math.inf
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * LOAD_OHM) / 1e-3)


def sideband_figures(times, values, lo_hz, baseband_hz, periods):
    span = periods / baseband_hz
    if abs(span * lo_hz - round(span * lo_hz)) > 1e-6:
        raise SpectrumError("window holds no whole number of LO periods")
    times, values = last_window(times, values, span)
    wanted = tone_amplitude(times, values, lo_hz + baseband_hz)
    image = tone_amplitude(times, values, lo_hz - baseband_hz)
    carrier = tone_amplitude(times, values, lo_hz)
    if wanted <= 0:
        raise SpectrumError("no wanted sideband")
    return {
        "sideband_dbm": dbm(wanted),
        "image_dbc": dbm(wanted) - dbm(image),
        "carrier_dbc": dbm(wanted) - dbm(carrier),
    }


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("file", help="waveform file in the run folder")
    parser.add_argument("--lo", type=float, default=2.0e9)
    parser.add_argument("--baseband", type=float, default=10.0e6)
    parser.add_argument("--periods", type=int, default=2)
    parser.add_argument("--prefix", default="")
    parser.add_argument("--resample", type=float, default=0.0,
                        help="step in s for a record with uneven steps")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        times, values = read_waveform(path, uniform=not args.resample)
        if args.resample:
            times, values = resample(times, values, args.resample)
        figures = sideband_figures(times, values, args.lo, args.baseband, args.periods)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
