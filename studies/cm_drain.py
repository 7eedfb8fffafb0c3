#!/usr/bin/env python3
# ------------------------------------------------------------------------
# cm_drain.py   Fourier components of the cm_drain.sp output
# ------------------------------------------------------------------------
import sys

import numpy as np

data = np.loadtxt(sys.argv[1])
time = data[:, 0]
names = ["i_p", "i_n", "v_rfp", "v_rfn", "v_ampp", "v_ampn"]
columns = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}

# whole LO periods only
span = time[-1] - time[0]
periods = int(span * 2e9 + 1e-6)
keep = time <= time[0] + periods / 2e9 - 0.5e-12
time = time[keep]


def phasor(values, frequency):
    values = values[keep]
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * time))


pairs = [("drain current", "i_p", "i_n", 1e3, "mA"),
         ("tap", "v_rfp", "v_rfn", 1e3, "mV"),
         ("rfamp output", "v_ampp", "v_ampn", 1e3, "mV")]
for frequency in (2e9, 8e9, 16e9):
    for label, plus, minus, scale, unit in pairs:
        common = phasor((columns[plus] + columns[minus]) / 2, frequency)
        difference = phasor(columns[plus] - columns[minus], frequency)
        # phase of a sine term, sin(2 pi f t + phase), from the LO's t = 0
        phase = np.degrees(np.angle(common * 1j))
        print(f"{frequency / 1e9:4.0f} GHz  {label:14s} common {abs(common) * scale:8.4f} {unit}"
              f" at {phase:7.1f} deg   differential {abs(difference) * scale:8.4f} {unit}")
