#!/usr/bin/env python3
# ------------------------------------------------------------------------
# agree.py   envelope model against the transistors over the I code
# ------------------------------------------------------------------------

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import model  # noqa: E402
from extract import (Code, ExtractError, Timeline, agreement_error, code_drive, dbm,  # noqa: E402
                     drive_text, read_wrdata, window_phasor, write_params)

# the top bench's baseband offsets
OFFSET_I = 7.3e-3
OFFSET_Q = -22e-3

CODES     = range(-24, 25)
FIRST_S   = 8e-9
# In the 4 ns steps of the CI run of revision 7271b5b, a 1 ns window
# ending 2.5 ns after a code change read within 0.022 dB of the window
# ending at 4 ns (ss_cold, codes above -60 dBm; 0.010 dB at tt), so a
# code holds 2.5 ns.
STEP_S    = 2.5e-9
WINDOW_S  = 1e-9

# The transistor carrier near its minimum moved by 0.4 to 0.8 dB from a
# 10 ps to a 5 ps maximum step at ff_hot, so the sweep takes 5 ps.
SWEEP_TMAX_S = 5e-12


def sweep_timeline(vdd, code_q):
    timeline = Timeline(model.base_state(vdd, OFFSET_I, OFFSET_Q))
    for k, code in enumerate(CODES):
        drive = code_drive("i", code, vdd)
        drive.update(code_drive("q", code_q, vdd))
        timeline.add(f"code{k}", FIRST_S if k == 0 else STEP_S, WINDOW_S, **drive)
    return timeline


def transistor_sweep(bench, code_q):
    timeline = sweep_timeline(bench.vdd, code_q)
    folder, _ = bench.simulate("agree_sweep.sp", "sweep",
                               {"TSTOP": f"{timeline.end():.6g}", "TMAX": SWEEP_TMAX_S,
                                "OFFI": OFFSET_I, "OFFQ": OFFSET_Q},
                               drive_text(timeline))
    record = read_wrdata(os.path.join(folder, "sweep_out.txt"), ["v(rfp)", "v(rfn)"])
    voltage = record["v(rfp)"] - record["v(rfn)"]
    levels = []
    for k in range(len(CODES)):
        start, stop = timeline.window(f"code{k}")
        levels.append(dbm(abs(window_phasor(record["time"], voltage, model.LO_HZ, start, stop))))
    return levels


def read_sweep(path):
    """I codes, transistor carrier in dBm and the Q code of a sweep.txt."""
    if not os.path.isfile(path):
        raise ExtractError(f"no sweep file {path}")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    header = lines[0].split(",") if lines else []
    if len(header) != 2 or not header[0].startswith("# code_i transistor_dbm") or \
            not header[1].strip().startswith("code_q "):
        raise ExtractError(f"{path}: not a sweep header")
    try:
        code_q = Code.of(header[1].strip().split()[1])
        rows = [[float(field) for field in line.split()] for line in lines[1:]]
    except (ValueError, IndexError):
        raise ExtractError(f"{path}: a value is not a number") from None
    if not rows or any(len(row) != 3 for row in rows):
        raise ExtractError(f"{path}: rows of code, transistor and model carrier expected")
    codes = [int(row[0]) for row in rows]
    if codes != list(CODES):
        raise ExtractError(f"{path}: the I codes are not those of the sweep")
    return codes, [row[1] for row in rows], code_q


def model_sweep(bench, params, code_q):
    """The same codes through the compiled envelope model, the offsets on
    its baseband inputs; the carrier node is read at the end of each
    transistor window."""
    timeline = sweep_timeline(bench.vdd, code_q)
    folder = os.path.join(bench.directory, "model_sweep")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "model_card.spice"), "w") as handle:
        handle.write(model.model_card(params))
    folder, _ = bench.simulate("model_sweep.sp", "model_sweep",
                               {"TSTOP": f"{timeline.end():.6g}", "VDD": bench.vdd, "OSDI": model.OSDI,
                                "OFFI": OFFSET_I, "OFFQ": OFFSET_Q},
                               drive_text(timeline))
    record = read_wrdata(os.path.join(folder, "sweep_model_out.txt"), ["v(car_x)", "v(car_y)"])
    levels = []
    for k in range(len(CODES)):
        _, stop = timeline.window(f"code{k}")
        vector = complex(np.interp(stop, record["time"], record["v(car_x)"]),
                         np.interp(stop, record["time"], record["v(car_y)"]))
        levels.append(dbm(abs(vector)))
    return levels


def main():
    try:
        bench = model.environment()
        params, _, _ = model.extract(bench)
        result = model.calibrate(bench, params, OFFSET_I, OFFSET_Q)
        code_q = result["code_q"]
        transistor = transistor_sweep(bench, code_q)
        predicted = model_sweep(bench, params, code_q)
        error, worst, compared = agreement_error(transistor, predicted)
    except ExtractError as failure:
        print(f"agree: {failure}", file=sys.stderr)
        return 1

    write_params(os.path.join(bench.directory, "params.txt"), params,
                 f"generated by benches/agree.py from the block runs of {os.environ['SIGNOFF_CORNER']}")
    with open(os.path.join(bench.directory, "sweep.txt"), "w") as handle:
        handle.write(f"# code_i transistor_dbm model_dbm, code_q {code_q!r}\n")
        for code, measured, fitted in zip(CODES, transistor, predicted):
            handle.write(f"{code} {measured:.4f} {fitted:.4f}\n")
    with open(os.path.join(bench.directory, "cpu.txt"), "w") as handle:
        for name, seconds in bench.cpu.items():
            handle.write(f"{name} {seconds:.2f}\n")

    print(f"error_db = {abs(error):.3f}")
    print(f"codes_compared = {compared}")
    print(f"worst_code_i = {list(CODES)[worst]}")
    print(f"code_i = {result['code_i'].value}")
    print(f"code_q = {code_q.value}")
    print(f"transistor_min_dbm = {np.min(transistor):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
