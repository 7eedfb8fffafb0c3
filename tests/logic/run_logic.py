#!/usr/bin/env python3
# ------------------------------------------------------------------------
# run_logic.py   Icarus cases and reset test of gustiq_cal
# ------------------------------------------------------------------------

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]

RTL = [ROOT / "rtl" / "gustiq_cal_cosim.sv", ROOT / "rtl" / "gustiq_cal.sv"]
SEARCH_BENCH = ROOT / "tests" / "logic" / "tb_gustiq_cal.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "tb_reset.sv"
CASES = ROOT / "tests" / "cases" / "logic_cases.txt"
MISSES = ROOT / "tests" / "cases" / "logic_known_misses.txt"
BUILD = ROOT / "build" / "logic"

SETTLE_LIMIT = 512
TOLERANCE = 1.5
WAIT_CLOCKS = 8
DECISION_CLOCKS = 3
DECISION_CAP = 60
MODES = ("quad", "chase", "stuck0", "stuck1")
ENDS = ("search", "cap")
COLUMNS = ("name", "mode", "oi", "oq", "offset", "fail", "final_i", "final_q", "end")
RESET_NAME = "reset"


class InputError(Exception):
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
        return float(word)
    except ValueError:
        raise InputError(f"{where}: '{word}' is not a number or -") from None


def read_cases(text):
    cases = []
    for number, words in table_rows(text):
        where = f"case table line {number}"
        if len(words) != len(COLUMNS):
            raise InputError(f"{where}: {len(words)} columns, expected {len(COLUMNS)}")
        case = dict(zip(COLUMNS, words))
        if case["name"] == RESET_NAME or any(c["name"] == case["name"] for c in cases):
            raise InputError(f"{where}: name {case['name']} is taken")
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
        misses[words[0]] = " ".join(words[1:]) or "no reason given"
    return misses


# ------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------

RESULT = re.compile(
    r"^result done=([01]) settle=(-?\d+) decisions=(\d+) fail=([01x]) "
    r"est_i=(-?\d+|x) est_q=(-?\d+|x) errors=(\d+)$", re.M)


def parse_result(output):
    found = RESULT.findall(output)
    if len(found) != 1:
        return None
    done, settle, decisions, fail, est_i, est_q, errors = found[0]
    known = lambda word: None if word == "x" else int(word)
    return {"done": int(done), "settle": int(settle), "decisions": int(decisions),
            "fail": known(fail), "est_i": known(est_i), "est_q": known(est_q),
            "errors": int(errors)}


def parse_reset(output):
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", output, re.M)
    nonzero = re.findall(r"^reset_nonzero = (\d+)$", output, re.M)
    if len(unknowns) != 1 or len(nonzero) != 1:
        return None
    return int(unknowns[0]), int(nonzero[0])


# ------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------

def judge(case, result):
    if result is None:
        return ["no result line from the bench"]
    problems = []
    if result["errors"]:
        problems.append(f"{result['errors']} sequence errors")
    if not result["done"]:
        return problems + ["no cal_done before the bench time-out"]

    settle, decisions = result["settle"], result["decisions"]
    if settle > SETTLE_LIMIT:
        problems.append(f"settle {settle} clocks over {SETTLE_LIMIT}")
    if settle != WAIT_CLOCKS + DECISION_CLOCKS * decisions:
        problems.append(f"settle {settle} does not fit {decisions} decisions")
    if case["end"] == "cap" and decisions != DECISION_CAP:
        problems.append(f"ended after {decisions} decisions, not at the cap")
    if case["end"] == "search" and decisions >= DECISION_CAP:
        problems.append("ended at the decision cap")

    if result["fail"] != case["fail"]:
        problems.append(f"cal_fail {result['fail']}, expected {case['fail']}")
    for axis in ("i", "q"):
        wanted, got = case[f"final_{axis}"], result[f"est_{axis}"]
        if wanted is not None and (got is None or abs(got - wanted) > TOLERANCE):
            problems.append(f"final {axis.upper()} {got}, expected {wanted:g} +- {TOLERANCE:g}")
    return problems


def summarize(outcomes, misses):
    """Lines to print and the exit code, from (name, problems) pairs."""
    lines, unlisted = [], 0
    failing = {name for name, problems in outcomes if problems}
    for name, problems in outcomes:
        if problems and name not in misses:
            unlisted += 1
    for name, reason in misses.items():
        state = "still fails" if name in failing else "now passes, remove it from the list"
        lines.append(f"listed miss {name}: {reason} ({state})")
    passed = len(outcomes) - len(failing)
    lines.append(f"{passed} passed, {len(failing)} failed")
    return lines, 1 if unlisted else 0


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def compile_bench(top, sources, output):
    output.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output), *map(str, sources)]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode:
        raise InputError(f"iverilog failed for {top}:\n{run.stdout}{run.stderr}")


def simulate(vvp, arguments=()):
    run = subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True)
    return run.stdout + run.stderr


def case_arguments(case):
    return [f"+mode={case['mode']}", f"+oi={case['oi']}", f"+oq={case['oq']}",
            f"+offset={case['offset']}"]


def describe(result):
    if result is None:
        return "no result"
    if not result["done"]:
        return "no cal_done"
    return (f"settle {result['settle']:4d}  decisions {result['decisions']:2d}  "
            f"fail {result['fail']}  est {result['est_i']:+3d} {result['est_q']:+3d}")


def run_all(cases_path, misses_path, build, rtl=RTL):
    cases = read_cases(cases_path.read_text())
    misses = read_misses(misses_path.read_text(), {c["name"] for c in cases} | {RESET_NAME})

    search_vvp, reset_vvp = build / "tb_gustiq_cal.vvp", build / "tb_reset.vvp"
    compile_bench("tb_gustiq_cal", [SEARCH_BENCH, *rtl], search_vvp)
    compile_bench("tb_reset", [RESET_BENCH, *rtl], reset_vvp)

    outcomes = []
    for case in cases:
        output = simulate(search_vvp, case_arguments(case))
        result = parse_result(output)
        problems = judge(case, result)
        outcomes.append((case["name"], problems))
        state = "pass" if not problems else (
            "FAIL, listed miss" if case["name"] in misses else "FAIL")
        print(f"{case['name']:<26} {describe(result)}  {state}")
        for problem in problems:
            print(f"    {problem}")
        if problems:
            for line in output.splitlines():
                if line.startswith("error:"):
                    print(f"    {line}")

    counts = parse_reset(simulate(reset_vvp))
    if counts is None:
        problems = ["no reset counts from the bench"]
        print("reset_unknowns = -1")
    else:
        unknowns, nonzero = counts
        problems = [f"{unknowns} unknown output bits"] * bool(unknowns)
        problems += [f"{nonzero} output bits not 0 in reset"] * bool(nonzero)
        print(f"reset_unknowns = {unknowns}")
        print(f"reset_nonzero = {nonzero}")
    outcomes.append((RESET_NAME, problems))
    for problem in problems:
        print(f"    {problem}")

    lines, code = summarize(outcomes, misses)
    print("\n".join(lines))
    return code


def main():
    parser = argparse.ArgumentParser(description="Icarus cases and reset test of gustiq_cal")
    parser.add_argument("--cases", type=pathlib.Path, default=CASES)
    parser.add_argument("--misses", type=pathlib.Path, default=MISSES)
    parser.add_argument("--build", type=pathlib.Path, default=BUILD)
    arguments = parser.parse_args()
    try:
        return run_all(arguments.cases, arguments.misses, arguments.build)
    except (InputError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
