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
    shutil.copy(os.path.join(CASES, "plots_detector_hold.txt"), folder / "detector_hold.txt")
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


def test_detector_hold_read(tmp_path):
    levels, measured, settled = plots.read_detector_hold(model_run(tmp_path / "model"))
    assert list(levels) == [-54.0, -50.0, -46.0, -38.0]
    assert measured[0] == pytest.approx(0.700) and settled[0] == pytest.approx(0.565)


@pytest.mark.parametrize("old, new", [
    ("-38.0 0.550000 1.060000 1.060808", "-38.0 0.550000 1.060000 1.010808"),
    ("-38.0 0.550000 1.060000 1.060808", "-28.0 0.550000 1.060000 1.060808"),
    ("-50.0 0.650000 0.593000 0.593902", "-56.0 0.650000 0.593000 0.593902"),
    ("# carrier_dbm measured_v settled_v law_v,", "# carrier_dbm settled_v measured_v law_v,"),
])
def test_detector_hold_bad(tmp_path, old, new):
    # a law 50 mV off, a level beyond the law, a falling level, swapped names
    model = model_run(tmp_path / "model")
    path = model / "detector_hold.txt"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(plots.PlotError):
        plots.read_detector_hold(model)


def test_detector_figure_labels(tmp_path):
    plt, figure = plots.detector_figure(model_run(tmp_path / "model"))
    lines = {line.get_label(): line for line in figure.axes[0].get_lines()}
    plt.close(figure)
    measured = next(line for label, line in lines.items() if label.startswith("measured, transistors"))
    law = lines["fitted law, model"]
    assert list(measured.get_ydata()) == pytest.approx([0.70, 0.65, 0.60, 0.55])
    assert measured.get_linestyle() == "None" and law.get_linestyle() == "-"
    assert law.get_ydata()[0] == pytest.approx(0.554489)


# known estimates of the hand-made trajectory: the wait, both axes
# alternating, Q stopped after its decision latched in clock 20, then I
# with idle latch clocks 22 and 25, cal_done from clock 26
ESTIMATE_I = [0] * 12 + [8] * 4 + [4] * 4 + [2] * 3 + [3] * 5
ESTIMATE_Q = [0] * 14 + [-8] * 4 + [-4] * 5 + [-3] * 5


def test_trajectory_read(tmp_path):
    record = plots.read_trajectory(model_run(tmp_path / "model"))
    assert list(record["clock"]) == list(range(28))
    assert tuple(record["code"][9]) == (7, 0)
    assert list(np.nonzero(record["latch"])[0]) == [10, 12, 14, 16, 18, 20, 22, 25]
    assert list(np.nonzero(record["done"])[0]) == [26, 27]


def test_trajectory_estimate(tmp_path):
    search = plots.trace_search(plots.read_trajectory(model_run(tmp_path / "model")))
    assert list(search["estimate"][:, 0]) == ESTIMATE_I
    assert list(search["estimate"][:, 1]) == ESTIMATE_Q
    assert list(np.nonzero(search["role"][:, 0] == -1)[0]) == [8, 12, 16, 20, 23]
    assert list(np.nonzero(search["role"][:, 0] == 1)[0]) == [9, 13, 17, 21, 24]
    assert list(np.nonzero(search["role"][:, 1] == -1)[0]) == [10, 14, 18]
    assert list(np.nonzero(search["role"][:, 1] == 1)[0]) == [11, 15, 19]
    assert list(np.nonzero(search["idle"])[0]) == [22, 25]
    assert search["done"] == 26 and search["decisions"] == 8


def test_trajectory_of_other_axis_order(tmp_path):
    # the same search with I and Q swapped gives the swapped estimates
    model = model_run(tmp_path / "model")
    lines = []
    for line in (model / "trajectory.txt").read_text().splitlines():
        fields = line.split()
        if not line.startswith("#"):
            fields[2], fields[3] = fields[3], fields[2]
        lines.append(" ".join(fields))
    (model / "trajectory.txt").write_text("\n".join(lines) + "\n")
    search = plots.trace_search(plots.read_trajectory(model))
    assert list(search["estimate"][:, 1]) == ESTIMATE_I
    assert list(search["estimate"][:, 0]) == ESTIMATE_Q


def test_trajectory_of_model_run(tmp_path):
    # model bench at tt without mismatch (revision 40298d9), which printed
    # decisions = 18, settle_clocks = 48, code_i = 0 and code_q = 0
    shutil.copy(os.path.join(CASES, "plots_trajectory_model.txt"), tmp_path / "trajectory.txt")
    search = plots.trace_search(plots.read_trajectory(tmp_path))
    assert search["decisions"] == 18 and search["done"] == 48
    assert tuple(search["estimate"][-1]) == (0, 0)
    assert (search["role"] == -1).sum() == (search["role"] == 1).sum() == 18
    assert list(np.nonzero(search["idle"])[0]) == [38, 41, 44, 47]


def test_trajectory_figure_draws_estimate(tmp_path):
    plt, figure = plots.trajectory_figure(model_run(tmp_path / "model"))
    drawn = {}
    for index, panel in enumerate(figure.axes[:2]):
        for patch in panel.patches:
            drawn[index, patch.get_label()] = list(patch.get_data().values)
    probes = [line for line in figure.axes[0].get_lines() if line.get_label() == "probe B, e + 7"]
    plt.close(figure)
    assert drawn[0, "estimate e"] == ESTIMATE_I
    assert drawn[1, "estimate e"] == ESTIMATE_Q
    assert list(probes[0].get_xdata()) == [9.5, 13.5, 17.5, 21.5, 24.5]


def edit_trajectory(model, clock, half, column, value):
    """Sets one column of one half clock, or of both halves for half None."""
    path = model / "trajectory.txt"
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[0] == str(clock) and half in (None, int(fields[1])):
            fields[column] = value
            lines[index] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("clock, half, column, value", [
    (13, 0, 2, "15.5"),    # code not an integer
    (13, 1, 2, "14"),      # code changes inside a clock
    (13, 0, 2, "32"),      # code out of range
    (12, 1, 4, "1"),       # latch in a second half
    (14, 0, 4, "0"),       # no latch after probe B
    (15, 0, 4, "1"),       # latch without probe B
    (13, None, 2, "14"),   # broken pair, so its latch has no probe B
    (19, None, 3, "4"),    # broken pair on Q
    (26, 1, 5, "0"),       # cal_done changes inside a clock
    (27, None, 5, "0"),    # cal_done falls
    (20, None, 3, "-18"),  # I and Q probed at once
    (9, 0, 4, "2"),        # flag not 0 or 1
    (9, 1, 1, "2"),        # no such half
    (9, 1, 0, "8"),        # clock does not rise
])
def test_trajectory_bad(tmp_path, clock, half, column, value):
    model = model_run(tmp_path / "model")
    edit_trajectory(model, clock, half, column, value)
    with pytest.raises(plots.PlotError):
        plots.trace_search(plots.read_trajectory(model))


def test_trajectory_without_cal_done(tmp_path):
    model = model_run(tmp_path / "model")
    edit_trajectory(model, 26, None, 5, "0")
    edit_trajectory(model, 27, None, 5, "0")
    with pytest.raises(plots.PlotError):
        plots.read_trajectory(model)


def test_trajectory_half_clock_missing(tmp_path):
    model = model_run(tmp_path / "model")
    path = model / "trajectory.txt"
    path.write_text(path.read_text().replace("5 1 -7 0 0 0\n", ""))
    with pytest.raises(plots.PlotError):
        plots.read_trajectory(model)


@pytest.mark.parametrize("name, target, reader", [
    ("plots_detector_law_garbled.txt", "detector_law.txt", plots.read_detector_law),
    ("plots_trajectory_garbled.txt", "trajectory.txt", plots.read_trajectory),
    ("plots_trajectory_three_columns.txt", "trajectory.txt", plots.read_trajectory),
])
def test_garbled_model_file(tmp_path, name, target, reader):
    shutil.copy(os.path.join(CASES, name), tmp_path / target)
    with pytest.raises(plots.PlotError):
        reader(tmp_path)


def test_model_files_missing(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_detector_law(tmp_path)
    with pytest.raises(plots.PlotError):
        plots.read_trajectory(tmp_path)
    model = model_run(tmp_path / "model")
    (model / "detector_hold.txt").unlink()
    with pytest.raises(plots.PlotError):
        plots.read_detector_hold(model)


def test_header_must_name_columns(tmp_path):
    (tmp_path / "detector_law.txt").write_text("-52 0.58\n-50 0.60\n")
    with pytest.raises(plots.PlotError):
        plots.read_detector_law(tmp_path)
    (tmp_path / "detector_law.txt").write_text("# detector_v carrier_dbm\n-52 0.58\n-50 0.60\n")
    with pytest.raises(plots.PlotError):
        plots.read_detector_law(tmp_path)
    (tmp_path / "detector_law.txt").write_text("# carrier_dbm detector_v, law\n-52 0.58\n-50 0.60\n")
    assert list(plots.read_detector_law(tmp_path)[0]) == [-52.0, -50.0]


@pytest.mark.parametrize("run, text", [
    ("spec/model/tt_sample_1", "tt sample 1"),
    ("spec/model/ss_cold_sample_12/", "ss_cold sample 12"),
    ("spec/tx/tt", "tt"),
])
def test_place_of_run(run, text):
    assert plots.place(run) == text


def test_falling_power_fails(tmp_path):
    (tmp_path / "detector_law.txt").write_text("# carrier_dbm detector_v\n-50 0.60\n-52 0.58\n")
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
