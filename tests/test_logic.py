# ------------------------------------------------------------------------
# test_logic.py   checks of the gustiq_cal case runner
# ------------------------------------------------------------------------

import contextlib
import io
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "logic"))
import run_logic as runner  # noqa: E402

HEADER = "# name mode oi oq offset fail final_i final_q end\n"

INTERIOR = {"name": "a", "mode": "quad", "oi": 6.0, "oq": -18.0, "offset": 0.0,
            "fail": 0, "final_i": 6.0, "final_q": -18.0, "end": "search"}

GOOD = {"done": 1, "settle": 59, "decisions": 17, "fail": 0,
        "est_i": 5, "est_q": -18, "errors": 0}


# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

def test_case_table_reads_values():
    cases = runner.read_cases(HEADER + "a quad 6 -18.5 0.2 0 6 - search\n"
                                       "b chase 40 40 0 1 - - cap  # comment\n")
    assert [c["name"] for c in cases] == ["a", "b"]
    assert cases[0]["oq"] == -18.5 and cases[0]["offset"] == 0.2
    assert cases[0]["final_q"] is None and cases[1]["end"] == "cap"


@pytest.mark.parametrize("row", [
    "a quad 6 -18 0 0 6 -18",                  # column missing
    "a quad 6 -18 0 2 6 -18 search",           # fail not 0 or 1
    "a flat 6 -18 0 0 6 -18 search",           # unknown mode
    "a quad six -18 0 0 6 -18 search",         # not a number
    "a quad - -18 0 0 6 -18 search",           # optimum missing
    "a quad 6 -18 0 0 6 -18 later",            # unknown end
    "reset quad 6 -18 0 0 6 -18 search",       # name of the reset test
])
def test_case_table_refuses_garbled_rows(row):
    with pytest.raises(runner.InputError):
        runner.read_cases(HEADER + row + "\n")


def test_case_table_refuses_duplicates_and_emptiness():
    with pytest.raises(runner.InputError):
        runner.read_cases(HEADER + "a quad 0 0 0 0 0 0 search\n" * 2)
    with pytest.raises(runner.InputError):
        runner.read_cases(HEADER)


def test_misses_need_known_names():
    assert runner.read_misses("a offset too large\n", {"a"}) == {"a": "offset too large"}
    with pytest.raises(runner.InputError):
        runner.read_misses("b\n", {"a"})


# ------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------

def test_result_line_is_read():
    text = "noise\nresult done=1 settle=59 decisions=17 fail=0 est_i=5 est_q=-18 errors=0\n"
    assert runner.parse_result(text) == GOOD


@pytest.mark.parametrize("text", [
    "",
    "result done=1 settle=59 decisions=17 fail=0 est_i=5 errors=0\n",
    "result done=1 settle=59 decisions=17 fail=0 est_i=5 est_q=-18 errors=0\n" * 2,
])
def test_missing_or_garbled_result_is_none(text):
    assert runner.parse_result(text) is None


def test_reset_counts_are_read():
    assert runner.parse_reset("reset_unknowns = 3\nreset_nonzero = 0\n") == (3, 0)
    assert runner.parse_reset("reset_unknowns = 3\n") is None


# ------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------

def test_good_result_passes():
    assert runner.judge(INTERIOR, GOOD) == []


@pytest.mark.parametrize("change, words", [
    ({"errors": 2}, "sequence errors"),
    ({"done": 0}, "time-out"),
    ({"settle": 515, "decisions": 169}, "over 512"),
    ({"settle": 60}, "does not fit"),
    ({"settle": 188, "decisions": 60}, "cap"),
    ({"fail": 1}, "cal_fail 1"),
    ({"est_i": 8}, "final I"),
    ({"est_q": -16}, "final Q"),
])
def test_each_fault_is_named(change, words):
    problems = runner.judge(INTERIOR, {**GOOD, **change})
    assert any(words in problem for problem in problems), problems


def test_tolerance_edges():
    case = {**INTERIOR, "final_i": 6.5}
    assert runner.judge(case, {**GOOD, "est_i": 5}) == []
    assert runner.judge({**case, "final_i": 6.6}, {**GOOD, "est_i": 5}) != []


def test_cap_case_needs_the_cap():
    case = {**INTERIOR, "end": "cap", "final_i": None, "final_q": None}
    assert runner.judge(case, {**GOOD, "settle": 188, "decisions": 60}) == []
    assert runner.judge(case, GOOD) != []


def test_no_result_fails():
    assert runner.judge(INTERIOR, None) != []


def test_summary_exit_code_follows_unlisted_failures():
    outcomes = [("a", []), ("b", ["bad"]), ("c", ["bad"])]
    lines, code = runner.summarize(outcomes, {"b": "why", "c": "why"})
    assert lines[-1] == "1 passed, 2 failed" and code == 0
    assert any(line.startswith("listed miss b: why") for line in lines)

    lines, code = runner.summarize(outcomes, {"b": "why"})
    assert lines[-1] == "1 passed, 2 failed" and code == 1

    lines, code = runner.summarize([("a", []), ("b", [])], {"b": "why"})
    assert lines[-1] == "2 passed, 0 failed" and code == 0
    assert "now passes" in lines[0]


# ------------------------------------------------------------------------
# Whole runs in Icarus
# ------------------------------------------------------------------------

def run(tmp_path, rows, misses="", rtl=runner.RTL):
    cases, listed = tmp_path / "cases.txt", tmp_path / "misses.txt"
    cases.write_text(HEADER + rows)
    listed.write_text(misses)
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = runner.run_all(cases, listed, tmp_path / "build", rtl=rtl)
    return code, output.getvalue().splitlines()


def test_wrong_expectation_fails_unless_listed(tmp_path):
    rows = ("good quad 6 -18 0 0 6 -18 search\n"
            "wrong quad 6 -18 0 1 6 -18 search\n")
    code, lines = run(tmp_path, rows)
    assert code == 1 and lines[-1] == "2 passed, 1 failed"
    code, lines = run(tmp_path, rows, "wrong expected flag is wrong\n")
    assert code == 0 and lines[-1] == "2 passed, 1 failed"


def mutant(tmp_path, old, new):
    source = runner.RTL[1].read_text()
    assert source.count(old) == 1
    path = tmp_path / "gustiq_cal.sv"
    path.write_text(source.replace(old, new))
    return [runner.RTL[0], path]


def test_clamp_without_reversal_is_caught(tmp_path):
    rtl = mutant(tmp_path, "reversal   = turned || blocked;", "reversal   = turned;")
    code, lines = run(tmp_path, "clamp quad 40 3 0 1 24 3 search\n", rtl=rtl)
    assert code == 1 and any("ended at the decision cap" in line for line in lines)


def test_register_without_reset_is_caught(tmp_path):
    rtl = mutant(tmp_path, "      cal_fail   <= 1'b0;\n    end else begin", "    end else begin")
    code, lines = run(tmp_path, "good quad 6 -18 0 0 6 -18 search\n", rtl=rtl)
    unknowns = [line for line in lines if line.startswith("reset_unknowns = ")]
    assert code == 1 and unknowns and unknowns[0] != "reset_unknowns = 0"
