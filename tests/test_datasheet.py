"""Readers of the datasheet curves"""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet_plots as sheet  # noqa: E402

CASES = os.path.join(HERE, "cases", "datasheet")


def test_table_columns_by_name():
    rows = sheet.read_table(os.path.join(CASES, "calibration.txt"), ("trim_code", "time_us"))
    assert rows == [[32.0, 0.51], [48.0, 0.91], [40.0, 1.31]]


@pytest.mark.parametrize("name", ["calibration_garbled.txt", "calibration_no_code.txt", "missing.txt"])
def test_bad_table_fails(name):
    with pytest.raises(sheet.SheetError):
        sheet.read_table(os.path.join(CASES, name), ("time_us", "trim_code"))


def test_thresholds_sorted_by_code():
    assert sheet.thresholds(os.path.join(CASES, "trim_run.log")) == [(0, -35.2), (32, 0.55), (63, 35.1)]


def test_one_threshold_fails():
    with pytest.raises(sheet.SheetError):
        sheet.thresholds(os.path.join(CASES, "trim_one.log"))


def test_trip_of_a_whole_run():
    trip, setpoint = sheet.trip_of(os.path.join(HERE, "cases", "crossings", "runs", "whole", "hot"), 1.62)
    assert trip == pytest.approx(2.003125, abs=1e-9)
    assert setpoint == pytest.approx(2.0, abs=1e-9)
