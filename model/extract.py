# ------------------------------------------------------------------------
# extract.py   envelope model parameters from block runs
# ------------------------------------------------------------------------

import math
import os
import re

import numpy as np

LO_HZ      = 2e9
LOAD_OHM   = 100.0
CLOCK_S    = 50e-9
EDGE_S     = 100e-12
FULL_SCALE = 0.4
BITS       = 5
AXES       = ("i", "q")
SIGNS      = ("pos", "neg")

# parameters that live in params.txt but are not ports of the Verilog-A
EXTRA_PARAMETERS = ("gain_i_phase", "gain_q_phase", "comparator_offset",
                    "impedance_ohm", "impedance_phase", "image")


class ExtractError(Exception):
    pass


# ------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------

class Code:
    """Sign and magnitude of a DAC code, so that -0 differs from +0."""

    def __init__(self, sign, magnitude):
        if sign not in (0, 1) or not 0 <= magnitude < 2 ** BITS:
            raise ExtractError(f"no such code: sign {sign}, magnitude {magnitude}")
        self.sign = sign
        self.magnitude = magnitude

    @classmethod
    def of(cls, value):
        if isinstance(value, Code):
            return value
        if isinstance(value, str):
            text = value.strip()
            sign = 1 if text.startswith("-") else 0
            return cls(sign, abs(int(text)))
        return cls(1 if value < 0 else 0, abs(int(value)))

    @property
    def value(self):
        return self.magnitude * (1 - 2 * self.sign)

    def bits(self):
        return [(self.magnitude >> k) & 1 for k in range(BITS)] + [self.sign]

    def __eq__(self, other):
        return (self.sign, self.magnitude) == (other.sign, other.magnitude)

    def __hash__(self):
        return hash((self.sign, self.magnitude))

    def __repr__(self):
        return ("-" if self.sign else "+") + str(self.magnitude)


# ------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and
    wr_vecnames, checked against the expected vector names."""
    if not os.path.isfile(path):
        raise ExtractError(f"no output file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ExtractError(f"{path}: no data")
    header = [name.lower() for name in lines[0]]
    expected = ["time"] + [name.lower() for name in names]
    if header != expected:
        raise ExtractError(f"{path}: columns {header}, expected {expected}")
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise ExtractError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(expected):
        raise ExtractError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise ExtractError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ExtractError(f"{path}: time does not rise")
    return {name: data[:, column] for column, name in enumerate(expected)}


def read_params(path):
    params = {}
    if not os.path.isfile(path):
        raise ExtractError(f"no parameter file {path}")
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            name, equals, value = text.partition("=")
            if not equals or not name.strip():
                raise ExtractError(f"{path}:{number}: expected name = value")
            try:
                params[name.strip()] = float(value)
            except ValueError:
                raise ExtractError(f"{path}:{number}: not a number") from None
    if not params:
        raise ExtractError(f"{path}: no parameters")
    return params


def write_params(path, params, first_line):
    with open(path, "w") as handle:
        handle.write(f"# {first_line}\n")
        width = max(len(name) for name in params)
        for name in sorted(params):
            handle.write(f"{name:<{width}} = {params[name]:.9g}\n")


# ------------------------------------------------------------------------
# Phasors
# ------------------------------------------------------------------------

def window_phasor(times, values, frequency, start, stop):
    """Cosine phasor of one tone over [start, stop], a whole number of its
    periods, integrated exactly over the piecewise-linear record. Resampling
    onto a grid instead left errors of 0.1 % of a full-scale tone, which
    is a third of an LSB in the full-scale leakage."""
    periods = (stop - start) * frequency
    if stop <= start or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ExtractError("window holds no whole number of periods")
    if start < times[0] - 1e-15 or stop > times[-1] + 1e-15:
        raise ExtractError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (times > start) & (times < stop)
    t = np.concatenate([[start], times[inside], [stop]])
    v = np.interp(t, times, values)
    steps = np.diff(t)
    keep = steps > 0
    t0, t1, steps = t[:-1][keep], t[1:][keep], steps[keep]
    v0, slope = v[:-1][keep], (np.diff(v)[keep]) / steps
    rate = -2j * math.pi * frequency
    first = np.exp(rate * t0)
    last = np.exp(rate * t1)
    integral = v0 * (last - first) / rate + slope * ((steps / rate - 1 / rate ** 2) * last + first / rate ** 2)
    return 2.0 * np.sum(integral) / (stop - start)


def dbm(amplitude, load=LOAD_OHM):
    if amplitude <= 0:
        raise ExtractError("carrier amplitude is not positive")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * load) / 1e-3)


def peak_from_dbm(level, load=LOAD_OHM):
    return math.sqrt(2.0 * load * 1e-3 * 10.0 ** (level / 10.0))


# ------------------------------------------------------------------------
# Stepped drive
# ------------------------------------------------------------------------

class Timeline:
    """Segments of constant drive, each with an optional measurement
    window at its end, turned into PWL sources."""

    def __init__(self, state):
        self.state = dict(state)
        self.segments = []

    def add(self, name, duration, window=0.0, **changes):
        state = dict(self.state)
        for key, value in changes.items():
            if key not in state:
                raise ExtractError(f"unknown drive {key}")
            state[key] = value
        start = self.end()
        self.segments.append({"name": name, "start": start, "stop": start + duration,
                              "window": window, "state": state})
        self.state = state
        return self.segments[-1]

    def end(self):
        return self.segments[-1]["stop"] if self.segments else 0.0

    def window(self, name):
        for segment in self.segments:
            if segment["name"] == name:
                if segment["window"] <= 0:
                    raise ExtractError(f"segment {name} has no window")
                return segment["stop"] - segment["window"], segment["stop"]
        raise ExtractError(f"no segment {name}")

    def segment(self, name):
        for segment in self.segments:
            if segment["name"] == name:
                return segment
        raise ExtractError(f"no segment {name}")

    def pwl(self, key):
        points = [(0.0, self.segments[0]["state"][key])]
        for previous, segment in zip(self.segments, self.segments[1:]):
            if segment["state"][key] != previous["state"][key]:
                points.append((segment["start"], previous["state"][key]))
                points.append((segment["start"] + EDGE_S, segment["state"][key]))
        points.append((self.end(), self.segments[-1]["state"][key]))
        return " ".join(f"{time:.6g} {value:.9g}" for time, value in points)


def code_drive(axis, code, vdd):
    """Drive levels of one axis's code lines."""
    code = Code.of(code)
    return {f"c{axis}{k}_o": vdd * bit for k, bit in enumerate(code.bits())}


def drive_text(timeline):
    lines = ["* stepped drive, written by benches/model.py"]
    for key in timeline.state:
        lines.append(f"V{key} {key} 0 pwl({timeline.pwl(key)})")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Carrier vectors
# ------------------------------------------------------------------------

def code_segments(axis):
    """Codes stepped on one axis: each bit alone at each sign, and -0."""
    codes = [Code(0, 1 << k) for k in range(BITS)]
    codes.append(Code(1, 0))
    codes += [Code(1, 1 << k) for k in range(BITS)]
    return [(f"{axis}{code!r}", code) for code in codes]


def dac_vectors(current, impedance):
    """Carrier vectors of each bit at each sign, from the quads' output
    current phasor at each stepped code (keys "zero", "i+4", "q-0" ...)."""
    params = {}
    zero = current["zero"]
    for axis in AXES:
        negative_zero = current[f"{axis}-0"]
        vector = impedance * (negative_zero - zero)
        params[f"dac_{axis}_neg_zero_x"] = vector.real
        params[f"dac_{axis}_neg_zero_y"] = vector.imag
        for k in range(BITS):
            for sign, reference in (("pos", zero), ("neg", negative_zero)):
                mark = "+" if sign == "pos" else "-"
                vector = impedance * (current[f"{axis}{mark}{1 << k}"] - reference)
                params[f"dac_{axis}_{sign}_b{k}_x"] = vector.real
                params[f"dac_{axis}_{sign}_b{k}_y"] = vector.imag
    return params


def dac_carrier(params, axis, code):
    code = Code.of(code)
    sign = SIGNS[code.sign]
    total = 0j
    if code.sign:
        total += complex(params[f"dac_{axis}_neg_zero_x"], params[f"dac_{axis}_neg_zero_y"])
    for k, bit in enumerate(code.bits()[:BITS]):
        if bit:
            total += complex(params[f"dac_{axis}_{sign}_b{k}_x"], params[f"dac_{axis}_{sign}_b{k}_y"])
    return total


def carrier(params, code_i, code_q, full_scale=False):
    prefix = "fs_leak" if full_scale else "leak"
    leak = complex(params[f"{prefix}_x"], params[f"{prefix}_y"])
    return leak + dac_carrier(params, "i", code_i) + dac_carrier(params, "q", code_q)


def tone_vectors(points, phases):
    """Carrier, sideband and image of a tone from static points around the
    circle: P(phi) = C + S exp(j phi) + M exp(-j phi) + higher terms."""
    points = np.asarray(points, dtype=complex)
    phases = np.asarray(phases, dtype=float)
    if len(points) < 4 or len(points) != len(phases):
        raise ExtractError("a tone needs at least four points around the circle")
    steps = np.diff(np.sort(np.mod(phases, 2 * math.pi)))
    if np.ptp(steps) > 1e-9 or abs(len(points) * steps[0] - 2 * math.pi) > 1e-6:
        raise ExtractError("tone points are not evenly spaced around the circle")
    carrier_vector = np.mean(points)
    sideband = np.mean(points * np.exp(-1j * phases))
    image = np.mean(points * np.exp(1j * phases))
    return carrier_vector, sideband, image


def resolve_offset(params, vector):
    """Baseband offsets (V, I and Q) that make this carrier vector."""
    gain_i = params["gain_i"] * complex(math.cos(params["gain_i_phase"]), math.sin(params["gain_i_phase"]))
    gain_q = params["gain_q"] * complex(math.cos(params["gain_q_phase"]), math.sin(params["gain_q_phase"]))
    matrix = np.array([[gain_i.real, gain_q.real], [gain_i.imag, gain_q.imag]])
    if abs(np.linalg.det(matrix)) < 1e-6 * params["gain_i"] * params["gain_q"]:
        raise ExtractError("I and Q gains are parallel")
    offset_i, offset_q = np.linalg.solve(matrix, [vector.real, vector.imag])
    return offset_i, offset_q


def offset_mv(params, vector):
    offset_i, offset_q = resolve_offset(params, vector)
    return 1e3 * math.hypot(offset_i, offset_q)


def residual_dbc(sideband, vector):
    if sideband <= 0:
        raise ExtractError("sideband is not positive")
    if abs(vector) <= 0:
        raise ExtractError("carrier is exactly zero")
    return 20.0 * math.log10(sideband / abs(vector))


# ------------------------------------------------------------------------
# Detector law and comparator threshold
# ------------------------------------------------------------------------

def first_order(values, step, tau):
    """Samples of a first-order low-pass of time constant tau, started at
    the first value."""
    weight = 1.0 - math.exp(-step / tau)
    output = np.empty_like(values)
    output[0] = values[0]
    for k in range(1, len(values)):
        output[k] = output[k - 1] + weight * (values[k] - output[k - 1])
    return output


def fit_tracking_law(times, powers, volts, reference, taus, drift_taus=(10e-9, 40e-9)):
    """Detector law and time constant from an output that follows a
    stepped carrier power through a first-order low-pass, on top of the
    bias settling from power-up (a constant, a slope and decaying
    exponentials). Samples are evenly spaced in time. Returns the law at
    the last sample's bias, and the rms misfit."""
    times = np.asarray(times, dtype=float)
    powers = np.asarray(powers, dtype=float) / reference
    volts = np.asarray(volts, dtype=float)
    if len(times) < 16 or len(powers) != len(times) or len(volts) != len(times):
        raise ExtractError("too few or unequal tracking samples")
    steps = np.diff(times)
    if np.ptp(steps) > 1e-6 * steps.mean():
        raise ExtractError("tracking samples are not evenly spaced")
    if len(set(np.round(powers, 3))) < 3:
        raise ExtractError("the law needs three distinct carrier levels")
    elapsed = times - times[0]
    drift = [np.ones_like(elapsed), elapsed / elapsed[-1]] + [np.exp(-elapsed / tau) for tau in drift_taus]
    best = None
    for tau in taus:
        matrix = np.column_stack(drift + [first_order(powers, steps[0], tau),
                                          first_order(powers ** 2, steps[0], tau)])
        solution, _, rank, _ = np.linalg.lstsq(matrix, volts, rcond=None)
        if rank < matrix.shape[1]:
            continue
        misfit = float(np.sqrt(np.mean((matrix @ solution - volts) ** 2)))
        if best is None or misfit < best[0]:
            best = (misfit, tau, solution)
    if best is None:
        raise ExtractError("the tracking samples do not fix the law")
    misfit, tau, solution = best
    gain, gain2 = solution[-2:]
    swing = abs(gain * np.ptp(powers) + gain2 * (powers.max() ** 2 - powers.min() ** 2))
    if swing < 10.0 * misfit or swing < 1e-4:
        raise ExtractError(f"the detector barely follows the carrier ({swing:.3g} V against a misfit of {misfit:.3g} V)")
    if tau in (taus[0], taus[-1]):
        raise ExtractError(f"detector time constant {tau:.3g} s lies at the edge of the search")
    zero = float(np.dot(solution[:len(drift)], [column[-1] for column in drift]))
    return {"det_zero": zero, "det_gain": gain / reference,
            "det_gain2": gain2 / reference ** 2, "det_tau": tau}, misfit


def fit_threshold(differences, decisions):
    """Held difference (A - B) at which the comparator's decision flips,
    and the polarity: +1 when it gives 1 for the larger difference. Near
    the threshold the decision can go either way, so the step that
    disagrees with the fewest decisions is taken, and at most a quarter of
    the decisions (at least one) may disagree with it."""
    order = np.argsort(differences)
    differences = np.asarray(differences, dtype=float)[order]
    decisions = np.asarray(decisions, dtype=int)[order]
    if len(differences) < 2 or not set(decisions) <= {0, 1}:
        raise ExtractError("decisions must be 0 or 1")
    if decisions[0] == decisions[-1]:
        raise ExtractError("the comparator never flips over the swept differences")
    polarity = 1 if decisions[-1] > decisions[0] else -1
    cuts = []
    for index in range(len(differences) - 1):
        step = np.where(np.arange(len(differences)) > index, decisions[-1], decisions[0])
        cuts.append((int(np.count_nonzero(step != decisions)),
                     0.5 * (differences[index] + differences[index + 1])))
    fewest = min(count for count, _ in cuts)
    if fewest > max(1, len(differences) // 4):
        raise ExtractError(f"{fewest} decisions disagree with every single flip")
    return float(np.mean([cut for count, cut in cuts if count == fewest])), polarity


def common_mode(path, corner):
    """Quads' common-mode drain current at 8 and 16 GHz of one corner, in
    amps peak and radians, from the corner table in the detector bench's
    comments (rows of corner, mA, degrees, mA, degrees)."""
    pattern = re.compile(r"^\*\s+(\w+)\s+([\d.]+)\s+mA\s+([-+\d.]+)\s+([\d.]+)\s+mA\s+([-+\d.]+)\s*$")
    if not os.path.isfile(path):
        raise ExtractError(f"no {path}")
    with open(path) as handle:
        rows = [found for found in map(pattern.match, handle) if found and found.group(1) == corner]
    if len(rows) != 1:
        raise ExtractError(f"{path}: {len(rows)} rows of common-mode figures for corner {corner}")
    try:
        a8, p8, a16, p16 = (float(rows[0].group(k)) for k in range(2, 6))
    except ValueError:
        raise ExtractError(f"{path}: common-mode figures of {corner} are not numbers") from None
    return {8e9: (a8 * 1e-3, math.radians(p8)), 16e9: (a16 * 1e-3, math.radians(p16))}


def common_mode_text(figures):
    terms = " + ".join(f"{amplitude:.6g}*sin({2 * frequency:.6g}*pi*time{phase:+.6g})"
                       for frequency, (amplitude, phase) in sorted(figures.items()))
    return ("* quads' common-mode drain current, written by benches/model.py\n"
            f"Bcmp   rfp 0 I = {terms}\n"
            f"Bcmn   rfn 0 I = {terms}\n")


# ------------------------------------------------------------------------
# Calibration run
# ------------------------------------------------------------------------

def logic_codes(record, vdd, times):
    """Codes on the logic's outputs at the given times."""
    codes = []
    for time in times:
        row = []
        for axis in AXES:
            bits = [np.interp(time, record["time"], record[f"v(c{axis}{k}_o)"]) > vdd / 2
                    for k in range(BITS + 1)]
            magnitude = sum(1 << k for k in range(BITS) if bits[k])
            row.append(Code(int(bits[BITS]), magnitude))
        codes.append(tuple(row))
    return codes


def settle_clocks(done_time, release=150e-9, clock=CLOCK_S):
    """Clocks from the first rising edge after reset release to the one
    that raised cal_done, counted as the top bench counts them."""
    if done_time < release:
        raise ExtractError("cal_done rose before the first clock")
    return int(math.floor((done_time - release) / clock + 0.5))


# ------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------

def agreement_error(transistor_dbm, model_dbm, mask_db=6.0):
    """Worst difference in carrier power over the codes where the
    transistor carrier is at least mask_db above its own minimum; returns
    the signed worst error, its index and the number of codes compared."""
    transistor = np.asarray(transistor_dbm, dtype=float)
    model = np.asarray(model_dbm, dtype=float)
    if len(transistor) == 0 or len(transistor) != len(model):
        raise ExtractError("transistor and model sweeps differ in length")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ExtractError("a carrier power is not finite")
    compared = np.nonzero(transistor >= transistor.min() + mask_db)[0]
    if len(compared) == 0:
        raise ExtractError("no code lies 6 dB above the minimum")
    errors = transistor[compared] - model[compared]
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), int(compared[worst]), len(compared)
