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
    gain_i = 0.15 * np.exp(1.28j)
    gain_q = 0.14 * np.exp(-0.29j)
    vector = gain_i * 7.3e-3 + gain_q * -22e-3
    offset_i, offset_q = extract.resolve_offset(gain_i, gain_q, vector)
    assert offset_i == pytest.approx(7.3e-3)
    assert offset_q == pytest.approx(-22e-3)
    assert extract.offset_mv(gain_i, gain_q, vector) == pytest.approx(math.hypot(7.3, 22.0))
    with pytest.raises(ExtractError):
        extract.resolve_offset(gain_i, 2 * gain_i, vector)


def test_gains_from_tone_invert_the_ssb_drive():
    gain_i, gain_q = 0.16 * np.exp(-2.5j), 0.15 * np.exp(2.2j)
    phases = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    points = [gain_i * 0.4 * math.cos(p) - gain_q * 0.4 * math.sin(p) for p in phases]
    _, sideband, image = extract.tone_vectors(points, phases)
    found_i, found_q = extract.gains_from_tone(sideband, image, 0.4)
    assert found_i == pytest.approx(gain_i)
    assert found_q == pytest.approx(gain_q)


def test_tone_phasors_of_a_sampled_record():
    carrier_vector, sideband, image = 2e-4 - 1e-4j, 0.06 * np.exp(0.4j), 1e-3 * np.exp(2.0j)
    times = np.concatenate([[0.0], np.sort(np.random.default_rng(5).uniform(0, 250e-9, 4000)), [250e-9]])
    omega = 2 * math.pi * 10e6
    phasor = (carrier_vector + sideband * np.exp(1j * omega * times) + image * np.exp(-1j * omega * times))
    found = extract.tone_phasors(times, phasor.real, phasor.imag, 10e6, 120e-9, 220e-9)
    # a 20 dB error in the carrier, or sideband and image swapped, fails
    assert abs(found[0] - carrier_vector) < 0.02 * abs(carrier_vector)
    assert found[1] == pytest.approx(sideband, rel=1e-3)
    assert found[2] == pytest.approx(image, rel=0.05)
    with pytest.raises(ExtractError):
        extract.tone_phasors(times, phasor.real, phasor.imag, 10e6, 120e-9, 200e-9)


# ------------------------------------------------------------------------
# Detector law and comparator threshold
# ------------------------------------------------------------------------

LAW = {"det_zero": 0.82, "det_span": 0.75, "det_knee": 1.5e-5, "det_shape": 2.0}
POWERS = np.array([0.8e-6, 2e-6, 5e-6, 3.2e-5, 5e-4])


def hold_record(det_tau, hold_tau, hold_ratio, step=0.5e-9):
    """Hold A of the model through a pattern of a rest of 10 steps and a
    window of 50 at each level, with a slow drift."""
    order = [5, 4, 3, 2, 0, 1]
    levels, tracking = [0], [False]
    for level in order:
        levels += [level] * 60
        tracking += [False] * 10 + [True] * 50
    values = list(extract.law_value(LAW, POWERS)) + [0.3]
    drive = np.array([[values[level]] for level in levels[1:]])
    elapsed = step * np.arange(len(levels))
    drive[:, 0] += 0.02 * np.exp(-elapsed[1:] / 40e-9)
    responses = extract.hold_responses(drive, tracking[1:], step, det_tau, hold_tau, hold_ratio)
    volts = np.concatenate([[0.4], responses[:, 0] + 0.4 * responses[:, -1] + 0.75 * responses[:, -2]])
    return levels, tracking, volts


def test_hold_dynamics_recover_time_constants_and_levels():
    levels, tracking, volts = hold_record(0.9e-9, 0.15e-9, 6.0)
    fit = extract.fit_hold_dynamics(0.5e-9, levels, tracking, volts, np.geomspace(1e-9, 40e-9, 12),
                                    np.geomspace(0.02e-9, 20e-9, 10), np.geomspace(0.3, 300, 10))
    assert fit["misfit"] < 1e-3
    # what hold A has left of a step after each step of a 25 ns window,
    # within 1 % of the step
    drive = np.ones((50, 1))
    true = extract.hold_responses(drive, [True] * 50, 0.5e-9, 0.9e-9, 0.15e-9, 6.0)[:, 0]
    found = extract.hold_responses(drive, [True] * 50, 0.5e-9, fit["det_tau"], fit["hold_tau"],
                                   fit["hold_ratio"])[:, 0]
    assert np.max(np.abs(found - true)) < 0.01
    assert true[-1] < 0.99
    assert fit["settled"][:5] == pytest.approx(extract.law_value(LAW, POWERS), abs=5e-3)


def test_hold_fit_reaches_a_fast_loaded_detector():
    # loaded time constant 0.1 ns * (1 + 6) = 0.7 ns, under the first
    # grid's fast end of 1 ns
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    import model as bench
    levels, tracking, volts = hold_record(0.1e-9, 0.15e-9, 6.0)
    with pytest.raises(ExtractError, match="edge of the search"):
        extract.fit_hold_dynamics(0.5e-9, levels, tracking, volts, np.geomspace(1e-9, 40e-9, 12),
                                  bench.LAW_HOLD_TAUS, bench.LAW_RATIOS)
    fit = extract.fit_hold_dynamics(0.5e-9, levels, tracking, volts, bench.LAW_LOADED,
                                    bench.LAW_HOLD_TAUS, bench.LAW_RATIOS)
    assert fit["misfit"] < 1e-3
    # the three constants trade against each other; what hold A keeps of a
    # step at the end of its 25 ns window is what the model needs
    drive = np.ones((50, 1))
    true = extract.hold_responses(drive, [True] * 50, 0.5e-9, 0.1e-9, 0.15e-9, 6.0)[:, 0]
    found = extract.hold_responses(drive, [True] * 50, 0.5e-9, fit["det_tau"], fit["hold_tau"],
                                   fit["hold_ratio"])[:, 0]
    assert abs(found[-1] - true[-1]) < 0.01
    assert fit["settled"][:5] == pytest.approx(extract.law_value(LAW, POWERS), abs=5e-3)


def test_hold_settles_slowly_when_the_hold_loads_the_detector():
    # 25 ns window from rest: a heavily loaded detector leaves a visible
    # residue, a light load does not
    drive = np.ones((50, 1))
    slow = extract.hold_responses(drive, [True] * 50, 0.5e-9, 1e-9, 0.1e-9, 8.8)
    fast = extract.hold_responses(drive, [True] * 50, 0.5e-9, 1e-9, 0.1e-9, 0.1)
    assert slow[-1, 0] == pytest.approx(1 - math.exp(-25 / 9.8), abs=0.01)
    assert fast[-1, 0] > 0.999


def test_law_fit_known_law():
    law, misfit = extract.fit_law(POWERS, extract.law_value(LAW, POWERS), 1.2e-6, 5e-4, 1.8,
                                  np.geomspace(1e-6, 1.0, 61), np.geomspace(0.5, 16.0, 21))
    assert misfit < 5e-3
    middle = extract.peak_from_dbm(-50.0) ** 2
    # slope at -50 dBm within 10 %, a factor of 2 or a sign fails
    slope = (extract.law_value(law, 1.1 * middle) - extract.law_value(law, middle)) / (0.1 * middle)
    expected = (extract.law_value(LAW, 1.1 * middle) - extract.law_value(LAW, middle)) / (0.1 * middle)
    assert slope == pytest.approx(expected, rel=0.1)


def test_law_fit_refuses_a_turn_over():
    values = extract.law_value(LAW, POWERS)
    values[-1] = values[-2] + 0.05
    with pytest.raises(ExtractError):
        extract.fit_law(POWERS, values, 1.2e-6, 5e-4, 1.8, np.geomspace(1e-6, 1.0, 31), np.geomspace(0.5, 16, 11))
    # a flat saturated top within the tolerance passes
    values[-1] = values[-2] + 0.01
    extract.fit_law(POWERS, values, 1.2e-6, 5e-4, 1.8, np.geomspace(1e-6, 1.0, 31), np.geomspace(0.5, 16, 11))


def test_law_fit_holds_a_saturated_detector_at_vss():
    values = extract.law_value(LAW, POWERS)
    values[-2:] = [-0.04, -0.05]
    law, _ = extract.fit_law(POWERS, values, 1.2e-6, 5e-4, 1.8, np.geomspace(1e-6, 1.0, 61),
                             np.geomspace(0.5, 16, 21))
    curve = extract.law_value(law, np.geomspace(1.2e-6, 5e-4, 50))
    assert curve.min() >= 0.0 and curve.min() < 0.02


def test_law_fit_refuses_a_law_below_vss():
    values = extract.law_value(LAW, POWERS) - 0.5
    with pytest.raises(ExtractError):
        extract.fit_law(POWERS, values, 1.2e-6, 5e-4, 1.8, np.geomspace(1e-6, 1.0, 31), np.geomspace(0.5, 16, 11))
    with pytest.raises(ExtractError):
        extract.fit_law(POWERS[:3], values[:3], 1.2e-6, 5e-4, 1.8, [1e-4], [1.0])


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
    params = {"det_zero": 0.9, "det_span": 29.0, "det_knee": 1e-3, "det_shape": 1.0}
    power = [extract.peak_from_dbm(level) ** 2 for level in (-49.0, -51.0)]
    expected = 29.0 * (power[0] / (1 + power[0] / 1e-3) - power[1] / (1 + power[1] / 1e-3)) / 1e-3
    assert cases.edge_threshold(params) == pytest.approx(expected)
    assert expected == pytest.approx(27.0e-3, rel=0.02)


def test_common_mode_text_from_phasors():
    text = extract.common_mode_text({8e9: 0.794e-3 * np.exp(-2.04j), 16e9: 0.758e-3 * np.exp(2.2j)})
    assert "0.000794*cos(1.6e+10*pi*time-2.04)" in text
    assert "0.000758*cos(3.2e+10*pi*time+2.2)" in text
    assert text.count("Bcm") == 2


# ------------------------------------------------------------------------
# Drive of the block runs
# ------------------------------------------------------------------------

def bench_module():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    import model
    return model


def test_law_drive_tracks_the_levels_then_samples_as_probe_a():
    model = bench_module()
    timeline = model.law_timeline(1.62, 40.0)
    refresh = timeline.segment("refresh")["state"]
    assert refresh["samp_a_o"] == 0.0 and refresh["samp_b_o"] == 0.0
    assert refresh["carrier"] == pytest.approx(extract.peak_from_dbm(-50.0) / 40.0)
    assert timeline.segment("level0")["level"] == len(model.LAW_DBM)
    levels = [timeline.segment(f"level{k}")["state"]["carrier"] * 40.0 for k in range(1, 6)]
    assert [extract.dbm(level) for level in levels] == pytest.approx([-54.0, -50.0, -46.0, -38.0, -26.0])
    rest = timeline.segment("rest6")
    window = timeline.segment("level6")
    assert rest["state"]["samp_a_o"] == 0.0 and window["state"]["samp_a_o"] == 1.62
    assert window["stop"] - window["start"] == pytest.approx(25e-9)
    assert rest["stop"] - rest["start"] == pytest.approx(25e-9)
    assert window["state"]["carrier"] == rest["state"]["carrier"]


def test_vector_drive_holds_only_the_carrier_inputs():
    model = bench_module()
    timeline = model.vector_timeline(1.62, 7.3e-3, -22e-3)
    codes = {f"c{axis}{k}_o" for axis in "iq" for k in range(6)}
    assert set(timeline.state) == {"bi", "bq", "det_en_o"} | codes
    assert timeline.segment("i+16")["state"]["ci4_o"] == 1.62
    assert timeline.segment("i-16")["state"]["ci5_o"] == 1.62
    tone = timeline.segment("tone1")["state"]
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


# ------------------------------------------------------------------------
# Compiled model
# ------------------------------------------------------------------------

def test_compiled_model_sideband_follows_the_gain(tmp_path):
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
    import cases
    params = extract.read_params(os.path.join(os.path.dirname(__file__), "..", "model", "params", "tt.txt"))
    nominal = cases.calibrate(str(tmp_path / "nominal"), params, 1.8)
    doubled = dict(params)
    for name in ("gain_i_x", "gain_i_y", "gain_q_x", "gain_q_y"):
        doubled[name] *= 2.0
        doubled["fs_" + name] *= 2.0
    result = cases.calibrate(str(tmp_path / "doubled"), doubled, 1.8)
    # the search runs at idle, so only the sideband moves
    assert (result["code_i"], result["code_q"]) == (nominal["code_i"], nominal["code_q"])
    assert result["residual_dbc"] - nominal["residual_dbc"] == pytest.approx(6.02, abs=1.0)
    assert result["offset_after_mv"] == pytest.approx(nominal["offset_after_mv"] / 2, rel=0.05)
