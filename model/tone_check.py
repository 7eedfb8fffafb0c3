#!/usr/bin/env python3
# ------------------------------------------------------------------------
# tone_check.py   full-scale carrier from the tone against static points
# ------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import model  # noqa: E402
from extract import ExtractError, read_params, read_wrdata, window_phasor  # noqa: E402

TONE_HZ  = 10e6
SETTLE_S = 6e-9
POINT_S  = 0.25e-9


def tone_drive(vdd):
    """The model bench's drive at codes +0, +0 with the 10 MHz SSB tone on
    bi and bq as sampled PWL."""
    state = model.vector_state(vdd, 0.0, 0.0)
    stop = SETTLE_S + 1.0 / TONE_HZ
    times = np.arange(0.0, stop + POINT_S / 2, POINT_S)
    ramp = np.clip(times / SETTLE_S, 0.0, 1.0)
    phase = 2 * math.pi * TONE_HZ * (times - SETTLE_S)
    waves = {"bi": model.FULL_SCALE * ramp * np.cos(phase), "bq": -model.FULL_SCALE * ramp * np.sin(phase)}
    lines = ["* full-scale tone, written by model/tone_check.py"]
    for key, level in state.items():
        if key in waves:
            points = " ".join(f"{t:.6g} {v:.9g}" for t, v in zip(times, waves[key]))
        else:
            points = f"0 {level:.9g} {stop:.6g} {level:.9g}"
        lines.append(f"V{key} {key} 0 pwl({points})")
    return "\n".join(lines) + "\n", stop


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: tone_check.py RUN_FOLDER VDD", file=sys.stderr)
        return 2
    folder, vdd = os.path.abspath(argv[0]), float(argv[1])
    try:
        params = read_params(os.path.join(folder, "params.txt"))
        bench = model.Bench(os.path.join(folder, "tone_check"), os.path.join(folder, "header.spice"),
                            os.path.join(folder, "cells.spice"), vdd)
        drive, stop = tone_drive(vdd)
        run, _ = bench.simulate("model_rf.sp", "tone", {"TSTOP": f"{stop:.6g}", "TMAX": model.TMAX_S}, drive)
        record = read_wrdata(os.path.join(run, "rf_out.txt"), model.RF_VECTORS)
    except ExtractError as error:
        print(f"tone_check: {error}", file=sys.stderr)
        return 1
    voltage = record["v(rfp)"] - record["v(rfn)"]
    tone = window_phasor(record["time"], voltage, model.LO_HZ, SETTLE_S, stop)
    static = complex(params["fs_leak_x"], params["fs_leak_y"])
    lsb = math.hypot(params["dac_i_pos_b0_x"], params["dac_i_pos_b0_y"])
    print(f"tone_carrier_mv = {abs(tone) * 1e3:.4f}")
    print(f"static_carrier_mv = {abs(static) * 1e3:.4f}")
    print(f"difference_lsb = {abs(tone - static) / lsb:.3f}")
    print(f"cpu_s = {bench.cpu['tone']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
