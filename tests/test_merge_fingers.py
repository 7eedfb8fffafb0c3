# ------------------------------------------------------------------------
# test_merge_fingers.py   tests of the extraction's finger merge
# ------------------------------------------------------------------------

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("Xmerged"):
            tokens = line.split()
            params = dict(token.split("=") for token in tokens[6:])
            found.append((tokens[1:5], {key: float(v) for key, v in params.items()}))
    return found


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(case("extracted_fingers.spice")))
    nets, params = merged[0]
    assert nets == ["a", "g", "b", "vss"]
    assert params["nf"] == 3
    assert params["w"] == pytest.approx(15)
    assert params["l"] == pytest.approx(0.5)


def test_swapped_finger_adds_its_source_to_the_drain():
    nets, params = devices(merge_fingers.merge(case("extracted_fingers.spice")))[0]
    # X1 runs from b to a, so its as and ps count on the drain a
    assert params["ad"] == pytest.approx(2 + 1 + 2)
    assert params["as"] == pytest.approx(4 + 3 + 4)
    assert params["pd"] == pytest.approx(10 + 6 + 10)
    assert params["ps"] == pytest.approx(20 + 12 + 20)


def test_other_nets_and_widths_stay_apart():
    merged = devices(merge_fingers.merge(case("extracted_fingers.spice")))
    assert len(merged) == 3
    assert (["a", "b", "g", "vss"], 1.0) in [(nets, p["nf"]) for nets, p in merged]
    assert [p["w"] for _, p in merged].count(7) == 1


def test_dummy_dropped_and_capacitor_kept():
    text = merge_fingers.merge(case("extracted_fingers.spice"))
    assert "vss vss vss vss" not in text
    assert re.search(r"^C0 a vss 1\.5f$", text, re.MULTILINE)
    assert text.count(".ends pair") == 1


def test_suffixes():
    assert merge_fingers.value("3.26152k") == pytest.approx(3261.52)
    assert merge_fingers.value("2.5u") == pytest.approx(2.5e-6)
    assert merge_fingers.value("1meg") == pytest.approx(1e6)


# ------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------

def test_missing_width_fails():
    with pytest.raises(merge_fingers.NetlistError, match="missing w"):
        merge_fingers.merge(case("extracted_garbled.spice"))


def test_empty_netlist_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("")


def test_garbled_number_fails():
    with pytest.raises(merge_fingers.NetlistError, match="not a number"):
        merge_fingers.value("4.3x")


def test_missing_file_fails(tmp_path):
    status = merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()
