#!/usr/bin/env python3
# ------------------------------------------------------------------------
# logic.py   gustiq_cal around the envelope model, self-checking
# ------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

RTL = ["rtl/gustiq_cal_cosim.sv", "rtl/gustiq_cal.sv"]
MODEL = "model/gustiq.va"
RESET_BENCH = "tests/logic/tb_reset.sv"
CASES = "tests/cases/logic_cases.txt"
MISSES = "tests/cases/logic_known_misses.txt"

# ------------------------------------------------------------------------
# Search rules and budgets
# ------------------------------------------------------------------------
SETTLE_LIMIT    = 512
TIMEOUT_CLOCKS  = 600
HOLD_CLOCKS     = 8
WAIT_CLOCKS     = 8
FIRST_PROBE     = 9
DECISION_CLOCKS = 2
DECISION_CAP    = 60
PROBE           = 7
CLAMP           = 24
AXIS_TOLERANCE  = 1.5
RESIDUAL_BUDGET = 2.05

MODES = ("model", "reset", "stuck0", "stuck1", "chase")
ENDS = ("search", "cap")
COLUMNS = ("name", "mode", "oi", "oq", "offset", "fail", "final_i", "final_q", "end")
RESET_NAME = "reset_test"

# ------------------------------------------------------------------------
# Model at tt, ideal
# ------------------------------------------------------------------------
VDD       = 1.8
SIDEBAND  = 65.7e-3
LSB       = SIDEBAND / 333
DET_ZERO  = 0.9
DET_GAIN  = 35e3
DET_TAU   = 2e-9
HOLD_TAU  = 1e-9

# ------------------------------------------------------------------------
# Timing of a run
# ------------------------------------------------------------------------
PERIOD        = 50e-9
RELEASE       = 110e-9
# A reset case asserts reset again in this clock, before the shortest
# search (4 decisions an axis, 25 clocks) can end.
RESET_AT      = 20
RESET_CLOCKS  = 3
EARLY         = 10e-9
MIDDLE        = 35e-9

# In chase mode cmp follows this list, one value a decision, and then
# stays at 1. Three reversals bring both axes to 1 LSB near -5, and the
# walk to the clamp outlasts the decision cap.
CHASE = (0, 0, 1, 1, 0, 0, 1, 1)

OUTPUTS = ("fail", "done", "latch", "az", "samp_b", "samp_a", "det_en",
           "cq5", "cq4", "cq3", "cq2", "cq1", "cq0", "ci5", "ci4", "ci3", "ci2", "ci1", "ci0")
SAVED = OUTPUTS + ("car_x", "car_y")


class InputError(Exception):
    pass


class ToolError(Exception):
    pass


# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

def table_rows(text):
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if line:
            yield number, line.split()


def number_or_none(word, where):
    if word == "-":
        return None
    try:
        value = float(word)
    except ValueError:
        raise InputError(f"{where}: '{word}' is not a number or -") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{word}' is not finite")
    return value


def read_cases(text):
    cases = []
    for number, words in table_rows(text):
        where = f"case table line {number}"
        if len(words) != len(COLUMNS):
            raise InputError(f"{where}: {len(words)} columns, expected {len(COLUMNS)}")
        case = dict(zip(COLUMNS, words))
        if case["name"] == RESET_NAME or any(c["name"] == case["name"] for c in cases):
            raise InputError(f"{where}: name {case['name']} is taken")
        if not re.fullmatch(r"[\w.+-]+", case["name"]):
            raise InputError(f"{where}: name {case['name']} is not a folder name")
        if case["mode"] not in MODES:
            raise InputError(f"{where}: unknown mode {case['mode']}")
        if case["fail"] not in ("0", "1"):
            raise InputError(f"{where}: fail must be 0 or 1")
        if case["end"] not in ENDS:
            raise InputError(f"{where}: end must be one of {', '.join(ENDS)}")
        for key in ("oi", "oq", "offset"):
            case[key] = number_or_none(case[key], where)
            if case[key] is None:
                raise InputError(f"{where}: {key} needs a number")
        for key in ("final_i", "final_q"):
            case[key] = number_or_none(case[key], where)
        case["fail"] = int(case["fail"])
        cases.append(case)
    if not cases:
        raise InputError("the case table holds no case")
    return cases


def read_misses(text, names):
    misses = {}
    for number, words in table_rows(text):
        if words[0] not in names:
            raise InputError(f"known misses line {number}: no case named {words[0]}")
        if words[0] in misses:
            raise InputError(f"known misses line {number}: {words[0]} listed twice")
        misses[words[0]] = " ".join(words[1:]) or "no reason given"
    return misses


def inside_range(case):
    """The residual is judged only where the model drives cmp and the
    optimum can be reached."""
    return (case["mode"] in ("model", "reset")
            and abs(case["oi"]) <= CLAMP and abs(case["oq"]) <= CLAMP)


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

def threshold(offset_lsb):
    """Comparator threshold in V for an offset in LSB at the decision point.
    Probes at e -+ s about an optimum o differ in power by 4 s (o - e) LSB^2."""
    return offset_lsb * DET_GAIN * 4 * PROBE * LSB * LSB


def model_card(case):
    # The DAC puts +-2^b LSB on x for I and on y for Q, and the leakage
    # cancels the DAC at the case's optimum. A knee of 1e6 V^2 keeps the law
    # linear in power to 1e-11 over the probes, since some cases sit on a
    # tie of the threshold.
    values = {"leak_x": -case["oi"] * LSB, "leak_y": -case["oq"] * LSB,
              "fs_leak_x": -case["oi"] * LSB, "fs_leak_y": -case["oq"] * LSB}
    for axis, along in (("i", "x"), ("q", "y")):
        for sign, factor in (("pos", 1), ("neg", -1)):
            for bit in range(5):
                for component in ("x", "y"):
                    size = factor * 2 ** bit * LSB if component == along else 0.0
                    values[f"dac_{axis}_{sign}_b{bit}_{component}"] = size
        values[f"dac_{axis}_neg_zero_x"] = 0.0
        values[f"dac_{axis}_neg_zero_y"] = 0.0
    values.update(det_zero=DET_ZERO, det_span=-DET_GAIN * 1e6, det_knee=1e6, det_shape=1.0, det_tau=DET_TAU,
                  hold_tau=HOLD_TAU, cmp_threshold=threshold(case["offset"]))
    # ngspice drops an OSDI parameter written against an opening
    # parenthesis, so the card has none.
    lines = [".model envelope gustiq_model"]
    lines += [f"+ {name}={value:.6e}" for name, value in values.items()]
    return "\n".join(lines)


def first_edge(release):
    return math.ceil(release / PERIOD + 1e-6) * PERIOD


def releases(case):
    """Reset release times; the last one starts the judged search."""
    times = [RELEASE]
    if case["mode"] == "reset":
        assert_at = first_edge(RELEASE) + (RESET_AT - 1) * PERIOD + 20e-9
        times.append(assert_at + RESET_CLOCKS * PERIOD - 10e-9)
    return times


def reset_source(case):
    points = [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + 100e-12, VDD)]
    if case["mode"] == "reset":
        again = releases(case)[-1]
        assert_at = again - RESET_CLOCKS * PERIOD + 10e-9
        points += [(assert_at, VDD), (assert_at + 100e-12, 0.0),
                   (again, 0.0), (again + 100e-12, VDD)]
    return "Vrst rst_n 0 pwl(" + " ".join(f"{t:.4e} {v:g}" for t, v in points) + ")"


def cmp_source(case):
    if case["mode"] == "stuck0":
        return "Vcmp cmp 0 0"
    if case["mode"] == "stuck1":
        return f"Vcmp cmp 0 {VDD:g}"
    if case["mode"] == "chase":
        # Each value is set halfway through its decision's probe B clock.
        # Both axes run through the pattern, so decisions are 2 clocks apart.
        start = first_edge(releases(case)[-1])
        points = [(0.0, 0.0)]
        for index, value in enumerate(CHASE + (1,)):
            when = start + (FIRST_PROBE + DECISION_CLOCKS * index) * PERIOD + 25e-9
            points += [(when, points[-1][1]), (when + 100e-12, value * VDD)]
        return "Vcmp cmp 0 pwl(" + " ".join(f"{t:.4e} {v:g}" for t, v in points) + ")"
    return "* cmp from the model"


def deck(case, image):
    model_cmp = "cmp" if case["mode"] in ("model", "reset") else "cmp_free"
    stop = first_edge(releases(case)[-1]) + TIMEOUT_CLOCKS * PERIOD
    saved = " ".join(f"v({node})" for node in SAVED)
    outputs = "\n+ ".join(" ".join(f"d_{node}" for node in OUTPUTS[i:i + 7])
                          for i in range(0, len(OUTPUTS), 7))
    analog = "\n+ ".join(" ".join(OUTPUTS[i:i + 7]) for i in range(0, len(OUTPUTS), 7))
    return f"""* gustiq_cal logic case {case['name']}

{model_card(case)}

Vdd   vdd 0 {VDD:g}
Vclk  clk 0 pulse(0 {VDD:g} 0 100p 100p 24.9n 50n)
{reset_source(case)}
{cmp_source(case)}

Nmodel vdd 0 0 0 0 0 ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ samp_a samp_b az latch {model_cmp} car_x car_y det hold_a hold_b envelope
Rfree  cmp_free 0 1Meg

* port lists run from the vector's top bit down
acal_in  [cmp rst_n clk] [d_cmp d_rst_n d_clk] cal_in
acal     [d_cmp d_rst_n d_clk]
+ [{outputs}] cal_logic
acal_out [{outputs}]
+ [{analog}] cal_out
.model cal_in    adc_bridge(in_low={VDD / 2:g} in_high={VDD / 2:g} rise_delay=10p fall_delay=10p)
.model cal_logic d_cosim(simulation="ivlng" sim_args=["{image}"] delay=10p)
.model cal_out   dac_bridge(out_low=0 out_high={VDD:g} out_undef={VDD / 2:g} t_rise=100p t_fall=100p)

.control
save {saved}
stop when v(done) > {VDD / 2:g}
tran 1n {stop:.4e} 0 2n
let last = length(time) - 1
if v(done)[last] gt {VDD / 2:g}
  let hold_end = time[last] + {HOLD_CLOCKS * PERIOD:.4e}
  set hold_text = "$&hold_end"
  delete all
  stop when time > $hold_text
  resume
end
wrdata logic_out.txt {saved}
echo "logic_run_complete"
.endc

.end
"""


# ------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------

def read_waves(text, names=SAVED):
    """wrdata columns, a time and a value for each vector."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise InputError(f"waveform line {number}: {len(words)} columns, "
                             f"expected {2 * len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise InputError(f"waveform line {number} is not numeric") from None
    if len(rows) < 2:
        raise InputError("waveform holds fewer than two points")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise InputError("waveform times do not rise")
    return times, {name: [row[2 * i + 1] for row in rows] for i, name in enumerate(names)}


def value_at(times, values, when):
    """Last point at or before the time."""
    low, high = 0, len(times) - 1
    if when < times[0] or when > times[-1]:
        return None
    while low < high:
        middle = (low + high + 1) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle - 1
    return values[low]


def level(voltage):
    if voltage is None:
        return None
    if voltage > 0.75 * VDD:
        return 1
    if voltage < 0.25 * VDD:
        return 0
    return "x"


def signed_code(bits, axis):
    names = [f"c{axis}{index}" for index in range(6)]
    if any(bits[name] not in (0, 1) for name in names):
        return None
    magnitude = sum(bits[names[index]] << index for index in range(5))
    return -magnitude if bits[names[5]] else magnitude


def decode(bits):
    bits["code_i"] = signed_code(bits, "i")
    bits["code_q"] = signed_code(bits, "q")
    bits["negative_zero"] = (bits["ci5"] == 1 and bits["code_i"] == 0) or \
                            (bits["cq5"] == 1 and bits["code_q"] == 0)
    return bits


def sample(times, waves, when):
    bits = {name: level(value_at(times, waves[name], when)) for name in OUTPUTS}
    if any(bit is None for bit in bits.values()):
        return None
    return decode(bits)


# ------------------------------------------------------------------------
# Sequence checks
# ------------------------------------------------------------------------

def clock_samples(times, waves, start):
    """Samples 10 ns and 35 ns after each rising edge from the first
    after release, while the waveform lasts."""
    clocks = []
    clock = 1
    while True:
        edge = start + (clock - 1) * PERIOD
        early = sample(times, waves, edge + EARLY)
        middle = sample(times, waves, edge + MIDDLE)
        if early is None or middle is None:
            return clocks
        clocks.append((early, middle))
        clock += 1


def check_sequence(clocks, max_reports=10):
    """Result and sequence errors from per-clock samples (clock 1 first).

    After the wait every clock is a probe A clock (samp_a in the second
    half), a probe B clock (samp_b the whole clock, az in the first half)
    or an idle clock. The clock after each probe B carries the latch in its
    first half: while both axes run it is the other axis's probe A clock,
    and once one axis has stopped it is an idle clock with the probe B
    codes held, after which the same axis is probed again."""
    errors = []

    def report(clock, text):
        errors.append(f"clock {clock}: {text}")

    def codes(bits):
        return (bits["code_i"], bits["code_q"])

    done_at = None
    decisions = idle = abandoned = 0
    previous = None         # kind of the last clock
    probe_a = None          # codes of the open decision's probe A
    probe_b = None          # codes of the last probe B
    last_axis = None        # axis of the last probe pair
    single = False          # an idle clock has been seen
    latched = False         # the last clock carried a latch
    for clock, (early, middle) in enumerate(clocks, 1):
        for when, bits in (("", early), (" mid-clock", middle)):
            unknown = [name for name in OUTPUTS if bits[name] == "x"]
            if unknown:
                report(clock, f"unknown{when} {' '.join(unknown)}")
            if bits["negative_zero"]:
                report(clock, f"negative zero code{when}")

        if done_at is None and early["done"] == 1:
            done_at = clock
            final = early
            if previous == "A" and latched:
                abandoned += 1
            elif previous != "idle":
                report(clock, "cal_done without a latch in the clock before")
        if done_at is not None:
            for name in ("done", "det_en", "samp_a", "samp_b", "az", "latch"):
                for when, bits in (("", early), (" mid-clock", middle)):
                    if bits[name] != (name == "done"):
                        report(clock, f"{name}{when} = {bits[name]} after cal_done")
            if any(early[name] != final[name] for name in ("code_i", "code_q", "fail")):
                report(clock, "result changed after cal_done")
            continue

        if early["fail"] != 0:
            report(clock, "cal_fail before cal_done")
        if early["det_en"] != 1:
            report(clock, "det_en low during the search")
        if codes(early) != codes(middle):
            report(clock, "codes changed mid-clock")
        if clock < FIRST_PROBE:
            for name in ("samp_a", "samp_b", "az", "latch"):
                if early[name] != 0 or middle[name] != 0:
                    report(clock, f"{name} high during the wait")
            if codes(early) != (-PROBE, 0):
                report(clock, f"wait codes {early['code_i']} {early['code_q']}, "
                              f"expected {-PROBE} 0")
            continue

        # kind of clock, from the sequence so far and samp_a
        if previous == "B":
            kind = "A" if middle["samp_a"] == 1 else "idle"
            if kind == "A" and single:
                report(clock, "probe A without an idle clock after an axis stopped")
        elif previous == "A":
            kind = "B"
        else:
            kind = "A"

        # each strobe high in its half and low in the other
        wanted = {"samp_a": (0, kind == "A"),
                  "samp_b": (kind == "B", kind == "B"),
                  "az":     (kind == "B", 0),
                  "latch":  (previous == "B", 0)}
        for name, (first, second) in wanted.items():
            if early[name] != first:
                report(clock, f"{name} = {early[name]} in the first half, expected {int(first)}")
            if middle[name] != second:
                report(clock, f"{name} = {middle[name]} in the second half, expected {int(second)}")
        latched = early["latch"] == 1
        decisions += latched

        if kind == "idle":
            idle += 1
            single = True
            if probe_b is not None and codes(early) != probe_b:
                report(clock, f"idle clock codes {codes(early)}, expected the probe B codes {probe_b}")
        elif kind == "A":
            probe_a = codes(early)
        elif None not in probe_a and None not in codes(early):
            probe_b = codes(early)
            step_i = probe_b[0] - probe_a[0]
            step_q = probe_b[1] - probe_a[1]
            if sorted((step_i, step_q)) != [0, 2 * PROBE]:
                report(clock, f"probe pair A {probe_a}, B {probe_b}")
            else:
                axis = "i" if step_i else "q"
                if last_axis is None and axis != "i":
                    report(clock, "first decision not on I")
                elif last_axis is not None and single and axis != last_axis:
                    report(clock, "axis changed after an idle clock")
                elif last_axis is not None and not single and axis == last_axis:
                    report(clock, "axis repeated without an idle clock")
                last_axis = axis
        previous = kind

    result = {"done": done_at is not None, "decisions": decisions, "idle": idle,
              "abandoned": abandoned, "errors": len(errors)}
    if done_at is not None:
        result.update(settle=done_at - 1, fail=final["fail"],
                      est_i=final["code_i"], est_q=final["code_q"])
    return result, errors[:max_reports]


# ------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------

def judge(case, result):
    if result is None:
        return ["no result from the run"]
    problems = []
    if result["errors"]:
        problems.append(f"{result['errors']} sequence errors")
    if not result["done"]:
        return problems + [f"no cal_done within {TIMEOUT_CLOCKS} clocks"]

    settle, decisions = result["settle"], result["decisions"]
    idle, abandoned = result["idle"], result["abandoned"]
    if settle > SETTLE_LIMIT:
        problems.append(f"settle {settle} clocks over {SETTLE_LIMIT}")
    if settle != WAIT_CLOCKS + DECISION_CLOCKS * decisions + idle + abandoned:
        problems.append(f"settle {settle} does not fit {decisions} decisions, "
                        f"{idle} idle clocks and {abandoned} abandoned probes")
    if abandoned and decisions != DECISION_CAP:
        problems.append(f"a probe abandoned after {decisions} decisions, below the cap")
    if case["end"] == "cap" and decisions != DECISION_CAP:
        problems.append(f"ended after {decisions} decisions, not at the cap")
    if case["end"] == "search" and decisions >= DECISION_CAP:
        problems.append("ended at the decision cap")

    if result["fail"] != case["fail"]:
        problems.append(f"cal_fail {result['fail']}, expected {case['fail']}")
    for axis in ("i", "q"):
        wanted, got = case[f"final_{axis}"], result[f"est_{axis}"]
        if wanted is not None and (got is None or abs(got - wanted) > AXIS_TOLERANCE):
            problems.append(f"final {axis.upper()} {got}, expected {wanted:g} +- {AXIS_TOLERANCE:g}")
    if inside_range(case):
        residual = result.get("residual")
        if residual is None or not math.isfinite(residual):
            problems.append("no residual carrier")
        elif residual > RESIDUAL_BUDGET:
            problems.append(f"residual {residual:.2f} LSB over {RESIDUAL_BUDGET:g}")
    return problems


def summarize(outcomes, misses):
    """Lines to print and the failure count, from (name, problems) pairs.
    A listed miss that fails does not count."""
    lines = []
    failing = {name for name, problems in outcomes if problems}
    failures = len(failing - set(misses))
    for name, reason in misses.items():
        state = "still fails" if name in failing else "now passes, remove it from the list"
        lines.append(f"listed miss {name}: {reason} ({state})")
    return lines, failures


# ------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------

def parse_reset(output):
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", output, re.M)
    nonzero = re.findall(r"^reset_nonzero = (\d+)$", output, re.M)
    if len(unknowns) != 1 or len(nonzero) != 1:
        return None
    return int(unknowns[0]), int(nonzero[0])


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def tool(command, where, **options):
    try:
        run = subprocess.run(command, cwd=where, capture_output=True, text=True, **options)
    except OSError as error:
        raise ToolError(f"{command[0]}: {error.strerror}") from None
    if run.returncode:
        raise ToolError(f"{command[0]} failed ({run.returncode}):\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout + run.stderr


def build(root, work):
    image = work / "gustiq_cal_cosim.vvp"
    tool(["iverilog", "-g2012", "-Wall", "-s", "gustiq_cal_cosim", "-o", str(image),
          *(str(root / path) for path in RTL)], work)
    osdi = work / "gustiq.osdi"
    tool(["openvaf", str(root / MODEL), "-o", str(osdi)], work)
    if not image.is_file() or not osdi.is_file():
        raise ToolError("iverilog or openvaf left no output")
    return image, osdi


def run_case(case, work, image, osdi):
    folder = work / case["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (folder / "case.sp").write_text(deck(case, image))
    (folder / "logic_out.txt").unlink(missing_ok=True)
    log = tool(["ngspice", "-b", "case.sp"], folder)
    (folder / "ngspice.log").write_text(log)
    if "logic_run_complete" not in log or re.search(r"^\s*Error", log, re.M | re.I):
        raise ToolError(f"ngspice did not finish case {case['name']}, see {folder / 'ngspice.log'}")

    times, waves = read_waves((folder / "logic_out.txt").read_text())
    start = first_edge(releases(case)[-1])
    result, errors = check_sequence(clock_samples(times, waves, start))
    if case["mode"] == "reset":
        inside = releases(case)[-1] - 20e-9
        bits = sample(times, waves, inside)
        if bits is None or any(bits[name] != 0 for name in OUTPUTS):
            result["errors"] += 1
            errors.append("outputs not cleared by the reset during the search")
    if result["done"]:
        when = start + (result["settle"] + HOLD_CLOCKS - 1) * PERIOD + EARLY
        car_x = value_at(times, waves["car_x"], min(when, times[-1]))
        car_y = value_at(times, waves["car_y"], min(when, times[-1]))
        result["residual"] = math.hypot(car_x, car_y) / LSB
    return result, errors


def run_reset(root, work):
    image = work / "tb_reset.vvp"
    tool(["iverilog", "-g2012", "-Wall", "-s", "tb_reset", "-o", str(image),
          str(root / RESET_BENCH), str(root / RTL[1])], work)
    return parse_reset(tool(["vvp", "-n", str(image)], work))


def describe(result):
    if not result["done"]:
        return "no cal_done"
    residual = result.get("residual")
    text = f"{residual:5.2f}" if residual is not None else "    -"
    return (f"settle {result['settle']:4d}  decisions {result['decisions']:2d}  "
            f"idle {result['idle']:2d}  "
            f"fail {result['fail']}  est {result['est_i']!s:>3} {result['est_q']!s:>3}  "
            f"residual {text}")


def main():
    root = ROOT
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", root / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        cases = read_cases((root / CASES).read_text())
        misses = read_misses((root / MISSES).read_text(), {c["name"] for c in cases} | {RESET_NAME})
        image, osdi = build(root, work)

        outcomes, worst = [], 0
        for case in cases:
            result, errors = run_case(case, work, image, osdi)
            problems = judge(case, result)
            outcomes.append((case["name"], problems))
            worst = max(worst, result["settle"] if result["done"] else TIMEOUT_CLOCKS)
            state = "pass" if not problems else (
                "FAIL, listed miss" if case["name"] in misses else "FAIL")
            print(f"{case['name']:<26} {describe(result)}  {state}")
            for line in problems + errors:
                print(f"    {line}")

        counts = run_reset(root, work)
    except (InputError, ToolError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    if counts is None:
        print("logic: no reset counts from the reset test", file=sys.stderr)
        return 1
    unknowns, nonzero = counts
    problems = [f"{nonzero} output bits not 0 in reset"] if nonzero else []
    outcomes.append((RESET_NAME, problems))
    print(f"{RESET_NAME:<26} unknowns {unknowns}  not zero in reset {nonzero}")
    for line in problems:
        print(f"    {line}")

    lines, failures = summarize(outcomes, misses)
    print("\n".join(lines))
    print(f"failures = {failures}")
    print(f"cases = {len(outcomes)}")
    print(f"worst_settle_clocks = {worst}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
