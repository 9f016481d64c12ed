"""Tests of the datasheet's results table (doc/results.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
GAIN = {"name": "gain_error", "min": -0.5, "max": 0.5, "unit": "%"}
SETTLING = {"name": "settling", "max": 2.2, "unit": "us"}
MARGIN = {"name": "phase_margin", "min": 55, "unit": "deg"}


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return results.read_values(str(path))


def test_least_typical_and_worst(tmp_path):
    found = values(tmp_path, "settling,tt,1.17,us,schematic\nsettling,ss_cold,1.68,us,schematic\n"
                             "settling,ff_hot,0.9,us,schematic\n")
    summary = results.summarise(SETTLING, found["settling"])
    assert (summary["least"], summary["typical"], summary["worst"]) == ("0.9", "1.17", "1.68")
    assert summary["where"] == "ss_cold" and summary["status"] == "met"


def test_worst_of_a_two_sided_row_in_either_order(tmp_path):
    for text in ("gain_error,tt,0.3,%,x\ngain_error,ff_cold,-0.45,%,x\n",
                 "gain_error,ff_cold,-0.45,%,x\ngain_error,tt,0.3,%,x\n"):
        summary = results.summarise(GAIN, values(tmp_path, text)["gain_error"])
        assert summary["worst"] == "-0.45" and summary["where"] == "ff_cold"


def test_lower_limit_picks_the_smallest(tmp_path):
    found = values(tmp_path, "phase_margin,tt,75.6,deg,x\nphase_margin,ff_cold,73.6,deg,x\n")
    assert results.summarise(MARGIN, found["phase_margin"])["worst"] == "73.6"


def test_missed_rows_are_open_or_stretch(tmp_path):
    found = values(tmp_path, "settling,ss_cold vdd=1.0,2.22,us,x\n")["settling"]
    assert results.summarise(SETTLING, found)["status"] == "open"
    assert results.summarise(dict(SETTLING, stretch=True), found)["status"] == "missed (stretch)"


def test_limits_read_as_written():
    assert results.limit_text(GAIN) == "within +/-0.5 %"
    assert results.limit_text(SETTLING) == "at most 2.2 us"
    assert results.limit_text(MARGIN) == "at least 55 deg"


def test_row_without_figure_fails(tmp_path):
    found = values(tmp_path, "settling,tt,1.17,us,x\n")
    with pytest.raises(results.ResultsError, match="gain_error"):
        results.table([SETTLING, GAIN], found)


@pytest.mark.parametrize("text", ["settling,tt,fast,us,x\n", "settling,tt,1.1\n",
                                  "settling,tt,nan,us,x\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(results.ResultsError):
        values(tmp_path, text)


def test_missing_values_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(str(tmp_path / "none.csv"))


def test_every_row_of_the_configuration_is_read():
    names = [spec["name"] for spec in results.read_rows(results.CONFIGURATION)]
    assert "gain_error" in names and "model_agreement" in names and "test_readout" in names
