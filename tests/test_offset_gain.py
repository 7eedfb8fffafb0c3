# ------------------------------------------------------------------------
# test_offset_gain.py   tests of the idle to full-scale offset change
# ------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offset_gain  # noqa: E402

PER_LSB = 0.2e-3 * np.exp(0.7j)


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


def write_tone(path, amplitude, phase):
    times = np.arange(0, 300e-9, 5e-12)
    values = amplitude * np.cos(2 * math.pi * 2e9 * times + phase)
    np.savetxt(path, np.column_stack([times, values]), fmt="%.9e")


def test_files(tmp_path, capsys):
    write_tone(tmp_path / "offset_idle.txt", 4e-3, 0.2)
    write_tone(tmp_path / "offset_full.txt", 4.2e-3, 0.2)
    write_tone(tmp_path / "offset_step.txt", 4.8e-3, 0.2)
    assert offset_gain.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "offset_change_lsb = 1.000" in out
    assert "offset_carrier_lsb = 20.000" in out


def test_missing_file_fails(tmp_path, capsys):
    write_tone(tmp_path / "offset_idle.txt", 4e-3, 0.2)
    assert offset_gain.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""
