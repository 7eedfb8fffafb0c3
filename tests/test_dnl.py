# ------------------------------------------------------------------------
# test_dnl.py   tests of the caldac DNL measurement
# ------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dnl  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LSB = 3.6e-6


def ramp(steps, lsb=LSB):
    """Currents of codes -31..+31 from 62 step widths in LSB."""
    currents = [-31 * lsb]
    for step in steps:
        currents.append(currents[-1] + step * lsb)
    return currents


def steps_with(errors):
    """Ideal steps with the given DNL at {upper code: error}."""
    steps = [1.0] * 62
    for code, error in errors.items():
        steps[code + 30] += error
    return steps


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

def test_ideal_ramp():
    figures = dnl.measure(ramp([1.0] * 62))
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["monotonic"] == 1
    assert figures["lsb_ua"] == pytest.approx(3.6, rel=1e-9)


def test_wide_msb_step():
    # the other 61 steps give up 0.5 LSB between them, so the endpoint LSB
    # stays exact and the +15 to +16 step is exactly 1.5 LSB wide
    steps = [1 - 0.5 / 61] * 62
    steps[16 + 30] = 1.5
    figures = dnl.measure(ramp(steps))
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert figures["dnl_code"] == 16
    assert figures["monotonic"] == 1


def test_double_lsb():
    figures = dnl.measure(ramp([1.0] * 62, lsb=2 * LSB))
    assert figures["lsb_ua"] == pytest.approx(7.2, rel=1e-9)
    doubled = dnl.measure(ramp(steps_with({16: 1.0, -15: -1.0})))
    assert doubled["dnl_lsb"] == pytest.approx(1.0, abs=1e-9)


def test_swapped_sign():
    figures = dnl.measure([-current for current in ramp([1.0] * 62)])
    assert figures["monotonic"] == 0
    assert figures["lsb_ua"] == pytest.approx(-3.6, rel=1e-9)


def test_step_that_stands_still():
    figures = dnl.measure(ramp(steps_with({3: -1.0, 4: 1.0})))
    assert figures["monotonic"] == 0
    assert figures["dnl_lsb"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("errors, worst, code", [
    ({-8: 0.45, 20: -0.3, 0: -0.15}, 0.45, -8),
    ({-8: -0.3, 20: 0.45, 0: -0.15}, 0.45, 20),
    ({-8: -0.45, 20: 0.3, 0: 0.15}, 0.45, -8),
    ({-8: 0.3, 20: -0.45, 0: 0.15}, 0.45, 20),
])
def test_largest_magnitude_wins(errors, worst, code):
    figures = dnl.measure(ramp(steps_with(errors)))
    assert figures["dnl_lsb"] == pytest.approx(worst, abs=1e-9)
    assert figures["dnl_code"] == code


# ------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------

def test_table_prints_figures(capsys):
    assert dnl.main([os.path.join(CASES, "dnl_ideal.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "dnl_lsb = 0.0000" in lines
    assert "monotonic = 1" in lines
    assert "lsb_ua = 3.6000" in lines


@pytest.mark.parametrize("name", [
    "dnl_absent.txt", "dnl_empty.txt", "dnl_garbled.txt",
    "dnl_missing_code.txt", "dnl_unordered.txt",
])
def test_bad_table_fails(name, capsys):
    assert dnl.main([os.path.join(CASES, name)]) != 0
    assert "=" not in capsys.readouterr().out


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dnl.main([]) != 0
    assert "=" not in capsys.readouterr().out
