# ------------------------------------------------------------------------
# extract.py   envelope model parameters from block runs
# ------------------------------------------------------------------------

import math
import os

import numpy as np

LO_HZ      = 2e9
LOAD_OHM   = 100.0
CLOCK_S    = 50e-9
EDGE_S     = 100e-12
FULL_SCALE = 0.4
BITS       = 5
AXES       = ("i", "q")
SIGNS      = ("pos", "neg")

# parameters that live in params.txt but are not parameters of the Verilog-A
EXTRA_PARAMETERS = ("impedance_ohm", "impedance_phase", "cm8_a", "cm8_phase", "cm16_a", "cm16_phase",
                    "hold_window_error_mv")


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


def gains_from_tone(sideband, image, full_scale=FULL_SCALE):
    """Complex gains of I and Q from the sideband and image of an SSB tone
    driven as I = A cos(phi), Q = -A sin(phi)."""
    return (sideband + image) / full_scale, (sideband - image) / (1j * full_scale)


def resolve_offset(gain_i, gain_q, vector):
    """Baseband offsets (V, I and Q) that make this carrier vector."""
    matrix = np.array([[gain_i.real, gain_q.real], [gain_i.imag, gain_q.imag]])
    if abs(np.linalg.det(matrix)) < 1e-6 * abs(gain_i) * abs(gain_q):
        raise ExtractError("I and Q gains are parallel")
    offset_i, offset_q = np.linalg.solve(matrix, [vector.real, vector.imag])
    return offset_i, offset_q


def offset_mv(gain_i, gain_q, vector):
    offset_i, offset_q = resolve_offset(gain_i, gain_q, vector)
    return 1e3 * math.hypot(offset_i, offset_q)


def window_mean(times, values, start, stop):
    """Mean of a piecewise-linear record over [start, stop]."""
    if stop <= start or start < times[0] - 1e-15 or stop > times[-1] + 1e-15:
        raise ExtractError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (times > start) & (times < stop)
    t = np.concatenate([[start], times[inside], [stop]])
    v = np.interp(t, times, values)
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


def tone_phasors(times, x, y, frequency, start, stop):
    """Carrier, sideband and image of the phasor x + jy over one period of
    a baseband tone: z(t) = C + S exp(j w t) + M exp(-j w t) + others."""
    along_x = window_phasor(times, x, frequency, start, stop)
    along_y = window_phasor(times, y, frequency, start, stop)
    carrier_vector = complex(window_mean(times, x, start, stop), window_mean(times, y, start, stop))
    sideband = (along_x + 1j * along_y) / 2
    image = (np.conj(along_x) + 1j * np.conj(along_y)) / 2
    return carrier_vector, complex(sideband), complex(image)


def residual_dbc(sideband, vector):
    if sideband <= 0:
        raise ExtractError("sideband is not positive")
    if abs(vector) <= 0:
        raise ExtractError("carrier is exactly zero")
    return 20.0 * math.log10(sideband / abs(vector))


# ------------------------------------------------------------------------
# Detector law and comparator threshold
# ------------------------------------------------------------------------

def hold_steps(step, det_tau, hold_tau, hold_ratio):
    """State transition of the detector and hold A over one step with the
    drive constant, while held and while tracking. The detector node has
    its own time constant det_tau, hold A follows it with hold_tau, and a
    tracking hold capacitor hold_ratio times the detector's loads it."""
    decay = math.exp(-step / det_tau)
    held = (np.array([[decay, 0.0], [0.0, 1.0]]), np.array([1.0 - decay, 0.0]))
    load = hold_ratio * det_tau / hold_tau
    system = np.array([[-(1.0 + load) / det_tau, load / det_tau], [1.0 / hold_tau, -1.0 / hold_tau]])
    values, vectors = np.linalg.eig(system)
    transition = np.real(vectors @ np.diag(np.exp(values * step)) @ np.linalg.inv(vectors))
    source = np.linalg.solve(system, (transition - np.eye(2)) @ np.array([1.0 / det_tau, 0.0]))
    return held, (transition, source)


def hold_responses(drive, tracking, step, det_tau, hold_tau, hold_ratio):
    """Hold A of the model at the end of each step for each column of
    detector drive, with the drive constant over each step, from a state
    at rest. Two more columns give the responses to a unit initial
    detector and hold state."""
    return batch_responses(drive, tracking, step, [(det_tau, hold_tau, hold_ratio)])[0]


def batch_responses(drive, tracking, step, constants):
    """hold_responses for each (det_tau, hold_tau, hold_ratio) of a list at
    once."""
    drive = np.asarray(drive, dtype=float)
    steps, columns = drive.shape
    modes = [hold_steps(step, *values) for values in constants]
    held = np.array([mode[0][0] for mode in modes]), np.array([mode[0][1] for mode in modes])
    tracked = np.array([mode[1][0] for mode in modes]), np.array([mode[1][1] for mode in modes])
    state = np.zeros((len(constants), 2, columns + 2))
    state[:, 0, columns], state[:, 1, columns + 1] = 1.0, 1.0
    inputs = np.zeros(columns + 2)
    output = np.empty((len(constants), steps, columns + 2))
    for k in range(steps):
        transition, source = tracked if tracking[k] else held
        inputs[:columns] = drive[k]
        state = np.einsum("gij,gjc->gic", transition, state) + source[:, :, None] * inputs[None, None, :]
        output[:, k] = state[:, 1]
    return output


def fit_hold_dynamics(step, levels, tracking, volts, loaded_taus, hold_taus, hold_ratios,
                      drift_taus=(10e-9, 40e-9)):
    """Detector and hold time constants, the hold's load on the detector
    and the settled output of each drive level, from hold A. The search
    runs over the detector's time constant with a hold loading it,
    det_tau (1 + hold_ratio), since hold A settles with it. Step k runs
    from sample k-1 to sample k at drive level levels[k], with hold A
    tracking where tracking[k] is set; sample 0 is the start. The detector
    also settles from power-up (a slope and decaying exponentials). Returns
    the fitted constants, each level's output at the last sample's bias,
    the rms misfit and the fitted record."""
    levels = np.asarray(levels, dtype=int)
    tracking = np.asarray(tracking, dtype=bool)
    volts = np.asarray(volts, dtype=float)
    if len(volts) < 16 or len(levels) != len(volts) or len(tracking) != len(volts):
        raise ExtractError("too few or unequal hold samples")
    count = int(levels.max()) + 1
    if levels.min() < 0 or len(set(levels[1:])) != count:
        raise ExtractError("every drive level must appear in the hold record")
    elapsed = step * np.arange(len(volts))
    drift = [elapsed / elapsed[-1]] + [np.exp(-elapsed / tau) for tau in drift_taus]
    drive = np.column_stack([levels == level for level in range(count)] + drift).astype(float)
    start = np.zeros(drive.shape[1] + 2)
    start[-1] = 1.0

    def search(grid):
        grid = list(grid)
        constants = [(loaded / (1.0 + ratio), hold, ratio) for loaded, hold, ratio in grid]
        responses = batch_responses(drive[1:], tracking[1:], step, constants)
        found = None
        for values, response in zip(grid, responses):
            matrix = np.vstack([start, response])
            solution, _, rank, _ = np.linalg.lstsq(matrix, volts, rcond=None)
            if rank < matrix.shape[1]:
                continue
            fitted = matrix @ solution
            misfit = float(np.sqrt(np.mean((fitted - volts) ** 2)))
            if found is None or misfit < found[0]:
                found = (misfit, values, solution, fitted)
        return found

    best = search((a, b, c) for a in loaded_taus for b in hold_taus for c in hold_ratios)
    if best is None:
        raise ExtractError("the hold samples do not fix the detector")
    loaded_tau, hold_tau, hold_ratio = best[1]
    if loaded_tau in (loaded_taus[0], loaded_taus[-1]) or hold_tau == hold_taus[-1]:
        raise ExtractError(f"loaded detector time constant {loaded_tau:.3g} s or hold time constant "
                           f"{hold_tau:.3g} s lies at the edge of the search")

    # finer search around the best, one grid step either way
    scales = [(grid[1] / grid[0]) ** np.linspace(-0.5, 0.5, 5) for grid in (loaded_taus, hold_taus, hold_ratios)]
    refined = search((loaded_tau * a, hold_tau * b, hold_ratio * c)
                     for a in scales[0] for b in scales[1] for c in scales[2])
    if refined[0] < best[0]:
        best = refined
    misfit, (loaded_tau, hold_tau, hold_ratio), solution, fitted = best
    det_tau = loaded_tau / (1.0 + hold_ratio)
    settled = solution[:count] + np.dot(solution[count:count + len(drift)], [column[-1] for column in drift])
    swing = float(np.ptp(settled))
    if swing < 10.0 * misfit or swing < 1e-4:
        raise ExtractError(f"the detector barely follows the carrier ({swing:.3g} V against a misfit of "
                           f"{misfit:.3g} V)")
    return {"det_tau": float(det_tau), "hold_tau": float(hold_tau), "hold_ratio": float(hold_ratio),
            "settled": settled, "misfit": misfit, "fitted": fitted}


def law_value(params, power):
    """Detector output of the model's law at a carrier power (V^2 peak)."""
    return params["det_zero"] - params["det_span"] * law_bend(power, params["det_knee"], params["det_shape"])


def law_bend(power, knee, shape):
    """Rises as power / knee and bends over to 1 above the knee, the more
    sharply the larger the shape."""
    ratio = np.asarray(power, dtype=float) / knee
    return ratio / (1.0 + ratio ** shape) ** (1.0 / shape)


def fit_law(powers, values, low, high, vdd, knees, shapes, tolerance=0.05, below=0.1):
    """Detector law through settled outputs at several carrier powers. The
    outputs must move one way with power, where a step back of up to
    tolerance times the whole swing is taken as a flat, saturated detector.
    An output up to below volts under vss is taken at vss. The law's limit at
    high power is held between the rails, and the law must pass its points
    and stay between the rails from power low to power high."""
    powers = np.asarray(powers, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(powers) < 4 or len(values) != len(powers):
        raise ExtractError("the law needs four or more carrier levels")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(values))) or np.any(powers <= 0):
        raise ExtractError("a law point is not a finite positive power and a finite voltage")
    order = np.argsort(powers)
    powers, values = powers[order], values[order]
    if np.any(np.diff(powers) <= 0):
        raise ExtractError("two law points share one power")
    if np.any(values < -below) or np.any(values > vdd + below):
        raise ExtractError(f"a settled detector output lies outside the rails ({values.min():.3f} to "
                           f"{values.max():.3f} V)")
    values = np.clip(values, 0.0, vdd)
    direction = np.sign(values[-1] - values[0])
    if direction == 0 or np.any(np.diff(values) * direction < -tolerance * abs(values[-1] - values[0])):
        raise ExtractError("the detector output turns over within the probe range")

    best = None
    for knee in knees:
        for shape in shapes:
            bend = law_bend(powers, knee, shape)
            matrix = np.column_stack([np.ones_like(bend), -bend])
            (zero, span), _, _, _ = np.linalg.lstsq(matrix, values, rcond=None)
            limit = zero - span
            if not 0.0 <= limit <= vdd:
                # the limit held at the nearer rail, the span fitted alone
                limit = min(max(limit, 0.0), vdd)
                reach = 1.0 - bend
                span = float(np.dot(reach, values - limit) / np.dot(reach, reach))
                zero = limit + span
            misfit = float(np.sqrt(np.mean((zero - span * bend - values) ** 2)))
            if best is None or misfit < best[0]:
                best = (misfit, {"det_zero": float(zero), "det_span": float(span),
                                 "det_knee": float(knee), "det_shape": float(shape)})
    misfit, law = best
    if np.sign(-law["det_span"]) != direction:
        raise ExtractError("the fitted law moves against the measured outputs")
    curve = law_value(law, np.geomspace(low, high, 200))
    if curve.min() < 0.0 or curve.max() > vdd:
        raise ExtractError(f"the law leaves the rails within the probe range ({curve.min():.3f} to "
                           f"{curve.max():.3f} V)")
    if misfit > 0.05 * abs(values[-1] - values[0]):
        raise ExtractError(f"the law misses its points by {misfit * 1e3:.1f} mV rms")
    return law, misfit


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


def common_mode_text(figures):
    """Quads' common-mode current drawn from each output at each frequency,
    from cosine phasors in amps peak."""
    terms = " + ".join(f"{abs(phasor):.6g}*cos({2 * frequency:.6g}*pi*time{np.angle(phasor):+.6g})"
                       for frequency, phasor in sorted(figures.items()))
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
