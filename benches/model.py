#!/usr/bin/env python3
# ------------------------------------------------------------------------
# model.py   envelope model fit and calibration of one sample
# ------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from extract import (AXES, BITS, CLOCK_S, EXTRA_PARAMETERS, FULL_SCALE, LO_HZ, Code,  # noqa: E402
                     ExtractError, Timeline, code_drive, code_segments, common_mode_text, dac_vectors,
                     dbm, drive_text, fit_hold_dynamics, fit_law, fit_threshold, gains_from_tone,
                     law_value, logic_codes, offset_mv, peak_from_dbm, read_wrdata, residual_dbc,
                     settle_clocks, tone_phasors, tone_vectors, window_phasor, write_params)

# A 20 ps maximum step left the carrier of a code near the minimum
# dependent on the codes before it, by up to 2 dB at ff_hot, where 10 ps
# and 5 ps did not.
OSDI          = os.path.join(ROOT, "build", "model", "gustiq.osdi")
RTL           = [os.path.join(ROOT, "rtl", "gustiq_cal_cosim.sv"), os.path.join(ROOT, "rtl", "gustiq_cal.sv")]
WINDOW_S      = 0.5e-9
TMAX_S        = 10e-12
LAW_TMAX_S    = 20e-12
ZERO_S        = 4e-9
CODE_S        = 1.5e-9
GAIN_S        = 1.5e-9
GAIN_STEP     = 0.02
TONE_STEPS    = 4
TONE_S        = 2e-9
TONE_WINDOW_S = 1e-9
TONE_HZ       = 10e6
TONE_POINTS   = 32

# Law levels at the modulator output, from the probes at the optimum up to
# both axes far off it. Hold A first tracks the carrier as it steps through
# the levels, which gives the law, and then takes two samples as a probe A
# does (at rest for half a clock, then tracking for half a clock), which
# give its settling. The first level only brings hold A from its power-up
# level and is not part of the law.
LAW_DBM       = (-54.0, -50.0, -46.0, -38.0, -26.0)
LAW_PLAN      = ((1, "start", 30e-9), (0, "track", 10e-9), (1, "track", 10e-9), (2, "track", 10e-9),
                 (3, "track", 20e-9), (4, "track", 16e-9), (1, "window", 25e-9), (2, "window", 25e-9))
LAW_RANGE_DBM = (-52.0, -26.0)
LAW_REFRESH_S = 20e-9
# In ff_hot sample 18 of the CI run of revision 301d799 the loaded
# detector's time constant came out at the grid's fast end of 1 ns, so
# the grid reaches four of its steps further down.
LAW_LOADED    = np.concatenate([np.geomspace(1e-9, 40e-9, 12)[0] * (40.0 ** (1 / 11)) ** np.arange(-4, 0),
                                np.geomspace(1e-9, 40e-9, 12)])
LAW_HOLD_TAUS = np.geomspace(0.02e-9, 20e-9, 10)
LAW_RATIOS    = np.geomspace(0.3, 300.0, 10)
LAW_KNEES     = np.geomspace(1e-6, 1.0, 61)
LAW_SHAPES    = np.geomspace(0.5, 16.0, 21)
CMP_TMAX_S    = 5e-9

# calibration run: the idle carrier is read in reset and just after
# cal_done, and the tone starts once the gate behind cal_done has crossed
RESET_READ_S  = 100e-9
TONE_IDLE_S   = 2e-9
TONE_START_S  = 20e-9
# Some samples' residual offset passed 1 mV, so the probes reach 4 mV.
CMP_PROBES    = (-4e-3, -2e-3, -0.8e-3, 0.0, 0.8e-3, 2e-3, 4e-3)
CMP_PASSES    = ((6e-3, CMP_PROBES), (-6e-3, CMP_PROBES))

RF_VECTORS  = ["v(rfp)", "v(rfn)", "i(vsp)", "i(vsn)"]
LAW_VECTORS = ["v(rfp)", "v(rfn)", "v(hold_a)", "v(xdet.dum)"]


class Bench:
    """One run folder, its decks and the CPU that its simulations take."""

    def __init__(self, directory, header, netlist, vdd, corner=None):
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.corner = corner
        self.cpu = {}

    def simulate(self, template, name, fields, drive=None, stops=False, includes=None):
        with open(os.path.join(ROOT, "benches", template)) as handle:
            deck = handle.read()
        fields = dict(fields, HEADER=self.header, NETLIST=self.netlist, ROOT=ROOT)
        for key, value in fields.items():
            deck = deck.replace(f"@{key}@", str(value))
        if re.search(r"@[A-Z]+@", deck):
            raise ExtractError(f"{template}: a field is left unfilled")
        folder = os.path.join(self.directory, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        files = dict(includes or {})
        if drive is not None:
            files["drive.spice"] = drive
        for file_name, text in files.items():
            with open(os.path.join(folder, file_name), "w") as handle:
                handle.write(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(folder, "run.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        with open(os.path.join(folder, "run.log")) as handle:
            log_text = handle.read()
        if result.returncode != 0:
            raise ExtractError(f"{name}: ngspice exited with {result.returncode}, see {folder}/run.log")
        for line in log_text.splitlines():
            low = line.lower()
            interrupted = "simulation interrupted" in low and not stops
            if low.startswith("error") or interrupted or "timestep too small" in low:
                raise ExtractError(f"{name}: {line.strip()}")
        return folder, log_text


# ------------------------------------------------------------------------
# Drive
# ------------------------------------------------------------------------

def vector_state(vdd, offset_i, offset_q):
    state = {"bi": offset_i, "bq": offset_q, "det_en_o": vdd}
    state.update(code_drive("i", Code(0, 0), vdd))
    state.update(code_drive("q", Code(0, 0), vdd))
    return state


def base_state(vdd, offset_i, offset_q):
    """Every logic input of the whole circuit, with the detector path idle."""
    state = vector_state(vdd, offset_i, offset_q)
    state.update({"samp_a_o": 0.0, "samp_b_o": 0.0, "az_o": 0.0, "latch_o": 0.0})
    return state


def tone_phases():
    return [2 * math.pi * k / TONE_STEPS for k in range(TONE_STEPS)]


def vector_timeline(vdd, offset_i, offset_q):
    """Codes of every bit at each sign on both axes, a small offset step on
    each axis, then static points of the full-scale tone around the
    circle."""
    timeline = Timeline(vector_state(vdd, offset_i, offset_q))
    timeline.add("zero", ZERO_S, WINDOW_S)
    for axis in AXES:
        for name, code in code_segments(axis):
            timeline.add(name, CODE_S, WINDOW_S, **code_drive(axis, code, vdd))
        timeline.add(f"{axis}_back", 0.5e-9, 0.0, **code_drive(axis, Code(0, 0), vdd))
    timeline.add("zero_end", 1.0e-9, WINDOW_S)
    timeline.add("gain_i", GAIN_S, WINDOW_S, bi=offset_i + GAIN_STEP)
    timeline.add("gain_q", GAIN_S, WINDOW_S, bi=offset_i, bq=offset_q + GAIN_STEP)

    # Eight points of 2 ns came within 0.06 LSB of the 10 MHz tone at tt
    # and ss_cold, and four within 0.002 LSB of eight.
    for k, phase in enumerate(tone_phases()):
        timeline.add(f"tone{k}", TONE_S, TONE_WINDOW_S,
                     bi=offset_i + FULL_SCALE * math.cos(phase),
                     bq=offset_q - FULL_SCALE * math.sin(phase))
    return timeline


def phasors(record, start, stop):
    current = record["i(vsp)"] - record["i(vsn)"]
    voltage = record["v(rfp)"] - record["v(rfn)"]
    return (window_phasor(record["time"], current, LO_HZ, start, stop),
            window_phasor(record["time"], voltage, LO_HZ, start, stop))


def common_mode(record, start, stop):
    """Common-mode current that the quads draw from each output, as cosine
    phasors at 8 and 16 GHz."""
    drawn = -(record["i(vsp)"] + record["i(vsn)"]) / 2
    return {frequency: window_phasor(record["time"], drawn, frequency, start, stop)
            for frequency in (4 * LO_HZ, 8 * LO_HZ)}


# ------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------

def extract_vectors(bench, offset_i, offset_q):
    timeline = vector_timeline(bench.vdd, offset_i, offset_q)
    folder, _ = bench.simulate("model_rf.sp", "vectors", {"TSTOP": f"{timeline.end():.6g}", "TMAX": TMAX_S},
                               drive_text(timeline))
    record = read_wrdata(os.path.join(folder, "rf_out.txt"), RF_VECTORS)

    current = {}
    drift = 0.0
    for segment in timeline.segments:
        if segment["window"] <= 0:
            continue
        start, stop = timeline.window(segment["name"])
        current[segment["name"]], _ = phasors(record, start, stop)
        earlier, _ = phasors(record, start - WINDOW_S, stop - WINDOW_S)
        if segment["name"].startswith(("i+", "i-", "q+", "q-")):
            drift = max(drift, abs(current[segment["name"]] - earlier))

    start, stop = timeline.window("tone0")
    tone_current, tone_voltage = phasors(record, start, stop)
    impedance = tone_voltage / tone_current

    params = dac_vectors(current, impedance)
    leak = impedance * current["zero"]
    params["leak_x"], params["leak_y"] = leak.real, leak.imag
    points = [impedance * current[f"tone{k}"] for k in range(TONE_STEPS)]
    full, sideband, image = tone_vectors(points, tone_phases())
    if abs(image) > 0.3 * abs(sideband):
        raise ExtractError("the image is not well below the sideband: tone sense is wrong")
    params["fs_leak_x"], params["fs_leak_y"] = full.real, full.imag
    for axis, gain in zip(AXES, gains_from_tone(sideband, image)):
        params[f"fs_gain_{axis}_x"], params[f"fs_gain_{axis}_y"] = gain.real, gain.imag
    for axis in AXES:
        gain = impedance * (current[f"gain_{axis}"] - current["zero_end"]) / GAIN_STEP
        params[f"gain_{axis}_x"], params[f"gain_{axis}_y"] = gain.real, gain.imag
    params["full_scale"] = FULL_SCALE
    params["impedance_ohm"] = abs(impedance)
    params["impedance_phase"] = math.atan2(impedance.imag, impedance.real)

    start, stop = timeline.window("zero")
    common = common_mode(record, start, stop)
    for frequency, name in ((4 * LO_HZ, "cm8"), (8 * LO_HZ, "cm16")):
        params[f"{name}_a"] = abs(common[frequency])
        params[f"{name}_phase"] = float(np.angle(common[frequency]))

    # change between the last two windows of each code, and the zero's drift
    lsb = abs(complex(params["dac_i_pos_b0_x"], params["dac_i_pos_b0_y"]))
    diagnostics = {"code_settling_lsb": abs(impedance) * drift / lsb}
    return params, common, diagnostics


def law_timeline(vdd, impedance):
    """Carrier current that puts each law level across the load in turn,
    with hold A switched as the calibration switches it."""
    drive = [{"carrier": peak_from_dbm(level) / impedance} for level in LAW_DBM]

    # The pair gates have no DC path while a sample is taken, so the run
    # starts with both samples low and the gates refreshed.
    timeline = Timeline({"carrier": 0.0, "det_en_o": vdd, "samp_a_o": 0.0, "samp_b_o": 0.0})
    timeline.add("refresh", LAW_REFRESH_S, 0.0, **drive[1])["level"] = len(LAW_DBM)
    for k, (level, kind, length) in enumerate(LAW_PLAN):
        fitted = len(LAW_DBM) if kind == "start" else level
        if kind == "window":
            timeline.add(f"rest{k}", length, 0.0, samp_a_o=0.0, **drive[level])["level"] = fitted
            timeline.add(f"level{k}", length, WINDOW_S, samp_a_o=vdd)["level"] = fitted
        else:
            timeline.add(f"level{k}", length, WINDOW_S, samp_a_o=vdd, **drive[level])["level"] = fitted
    return timeline


def voltage_phasor(record, start, stop):
    return window_phasor(record["time"], record["v(rfp)"] - record["v(rfn)"], LO_HZ, start, stop)


def law_samples(timeline, record, vdd):
    """Hold A at the end of each LO period from the end of the refresh, the
    drive level of each period, whether hold A tracked in it, and the
    carrier power of each level read from the output."""
    period = 1.0 / LO_HZ
    start = timeline.segment("refresh")["stop"]
    ends = start + period * np.arange(int(round((timeline.end() - start) / period)) + 1)
    levels = np.zeros(len(ends), dtype=int)
    tracking = np.zeros(len(ends), dtype=bool)
    powers = [[] for _ in LAW_DBM]
    for k, end in enumerate(ends[1:], 1):
        middle = end - period / 2
        segment = next(segment for segment in timeline.segments if segment["start"] <= middle < segment["stop"])
        levels[k] = segment["level"]
        tracking[k] = segment["state"]["samp_a_o"] > vdd / 2
        if levels[k] < len(LAW_DBM):
            powers[levels[k]].append(abs(voltage_phasor(record, end - period, end)) ** 2)

    # Both hold capacitors return to the dummy output, so a held level is
    # taken against it, at the dummy's level at the end of the refresh.
    dummy = record["v(xdet.dum)"] - np.interp(start, record["time"], record["v(xdet.dum)"])
    volts = np.interp(ends, record["time"], record["v(hold_a)"] - dummy)
    return ends, levels, tracking, volts, [float(np.median(level)) for level in powers]


def extract_law(bench, impedance, common):
    timeline = law_timeline(bench.vdd, impedance)
    folder, _ = bench.simulate("model_law.sp", "law", {"TSTOP": f"{timeline.end():.6g}", "TMAX": LAW_TMAX_S},
                               drive_text(timeline), includes={"common.spice": common_mode_text(common)})
    record = read_wrdata(os.path.join(folder, "law_out.txt"), LAW_VECTORS)

    ends, levels, tracking, volts, powers = law_samples(timeline, record, bench.vdd)
    dynamics = fit_hold_dynamics(1.0 / LO_HZ, levels, tracking, volts, LAW_LOADED, LAW_HOLD_TAUS, LAW_RATIOS)
    low, high = (peak_from_dbm(level) ** 2 for level in LAW_RANGE_DBM)
    # The saturated levels settle slowly with the dummy output, and their
    # fitted settled values can fall a little under vss, where the law is
    # then held.
    settled = dynamics["settled"][:len(LAW_DBM)]
    law, law_misfit = fit_law(powers, settled, low, high, bench.vdd, LAW_KNEES, LAW_SHAPES)
    law["det_tau"] = dynamics["det_tau"]
    law["hold_tau"] = dynamics["hold_tau"]
    law["hold_ratio"] = dynamics["hold_ratio"]

    # hold A at the end of each half-clock window, transistors against the fit
    windows = []
    for k, (level, kind, length) in enumerate(LAW_PLAN):
        if kind != "window":
            continue
        _, stop = timeline.window(f"level{k}")
        index = int(np.argmin(np.abs(ends - stop)))
        opened = int(np.argmin(np.abs(ends - (stop - length))))
        windows.append({"level_dbm": LAW_DBM[level], "opened": volts[opened], "measured": volts[index],
                        "model": dynamics["fitted"][index], "settled": dynamics["settled"][level]})
    law["hold_window_error_mv"] = 1e3 * max(abs(window["measured"] - window["model"]) for window in windows)

    # hold A at the end of each level's first visit, as simulated
    ended = {}
    for k, (level, kind, length) in enumerate(LAW_PLAN):
        if kind != "start" and level not in ended:
            ended[level] = volts[int(np.argmin(np.abs(ends - timeline.segment(f"level{k}")["stop"])))]
    rows = [(dbm(math.sqrt(power)), ended[level], value, float(law_value(law, power)))
            for level, (power, value) in enumerate(zip(powers, settled))]
    diagnostics = {"law_misfit_v": law_misfit, "hold_misfit_v": dynamics["misfit"],
                   "hold_windows": [{key: round(float(value), 5) for key, value in window.items()}
                                    for window in windows]}
    return law, sorted(rows), diagnostics


def threshold_sequence():
    """Held differences of the comparator run, with the passes that read
    them: a settling decision, then each probe after a large difference of
    its pass's sign, and that large difference read as well."""
    sequence = [(0.0, None)]
    for number, (before, probes) in enumerate(CMP_PASSES):
        for probe in probes:
            sequence += [(before, number), (probe, number)]
    return sequence


def extract_threshold(bench, law):
    """Held difference at which the comparator flips, with az and latch
    timed as gustiq_cal times them."""
    middle = float(law_value(law, peak_from_dbm(-50.0) ** 2))
    high = bench.vdd
    timeline = Timeline({"det_en_o": high, "az_o": 0.0, "latch_o": 0.0,
                         "level_a": middle, "level_b": middle})
    timeline.add("start", 20e-9)
    half = CLOCK_S / 2
    reads = []
    pending = None
    for k, (difference, number) in enumerate(threshold_sequence()):
        # Probe A: hold A moves only after the previous decision's latch
        # has fallen, in the second half of the clock that carries it.
        timeline.add(f"latch{k}", half, latch_o=high)
        segment = timeline.add(f"a{k}", half, latch_o=0.0, level_a=middle + difference / 2)
        if pending is not None:
            reads.append(pending + (segment["stop"] - 0.5e-9,))

        # probe B, auto-zero in its first half
        timeline.add(f"b{k}", half, level_b=middle - difference / 2, az_o=high)
        timeline.add(f"c{k}", half, az_o=0.0)
        pending = (number, difference) if number is not None else None
    timeline.add("latch_last", half, latch_o=high)
    segment = timeline.add("end", half, latch_o=0.0)
    if pending is not None:
        reads.append(pending + (segment["stop"] - 0.5e-9,))

    folder, _ = bench.simulate("model_cmp.sp", "comparator",
                               {"TSTOP": f"{timeline.end():.6g}", "TMAX": CMP_TMAX_S}, drive_text(timeline))
    record = read_wrdata(os.path.join(folder, "cmp_out.txt"), ["v(cmp)", "v(cin_a)", "v(cin_b)"])
    levels = [(number, difference, float(np.interp(read, record["time"], record["v(cmp)"])))
              for number, difference, read in reads]
    return threshold_from_passes(decided(levels, bench.vdd, len(CMP_PASSES)))


def decided(levels, vdd, count):
    """Decisions of each pass from the comparator's output levels. A probe
    that lands on the threshold can leave the latch undecided at the read,
    so one undecided probe a pass is left out of the fit; a second fails."""
    passes = [([], []) for _ in range(count)]
    undecided = [0] * count
    for number, difference, level in levels:
        if 0.1 * vdd < level < 0.9 * vdd:
            undecided[number] += 1
            if undecided[number] > 1:
                raise ExtractError(f"comparator output {level:.3f} V undecided at {difference * 1e3:+.1f} mV, "
                                   "the second in its pass")
            continue
        passes[number][0].append(difference)
        passes[number][1].append(int(level > vdd / 2))
    return passes


def threshold_from_passes(passes):
    """The comparator remembers the previous held difference by up to
    0.5 mV, so each pass is fitted alone and the threshold is their mean."""
    fits = [fit_threshold(differences, decisions) for differences, decisions in passes]
    polarities = {polarity for _, polarity in fits}
    if len(polarities) != 1:
        raise ExtractError("the passes of the comparator run flip with opposite polarity")
    threshold = float(np.mean([threshold for threshold, _ in fits]))
    decisions = [list(zip(differences, decisions)) for differences, decisions in passes]
    return ({"cmp_threshold": threshold, "cmp_polarity": float(polarities.pop())},
            {"pass_thresholds": [threshold for threshold, _ in fits], "decisions": decisions})


def extract(bench):
    params, common, diagnostics = extract_vectors(bench, 0.0, 0.0)
    law, law_rows, law_diagnostics = extract_law(bench, params["impedance_ohm"], common)
    diagnostics.update(law_diagnostics)
    params.update(law)
    comparator, comparator_diagnostics = extract_threshold(bench, law)
    params.update(comparator)
    diagnostics.update(comparator_diagnostics)
    return params, law_rows, diagnostics


# ------------------------------------------------------------------------
# Calibration against the model
# ------------------------------------------------------------------------

def model_card(params):
    lines = [".model envelope gustiq_model"]
    for name in sorted(params):
        if name not in EXTRA_PARAMETERS:
            lines.append(f"+ {name}={params[name]:.9g}")
    return "\n".join(lines) + "\n"


def compile_logic(directory):
    image = os.path.join(directory, "gustiq_cal_cosim.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "gustiq_cal_cosim", "-o", image] + RTL,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(image):
        raise ExtractError(f"iverilog failed: {result.stderr.strip()}")
    return image


def tone_text(along):
    """One period of the full-scale SSB tone as PWL points, I as cosine and
    Q as minus sine."""
    # Straight lines between the points lower the fundamental by sinc^2 of
    # half a step, so the points are raised by as much.
    half = math.pi / TONE_POINTS
    amplitude = FULL_SCALE / (math.sin(half) / half) ** 2
    period = 1.0 / TONE_HZ
    points = []
    for k in range(TONE_POINTS + 1):
        phase = 2 * half * k
        value = math.cos(phase) if along == "i" else -math.sin(phase)
        points.append(f"{k * period / TONE_POINTS:.9g} {amplitude * value:.9g}")
    return " ".join(points)


def carrier_at(record, time):
    return complex(np.interp(time, record["time"], record["v(car_x)"]),
                   np.interp(time, record["time"], record["v(car_y)"]))


def calibrate(bench, params, offset_i=0.0, offset_q=0.0):
    """gustiq_cal against the compiled model at idle, then the full-scale
    tone through the model at the returned codes."""
    if not os.path.isfile(OSDI):
        raise ExtractError(f"no {OSDI}: run make model")
    image = compile_logic(bench.directory)
    folder = os.path.join(bench.directory, "calibration")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "model_card.spice"), "w") as handle:
        handle.write(model_card(params))
    fields = {"VDD": bench.vdd, "VVP": image, "OSDI": OSDI, "OFFI": f"{offset_i:.9g}", "OFFQ": f"{offset_q:.9g}",
              "TONEI": tone_text("i"), "TONEQ": tone_text("q")}
    folder, _ = bench.simulate("model_cal.sp", "calibration", fields, stops=True)
    names = ["v(clk)", "v(done_o)", "v(fail_o)", "v(latch_o)", "v(car_x)", "v(car_y)"]
    names += [f"v(c{axis}{k}_o)" for axis in AXES for k in range(BITS + 1)]
    record = read_wrdata(os.path.join(folder, "cal_out.txt"), names)

    done = np.nonzero(record["v(done_o)"] > 0.5 * bench.vdd)[0]
    if len(done) == 0:
        raise ExtractError("cal_done never rose")
    done_time = record["time"][done[0]]
    settle = settle_clocks(done_time)
    idle_time = done_time + TONE_IDLE_S
    (code_i, code_q), (last_i, last_q) = logic_codes(record, bench.vdd, [idle_time, record["time"][-1]])
    if (code_i, code_q) != (last_i, last_q):
        raise ExtractError("the codes moved after cal_done")

    # idle carrier in reset (codes +0, +0) and at the returned codes
    before = carrier_at(record, RESET_READ_S)
    after = carrier_at(record, idle_time)

    start = done_time + TONE_START_S
    full, sideband, image = tone_phasors(record["time"], record["v(car_x)"], record["v(car_y)"], TONE_HZ,
                                         start, start + 1.0 / TONE_HZ)
    gain_i, gain_q = gains_from_tone(sideband, image, params["full_scale"])

    latch = record["v(latch_o)"] > 0.5 * bench.vdd
    rises = np.nonzero(latch[1:] & ~latch[:-1])[0]
    decisions = int(np.count_nonzero(record["time"][rises + 1] < done_time))

    # codes, latch and cal_done in the middle of each half clock, up to the
    # clock after the one that raised cal_done
    halves = [(k, half) for k in range(settle + 2) for half in (0, 1)]
    moments = [150e-9 + (k + 0.25 + 0.5 * half) * CLOCK_S for k, half in halves]
    latched = np.interp(moments, record["time"], record["v(latch_o)"]) > 0.5 * bench.vdd
    finished = np.interp(moments, record["time"], record["v(done_o)"]) > 0.5 * bench.vdd
    trajectory = [(k, half, i.value, q.value, int(latch_now), int(done_now))
                  for (k, half), (i, q), latch_now, done_now in
                  zip(halves, logic_codes(record, bench.vdd, moments), latched, finished)]
    return {"code_i": code_i, "code_q": code_q, "settle": settle, "decisions": decisions,
            "cal_fail": int(record["v(fail_o)"][-1] > 0.5 * bench.vdd), "trajectory": trajectory,
            "before": before, "after": after, "full": full, "sideband": sideband, "image": image,
            "residual_dbc": residual_dbc(abs(sideband), full),
            "offset_before_mv": offset_mv(gain_i, gain_q, before),
            "offset_after_mv": offset_mv(gain_i, gain_q, after)}


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise ExtractError("not set: " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise ExtractError(f"{name} names no file")
    return Bench(os.path.abspath(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                 os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                 os.environ["SIGNOFF_CORNER"])


def write_outputs(bench, law, law_rows, result):
    with open(os.path.join(bench.directory, "trajectory.txt"), "w") as handle:
        handle.write("# clock half code_i code_q latch cal_done, gustiq_cal against the envelope model, "
                     "sampled in the middle of each half clock\n")
        for row in result["trajectory"]:
            handle.write(" ".join(str(value) for value in row) + "\n")
    with open(os.path.join(bench.directory, "detector_law.txt"), "w") as handle:
        handle.write("# carrier_dbm detector_v, law of the model fitted to the transistor detector\n")
        for level, volts in law_curve(law):
            handle.write(f"{level:.4f} {volts:.6f}\n")
    with open(os.path.join(bench.directory, "detector_hold.txt"), "w") as handle:
        handle.write("# carrier_dbm measured_v settled_v law_v, hold A of the transistor detector at the end "
                     "of each level, its settled value fitted to the record, and the law\n")
        for level, measured, settled, fitted in law_rows:
            handle.write(f"{level:.4f} {measured:.6f} {settled:.6f} {fitted:.6f}\n")


def law_curve(law):
    levels = np.arange(LAW_RANGE_DBM[0] - 4.0, LAW_RANGE_DBM[1] + 2.01, 1.0)
    return [(level, float(law_value(law, peak_from_dbm(level) ** 2))) for level in levels]


def main():
    started = time.time()
    bench = None
    try:
        bench = environment()
        params, law_rows, diagnostics = extract(bench)
        source = f"{os.environ['SIGNOFF_CORNER']} seed {os.environ.get('SIGNOFF_SEED', 'none')}"
        write_params(os.path.join(bench.directory, "params.txt"), params,
                     f"generated by benches/model.py from the block runs of {source}")
        result = calibrate(bench, params)
    except ExtractError as error:
        print(f"model: {error}", file=sys.stderr)
        if bench is not None:
            print("cpu " + " ".join(f"{name} {seconds:.2f}" for name, seconds in bench.cpu.items()),
                  file=sys.stderr)
        return 1
    write_outputs(bench, params, law_rows, result)

    print(f"residual_dbc = {result['residual_dbc']:.3f}")
    print(f"settle_clocks = {result['settle']}")
    print(f"offset_before_mv = {result['offset_before_mv']:.4f}")
    print(f"offset_after_mv = {result['offset_after_mv']:.4f}")
    print(f"cal_fail = {result['cal_fail']}")
    print(f"decisions = {result['decisions']}")
    print(f"code_i = {result['code_i'].value}")
    print(f"code_q = {result['code_q'].value}")
    print(f"sideband_dbm = {dbm(abs(result['sideband'])):.3f}")
    print(f"image_dbc = {residual_dbc(abs(result['sideband']), result['image']):.3f}")
    for name in sorted(params):
        print(f"{name} = {params[name]:.6g}")
    with open(os.path.join(bench.directory, "cpu.txt"), "w") as handle:
        for name, seconds in bench.cpu.items():
            handle.write(f"{name} {seconds:.2f}\n")
        handle.write(f"total {sum(bench.cpu.values()):.2f}\n")
        handle.write(f"wall {time.time() - started:.2f}\n")
        for key, value in diagnostics.items():
            handle.write(f"# {key} {value}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
