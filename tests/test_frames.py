"""Frame evaluation of the whole bench"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import frames  # noqa: E402

CASES = os.path.join(HERE, "cases")
VDD = 1.8


def evaluate(name):
    return frames.evaluate(frames.read_frames(os.path.join(CASES, name)), VDD)


def test_wrong_and_midrail_decisions_count():
    figures = evaluate("frames_search_wrong.txt")
    assert figures["wrong_decisions"] == 2
    assert figures["overload_errors"] == 1
    assert figures["recovery_errors"] == 0


def test_set_point_is_charge_over_window():
    figures = evaluate("frames_search_window_400.txt")
    assert figures["setpoint_ua"] == pytest.approx(1.0, abs=1e-9)
    assert figures["offset_signed_mv"] == pytest.approx(80.875, abs=1e-3)


def test_logic_level_thresholds():
    assert frames.logic_level(1.3, VDD) == 1
    assert frames.logic_level(0.5, VDD) == 0
    assert frames.logic_level(0.9, VDD) is None


@pytest.mark.parametrize("name", ["garbled_short_line.txt", "garbled_text.txt", "garbled_header.txt",
                                  "garbled_nan.txt", "garbled_kind.txt", "garbled_empty.txt", "missing.txt",
                                  "frames_search_no_window.txt", "frames_search_negative_charge.txt",
                                  "frames_search_missing_frame.txt", "frames_search_and_stair.txt"])
def test_garbled_input_fails(name):
    with pytest.raises(frames.FrameError):
        frames.read_frames(os.path.join(CASES, name))


def test_falling_slope_fails():
    with pytest.raises(frames.FrameError):
        evaluate("frames_search_falling_slope.txt")


def run(*args):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "frames.py"), *args],
                          capture_output=True, text=True)


def test_command_prints_figures():
    result = run(os.path.join(CASES, "frames_search_plus.txt"), "--vdd", "1.8")
    assert result.returncode == 0
    assert "offset_mv = 0.875" in result.stdout
    assert "wrong_decisions = 0" in result.stdout


def test_command_without_flip_prints_no_offset():
    result = run(os.path.join(CASES, "frames_search_never_high.txt"), "--vdd", "1.8")
    assert result.returncode == 0
    assert "offset_mv" not in result.stdout
    assert "wrong_decisions = 0" in result.stdout


@pytest.mark.parametrize("name", ["garbled_text.txt", "missing.txt", "frames_search_missing_frame.txt"])
def test_command_fails_on_garbled_input(name):
    result = run(os.path.join(CASES, name), "--vdd", "1.8")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_rejects_unknown_figure():
    result = run(os.path.join(CASES, "frames_search_plus.txt"), "--vdd", "1.8", "--figures", "offset")
    assert result.returncode != 0


def test_command_renames_a_figure():
    result = run(os.path.join(CASES, "frames_search_minus.txt"), "--vdd", "1.8", "--figures", "untrimmed_mv=offset_signed_mv")
    assert result.returncode == 0
    assert result.stdout.strip() == "untrimmed_mv = -1.625"


def test_dark_frame_is_reported_apart():
    figures = evaluate("frames_search_plus.txt")
    assert figures["dark_delta_mv"] == pytest.approx(-0.4, abs=1e-6)
    assert figures["offset_signed_mv"] == pytest.approx(0.875, abs=1e-4)
    without = evaluate("frames_search_no_dark.txt")
    assert "dark_delta_mv" not in without
    assert without["offset_signed_mv"] == pytest.approx(0.875, abs=1e-4)


def test_frame_after_overload_counts_apart():
    assert evaluate("frames_search_plus.txt")["recovery_errors"] == 0
    high = evaluate("frames_search_recover_high.txt")
    assert high["recovery_errors"] == 1
    assert high["wrong_decisions"] == 0
    assert high["overload_errors"] == 0
    assert evaluate("frames_search_no_recovery.txt")["recovery_errors"] == 0


# bisection frames

def test_search_offset_and_trip():
    figures = evaluate("frames_search_plus.txt")
    assert figures["trip_ua"] == pytest.approx(2.0109375, abs=1e-7)
    assert figures["mv_per_ua"] == pytest.approx(80.0, rel=1e-4)
    assert figures["offset_signed_mv"] == pytest.approx(0.875, abs=1e-4)
    assert figures["reversals"] == 0


def test_search_below_the_set_point_is_negative():
    figures = evaluate("frames_search_minus.txt")
    assert figures["trip_ua"] == pytest.approx(1.9796875, abs=1e-7)
    assert figures["offset_signed_mv"] == pytest.approx(-1.625, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(1.625, abs=1e-4)


def test_search_offset_scales_with_the_slope():
    figures = evaluate("frames_search_slope_40.txt")
    assert figures["mv_per_ua"] == pytest.approx(40.0, rel=1e-4)
    assert figures["offset_signed_mv"] == pytest.approx(0.4375, abs=1e-4)


def test_search_follows_what_was_read():
    figures = evaluate("frames_search_misread.txt")
    assert figures["trip_ua"] == pytest.approx(2.0265625, abs=1e-7)
    assert figures["offset_signed_mv"] == pytest.approx(2.125, abs=1e-4)


@pytest.mark.parametrize("name", ["frames_search_never_high.txt", "frames_search_always_high.txt",
                                  "frames_search_midrail.txt"])
def test_search_without_flip_gives_no_offset(name):
    figures = evaluate(name)
    assert "offset_mv" not in figures and "trip_ua" not in figures
    assert "problem" in figures
    assert figures["wrong_decisions"] == 0


def test_short_search_fails():
    with pytest.raises(frames.FrameError):
        evaluate("frames_search_two.txt")


def row(iph, above):
    return {"frame": 0, "kind": "search", "iph_ua": iph, "delta_v": 0.0, "above": above}


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_counts_zeros_above_the_lowest_one(order):
    rows = [row(2.0, 0.0), row(2.02, 0.0), row(2.01, 1.8), row(2.03, 1.8), row(2.005, 0.0)][::order]
    low, high, reversals = frames.find_bracket(rows, VDD)
    assert (low["iph_ua"], high["iph_ua"], reversals) == (2.005, 2.01, 1)


# set-point charge per volt and the trip in percent

@pytest.mark.parametrize("name,worst", [("frames_charges_high_worst.txt", 2.0), ("frames_charges_low_worst.txt", 2.0),
                                        ("frames_charges_flat.txt", 1.0)])
def test_charge_linearity_takes_the_worst(name, worst):
    assert evaluate(name)["qsp_linearity_pct"] == pytest.approx(worst, abs=1e-3)


def test_charge_linearity_needs_its_lines():
    assert "qsp_linearity_pct" not in evaluate("frames_search_plus.txt")


@pytest.mark.parametrize("name", ["frames_charges_no_ref.txt", "frames_charges_short.txt",
                                  "frames_charges_negative.txt", "frames_charges_two_refs.txt"])
def test_garbled_charges_fail(name):
    with pytest.raises(frames.FrameError):
        frames.read_frames(os.path.join(CASES, name))


def test_trip_error_in_percent_of_the_set_point():
    plus = evaluate("frames_search_plus.txt")
    assert plus["trip_err_signed_pct"] == pytest.approx(0.546875, abs=1e-5)
    assert plus["trip_err_pct"] == pytest.approx(0.546875, abs=1e-5)
    minus = evaluate("frames_search_minus.txt")
    assert minus["trip_err_signed_pct"] == pytest.approx(-1.015625, abs=1e-5)
    assert minus["trip_err_pct"] == pytest.approx(1.015625, abs=1e-5)


def test_trip_error_follows_the_window():
    figures = evaluate("frames_search_window_400.txt")
    assert figures["trip_err_signed_pct"] == pytest.approx(101.09375, abs=1e-4)


def test_command_prints_charge_linearity():
    result = run(os.path.join(CASES, "frames_charges_low_worst.txt"), "--vdd", "1.8",
                 "--figures", "qsp_linearity_pct,trip_err_pct")
    assert result.returncode == 0
    assert "qsp_linearity_pct = 2" in result.stdout
    assert "trip_err_pct = 0.546875" in result.stdout


def test_command_fails_on_garbled_charges():
    result = run(os.path.join(CASES, "frames_charges_short.txt"), "--vdd", "1.8")
    assert result.returncode != 0
    assert result.stdout == ""
