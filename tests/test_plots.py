# ------------------------------------------------------------------------
# test_plots.py   tests of the datasheet plots and output products
# ------------------------------------------------------------------------

import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LO = 2.0e9
BASEBAND = 10.0e6
STEP = 5e-12


def tones(levels, span=220e-9):
    """Record of cosines, {frequency: peak volts}, each with its own phase."""
    times = np.arange(0, span, STEP)
    values = np.zeros_like(times)
    for index, (frequency, amplitude) in enumerate(levels.items()):
        values += amplitude * np.cos(2 * math.pi * frequency * times + 0.4 * index)
    return times, values


def output(counter_im=1e-3, third_lo=1e-2, extra=None):
    levels = {
        LO + BASEBAND: 0.1,
        LO - 3 * BASEBAND: counter_im,
        3 * LO - BASEBAND: third_lo,
        # the same offsets of the other sign, so that a swapped sign reads
        # a level far from the right one
        LO + 3 * BASEBAND: 0.03,
        3 * LO + BASEBAND: 3e-4,
    }
    levels.update(extra or {})
    return tones(levels)


def write_run(folder, times, values):
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "tx_out.txt", np.column_stack([times, values]), fmt="%.9e")
    return folder


def model_run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(os.path.join(CASES, "plots_detector_law.txt"), folder / "detector_law.txt")
    shutil.copy(os.path.join(CASES, "plots_trajectory.txt"), folder / "trajectory.txt")
    return folder


def dac_run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(os.path.join(CASES, "dnl_ideal.txt"), folder / "dac_codes.txt")
    return folder


# ------------------------------------------------------------------------
# Output products
# ------------------------------------------------------------------------

def test_known_products():
    # 0.1 V against 1 mV and 10 mV is 40 and 20 dB
    figures = plots.output_products(*output())
    assert figures["sideband_dbm"] == pytest.approx(-13.010, abs=0.01)
    assert figures["counter_im_dbc"] == pytest.approx(40.0, abs=0.05)
    assert figures["third_lo_dbc"] == pytest.approx(20.0, abs=0.05)


def test_factor_of_two():
    low = plots.output_products(*output(counter_im=5e-4, third_lo=5e-3))
    assert low["counter_im_dbc"] == pytest.approx(46.02, abs=0.05)
    assert low["third_lo_dbc"] == pytest.approx(26.02, abs=0.05)


def test_products_absent_reads_far_down():
    figures = plots.output_products(*output(counter_im=0.0, third_lo=0.0))
    assert figures["counter_im_dbc"] > 150
    assert figures["third_lo_dbc"] > 150


def test_image_and_carrier_agree_with_sideband_measurement():
    times, values = output(extra={LO - BASEBAND: 1e-3, LO: 1e-4})
    figures = plots.output_products(times, values)
    assert figures["image_dbc"] == pytest.approx(40.0, abs=0.05)
    assert figures["carrier_dbc"] == pytest.approx(60.0, abs=0.05)


def test_whole_periods_of_record():
    assert plots.whole_periods(np.arange(0, 220e-9, STEP)) == 2
    assert plots.whole_periods(np.arange(0, 100e-9 + STEP / 2, STEP)) == 1


def test_one_period_record():
    times, values = tones({LO + BASEBAND: 0.1, LO - 3 * BASEBAND: 1e-3, 3 * LO + BASEBAND: 0.05},
                          span=100e-9 + STEP / 2)
    figures = plots.output_products(times, values)
    assert figures["counter_im_dbc"] == pytest.approx(40.0, abs=0.05)
    assert figures["third_lo_dbc"] > 150


def test_short_record_fails():
    times, values = tones({LO + BASEBAND: 0.1}, span=80e-9)
    with pytest.raises(plots.PlotError):
        plots.output_products(times, values)
    with pytest.raises(plots.PlotError):
        plots.output_products(*tones({LO + BASEBAND: 0.1}, span=150e-9), periods=2)


def test_products_command(tmp_path, capsys):
    run = write_run(tmp_path / "tx", *output())
    assert plots.main(["products", str(run)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "counter_im_dbc = 40.000" in lines
    assert "third_lo_dbc = 20.000" in lines


def test_products_missing_run(tmp_path, capsys):
    assert plots.main(["products", str(tmp_path / "absent")]) != 0
    assert capsys.readouterr().out == ""


def test_products_garbled_run(tmp_path, capsys):
    run = write_run(tmp_path / "tx", *output())
    with open(run / "tx_out.txt", "a") as handle:
        handle.write("2.2e-7 0.0x1\n")
    assert plots.main(["products", str(run)]) != 0
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------------

def test_dnl_of_wide_step():
    steps = np.full(62, 1 - 0.5 / 61)
    steps[16 + 30] = 1.5
    currents = np.concatenate([[0.0], np.cumsum(steps)]) * 3.6e-6
    errors = plots.dac_dnl(currents)
    assert errors[16 + 30] == pytest.approx(0.5, abs=1e-9)
    assert np.abs(np.delete(errors, 16 + 30)).max() < 0.01


def test_dac_run_read(tmp_path):
    currents, figures = plots.read_dac(dac_run(tmp_path / "dac"))
    assert currents[0] == pytest.approx(-111.6e-6, rel=1e-9)
    assert figures["lsb_ua"] == pytest.approx(3.6, rel=1e-6)


def test_dac_run_garbled(tmp_path):
    folder = tmp_path / "dac"
    folder.mkdir()
    shutil.copy(os.path.join(CASES, "dnl_garbled.txt"), folder / "dac_codes.txt")
    with pytest.raises(plots.PlotError):
        plots.read_dac(folder)


def test_dac_run_missing(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_dac(tmp_path)


# ------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------

def test_detector_law_read(tmp_path):
    carrier, output_v = plots.read_detector_law(model_run(tmp_path / "model"))
    assert carrier[0] == -60.0 and carrier[-1] == -30.0
    assert output_v[0] == pytest.approx(0.554489)


def test_trajectory_read(tmp_path):
    clocks, code_i, code_q = plots.read_trajectory(model_run(tmp_path / "model"))
    assert clocks[-1] == 59
    assert (code_i[-1], code_q[-1]) == (-4, 16)


@pytest.mark.parametrize("name, reader", [
    ("plots_detector_law_garbled.txt", plots.read_detector_law),
    ("plots_trajectory_garbled.txt", plots.read_trajectory),
])
def test_garbled_model_file(tmp_path, name, reader):
    target = "detector_law.txt" if "detector" in name else "trajectory.txt"
    shutil.copy(os.path.join(CASES, name), tmp_path / target)
    with pytest.raises(plots.PlotError):
        reader(tmp_path)


def test_model_files_missing(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_detector_law(tmp_path)
    with pytest.raises(plots.PlotError):
        plots.read_trajectory(tmp_path)


@pytest.mark.parametrize("run, text", [
    ("spec/model/tt_sample_1", "tt sample 1"),
    ("spec/model/ss_cold_sample_12/", "ss_cold sample 12"),
    ("spec/tx/tt", "tt"),
])
def test_place_of_run(run, text):
    assert plots.place(run) == text


def test_falling_power_fails(tmp_path):
    (tmp_path / "detector_law.txt").write_text("-50 0.60\n-52 0.58\n")
    with pytest.raises(plots.PlotError):
        plots.read_detector_law(tmp_path)


# ------------------------------------------------------------------------
# Residual carrier
# ------------------------------------------------------------------------

def test_residual_read():
    values = plots.read_residual(os.path.join(CASES, "plots_values.csv"))
    assert set(values) == set(plots.CORNERS)
    assert all(len(values[corner]) == 40 for corner in plots.CORNERS)
    assert values["ss_cold"].min() == pytest.approx(40.010, abs=1e-3)


@pytest.mark.parametrize("name", ["plots_values_short.csv", "plots_values_garbled.csv"])
def test_residual_bad(name):
    with pytest.raises(plots.PlotError):
        plots.read_residual(os.path.join(CASES, name))


def test_residual_row_absent():
    with pytest.raises(plots.PlotError):
        plots.read_residual(os.path.join(CASES, "plots_values.csv"), row="nothing")


# ------------------------------------------------------------------------
# Plot commands
# ------------------------------------------------------------------------

def test_plots_written(tmp_path):
    model = model_run(tmp_path / "model")
    tx = write_run(tmp_path / "tx", *output())
    dac = dac_run(tmp_path / "dac")
    commands = [
        ["spectrum", str(tx)],
        ["dac", str(dac)],
        ["detector", str(model)],
        ["trajectory", str(model)],
        ["residual", os.path.join(CASES, "plots_values.csv")],
    ]
    for command in commands:
        path = tmp_path / f"{command[0]}.png"
        assert plots.main(command + ["-o", str(path)]) == 0
        assert 5_000 < path.stat().st_size < 100_000


def test_all_checks_inputs_before_writing(tmp_path):
    spec = tmp_path / "spec"
    write_run(spec / "tx" / "tt", *output())
    dac_run(spec / "dac" / "tt_sample_1")
    shutil.copy(os.path.join(CASES, "plots_values.csv"), spec / "values.csv")
    model = model_run(tmp_path / "model")
    out = tmp_path / "out"
    status = plots.main(["all", "--spec", str(spec), "--model", str(model),
                         "--gds", str(tmp_path / "absent.gds"), "--out-dir", str(out)])
    assert status != 0
    assert not out.exists()


def test_layout_missing(tmp_path):
    assert plots.main(["layout", str(tmp_path / "absent.gds"), "-o", str(tmp_path / "x.png")]) != 0
