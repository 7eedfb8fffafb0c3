# ------------------------------------------------------------------------
# test_sign_flip.py   tests of the DAC sign-flip measurement
# ------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "studies"))
import sign_flip  # noqa: E402

PER_LSB = 0.22e-3 * np.exp(0.4j)


def write_tone(path, phasor):
    times = np.arange(0, 30e-9, 5e-12)
    values = abs(phasor) * np.cos(2 * math.pi * 2e9 * times + np.angle(phasor))
    np.savetxt(path, np.column_stack([times, values]), fmt="%.9e")


def test_known_change():
    zero = 1.3e-3 * np.exp(1.1j)
    change, per_lsb = sign_flip.sign_change_lsb(zero, zero + 0.5 * PER_LSB, zero + 4 * PER_LSB)
    assert change == pytest.approx(0.5, rel=1e-9)
    assert per_lsb == pytest.approx(abs(PER_LSB), rel=1e-9)


def test_step_scale_catches_factor_of_two():
    zero = 1.3e-3
    change, _ = sign_flip.sign_change_lsb(zero, zero + 0.5 * PER_LSB, zero + 8 * PER_LSB)
    assert change == pytest.approx(0.25, rel=1e-9)


def test_dead_step_fails():
    with pytest.raises(sign_flip.spectrum.SpectrumError):
        sign_flip.sign_change_lsb(PER_LSB, 2 * PER_LSB, PER_LSB)


def test_files(tmp_path, capsys):
    zero = 1e-3 * np.exp(0.3j)
    q_unit = PER_LSB * 1j
    write_tone(tmp_path / "sign_zero.txt", zero)
    write_tone(tmp_path / "sign_i_minus.txt", zero + 0.1 * PER_LSB)
    write_tone(tmp_path / "sign_i_step.txt", zero + 4 * PER_LSB)
    write_tone(tmp_path / "sign_q_minus.txt", zero - 0.3 * q_unit)
    write_tone(tmp_path / "sign_q_step.txt", zero + 4 * q_unit)
    assert sign_flip.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "sign_change_i_lsb = 0.100" in out
    assert "sign_change_q_lsb = 0.300" in out


def test_missing_file_fails(tmp_path, capsys):
    write_tone(tmp_path / "sign_zero.txt", 1e-3)
    assert sign_flip.main([str(tmp_path)]) == 1


def test_window_of_no_whole_period_fails(tmp_path):
    for name in ("zero", "i_minus", "i_step", "q_minus", "q_step"):
        write_tone(tmp_path / f"sign_{name}.txt", 1e-3)
    assert sign_flip.main([str(tmp_path), "--window", "10.1e-9"]) == 1
