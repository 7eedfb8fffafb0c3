# ------------------------------------------------------------------------
# test_agree.py   tests of the model agreement's worst-error selection
# ------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import extract  # noqa: E402
from extract import ExtractError  # noqa: E402


def test_worst_error_inside_the_mask():
    transistor = [-40.0, -45.0, -52.0, -60.0, -53.0, -46.0]
    model = [-40.5, -44.0, -50.0, -70.0, -53.2, -46.3]
    error, worst, compared = extract.agreement_error(transistor, model)
    # -60 is the minimum; -53 and above are compared, the 10 dB miss at
    # the minimum is masked
    assert compared == 5
    assert worst == 2
    assert error == pytest.approx(-2.0)


def test_worst_error_in_both_orders():
    transistor = [-40.0, -50.0, -41.0]
    first = extract.agreement_error(transistor, [-41.0, -50.0, -43.0])
    second = extract.agreement_error(transistor[::-1], [-43.0, -50.0, -41.0])
    assert first[0] == pytest.approx(2.0) and first[1] == 2
    assert second[0] == pytest.approx(2.0) and second[1] == 0


def test_mask_edge_is_inclusive_at_6_db():
    error, _, compared = extract.agreement_error([-50.0, -44.0, -44.1], [-50.0, -45.0, -40.0])
    assert compared == 1
    assert error == pytest.approx(1.0)


def test_bad_sweeps_fail():
    with pytest.raises(ExtractError):
        extract.agreement_error([], [])
    with pytest.raises(ExtractError):
        extract.agreement_error([-40.0, -50.0], [-40.0])
    with pytest.raises(ExtractError):
        extract.agreement_error([-40.0, float("nan")], [-40.0, -50.0])
    with pytest.raises(ExtractError):
        extract.agreement_error([-50.0, -48.0], [-50.0, -48.0])


# ------------------------------------------------------------------------
# Compiled model against a committed transistor sweep
# ------------------------------------------------------------------------

CASES = os.path.join(os.path.dirname(__file__), "cases")


def agree_module():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    import agree
    import model
    return agree, model


def test_read_sweep_and_its_failures():
    agree, _ = agree_module()
    codes, transistor, code_q = agree.read_sweep(os.path.join(CASES, "agree_tt_sweep.txt"))
    assert codes == list(range(-24, 25))
    assert len(transistor) == 49
    assert code_q == extract.Code.of(16)
    assert transistor[20] == pytest.approx(-69.6292)
    for name in ("agree_sweep_garbled.txt", "agree_sweep_short.txt", "agree_no_such_sweep.txt"):
        with pytest.raises(ExtractError):
            agree.read_sweep(os.path.join(CASES, name))


def model_error(tmp_path, params):
    agree, model = agree_module()
    codes, transistor, code_q = agree.read_sweep(os.path.join(CASES, "agree_tt_sweep.txt"))
    bench = model.Bench(str(tmp_path), "", "", 1.8)
    predicted = agree.model_sweep(bench, params, code_q)
    return extract.agreement_error(transistor, predicted)[0]


def test_compiled_model_agrees_with_the_committed_sweep(tmp_path):
    params = extract.read_params(os.path.join(CASES, "agree_tt_params.txt"))
    assert abs(model_error(tmp_path, params)) <= 1.5


def test_two_swapped_bits_of_the_model_fail_the_agreement(tmp_path):
    params = extract.read_params(os.path.join(CASES, "agree_tt_params.txt"))
    for sign in ("pos", "neg"):
        for part in ("x", "y"):
            low, high = f"dac_i_{sign}_b3_{part}", f"dac_i_{sign}_b4_{part}"
            params[low], params[high] = params[high], params[low]
    assert abs(model_error(tmp_path, params)) > 1.5
