# ------------------------------------------------------------------------
# test_logic.py   checks of the logic bench's reader and judge
# ------------------------------------------------------------------------

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

HEADER = "# name mode oi oq offset fail final_i final_q end\n"

INTERIOR = {"name": "a", "mode": "model", "oi": 6.0, "oq": -18.0, "offset": 0.0,
            "fail": 0, "final_i": 6.0, "final_q": -18.0, "end": "search"}

GOOD = {"done": True, "settle": 44, "decisions": 15, "idle": 6, "abandoned": 0,
        "fail": 0, "est_i": 5, "est_q": -18, "errors": 0, "residual": 1.0}


# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

def test_case_table_reads_values():
    cases = logic.read_cases(HEADER + "a model 6 -18.5 0.2 0 6 - search\n"
                                      "b chase 0 0 0 1 - - cap  # comment\n")
    assert [c["name"] for c in cases] == ["a", "b"]
    assert cases[0]["oq"] == -18.5 and cases[0]["offset"] == 0.2
    assert cases[0]["final_q"] is None and cases[1]["end"] == "cap"


@pytest.mark.parametrize("row", [
    "a model 6 -18 0 0 6 -18",                  # column missing
    "a model 6 -18 0 2 6 -18 search",           # fail not 0 or 1
    "a quad 6 -18 0 0 6 -18 search",            # unknown mode
    "a model six -18 0 0 6 -18 search",         # not a number
    "a model nan -18 0 0 6 -18 search",         # not finite
    "a model - -18 0 0 6 -18 search",           # optimum missing
    "a model 6 -18 0 0 6 -18 later",            # unknown end
    "reset_test model 6 -18 0 0 6 -18 search",  # name of the reset test
    "a/b model 6 -18 0 0 6 -18 search",         # not a folder name
])
def test_case_table_refuses_garbled_rows(row):
    with pytest.raises(logic.InputError):
        logic.read_cases(HEADER + row + "\n")


def test_case_table_refuses_duplicates_and_emptiness():
    with pytest.raises(logic.InputError):
        logic.read_cases(HEADER + "a model 0 0 0 0 0 0 search\n" * 2)
    with pytest.raises(logic.InputError):
        logic.read_cases(HEADER)


def test_misses_need_known_names():
    assert logic.read_misses("a offset too large\n", {"a"}) == {"a": "offset too large"}
    with pytest.raises(logic.InputError):
        logic.read_misses("b\n", {"a"})
    with pytest.raises(logic.InputError):
        logic.read_misses("a one\na two\n", {"a"})


def test_project_tables_are_read():
    cases = logic.read_cases((ROOT / logic.CASES).read_text())
    logic.read_misses((ROOT / logic.MISSES).read_text(), {c["name"] for c in cases})


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

def test_threshold_follows_detector_law_and_probe_step():
    # 35e3 V/V^2 times 4 * 7 LSB^2 at 65.7 mV / 333 a LSB
    assert logic.threshold(1.0) == pytest.approx(38.15e-3, rel=1e-3)
    assert logic.threshold(-0.2) == pytest.approx(-7.63e-3, rel=1e-3)


def test_model_card_places_optimum_and_bits():
    card = logic.model_card({**INTERIOR, "oi": 6.0, "oq": -18.0, "offset": 1.0})
    values = dict(line[2:].split("=") for line in card.splitlines()[1:])
    lsb = 65.7e-3 / 333
    assert "(" not in card
    assert float(values["leak_x"]) == pytest.approx(-6 * lsb, rel=1e-5)
    assert float(values["leak_y"]) == pytest.approx(18 * lsb, rel=1e-5)
    assert float(values["dac_i_pos_b4_x"]) == pytest.approx(16 * lsb, rel=1e-5)
    assert float(values["dac_i_pos_b4_y"]) == 0.0
    assert float(values["dac_q_neg_b2_y"]) == pytest.approx(-4 * lsb, rel=1e-5)
    assert float(values["dac_q_neg_b2_x"]) == 0.0
    assert float(values["cmp_threshold"]) == pytest.approx(38.15e-3, rel=1e-3)


def test_comparator_source_follows_mode():
    image = pathlib.Path("/nowhere/cal.vvp")
    assert "Vcmp cmp 0 0\n" in logic.deck({**INTERIOR, "mode": "stuck0"}, image)
    assert "Vcmp cmp 0 1.8\n" in logic.deck({**INTERIOR, "mode": "stuck1"}, image)
    model = logic.deck(INTERIOR, image)
    assert "Vcmp" not in model and "latch cmp car_x" in model


def test_chase_pattern_is_set_inside_probe_b():
    source = logic.cmp_source({**INTERIOR, "mode": "chase"})
    words = source.split("pwl(")[1].rstrip(")").split()
    points = list(zip(map(float, words[::2]), map(float, words[1::2])))
    # first change halfway through clock 10 after the edge at 150 ns
    assert points[1] == (pytest.approx(150e-9 + 9 * 50e-9 + 25e-9), 0.0)
    assert points[-1][1] == 1.8
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


def test_reset_case_asserts_reset_again():
    case = {**INTERIOR, "mode": "reset"}
    first, again = logic.releases(case)
    assert first == pytest.approx(110e-9)
    assert again == pytest.approx(150e-9 + 19 * 50e-9 + 20e-9 + 140e-9)
    assert logic.reset_source(case).count(" 0 ") >= 3


# ------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------

def test_waves_are_read_in_pairs():
    times, waves = logic.read_waves("0 1 0 2\n1e-9 3 1e-9 4\n", ("a", "b"))
    assert times == [0.0, 1e-9] and waves == {"a": [1.0, 3.0], "b": [2.0, 4.0]}


@pytest.mark.parametrize("text", [
    "",
    "0 1 0 2\n",
    "0 1 0 2\n1e-9 3 1e-9\n",
    "0 1 0 2\n1e-9 3 1e-9 x\n",
    "1e-9 1 1e-9 2\n0 3 0 4\n",
])
def test_garbled_waves_fail(text):
    with pytest.raises(logic.InputError):
        logic.read_waves(text, ("a", "b"))


def test_value_and_level():
    times = [0.0, 1.0, 2.0]
    assert logic.value_at(times, [5, 6, 7], 1.5) == 6
    assert logic.value_at(times, [5, 6, 7], 2.0) == 7
    assert logic.value_at(times, [5, 6, 7], 2.5) is None
    assert [logic.level(v) for v in (0.1, 0.9, 1.7)] == [0, "x", 1]


def bits_of(code_i, code_q, **flags):
    bits = {name: 0 for name in logic.OUTPUTS}
    for axis, code in (("i", code_i), ("q", code_q)):
        for index in range(5):
            bits[f"c{axis}{index}"] = (abs(code) >> index) & 1
        bits[f"c{axis}5"] = int(code < 0)
    bits.update(flags)
    return logic.decode(bits)


def test_sign_and_magnitude():
    bits = bits_of(-13, 22)
    assert (bits["code_i"], bits["code_q"]) == (-13, 22)
    bits["ci2"] = "x"
    assert logic.signed_code(bits, "i") is None


# ------------------------------------------------------------------------
# Sequence checks
# ------------------------------------------------------------------------

def search(decisions, final, fail=0, hold=4, abandon=False):
    """Per-clock samples of a search, then cal_done with the final codes.
    Each decision is an axis and the estimates that its probes see. The
    clock after probe B carries the latch and is the next decision's probe
    A when the axis changes, and an idle clock otherwise."""
    def probe(axis, est_i, est_q, offset):
        return (est_i + offset, est_q) if axis == "i" else (est_i, est_q + offset)

    clocks = [(bits_of(-7, 0, det_en=1), bits_of(-7, 0, det_en=1)) for _ in range(8)]
    latch = 0
    for index, (axis, est_i, est_q) in enumerate(decisions):
        a, b = probe(axis, est_i, est_q, -7), probe(axis, est_i, est_q, 7)
        clocks.append((bits_of(*a, det_en=1, latch=latch), bits_of(*a, det_en=1, samp_a=1)))
        clocks.append((bits_of(*b, det_en=1, samp_b=1, az=1), bits_of(*b, det_en=1, samp_b=1)))
        following = decisions[index + 1][0] if index + 1 < len(decisions) else None
        if following == axis or (following is None and not abandon):
            clocks.append((bits_of(*b, det_en=1, latch=1), bits_of(*b, det_en=1)))
            latch = 0
        else:
            latch = 1
    if abandon:
        axis, est_i, est_q = decisions[-1]
        other = probe("q" if axis == "i" else "i", est_i, est_q, -7)
        clocks.append((bits_of(*other, det_en=1, latch=1), bits_of(*other, det_en=1, samp_a=1)))
    for _ in range(hold):
        done = bits_of(*final, done=1, fail=fail)
        clocks.append((done, done))
    return clocks


# Both axes alternate for four decisions, then Q runs alone: clock 9 is I's
# probe A, 15 and 16 Q's last pair with both running, 17 the first idle
# clock, 23 the last and 24 the first clock with cal_done.
GOOD_SEARCH = search([("i", 0, 0), ("q", -8, 0), ("i", -8, -8), ("q", -4, -8),
                      ("q", -4, -4), ("q", -4, -6)], (-4, -5))


def test_good_sequence_gives_result():
    result, errors = logic.check_sequence(GOOD_SEARCH)
    assert errors == []
    assert result == {"done": True, "decisions": 6, "idle": 3, "abandoned": 0,
                      "errors": 0, "settle": 23, "fail": 0, "est_i": -4, "est_q": -5}


def test_search_ended_at_the_cap_counts_its_abandoned_probe():
    clocks = search([("i", 0, 0), ("q", 0, 0), ("i", 0, 0)], (0, 0), abandon=True)
    result, errors = logic.check_sequence(clocks)
    assert errors == []
    assert (result["decisions"], result["idle"], result["abandoned"], result["settle"]) == (3, 0, 1, 15)


def tamper(clock, column, **flags):
    clocks = [(dict(early), dict(middle)) for early, middle in GOOD_SEARCH]
    bits = clocks[clock - 1][column]
    bits.update(flags)
    logic.decode(bits)
    return clocks


@pytest.mark.parametrize("clocks, words", [
    (tamper(11, 0, latch=0), "latch = 0 in the first half"),
    (tamper(11, 1, latch=1), "latch = 1 in the second half"),
    (tamper(12, 0, latch=1), "latch = 1 in the first half"),
    (tamper(17, 0, latch=0), "latch = 0 in the first half"),
    (tamper(9, 1, samp_a=0), "samp_a = 0 in the second half"),
    (tamper(9, 0, samp_a=1), "samp_a = 1 in the first half"),
    (tamper(10, 1, samp_b=0), "samp_b = 0 in the second half"),
    (tamper(10, 0, az=0), "az = 0 in the first half"),
    (tamper(10, 1, az=1), "az = 1 in the second half"),
    (tamper(5, 0, samp_b=1), "samp_b high during the wait"),
    (tamper(5, 1, latch=1), "latch high during the wait"),
    (tamper(3, 0, det_en=0), "det_en low"),
    (tamper(6, 0, fail=1), "cal_fail before cal_done"),
    (tamper(14, 0, samp_a="x"), "unknown samp_a"),
    (tamper(25, 0, fail=1), "result changed"),
    (tamper(25, 0, det_en=1), "det_en = 1 after cal_done"),
    (tamper(25, 1, latch=1), "latch mid-clock = 1 after cal_done"),
    (tamper(10, 0, ci3=1), "probe pair"),
    (tamper(10, 1, ci3=1), "codes changed mid-clock"),
    (tamper(17, 0, ci0=1), "idle clock codes"),
    (tamper(4, 0, cq1=1), "wait codes"),
    (tamper(3, 0, cq5=1), "negative zero"),
])
def test_each_sequence_fault_is_named(clocks, words):
    result, errors = logic.check_sequence(clocks)
    assert result["errors"] > 0 and any(words in error for error in errors), errors


def test_first_decision_on_q_is_caught():
    clocks = search([("q", 0, 0), ("i", 0, 0)], (0, 0))
    result, errors = logic.check_sequence(clocks)
    assert any("first decision not on I" in error for error in errors), errors


def test_axis_order_is_checked():
    # I twice with no idle clock between
    repeated = search([("i", 0, 0), ("i", 8, 0), ("q", 8, 0)], (0, 0))
    result, errors = logic.check_sequence(repeated[:10] + repeated[11:])
    assert any("axis repeated without an idle clock" in error for error in errors), errors

    # Q again after an idle clock on I
    changed = search([("i", 0, 0), ("q", 0, 0), ("q", 0, 8), ("i", 0, 8)], (0, 0))
    result, errors = logic.check_sequence(changed)
    assert any("axis changed after an idle clock" in error for error in errors), errors


def test_missing_idle_clock_after_a_stop_is_caught():
    clocks = search([("i", 0, 0), ("q", 0, 0), ("q", 0, 8), ("q", 0, 4)], (0, 0))
    result, errors = logic.check_sequence(clocks[:15] + clocks[16:])
    assert any("without an idle clock after an axis stopped" in error for error in errors), errors


def test_done_without_latch_is_caught():
    clocks = GOOD_SEARCH[:22] + GOOD_SEARCH[23:]
    result, errors = logic.check_sequence(clocks)
    assert any("cal_done without a latch" in error for error in errors), errors


def test_search_without_done_has_no_result():
    result, errors = logic.check_sequence(GOOD_SEARCH[:15])
    assert result["done"] is False and "settle" not in result


# ------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------

def test_good_result_passes():
    assert logic.judge(INTERIOR, GOOD) == []


@pytest.mark.parametrize("change, words", [
    ({"errors": 2}, "sequence errors"),
    ({"done": False}, "no cal_done"),
    ({"settle": 515, "decisions": 169}, "over 512"),
    ({"settle": 45}, "does not fit"),
    ({"idle": 5}, "does not fit"),
    ({"decisions": 16}, "does not fit"),
    ({"abandoned": 1, "settle": 45}, "below the cap"),
    ({"settle": 128, "decisions": 60, "idle": 0}, "cap"),
    ({"fail": 1}, "cal_fail 1"),
    ({"est_i": 8}, "final I"),
    ({"est_q": -16}, "final Q"),
    ({"residual": 2.1}, "residual 2.10"),
    ({"residual": None}, "no residual"),
])
def test_each_fault_is_named(change, words):
    problems = logic.judge(INTERIOR, {**GOOD, **change})
    assert any(words in problem for problem in problems), problems


def test_tolerance_edges():
    case = {**INTERIOR, "final_i": 6.5}
    assert logic.judge(case, {**GOOD, "est_i": 5}) == []
    assert logic.judge({**case, "final_i": 6.6}, {**GOOD, "est_i": 5}) != []
    assert logic.judge(INTERIOR, {**GOOD, "residual": 2.05}) == []


def test_residual_judged_only_inside_range():
    outside = {**INTERIOR, "oi": 24.9, "final_i": 24, "fail": 1}
    assert logic.judge(outside, {**GOOD, "est_i": 24, "fail": 1, "residual": 9.0}) == []
    stuck = {**INTERIOR, "mode": "stuck0", "final_i": None, "final_q": None}
    assert logic.judge(stuck, {**GOOD, "residual": 30.0}) == []
    assert logic.inside_range({**INTERIOR, "oq": -24.0})
    assert not logic.inside_range({**INTERIOR, "oq": -24.1})


def test_cap_case_needs_the_cap():
    case = {**INTERIOR, "end": "cap", "final_i": None, "final_q": None, "mode": "chase"}
    capped = {**GOOD, "settle": 129, "decisions": 60, "idle": 0, "abandoned": 1}
    assert logic.judge(case, capped) == []
    assert logic.judge(case, GOOD) != []


def test_no_result_fails():
    assert logic.judge(INTERIOR, None) != []


def test_failures_leave_out_listed_misses():
    outcomes = [("a", []), ("b", ["bad"]), ("c", ["bad"])]
    lines, failures = logic.summarize(outcomes, {"b": "why", "c": "why"})
    assert failures == 0 and any(line.startswith("listed miss b: why") for line in lines)

    lines, failures = logic.summarize(outcomes, {"b": "why"})
    assert failures == 1

    lines, failures = logic.summarize([("a", []), ("b", [])], {"b": "why"})
    assert failures == 0 and "now passes" in lines[0]


def test_reset_counts_are_read():
    assert logic.parse_reset("reset_unknowns = 3\nreset_nonzero = 0\n") == (3, 0)
    assert logic.parse_reset("reset_unknowns = 3\n") is None
    assert logic.parse_reset("reset_unknowns = 3\nreset_nonzero = 0\n" * 2) is None


# ------------------------------------------------------------------------
# Whole runs in Icarus and ngspice
# ------------------------------------------------------------------------

def copy_root(tmp_path, old=None, new=None):
    root = tmp_path / "root"
    for path in (*logic.RTL, logic.MODEL, logic.RESET_BENCH):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, root / path)
    if old is not None:
        source = (root / logic.RTL[1]).read_text()
        assert source.count(old) == 1
        (root / logic.RTL[1]).write_text(source.replace(old, new))
    work = tmp_path / "work"
    work.mkdir()
    return root, work


def test_interior_case_runs_in_ngspice(tmp_path):
    root, work = copy_root(tmp_path)
    image, osdi = logic.build(root, work)
    result, errors = logic.run_case(INTERIOR, work, image, osdi)
    assert errors == [] and logic.judge(INTERIOR, result) == []


def test_clamp_without_reversal_is_caught(tmp_path):
    root, work = copy_root(tmp_path, "reversal   = turned || blocked;", "reversal   = turned;")
    image, osdi = logic.build(root, work)
    case = {**INTERIOR, "oi": 40.0, "oq": 3.0, "fail": 1, "final_i": 24.0, "final_q": 3.0}
    result, errors = logic.run_case(case, work, image, osdi)
    assert any("ended at the decision cap" in problem for problem in logic.judge(case, result))


def test_register_without_reset_is_caught(tmp_path):
    root, work = copy_root(tmp_path, "      cal_fail   <= 1'b0;\n    end else begin",
                           "    end else begin")
    unknowns, nonzero = logic.run_reset(root, work)
    assert unknowns > 0
    root, work = copy_root(tmp_path / "clean")
    assert logic.run_reset(root, work) == (0, 0)
