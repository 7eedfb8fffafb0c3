# ------------------------------------------------------------------------
# test_model.py   tests of the envelope model's extraction arithmetic
# ------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import extract  # noqa: E402
from extract import Code, ExtractError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LSB = 0.2e-3


# ------------------------------------------------------------------------
# Phasors
# ------------------------------------------------------------------------

def uneven_record(phasor, stop=4e-9):
    rng = np.random.default_rng(3)
    times = np.cumsum(rng.uniform(2e-12, 8e-12, int(stop / 4e-12)))
    times = np.concatenate([[0.0], times[times < stop], [stop]])
    values = (0.3 + abs(phasor) * np.cos(2 * math.pi * 2e9 * times + np.angle(phasor))
              + 0.01 * np.cos(2 * math.pi * 6e9 * times))
    return times, values


def test_window_phasor_known_tone():
    phasor = 1.4e-3 * np.exp(-0.7j)
    times, values = uneven_record(phasor)
    found = extract.window_phasor(times, values, 2e9, 1e-9, 3e-9)
    assert abs(found - phasor) < 1e-3 * abs(phasor)


def test_window_phasor_needs_whole_periods_inside_record():
    times, values = uneven_record(1e-3)
    with pytest.raises(ExtractError):
        extract.window_phasor(times, values, 2e9, 1e-9, 1.3e-9)
    with pytest.raises(ExtractError):
        extract.window_phasor(times, values, 2e9, 3.5e-9, 4.5e-9)


# ------------------------------------------------------------------------
# Codes and carrier vectors
# ------------------------------------------------------------------------

def test_code_keeps_negative_zero():
    assert Code.of("-0") != Code.of(0)
    assert Code.of(-5).bits() == [1, 0, 1, 0, 0, 1]
    assert Code.of("+12").value == 12
    with pytest.raises(ExtractError):
        Code(0, 32)


def synthetic_currents(impedance):
    unit = {"i": 1e-5 * np.exp(0.3j), "q": 1e-5 * np.exp(1.9j)}
    negative_zero = {"i": 2e-7 + 1e-7j, "q": -3e-7j}
    zero = 4e-6 - 2e-6j
    current = {"zero": zero}
    for axis in ("i", "q"):
        current[f"{axis}-0"] = zero + negative_zero[axis]
        for k in range(5):
            # bit 4 a little weak on the positive side only
            weight = (1 << k) * (0.95 if k == 4 else 1.0)
            current[f"{axis}+{1 << k}"] = zero + weight * unit[axis]
            current[f"{axis}-{1 << k}"] = zero + negative_zero[axis] - (1 << k) * unit[axis]
    return unit, negative_zero, current


def test_dac_vectors_by_sign():
    impedance = 43.0 * np.exp(-0.08j)
    unit, negative_zero, current = synthetic_currents(impedance)
    params = extract.dac_vectors(current, impedance)
    params.update({"leak_x": 0.0, "leak_y": 0.0})
    assert extract.dac_carrier(params, "i", Code.of(16)) == pytest.approx(impedance * 16 * 0.95 * unit["i"])
    assert extract.dac_carrier(params, "i", Code.of(-16)) == pytest.approx(
        impedance * (negative_zero["i"] - 16 * unit["i"]))
    assert extract.dac_carrier(params, "q", Code.of("-0")) == pytest.approx(impedance * negative_zero["q"])
    assert extract.dac_carrier(params, "q", Code.of(0)) == 0
    total = extract.carrier(params, Code.of(5), Code.of(-3))
    expected = impedance * (5 * unit["i"] + negative_zero["q"] - 3 * unit["q"])
    assert total == pytest.approx(expected)


def test_tone_vectors_sideband_and_image():
    phases = [2 * math.pi * k / 8 for k in range(8)]
    carrier_vector, sideband, image = 3e-4 + 1e-4j, 0.06 * np.exp(0.4j), 1e-3 * np.exp(2.0j)
    points = [carrier_vector + sideband * np.exp(1j * p) + image * np.exp(-1j * p)
              + 2e-4 * np.exp(3j * p) for p in phases]
    found = extract.tone_vectors(points, phases)
    assert found[0] == pytest.approx(carrier_vector, abs=1e-12)
    assert found[1] == pytest.approx(sideband, abs=1e-12)
    assert found[2] == pytest.approx(image, abs=1e-12)
    with pytest.raises(ExtractError):
        extract.tone_vectors(points[:7], phases[:7])


# ------------------------------------------------------------------------
# Residual and offsets
# ------------------------------------------------------------------------

def test_residual_dbc():
    assert extract.residual_dbc(0.0657, 0.657e-3 * np.exp(1j)) == pytest.approx(40.0)
    assert extract.residual_dbc(0.0657, 2 * 0.657e-3) == pytest.approx(40.0 - 6.0206, abs=1e-3)
    with pytest.raises(ExtractError):
        extract.residual_dbc(0.0657, 0j)


def test_offset_resolves_both_axes():
    params = {"gain_i": 0.15, "gain_i_phase": 1.28, "gain_q": 0.14, "gain_q_phase": -0.29}
    gain_i = 0.15 * np.exp(1.28j)
    gain_q = 0.14 * np.exp(-0.29j)
    vector = gain_i * 7.3e-3 + gain_q * -22e-3
    offset_i, offset_q = extract.resolve_offset(params, vector)
    assert offset_i == pytest.approx(7.3e-3)
    assert offset_q == pytest.approx(-22e-3)
    assert extract.offset_mv(params, vector) == pytest.approx(math.hypot(7.3, 22.0))


# ------------------------------------------------------------------------
# Detector law and comparator threshold
# ------------------------------------------------------------------------

def test_tracking_law_recovers_gain_and_time_constant():
    step = 0.5e-9
    times = np.arange(200) * step
    reference = 2e-6
    levels = np.array([0.4, 2.5, 1.0, 0.4, 1.0, 2.5]) * reference
    powers = levels[np.minimum((times // 16e-9).astype(int), 5)]
    law = 0.8 - 2.5e4 * powers - 1e9 * powers ** 2
    drift = 0.1 * np.exp(-times / 10e-9) - 0.05 * np.exp(-times / 40e-9) + 3e5 * times
    volts = drift + extract.first_order(law, step, 4e-9)
    fit, misfit = extract.fit_tracking_law(times, powers, volts, reference, np.geomspace(0.5e-9, 60e-9, 121))
    assert fit["det_gain"] == pytest.approx(-2.5e4, rel=0.03)
    assert fit["det_gain2"] == pytest.approx(-1e9, rel=0.2)
    assert fit["det_tau"] == pytest.approx(4e-9, rel=0.05)
    assert misfit < 1e-4


def test_tracking_law_fails_on_a_flat_output():
    times = np.arange(100) * 0.5e-9
    powers = np.repeat([1e-6, 2e-6, 4e-6, 1e-6], 25)
    with pytest.raises(ExtractError):
        extract.fit_tracking_law(times, powers, np.full(100, 1.62), 2e-6, np.geomspace(0.5e-9, 60e-9, 41))


def test_threshold_and_polarity():
    differences = [-3e-3, -1.5e-3, -0.5e-3, 0.5e-3, 1.5e-3, 3e-3]
    threshold, polarity = extract.fit_threshold(differences, [1, 1, 1, 0, 0, 0])
    assert threshold == pytest.approx(0.0)
    assert polarity == -1
    threshold, polarity = extract.fit_threshold(differences[::-1], [1, 1, 0, 0, 0, 0])
    assert threshold == pytest.approx(1.0e-3)
    assert polarity == 1


def test_threshold_takes_one_stray_decision():
    differences = [-3e-3, -0.4e-3, -0.15e-3, 0.0, 0.15e-3, 0.4e-3, 3e-3]
    threshold, polarity = extract.fit_threshold(differences, [1, 1, 1, 0, 1, 0, 0])
    # two steps disagree with one decision each, at -0.075 and +0.275 mV
    assert threshold == pytest.approx(0.1e-3)
    assert polarity == -1


def test_threshold_takes_two_stray_decisions_of_nine():
    # decisions of one pass of sample 33 at tt in a CI run of the model bench
    differences = [-4e-3, -2e-3, -1e-3, -0.4e-3, 0.0, 0.4e-3, 1e-3, 2e-3, 4e-3]
    threshold, polarity = extract.fit_threshold(differences, [1, 1, 1, 0, 0, 1, 1, 0, 0])
    # the steps at -0.7 and +1.5 mV each disagree with two decisions
    assert threshold == pytest.approx(0.4e-3)
    assert polarity == -1
    with pytest.raises(ExtractError):
        extract.fit_threshold(differences, [1, 0, 1, 0, 1, 0, 1, 0, 0])


def test_threshold_fails_without_one_clean_flip():
    differences = [-3e-3, -1e-3, -0.5e-3, 0.5e-3, 1e-3, 3e-3]
    with pytest.raises(ExtractError):
        extract.fit_threshold(differences, [0, 0, 0, 0, 0, 0])
    with pytest.raises(ExtractError):
        extract.fit_threshold(differences, [0, 1, 0, 1, 0, 1])
    with pytest.raises(ExtractError):
        extract.fit_threshold(differences, [0, 2, 1, 1, 1, 1])


# ------------------------------------------------------------------------
# Calibration run and drive
# ------------------------------------------------------------------------

def test_settle_clocks_counts_as_top_bench():
    assert extract.settle_clocks(150e-9 + 97 * 50e-9 + 0.2e-9) == 97
    with pytest.raises(ExtractError):
        extract.settle_clocks(100e-9)


def test_logic_codes_read_sign_and_magnitude():
    record = {"time": np.array([0.0, 1e-6])}
    for axis, code in (("i", Code.of(-6)), ("q", Code.of(19))):
        for k, bit in enumerate(code.bits()):
            record[f"v(c{axis}{k}_o)"] = np.array([0.0, 1.8 * bit])
    (code_i, code_q), = extract.logic_codes(record, 1.8, [1e-6])
    assert code_i.value == -6 and code_q.value == 19


def test_timeline_pwl_steps_at_segment_edges():
    timeline = extract.Timeline({"bi": 0.0})
    timeline.add("first", 2e-9)
    timeline.add("second", 3e-9, 1e-9, bi=0.4)
    assert timeline.window("second") == pytest.approx((4e-9, 5e-9))
    assert timeline.pwl("bi") == "0 0 2e-09 0 2.1e-09 0.4 5e-09 0.4"
    with pytest.raises(ExtractError):
        timeline.add("third", 1e-9, nosuch=1.0)


# ------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------

def test_read_wrdata():
    record = extract.read_wrdata(os.path.join(CASES, "model_wrdata_good.txt"), ["v(cmp)", "v(cin_a)"])
    assert list(record["v(cmp)"]) == [0.0, 1.62, 0.0]
    with pytest.raises(ExtractError):
        extract.read_wrdata(os.path.join(CASES, "model_wrdata_garbled.txt"), ["v(cmp)", "v(cin_a)"])
    with pytest.raises(ExtractError):
        extract.read_wrdata(os.path.join(CASES, "model_wrdata_short_header.txt"), ["v(cmp)", "v(cin_a)"])
    with pytest.raises(ExtractError):
        extract.read_wrdata(os.path.join(CASES, "model_no_such_file.txt"), ["v(cmp)"])


def test_read_params():
    params = extract.read_params(os.path.join(CASES, "model_params_good.txt"))
    assert params == {"leak_x": 1.5e-4, "leak_y": -2e-4, "sideband": 0.0657}
    with pytest.raises(ExtractError):
        extract.read_params(os.path.join(CASES, "model_params_garbled.txt"))
    with pytest.raises(ExtractError):
        extract.read_params(os.path.join(CASES, "model_no_such_file.txt"))


# ------------------------------------------------------------------------
# Quick cases
# ------------------------------------------------------------------------

def test_edge_threshold_is_the_held_difference_for_2_db():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
    import cases
    params = {"det_gain": -2.9e4, "det_gain2": 0.0}
    expected = 2.9e4 * (extract.peak_from_dbm(-49.0) ** 2 - extract.peak_from_dbm(-51.0) ** 2)
    assert cases.edge_threshold(params) == pytest.approx(expected)
    assert expected == pytest.approx(27.0e-3, rel=0.02)


# ------------------------------------------------------------------------
# Common-mode drive of the law run
# ------------------------------------------------------------------------

def test_common_mode_reads_one_corner():
    figures = extract.common_mode(os.path.join(CASES, "model_common_mode.txt"), "ss_cold")
    assert figures[8e9] == pytest.approx((0.794e-3, math.radians(-116.9)))
    assert figures[16e9] == pytest.approx((0.758e-3, math.radians(125.8)))
    text = extract.common_mode_text(figures)
    assert "0.000794*sin(1.6e+10*pi*time-2.04029)" in text
    assert "0.000758*sin(3.2e+10*pi*time+2.19562)" in text


def test_common_mode_fails_on_a_missing_or_doubtful_corner():
    with pytest.raises(ExtractError):
        extract.common_mode(os.path.join(CASES, "model_common_mode.txt"), "ss_hot")
    with pytest.raises(ExtractError):
        extract.common_mode(os.path.join(CASES, "model_common_mode.txt"), "nokit")
    with pytest.raises(ExtractError):
        extract.common_mode(os.path.join(CASES, "model_common_mode_garbled.txt"), "tt")
    with pytest.raises(ExtractError):
        extract.common_mode(os.path.join(CASES, "model_no_such_file.txt"), "tt")


# ------------------------------------------------------------------------
# Drive of the block runs
# ------------------------------------------------------------------------

def bench_module():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    import model
    return model


def test_law_drive_puts_each_level_across_the_load():
    model = bench_module()
    timeline = model.law_timeline(1.62, 40.0)
    start = timeline.segment("start")["state"]
    assert start["samp_a_o"] == 0.0 and start["samp_b_o"] == 0.0
    assert start["carrier"] == pytest.approx(extract.peak_from_dbm(-50.0) / 40.0)
    first = timeline.segment("level0")["state"]
    second = timeline.segment("level1")["state"]
    assert first["samp_a_o"] == 1.62
    assert first["carrier"] * 40.0 == pytest.approx(extract.peak_from_dbm(-54.0))
    assert second["carrier"] * 40.0 == pytest.approx(extract.peak_from_dbm(-46.0))
    assert 20 * math.log10(second["carrier"] / first["carrier"]) == pytest.approx(8.0)


def test_vector_drive_holds_only_the_carrier_inputs():
    model = bench_module()
    timeline = model.vector_timeline(1.62, 7.3e-3, -22e-3)
    codes = {f"c{axis}{k}_o" for axis in "iq" for k in range(6)}
    assert set(timeline.state) == {"bi", "bq", "det_en_o"} | codes
    assert timeline.segment("i+16")["state"]["ci4_o"] == 1.62
    assert timeline.segment("i-16")["state"]["ci5_o"] == 1.62
    tone = timeline.segment("tone2")["state"]
    assert tone["bi"] == pytest.approx(7.3e-3, abs=1e-12)
    assert tone["bq"] == pytest.approx(-22e-3 - 0.4)


def test_threshold_is_the_mean_of_both_passes():
    model = bench_module()
    probes = [-1e-3, -0.4e-3, 0.0, 0.4e-3, 1e-3]
    # after +3 mV the flip lies between -0.4 and 0, after -3 mV between 0 and +0.4
    after_positive = ([3e-3] * 5 + probes, [0] * 5 + [1, 1, 0, 0, 0])
    after_negative = ([-3e-3] * 5 + probes, [1] * 5 + [1, 1, 1, 0, 0])
    result, diagnostics = model.threshold_from_passes([after_positive, after_negative])
    assert diagnostics["pass_thresholds"] == pytest.approx([-0.2e-3, 0.2e-3])
    assert result["cmp_threshold"] == pytest.approx(0.0, abs=1e-12)
    assert result["cmp_polarity"] == -1.0
    result, _ = model.threshold_from_passes([after_positive, after_positive])
    assert result["cmp_threshold"] == pytest.approx(-0.2e-3)


def test_threshold_passes_must_agree_in_polarity():
    model = bench_module()
    probes = [-1e-3, -0.4e-3, 0.0, 0.4e-3, 1e-3]
    falling = (probes, [1, 1, 0, 0, 0])
    rising = (probes, [0, 0, 1, 1, 1])
    with pytest.raises(ExtractError):
        model.threshold_from_passes([falling, rising])
    with pytest.raises(ExtractError):
        model.threshold_from_passes([falling, (probes, [1, 0, 1, 0, 1])])


def test_threshold_sequence_precedes_each_probe_by_its_pass():
    model = bench_module()
    sequence = model.threshold_sequence()
    assert sequence[0] == (0.0, None)
    probes = sequence[1:]
    assert len(probes) == 2 * 2 * len(model.CMP_PROBES)
    for (before, first), (probe, second) in zip(probes[0::2], probes[1::2]):
        assert first == second
        assert before == model.CMP_PASSES[first][0]
        assert probe in model.CMP_PROBES
    assert model.CMP_PASSES[0][0] > max(model.CMP_PROBES) > 0 > min(model.CMP_PROBES) > model.CMP_PASSES[1][0]


def test_decisions_skip_one_undecided_probe_a_pass():
    model = bench_module()
    levels = [(0, 1e-3, 0.01), (0, 0.0, 0.8), (0, -1e-3, 1.6), (1, 1e-3, 0.0), (1, -1e-3, 1.62)]
    passes = model.decided(levels, 1.62, 2)
    assert passes[0] == ([1e-3, -1e-3], [0, 1])
    assert passes[1] == ([1e-3, -1e-3], [0, 1])
    with pytest.raises(ExtractError):
        model.decided(levels + [(0, 2e-3, 0.9)], 1.62, 2)
