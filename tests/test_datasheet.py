# ==============================================================================
# test_datasheet.py  Tables of the datasheet generator
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

ROWS = {
    "noise": {"about": "output noise", "max": 120, "unit": "uVrms"},
    "dynamic_range": {"about": "dynamic range", "min": 75, "unit": "dB", "stretch": True},
    "startup": {"about": "start-up", "max": 20, "unit": "us"},
    "f3db_tuned_mismatch": {"about": "edge", "min": 112.03, "max": 121.37, "unit": "kHz"},
}


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return datasheet.read_values(path)


def test_corner_table_gives_each_corner_and_marks_stretch_rows(tmp_path):
    found = values(tmp_path, "noise,tt,106.5,uVrms,schematic\nnoise,slow_cold,111.1,uVrms,schematic\n"
                             "dynamic_range,tt,68.5,dB,schematic\n")
    lines = datasheet.corner_table(["noise", "dynamic_range"], ROWS, found)
    assert lines[2] == "| output noise | at most 120 | 106.5 | 111.1 | - | uVrms |"
    assert lines[3].startswith("| dynamic range (stretch goal) | at least 75 | 68.5 |")


def test_settings_of_one_corner_give_a_range(tmp_path):
    found = values(tmp_path, "startup,slow_cold ramp_us=1,0.49,us,schematic\n"
                             "startup,slow_cold ramp_us=1000,0.33,us,schematic\n")
    assert datasheet.corner_value(found, "startup", "slow_cold") == "0.33 to 0.49"


def test_sample_table_spans_the_samples(tmp_path):
    found = values(tmp_path, "f3db_tuned_mismatch,tt sample 1,116.3,kHz,schematic\n"
                             "f3db_tuned_mismatch,tt sample 2,116.7,kHz,schematic\n")
    assert datasheet.sample_table(["f3db_tuned_mismatch"], ROWS, found)[2] == \
        "| edge | at least 112.03, at most 121.37 | 116.3 | 116.7 | 2 | kHz |"


def test_a_row_without_a_value_fails(tmp_path):
    found = values(tmp_path, "noise,tt,106.5,uVrms,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_table(["startup"], ROWS, found)


def test_an_unread_value_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        values(tmp_path, "noise,tt,n/a,uVrms,schematic\n")


def test_a_directive_left_over_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill("@records_table@\n", ROWS, {}, {})
