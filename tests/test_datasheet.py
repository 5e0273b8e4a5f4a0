# Results table tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import datasheet  # noqa: E402

UPPER = {"name": "deviation", "figure": "stage.deviation_uv", "max": 390, "unit": "uV"}
LOWER = {"name": "margin", "figure": "loop.phase_margin_deg", "min": 55, "unit": "deg"}
BOTH = {"name": "common", "figure": "stage.out_cm_mv", "min": -20, "max": 20, "unit": "mV"}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


# worst value of a row

@pytest.mark.parametrize("entries", [
    [("tt msps=20", 1.4), ("ss_cold msps=20", 16.1)],
    [("ss_cold msps=20", 16.1), ("tt msps=20", 1.4)],
])
def test_upper_bound_takes_largest_in_either_order(entries):
    line = datasheet.summarise(UPPER, entries, set())
    assert line["worst"] == 16.1
    assert line["where"] == "ss_cold msps=20"
    assert line["min"] == 1.4 and line["max"] == 16.1
    assert line["status"] == "met"


@pytest.mark.parametrize("entries", [
    [("tt msps=5", 64.1), ("ss_hot msps=5", 62.5)],
    [("ss_hot msps=5", 62.5), ("tt msps=5", 64.1)],
])
def test_lower_bound_takes_smallest_in_either_order(entries):
    line = datasheet.summarise(LOWER, entries, set())
    assert line["worst"] == 62.5
    assert line["where"] == "ss_hot msps=5"


@pytest.mark.parametrize("entries", [
    [("tt msps=20", 10.0), ("ss_cold msps=20", -15.0)],
    [("ss_cold msps=20", -15.0), ("tt msps=20", 10.0)],
])
def test_two_sided_bound_takes_nearest_edge(entries):
    line = datasheet.summarise(BOTH, entries, set())
    assert line["worst"] == -15.0
    assert line["limit"] == "≥ -20 and ≤ 20"


def test_missed_row_is_open_only_when_pending():
    entries = [("ss_cold msps=20", -22.3)]
    assert datasheet.summarise(BOTH, entries, set())["status"] == "missed"
    assert datasheet.summarise(BOTH, entries, {"mobshift:spec:common"})["status"] == "open"


def test_typical_is_tt_at_20_msps():
    entries = [("tt msps=5", 2.0), ("ss_hot msps=20", 9.0), ("tt msps=20", 1.0), ("tt msps=20 sample 1", 3.0)]
    assert datasheet.typical(entries) == 1.0
    assert datasheet.typical([("ss_hot msps=20", 9.0)]) is None


# reading a run

def test_values_are_read_in_order(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ndeviation,tt msps=20,1.5,uV,schematic\n"
                           "deviation,ss_cold msps=20,16,uV,schematic\n")
    assert datasheet.read_values(path) == {"deviation": [("tt msps=20", 1.5), ("ss_cold msps=20", 16.0)]}


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ndeviation,tt msps=20,n/a,uV,schematic\n")
    with pytest.raises(datasheet.ResultsError):
        datasheet.read_values(path)


def test_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(datasheet.ResultsError):
        datasheet.read_values(str(tmp_path / "none.csv"))
    with pytest.raises(datasheet.ResultsError):
        datasheet.read_values(write(tmp_path, "row,where,value,unit,netlist\n"))
    with pytest.raises(datasheet.ResultsError):
        datasheet.read_values(write(tmp_path, "something else\n1,2\n"))


def test_unmeasured_row_is_listed():
    table = datasheet.results([UPPER], {}, set())
    assert table[0]["status"] == "not measured"
    assert table[0]["limit"] == "≤ 390"


# README block

def test_readme_block_is_replaced():
    text = f"head\n{datasheet.README_BEGIN}\nold\n{datasheet.README_END}\ntail\n"
    result = datasheet.replace_block(text, "new\n")
    assert result == f"head\n{datasheet.README_BEGIN}\nnew\n{datasheet.README_END}\ntail\n"


def test_readme_without_markers_fails():
    with pytest.raises(datasheet.ResultsError):
        datasheet.replace_block("no markers here\n", "new\n")
