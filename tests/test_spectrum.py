# ------------------------------------------------------------------------
# test_spectrum.py   tests of the sideband measurement
# ------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spectrum  # noqa: E402

LO = 2.0e9
BASEBAND = 10.0e6
STEP = 5e-12


def record(wanted, image, carrier, span=300e-9, phase=0.3):
    times = np.arange(0, span, STEP)
    values = (wanted * np.cos(2 * math.pi * (LO + BASEBAND) * times + phase)
              + image * np.cos(2 * math.pi * (LO - BASEBAND) * times - phase)
              + carrier * np.cos(2 * math.pi * LO * times + 2 * phase))
    return times, values


def write(path, times, values):
    with open(path, "w") as handle:
        for time, value in zip(times, values):
            handle.write(f"{time:.6e} {value:.9e}\n")


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

def test_known_levels():
    # 0.1 V peak into 100 ohm is 50 uW, -13.01 dBm
    times, values = record(0.1, 0.001, 0.0001)
    figures = spectrum.sideband_figures(times, values, LO, BASEBAND, 2)
    assert figures["sideband_dbm"] == pytest.approx(-13.010, abs=0.01)
    assert figures["image_dbc"] == pytest.approx(40.0, abs=0.05)
    assert figures["carrier_dbc"] == pytest.approx(60.0, abs=0.05)


def test_factor_of_two_in_amplitude():
    low = spectrum.sideband_figures(*record(0.05, 0.001, 0.001), LO, BASEBAND, 2)
    high = spectrum.sideband_figures(*record(0.1, 0.001, 0.001), LO, BASEBAND, 2)
    assert high["sideband_dbm"] - low["sideband_dbm"] == pytest.approx(6.02, abs=0.01)


def test_swapped_sidebands_show_negative_suppression():
    figures = spectrum.sideband_figures(*record(0.001, 0.1, 0.0), LO, BASEBAND, 2)
    assert figures["image_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_window_must_fit_record():
    times, values = record(0.1, 0.0, 0.0, span=150e-9)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sideband_figures(times, values, LO, BASEBAND, 2)


# ------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------

def run_main(tmp_path, name, capsys):
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    status = spectrum.main([name])
    return status, capsys.readouterr().out


def test_good_file(tmp_path, capsys):
    write(tmp_path / "out.txt", *record(0.1, 0.001, 0.0001))
    status, out = run_main(tmp_path, "out.txt", capsys)
    assert status == 0
    assert "sideband_dbm = -13.01" in out


def test_missing_file(tmp_path, capsys):
    status, out = run_main(tmp_path, "absent.txt", capsys)
    assert status != 0 and out == ""


def test_garbled_line(tmp_path, capsys):
    times, values = record(0.1, 0.001, 0.0001)
    write(tmp_path / "out.txt", times, values)
    with open(tmp_path / "out.txt", "a") as handle:
        handle.write("3.0e-7 nan-ish\n")
    status, out = run_main(tmp_path, "out.txt", capsys)
    assert status != 0 and out == ""


def test_empty_file(tmp_path, capsys):
    (tmp_path / "out.txt").write_text("")
    status, out = run_main(tmp_path, "out.txt", capsys)
    assert status != 0 and out == ""


def test_uneven_step(tmp_path, capsys):
    times, values = record(0.1, 0.001, 0.0001)
    times[100] += 1e-12
    write(tmp_path / "out.txt", times, values)
    status, out = run_main(tmp_path, "out.txt", capsys)
    assert status != 0 and out == ""


def test_phasor_phase_and_sign():
    times = np.arange(0, 200e-9, STEP)
    plus = spectrum.tone_phasor(times, 0.01 * np.cos(2 * math.pi * LO * times + 0.5), LO)
    minus = spectrum.tone_phasor(times, -0.01 * np.cos(2 * math.pi * LO * times + 0.5), LO)
    assert abs(plus) == pytest.approx(0.01, rel=1e-6)
    assert np.angle(plus) == pytest.approx(0.5, abs=1e-6)
    assert minus == pytest.approx(-plus)


def test_uneven_record_resampled(tmp_path, capsys):
    rng = np.random.default_rng(7)
    times = np.cumsum(rng.uniform(1e-12, 4e-12, 150000))
    values = (0.1 * np.cos(2 * math.pi * (LO + BASEBAND) * times)
              + 0.001 * np.cos(2 * math.pi * LO * times))
    write(tmp_path / "out.txt", times, values)
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert spectrum.main(["out.txt", "--resample", "1e-12"]) == 0
    out = capsys.readouterr().out
    assert "sideband_dbm = -13.01" in out
    assert "carrier_dbc = 40.0" in out


def test_time_running_back_fails(tmp_path, capsys):
    times, values = record(0.1, 0.001, 0.0001)
    times[200] = times[198]
    write(tmp_path / "out.txt", times, values)
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert spectrum.main(["out.txt", "--resample", "5e-12"]) != 0
    assert capsys.readouterr().out == ""
