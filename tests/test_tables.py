# ------------------------------------------------------------------------
# test_tables.py   tests of the generated results tables
# ------------------------------------------------------------------------

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import tables  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SPEC = os.path.join(CASES, "tables_spec")


# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

def test_values_by_row_and_place():
    values = tables.read_values(os.path.join(SPEC, "values.csv"))
    assert values["sideband"]["ss_hot"] == pytest.approx(-18.24)
    assert values["sideband_suppression"]["tt sample 2"] == pytest.approx(39.9)
    assert len(values["sideband"]) == 4


def test_garbled_value_fails():
    with pytest.raises(tables.TableError, match="not a number"):
        tables.read_values(os.path.join(CASES, "tables_values_garbled.csv"))


def test_place_given_twice_fails():
    with pytest.raises(tables.TableError, match="twice"):
        tables.read_values(os.path.join(CASES, "tables_values_twice.csv"))


def test_missing_values_fail(tmp_path):
    with pytest.raises(tables.TableError, match="no file"):
        tables.read_values(str(tmp_path / "values.csv"))


def test_printed_figure_of_each_run():
    found = tables.read_printed(SPEC, "tx", "image_dbc")
    assert found == {"tt": pytest.approx(68.3), "ss_cold": pytest.approx(66.6)}
    samples = tables.read_printed(SPEC, "detector", "margin_mv")
    assert samples["tt sample 1"] == pytest.approx(26.0)
    assert samples["ff_hot sample 1"] == pytest.approx(4.0)


def test_figure_printed_nowhere_fails():
    with pytest.raises(tables.TableError, match="printed by no run"):
        tables.read_printed(SPEC, "tx", "carrier_dbc")


def test_figure_printed_with_two_values_fails():
    with pytest.raises(tables.TableError, match="different values"):
        tables.read_printed(SPEC, "twice", "level")


# ------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------

def test_summary_takes_the_tt_run_as_typical():
    low, typical, high = tables.summary({"tt": -16.88, "ss_hot": -18.24, "ff_hot": -16.55})
    assert (low, typical, high) == (-18.24, -16.88, -16.55)


def test_summary_takes_the_median_of_the_tt_samples():
    places = {"tt sample 1": 26.0, "tt sample 2": 22.0, "tt sample 3": 30.0, "ff_hot sample 1": 4.0}
    assert tables.summary(places) == (4.0, 26.0, 30.0)


def test_summary_without_tt_fails():
    with pytest.raises(tables.TableError, match="no tt"):
        tables.summary({"ff_hot": 1.0})


def test_worst_of_a_minimum_row_in_both_orders():
    row = {"name": "sideband", "min": -22}
    assert tables.worst({"tt": -16.9, "ss_hot": -18.2}, row) == ("ss_hot", -18.2)
    assert tables.worst({"ss_hot": -18.2, "tt": -16.9}, row) == ("ss_hot", -18.2)


def test_worst_of_a_maximum_row_in_both_orders():
    row = {"name": "dac_dnl", "max": 0.5}
    assert tables.worst({"tt sample 1": 0.04, "ss_cold sample 3": 0.19}, row) == ("ss_cold sample 3", 0.19)
    assert tables.worst({"ss_cold sample 3": 0.19, "tt sample 1": 0.04}, row) == ("ss_cold sample 3", 0.19)


def test_selection_of_corners_and_samples():
    places = {"tt": 1.0, "tt sample 1": 2.0, "ss_hot": 3.0}
    assert tables.select(places, "corners") == {"tt": 1.0, "ss_hot": 3.0}
    assert tables.select(places, "samples") == {"tt sample 1": 2.0}
    with pytest.raises(tables.TableError):
        tables.select({"tt": 1.0}, "samples")


def test_limits_in_words():
    assert tables.limit_text({"min": 40, "unit": "dB"}) == "at least 40 dB"
    assert tables.limit_text({"max": 0.5, "unit": "LSB", "stretch": True}) == "at most 0.5 LSB (stretch)"
    assert tables.limit_text({}) == "stated"


# ------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------

def test_block_between_markers_is_replaced(tmp_path):
    path = tmp_path / "README.md"
    shutil.copy(os.path.join(CASES, "tables_block.md"), path)
    tables.update(str(path), [("<!-- tables.py: results -->", "<!-- tables.py: end -->", ["| new |"])])
    text = path.read_text()
    assert "old table" not in text
    assert "| new |" in text
    assert text.index("| new |") < text.index("<!-- tables.py: end -->") < text.index("Text after")


def test_missing_marker_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("no markers here\n")
    with pytest.raises(tables.TableError, match="marker"):
        tables.update(str(path), [("<!-- tables.py: results -->", "<!-- tables.py: end -->", ["x"])])


def test_datasheet_table_from_rows_and_printed_figures():
    values = tables.read_values(os.path.join(SPEC, "values.csv"))
    saved = tables.DATASHEET
    tables.DATASHEET = {"check": [
        ("wanted sideband", "four corners", "row:sideband", "corners", "dBm", "at least -22", "extracted"),
        ("held difference", "samples", "detector.margin_mv", "samples", "mV", "", "schematic"),
    ]}
    try:
        lines = tables.datasheet_table("check", values, SPEC, "CI run of revision 0000000")
    finally:
        tables.DATASHEET = saved
    text = "\n".join(lines)
    assert "     - -18.24\n     - -16.88\n     - -16.55" in text
    assert "     - 4\n     - 24\n     - 26" in text
    assert "CI run of revision 0000000" in text


def test_codes_of_each_corner():
    values = tables.read_values(os.path.join(SPEC, "values.csv"))
    lines = tables.codes_table(values, SPEC, "CI run of revision 0000000", markdown=True)
    assert "| ss_hot | -4, 14 | 40 | 51.8 dB |" in lines
    assert "| ff_hot | -5, 16 | 41 | 50.8 dB |" in lines


def test_codes_without_a_corner_fail():
    values = tables.read_values(os.path.join(SPEC, "values.csv"))
    del values["function"]["ss_cold"]
    with pytest.raises(tables.TableError, match="ss_cold"):
        tables.codes_table(values, SPEC, "CI run of revision 0000000", markdown=False)


def test_row_with_missing_values_is_not_judged(tmp_path, monkeypatch):
    config = tmp_path / "signoff"
    config.mkdir()
    (config / "check.toml").write_text(
        '[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_hot"\n'
        '[[spec]]\nname = "sideband_suppression"\nfigure = "tx.image_dbc"\nmin = 30\nsamples = 4\n'
        'corners = ["tt"]\n'
        '[[spec]]\nname = "sideband"\nfigure = "tx.sideband_dbm"\nmin = -22\nunit = "dBm"\n')
    monkeypatch.setattr(tables, "ROOT", str(tmp_path))
    values = tables.read_values(os.path.join(SPEC, "values.csv"))
    lines = tables.results_table(["signoff/check.toml"], values, "CI run of revision 0000000")
    text = "\n".join(lines)
    assert "| not judged, 3 of 4 values |" in text
    assert "sideband (tx.sideband_dbm) | at least -22 dBm | -18.24 dBm | ss_hot | extracted core | met |" in text


def test_row_without_values_is_listed_as_not_judged(tmp_path, monkeypatch):
    config = tmp_path / "signoff"
    config.mkdir()
    (config / "check.toml").write_text(
        '[[corner]]\nname = "tt"\n'
        '[[spec]]\nname = "residual_carrier"\nfigure = "model.residual_dbc"\nmin = 40\nsamples = 40\n')
    monkeypatch.setattr(tables, "ROOT", str(tmp_path))
    values = tables.read_values(os.path.join(SPEC, "values.csv"))
    lines = tables.results_table(["signoff/check.toml"], values, "CI run of revision 0000000")
    assert lines[-1].endswith("| no value | - | model | not judged, 0 of 40 values |")
