# ------------------------------------------------------------------------
# test_offset_gain.py   tests of the idle to full-scale offset change
# ------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "studies"))
import offset_gain  # noqa: E402

PER_LSB = 0.2e-3 * np.exp(0.7j)
# a Q step a little off a right angle to the I step, as in the circuit
PER_LSB_Q = 0.21e-3 * np.exp(0.7j + 1.45j)


def test_known_change():
    idle = 20 * PER_LSB
    full = 21 * PER_LSB
    step = 24 * PER_LSB
    change, offset = offset_gain.offset_change_lsb(idle, full, step)
    assert change == pytest.approx(1.0, rel=1e-9)
    assert offset == pytest.approx(20.0, rel=1e-9)


def test_change_is_a_vector_difference():
    # a carrier that turns over keeps its size but moves by twice its length
    idle = 3 * PER_LSB
    change, _ = offset_gain.offset_change_lsb(idle, -idle, idle + 4 * PER_LSB)
    assert change == pytest.approx(6.0, rel=1e-9)


def test_step_scale_catches_factor_of_two():
    idle = 20 * PER_LSB
    change, _ = offset_gain.offset_change_lsb(idle, 21 * PER_LSB, 22 * PER_LSB)
    assert change == pytest.approx(2.0, rel=1e-9)


def test_dead_step_fails():
    with pytest.raises(offset_gain.spectrum.SpectrumError):
        offset_gain.offset_change_lsb(PER_LSB, PER_LSB, PER_LSB)


def test_axis_changes_known_answer():
    idle = 6 * PER_LSB - 18 * PER_LSB_Q
    full = idle + 0.3 * PER_LSB - 0.45 * PER_LSB_Q
    along_i, along_q = offset_gain.axis_changes_lsb(
        idle, full, idle + 4 * PER_LSB, idle + 4 * PER_LSB_Q)
    assert along_i == pytest.approx(0.3, abs=1e-9)
    assert along_q == pytest.approx(-0.45, abs=1e-9)


def test_axis_changes_swapped_steps():
    # steps given the wrong way round must not give the same answer
    idle = 2 * PER_LSB
    full = idle + 0.3 * PER_LSB - 0.45 * PER_LSB_Q
    along_i, along_q = offset_gain.axis_changes_lsb(
        idle, full, idle + 4 * PER_LSB_Q, idle + 4 * PER_LSB)
    assert along_i == pytest.approx(-0.45, abs=1e-9)
    assert along_q == pytest.approx(0.3, abs=1e-9)


def test_axis_changes_step_scale():
    idle = 2 * PER_LSB
    full = idle + 0.3 * PER_LSB
    along_i, _ = offset_gain.axis_changes_lsb(
        idle, full, idle + 2 * PER_LSB, idle + 4 * PER_LSB_Q)
    assert along_i == pytest.approx(0.6, abs=1e-9)


def test_parallel_steps_fail():
    with pytest.raises(offset_gain.spectrum.SpectrumError):
        offset_gain.axis_changes_lsb(0, PER_LSB, 4 * PER_LSB, 8 * PER_LSB)


def write_tone(path, amplitude, phase):
    times = np.arange(0, 300e-9, 5e-12)
    values = amplitude * np.cos(2 * math.pi * 2e9 * times + phase)
    np.savetxt(path, np.column_stack([times, values]), fmt="%.9e")


def test_optimum_known_answer():
    idle = 6 * PER_LSB - 18 * PER_LSB_Q
    optimum_i, optimum_q = offset_gain.optimum_codes(
        idle, idle + 4 * PER_LSB, idle + 4 * PER_LSB_Q)
    assert optimum_i == pytest.approx(-6.0, abs=1e-9)
    assert optimum_q == pytest.approx(18.0, abs=1e-9)


def test_optimum_swapped_steps():
    idle = 6 * PER_LSB - 18 * PER_LSB_Q
    optimum_i, optimum_q = offset_gain.optimum_codes(
        idle, idle + 4 * PER_LSB_Q, idle + 4 * PER_LSB)
    assert optimum_i == pytest.approx(18.0, abs=1e-9)
    assert optimum_q == pytest.approx(-6.0, abs=1e-9)


def test_optimum_step_scale():
    # a step read as 4 LSB that moved 8 halves the codes
    idle = 6 * PER_LSB - 18 * PER_LSB_Q
    optimum_i, optimum_q = offset_gain.optimum_codes(
        idle, idle + 8 * PER_LSB, idle + 8 * PER_LSB_Q)
    assert optimum_i == pytest.approx(-3.0, abs=1e-9)
    assert optimum_q == pytest.approx(9.0, abs=1e-9)


def test_files(tmp_path, capsys):
    write_tone(tmp_path / "offset_idle.txt", 4e-3, 0.2)
    write_tone(tmp_path / "offset_full.txt", 4.2e-3, 0.2)
    write_tone(tmp_path / "offset_step.txt", 4.8e-3, 0.2)
    write_step_q(tmp_path / "offset_step_q.txt")
    assert offset_gain.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "offset_change_lsb = 1.000" in out
    assert "offset_carrier_lsb = 20.000" in out
    assert figure(out, "offset_change_i_lsb") == pytest.approx(1.0, abs=1e-3)
    assert figure(out, "offset_change_q_lsb") == pytest.approx(0.0, abs=1e-3)
    assert figure(out, "optimum_code_i") == pytest.approx(-20.0, abs=1e-2)
    assert figure(out, "optimum_code_q") == pytest.approx(0.0, abs=1e-2)


def figure(out, name):
    values = [line.split(" = ")[1] for line in out.splitlines() if line.startswith(name + " = ")]
    assert len(values) == 1
    return float(values[0])


def write_step_q(path):
    # idle carrier of 4 mV at 0.2 rad plus 4 LSB of 0.2 mV at right angles
    times = np.arange(0, 300e-9, 5e-12)
    phasor = 4e-3 * np.exp(0.2j) + 0.8e-3 * np.exp(0.2j + 0.5j * math.pi)
    values = abs(phasor) * np.cos(2 * math.pi * 2e9 * times + np.angle(phasor))
    np.savetxt(path, np.column_stack([times, values]), fmt="%.9e")


def test_full_scale_change_on_q(tmp_path, capsys):
    write_tone(tmp_path / "offset_idle.txt", 4e-3, 0.2)
    write_tone(tmp_path / "offset_step.txt", 4.8e-3, 0.2)
    write_step_q(tmp_path / "offset_step_q.txt")
    # full scale moves the carrier by half an LSB along the Q step
    times = np.arange(0, 300e-9, 5e-12)
    phasor = 4e-3 * np.exp(0.2j) + 0.1e-3 * np.exp(0.2j + 0.5j * math.pi)
    values = abs(phasor) * np.cos(2 * math.pi * 2e9 * times + np.angle(phasor))
    np.savetxt(tmp_path / "offset_full.txt", np.column_stack([times, values]), fmt="%.9e")
    assert offset_gain.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "offset_change_i_lsb") == pytest.approx(0.0, abs=1e-3)
    assert figure(out, "offset_change_q_lsb") == pytest.approx(0.5, abs=1e-3)


def test_missing_q_step_fails(tmp_path, capsys):
    write_tone(tmp_path / "offset_idle.txt", 4e-3, 0.2)
    write_tone(tmp_path / "offset_full.txt", 4.2e-3, 0.2)
    write_tone(tmp_path / "offset_step.txt", 4.8e-3, 0.2)
    assert offset_gain.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(tmp_path, capsys):
    write_tone(tmp_path / "offset_idle.txt", 4e-3, 0.2)
    write_tone(tmp_path / "offset_step.txt", 4.8e-3, 0.2)
    write_step_q(tmp_path / "offset_step_q.txt")
    (tmp_path / "offset_full.txt").write_text("0 1e-3\n5e-12 nan\n")
    assert offset_gain.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path, capsys):
    write_tone(tmp_path / "offset_idle.txt", 4e-3, 0.2)
    assert offset_gain.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""
