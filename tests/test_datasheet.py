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


# probit fit of the decision probability

def record(mu, sigma, frames_n=1000, points=41, span=0.06):
    from scipy.stats import norm
    iph = [mu - span / 2 + span * k / (points - 1) for k in range(points)]
    above = [round(frames_n * norm.cdf((x - mu) / sigma)) for x in iph]
    return iph, [frames_n] * points, above


def test_probit_finds_trip_and_sigma():
    trip, sigma = sheet.probit(*record(1.965, 0.006))
    assert trip == pytest.approx(1.965, abs=2e-5)
    assert sigma == pytest.approx(0.006, rel=0.03)


def test_probit_sigma_doubles_with_the_spread():
    _, narrow = sheet.probit(*record(1.965, 0.004))
    _, wide = sheet.probit(*record(1.965, 0.008))
    assert wide / narrow == pytest.approx(2.0, rel=0.05)


def test_probit_takes_the_record_in_any_order():
    iph, frames_n, above = record(2.2, 0.005)
    assert sheet.probit(iph[::-1], frames_n[::-1], above[::-1]) == pytest.approx(sheet.probit(iph, frames_n, above))


def test_probit_rejects_a_falling_record():
    iph, frames_n, above = record(1.965, 0.006)
    with pytest.raises(sheet.SheetError):
        sheet.probit(iph, frames_n, [n - a for n, a in zip(frames_n, above)])


@pytest.mark.parametrize("change", ["short", "overcount", "flat", "ragged"])
def test_probit_rejects_a_garbled_record(change):
    iph, frames_n, above = record(1.965, 0.006)
    if change == "short":
        iph, frames_n, above = iph[:2], frames_n[:2], above[:2]
    elif change == "overcount":
        above[-1] = frames_n[-1] + 1
    elif change == "flat":
        above = [0] * len(above)
    else:
        above = above[:-1]
    with pytest.raises(sheet.SheetError):
        sheet.probit(iph, frames_n, above)
