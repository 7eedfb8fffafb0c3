#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plots.py   datasheet plots and output products from named runs
# ------------------------------------------------------------------------

import argparse
import csv
import glob
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dnl  # noqa: E402
import spectrum  # noqa: E402

LO_HZ              = 2.0e9
BASEBAND_HZ        = 10.0e6
CORNERS            = ("tt", "ss_cold", "ss_hot", "ff_hot")
RESIDUAL_ROW       = "residual_carrier"
RESIDUAL_LIMIT_DB  = 40.0
SAMPLES            = 40
DNL_LIMIT_LSB      = 0.5
CODE_RANGE         = 31
PROBE_STEP         = 7
CLOCK_NS           = 50
LAW_AGREEMENT_V    = 5e-3
TRAJECTORY_COLUMNS = ("clock", "half", "code_i", "code_q", "latch", "cal_done")

FIGURE_SIZE = (6.4, 3.6)
DPI         = 100


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------
# Output products of the tx run
# ------------------------------------------------------------------------

def product_frequencies(lo_hz, baseband_hz):
    """Tones of a single-sideband output whose wanted sideband is LO + fbb."""
    return {
        "sideband": lo_hz + baseband_hz,
        "image": lo_hz - baseband_hz,
        "carrier": lo_hz,
        "counter_im": lo_hz - 3 * baseband_hz,
        "third_lo": 3 * lo_hz - baseband_hz,
    }


def whole_periods(times, baseband_hz=BASEBAND_HZ):
    """Every whole baseband period that the record holds."""
    periods = int(math.floor((times[-1] - times[0]) * baseband_hz + 1e-6))
    if periods < 1:
        raise PlotError(f"record of {times[-1] - times[0]:.3g} s holds no whole baseband period")
    return periods


def output_products(times, values, lo_hz=LO_HZ, baseband_hz=BASEBAND_HZ, periods=None):
    """Levels of the output tones over the last whole baseband periods, each
    but the sideband in dB below the wanted sideband."""
    if periods is None:
        periods = whole_periods(times, baseband_hz)
    span = periods / baseband_hz
    for frequency in product_frequencies(lo_hz, baseband_hz).values():
        if abs(span * frequency - round(span * frequency)) > 1e-6:
            raise PlotError(f"window of {span:.3g} s holds no whole number of periods at {frequency:.6g} Hz")
    try:
        times, values = spectrum.last_window(times, values, span)
    except spectrum.SpectrumError as error:
        raise PlotError(str(error)) from None
    levels = {name: spectrum.dbm(spectrum.tone_amplitude(times, values, frequency))
              for name, frequency in product_frequencies(lo_hz, baseband_hz).items()}
    if not math.isfinite(levels["sideband"]):
        raise PlotError("no wanted sideband")
    wanted = levels["sideband"]
    return {
        "sideband_dbm": wanted,
        "image_dbc": wanted - levels["image"],
        "carrier_dbc": wanted - levels["carrier"],
        "counter_im_dbc": wanted - levels["counter_im"],
        "third_lo_dbc": wanted - levels["third_lo"],
    }


def read_tx(run):
    path = os.path.join(run, "tx_out.txt")
    try:
        return spectrum.read_waveform(path)
    except spectrum.SpectrumError as error:
        raise PlotError(str(error)) from None


# ------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------

def read_columns(path, names):
    """Rows of whitespace-separated numbers under a header line that names
    the columns (# name name, description); later lines that start with #
    are comments."""
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    rows = []
    header = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if header is None:
                header = text[1:].split(",")[0].split() if text.startswith("#") else []
                if header != list(names):
                    raise PlotError(f"{path}:{number}: header does not name the columns {' '.join(names)}")
                continue
            if text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != len(names):
                raise PlotError(f"{path}:{number}: expected {len(names)} columns ({', '.join(names)})")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise PlotError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in row):
                raise PlotError(f"{path}:{number}: not finite")
            rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows, at least 2 needed")
    return np.array(rows)


def read_dac(run):
    path = os.path.join(run, "dac_codes.txt")
    try:
        with open(path) as handle:
            text = handle.read()
        currents = np.array(dnl.parse_table(text))
        figures = dnl.measure(list(currents))
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except dnl.TableError as error:
        raise PlotError(f"{path}: {error}") from None
    return currents, figures


def dac_dnl(currents):
    """DNL of each step against the endpoint LSB, as dnl.py takes it."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    return np.diff(currents) / lsb - 1


def read_detector_law(run):
    path = os.path.join(run, "detector_law.txt")
    table = read_columns(path, ("carrier_dbm", "detector_v"))
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: carrier power does not rise")
    return table[:, 0], table[:, 1]


def read_detector_hold(run):
    """Hold A of the transistor detector at the end of each law level,
    checked against the law of the same run."""
    path = os.path.join(run, "detector_hold.txt")
    table = read_columns(path, ("carrier_dbm", "measured_v", "settled_v", "law_v"))
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: carrier power does not rise")
    carrier, law = read_detector_law(run)
    if table[0, 0] < carrier[0] or table[-1, 0] > carrier[-1]:
        raise PlotError(f"{path}: levels outside the law's range")
    error = np.abs(np.interp(table[:, 0], carrier, law) - table[:, 3]).max()
    if error > LAW_AGREEMENT_V:
        raise PlotError(f"{path}: law column is {error * 1e3:.1f} mV off detector_law.txt")
    return table[:, 0], table[:, 1], table[:, 2]


WHERE = re.compile(r"^(\w+) sample (\d+)$")
FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


def place(run):
    """Corner and sample named by a run folder such as tt_sample_1."""
    name = os.path.basename(os.path.normpath(run))
    match = FOLDER.match(name)
    return f"{match.group(1)} sample {match.group(2)}" if match else name


def read_residual(spec, row=RESIDUAL_ROW, samples=SAMPLES):
    """Values of one row of signoff's values.csv, per corner and sample."""
    path = os.path.join(spec, "values.csv") if os.path.isdir(spec) else spec
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    found = {corner: {} for corner in CORNERS}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: header lacks row, where and value")
        for number, record in enumerate(reader, 2):
            if record["row"] != row:
                continue
            match = WHERE.match(record["where"] or "")
            if not match or match.group(1) not in found:
                raise PlotError(f"{path}:{number}: unexpected place {record['where']!r}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: value is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: value not finite")
            sample = int(match.group(2))
            if sample in found[match.group(1)]:
                raise PlotError(f"{path}:{number}: {record['where']} given twice")
            found[match.group(1)][sample] = value
    for corner, values in found.items():
        if sorted(values) != list(range(1, samples + 1)):
            raise PlotError(f"{path}: {row} has {len(values)} samples at {corner}, expected {samples}")
    return {corner: np.array([values[k] for k in sorted(values)]) for corner, values in found.items()}


# ------------------------------------------------------------------------
# Calibration trajectory
# ------------------------------------------------------------------------

def read_trajectory(run):
    """Codes, latch and cal_done of each clock from the half-clock rows."""
    path = os.path.join(run, "trajectory.txt")
    table = read_columns(path, TRAJECTORY_COLUMNS)
    if np.any(table != np.round(table)):
        raise PlotError(f"{path}: a clock, code or flag is not an integer")
    table = table.astype(int)
    clock, half, codes, latch, done = table[:, 0], table[:, 1], table[:, 2:4], table[:, 4], table[:, 5]
    if np.any((half < 0) | (half > 1)) or np.any((latch < 0) | (latch > 1)) or np.any((done < 0) | (done > 1)):
        raise PlotError(f"{path}: half, latch or cal_done is not 0 or 1")
    steps = np.diff(2 * clock + half)
    if np.any(steps <= 0):
        raise PlotError(f"{path}: clock does not rise")
    if clock[0] != 0 or half[0] != 0 or np.any(steps != 1) or half[-1] != 1:
        raise PlotError(f"{path}: half clocks missing")
    if np.any(np.abs(codes) > CODE_RANGE):
        raise PlotError(f"{path}: code outside -{CODE_RANGE} to +{CODE_RANGE}")

    first, second = slice(0, None, 2), slice(1, None, 2)
    if np.any(codes[first] != codes[second]):
        raise PlotError(f"{path}: a code changes inside a clock")
    if np.any(latch[second]):
        raise PlotError(f"{path}: latch high in a second half")
    if np.any(done[first] != done[second]):
        raise PlotError(f"{path}: cal_done changes inside a clock")
    if not done[-1] or np.any(np.diff(done) < 0):
        raise PlotError(f"{path}: cal_done does not rise once and stay high")
    return {"clock": clock[first], "code": codes[first], "latch": latch[first].astype(bool),
            "done": done[first].astype(bool)}


def trace_search(record):
    """Probes, idle latch clocks and estimates, clock by clock.

    An estimate moves by 8 LSB at most, so only a probe A followed by its
    probe B raises a code by twice the probe step from one clock to the
    next. The unprobed axis shows its estimate and an idle latch clock
    keeps the probe B codes. Both estimates are zero until the first
    probe, while I waits at its first probe A.
    """
    codes = record["code"]
    count = len(codes)
    role = np.zeros((count, 2), dtype=int)
    for clock in range(count - 1):
        for axis in range(2):
            if codes[clock + 1, axis] - codes[clock, axis] != 2 * PROBE_STEP:
                continue
            if role[clock].any() or role[clock + 1].any():
                raise PlotError(f"clock {clock}: two probes at once")
            role[clock, axis] = -1
            role[clock + 1, axis] = 1

    probe_b = np.zeros(count, dtype=bool)
    probe_b[1:] = (role[:-1] == 1).any(axis=1)
    wrong = np.nonzero(probe_b != record["latch"])[0]
    if len(wrong):
        clock = wrong[0]
        problem = "latch without a probe B before it" if record["latch"][clock] else "no latch after probe B"
        raise PlotError(f"clock {clock}: {problem}")
    done = int(np.argmax(record["done"]))
    if role[done:].any():
        raise PlotError(f"clock {done}: probes after cal_done")
    if not role.any():
        raise PlotError("no probe pair")

    idle = probe_b & ~role.any(axis=1) & (codes == np.roll(codes, 1, axis=0)).all(axis=1)
    idle[done:] = False
    estimate = np.zeros((count, 2), dtype=int)
    current = [0, 0]
    started = False
    for clock in range(count):
        started = started or role[clock].any()
        for axis in range(2):
            if role[clock, axis]:
                current[axis] = codes[clock, axis] - role[clock, axis] * PROBE_STEP
            elif started and not (idle[clock] and role[clock - 1, axis]):
                current[axis] = codes[clock, axis]
        estimate[clock] = current
    return {"role": role, "idle": idle, "estimate": estimate, "done": done,
            "decisions": int(record["latch"].sum())}


# ------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, path):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def plot_spectrum(run, path, periods=None):
    times, values = read_tx(run)
    periods = periods or whole_periods(times)
    levels = output_products(times, values, periods=periods)
    times, values = spectrum.last_window(times, values, periods / BASEBAND_HZ)
    step = times[1] - times[0]
    bins = np.fft.rfft(values) / len(values)
    bins[1:] *= 2
    frequencies = np.fft.rfftfreq(len(values), step)
    with np.errstate(divide="ignore"):
        power = 10 * np.log10(np.abs(bins) ** 2 / (2 * spectrum.LOAD_OHM) / 1e-3)

    marks = product_frequencies(LO_HZ, BASEBAND_HZ)
    wanted = levels["sideband_dbm"]
    level = {
        "sideband": wanted,
        "image": wanted - levels["image_dbc"],
        "carrier": wanted - levels["carrier_dbc"],
        "counter_im": wanted - levels["counter_im_dbc"],
        "third_lo": wanted - levels["third_lo_dbc"],
    }
    tag = {
        "sideband": "LO+fbb",
        "image": "LO-fbb",
        "carrier": "LO",
        "counter_im": "LO-3fbb",
        "third_lo": "3LO-fbb",
    }
    summary = "\n".join([
        f"sideband  {wanted:6.1f} dBm",
        f"image     {levels['image_dbc']:6.1f} dBc",
        f"carrier   {levels['carrier_dbc']:6.1f} dBc",
        f"LO-3fbb   {levels['counter_im_dbc']:6.1f} dBc",
        f"3LO-fbb   {levels['third_lo_dbc']:6.1f} dBc",
    ])

    plt = pyplot()
    figure, (near, wide) = plt.subplots(1, 2, figsize=FIGURE_SIZE, gridspec_kw={"width_ratios": [1, 1.3]})
    close = (frequencies > LO_HZ - 60e6) & (frequencies < LO_HZ + 60e6)
    near.plot((frequencies[close] - LO_HZ) / 1e6, power[close], color="0.3", lw=0.8,
              marker="o", ms=1.5)
    for name in ("sideband", "image", "carrier", "counter_im"):
        offset = (marks[name] - LO_HZ) / 1e6
        near.plot(offset, level[name], "v", color="C3", ms=4)
        near.annotate(tag[name], (offset, level[name]), textcoords="offset points",
                      xytext=(0, 6), ha="center", va="bottom", fontsize=6, rotation=90)
    near.set_xlabel("offset from LO (MHz)")
    near.set_ylabel("power into 100 ohm (dBm)")
    near.set_ylim(-130, 30)

    span = frequencies < 8.2e9
    wide.plot(frequencies[span] / 1e9, power[span], color="0.3", lw=0.6)
    for name in ("sideband", "third_lo"):
        wide.plot(marks[name] / 1e9, level[name], "v", color="C3", ms=4)
        wide.annotate(tag[name], (marks[name] / 1e9, level[name]), textcoords="offset points",
                      xytext=(0, 6), ha="center", va="bottom", fontsize=6)
    wide.text(0.40, 0.97, summary, transform=wide.transAxes, va="top", family="monospace", fontsize=6,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    wide.set_xlabel("frequency (GHz)")
    wide.set_ylim(-130, 30)
    window = "last baseband period" if periods == 1 else f"last {periods} baseband periods"
    figure.suptitle(f"Output spectrum, full-scale SSB tone at 10 MHz, {window}", fontsize=8)
    save(plt, figure, path)


def plot_dac(runs, path):
    codes = np.arange(-CODE_RANGE, CODE_RANGE + 1)
    plt = pyplot()
    figure, (transfer, steps) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    worst = 0.0
    for run in runs:
        currents, figures = read_dac(run)
        worst = max(worst, figures["dnl_lsb"])
        transfer.plot(codes, currents * 1e6, lw=0.6)
        steps.plot(codes[1:], dac_dnl(currents), lw=0.6)
    transfer.set_xlabel("signed code")
    transfer.set_ylabel("differential current (uA)")
    steps.set_xlabel("upper code of the step")
    steps.set_ylabel("DNL (LSB)")
    for bound in (DNL_LIMIT_LSB, -DNL_LIMIT_LSB):
        steps.axhline(bound, color="C3", lw=0.8, ls="--")
    steps.annotate(f"specification, {DNL_LIMIT_LSB} LSB", (CODE_RANGE, DNL_LIMIT_LSB),
                   textcoords="offset points", xytext=(0, -9), ha="right", fontsize=6, color="C3")
    steps.set_ylim(-0.6, 0.6)
    count = len(runs)
    figure.suptitle(f"Calibration DAC, {count} run{'s' if count > 1 else ''}, worst |DNL| {worst:.3f} LSB",
                    fontsize=8)
    save(plt, figure, path)


def detector_figure(run):
    carrier, law = read_detector_law(run)
    levels, measured, settled = read_detector_hold(run)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(carrier, law, color="C0", lw=1.0, label="fitted law, model", zorder=1)
    axes.plot(levels, measured, "o", color="C3", ms=4, label="measured, transistors (end of level)", zorder=3)
    axes.plot(levels, settled, "o", mfc="none", color="C3", ms=6,
              label="settled, transistors (fitted to the record)", zorder=2)
    axes.set_xlabel("carrier at the output (dBm)")
    axes.set_ylabel("hold A of the detector (V)")
    axes.set_title(f"Detector law, {place(run)}", fontsize=8)
    axes.legend(fontsize=7)
    return plt, figure


def plot_detector(run, path):
    plt, figure = detector_figure(run)
    save(plt, figure, path)


def trajectory_figure(run):
    record = read_trajectory(run)
    search = trace_search(record)
    count = len(record["clock"])
    edges = np.arange(count + 1)
    done = search["done"]

    plt = pyplot()
    from matplotlib.ticker import MultipleLocator
    figure, panels = plt.subplots(3, 1, sharex=True, figsize=(FIGURE_SIZE[0], 4.8),
                                  gridspec_kw={"height_ratios": [3, 3, 1]})
    for axis, (panel, name) in enumerate(zip(panels, ("I", "Q"))):
        codes = record["code"][:, axis]
        estimate = search["estimate"][:, axis]
        panel.stairs(codes, edges, color="0.6", lw=0.7, label="code on the DAC")
        panel.stairs(estimate, edges, color="C0", lw=1.5, label="estimate e")
        for role, marker, color, label in ((-1, "v", "C2", "probe A, e - 7"), (1, "^", "C3", "probe B, e + 7")):
            where = np.nonzero(search["role"][:, axis] == role)[0]
            panel.plot(where + 0.5, codes[where], marker, color=color, ms=3.5, ls="none", label=label)
        panel.axvline(done, color="0.2", lw=0.8, ls="--")
        panel.set_ylabel(f"{name} code (LSB)")
    panels[0].legend(fontsize=6, ncol=4, loc="lower left", bbox_to_anchor=(0, 1.0), frameon=False)

    strip = panels[2]
    half = np.arange(2 * count + 1) / 2
    latch = np.repeat(record["latch"].astype(float), 2)
    latch[1::2] = 0
    strip.stairs(latch * 0.8 + 1.2, half, baseline=1.2, color="C1", lw=0.8)
    strip.stairs(record["done"] * 0.8, edges, baseline=0, color="0.2", lw=0.8)
    strip.set_yticks([0.4, 1.6], ["cal_done", "latch"])
    strip.set_ylim(-0.2, 2.2)
    strip.grid(False)
    strip.set_xlabel(f"clocks of {CLOCK_NS} ns from the first rising edge after reset release")
    strip.set_xlim(0, count)
    strip.xaxis.set_minor_locator(MultipleLocator(1))
    strip.xaxis.set_major_locator(MultipleLocator(4 if count <= 60 else 10))

    title = (f"Calibration trajectory, {place(run)}, {search['decisions']} decisions, "
             f"cal_done at clock {done}, codes {search['estimate'][-1, 0]:+d} and {search['estimate'][-1, 1]:+d}")
    figure.suptitle(title, fontsize=8)
    return plt, figure


def plot_trajectory(run, path):
    plt, figure = trajectory_figure(run)
    save(plt, figure, path)


def plot_residual(spec, path, samples=SAMPLES):
    values = read_residual(spec, samples=samples)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for index, corner in enumerate(CORNERS):
        spread = np.linspace(-0.15, 0.15, len(values[corner]))
        axes.plot(index + spread, values[corner], "o", ms=2.5)
        axes.annotate(f"{values[corner].min():.1f}", (index, values[corner].min()),
                      textcoords="offset points", xytext=(0, -10), ha="center", fontsize=6)
    axes.axhline(RESIDUAL_LIMIT_DB, color="C3", lw=0.8, ls="--")
    axes.text(0.99, RESIDUAL_LIMIT_DB, f"specification, {RESIDUAL_LIMIT_DB:.0f} dB",
              transform=axes.get_yaxis_transform(), ha="right", va="bottom", fontsize=6, color="C3")
    lowest = min(RESIDUAL_LIMIT_DB, min(values[corner].min() for corner in CORNERS))
    axes.set_ylim(bottom=lowest - 3)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("sideband over residual carrier (dB)")
    axes.set_title(f"Residual carrier after calibration, {samples} instances a corner", fontsize=8)
    save(plt, figure, path)


def plot_layout(gds, path):
    if not os.path.isfile(gds):
        raise PlotError(f"no layout {gds}")
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    script = os.path.join(ROOT, "layout", "plot_mixcore.py")
    result = subprocess.run([python, script, gds, path])
    if result.returncode != 0 or not os.path.isfile(path):
        raise PlotError(f"plot_mixcore.py failed on {gds} (exit {result.returncode})")


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

NAMES = {
    "spectrum": "tx_spectrum.png",
    "dac": "dac_transfer.png",
    "detector": "detector_law.png",
    "trajectory": "cal_trajectory.png",
    "residual": "residual_carrier.png",
    "layout": "mixcore_layout.png",
}


def spec_runs(spec):
    tx = os.path.join(spec, "tx", "tt")
    dac = sorted(glob.glob(os.path.join(spec, "dac", "tt_sample_*")),
                 key=lambda name: int(name.rsplit("_", 1)[1]))
    if not os.path.isdir(tx):
        raise PlotError(f"no tx run at tt in {spec}")
    if not dac:
        raise PlotError(f"no dac runs at tt in {spec}")
    return tx, dac


def run_all(args):
    tx, dac = spec_runs(args.spec)

    # every input is read before the first plot is written, so a bad input
    # leaves the old set of plots whole
    read_tx(tx)
    for run in dac:
        read_dac(run)
    read_detector_hold(args.model)
    trace_search(read_trajectory(args.model))
    read_residual(args.spec)
    if not os.path.isfile(args.gds):
        raise PlotError(f"no layout {args.gds}")

    def output(name):
        return os.path.join(args.out_dir, NAMES[name])

    plot_spectrum(tx, output("spectrum"))
    plot_dac(dac, output("dac"))
    plot_detector(args.model, output("detector"))
    plot_trajectory(args.model, output("trajectory"))
    plot_residual(args.spec, output("residual"))
    plot_layout(args.gds, output("layout"))


def print_products(args):
    figures = output_products(*read_tx(args.run), periods=args.periods)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


def parser():
    top = argparse.ArgumentParser(prog="plots.py")
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, source, help_text, many=False):
        sub = commands.add_parser(name, help=help_text)
        sub.add_argument(source, nargs="+" if many else None)
        sub.add_argument("-o", "--output", default=os.path.join(HERE, NAMES[name]))
        return sub

    spectrum_command = command("spectrum", "run", "output spectrum from a tx run folder")
    spectrum_command.add_argument("--periods", type=int, help="baseband periods, by default all that the record holds")
    command("dac", "runs", "DAC transfer and DNL from dac run folders", many=True)
    command("detector", "run", "detector law from a model run folder")
    command("trajectory", "run", "calibration trajectory from a model run folder")
    residual = command("residual", "spec", "residual carrier from signoff's spec folder or values.csv")
    residual.add_argument("--samples", type=int, default=SAMPLES)
    command("layout", "gds", "picture of the drawn mixer core from its GDS")

    products = commands.add_parser("products", help="print the output tones of a tx run")
    products.add_argument("run")
    products.add_argument("--periods", type=int, help="baseband periods, by default all that the record holds")

    every = commands.add_parser("all", help="every plot")
    every.add_argument("--spec", required=True, help="signoff's spec folder")
    every.add_argument("--model", required=True, help="model run folder at tt")
    every.add_argument("--gds", required=True, help="GDS of the mixer core")
    every.add_argument("--out-dir", default=HERE)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.command == "all":
            run_all(args)
        elif args.command == "products":
            print_products(args)
        elif args.command == "spectrum":
            plot_spectrum(args.run, args.output, args.periods)
        elif args.command == "dac":
            plot_dac(args.runs, args.output)
        elif args.command == "detector":
            plot_detector(args.run, args.output)
        elif args.command == "trajectory":
            plot_trajectory(args.run, args.output)
        elif args.command == "residual":
            plot_residual(args.spec, args.output, args.samples)
        elif args.command == "layout":
            plot_layout(args.gds, args.output)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
