"""Model bench: block-run parsing, follower fit and the records' figures"""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

CASES = os.path.join(HERE, "cases", "model")
PROBABILITY = ("iph_ua", "frames", "above")
LOOP = ("frame", "laser_ma", "iph_ua", "above")
CALIBRATION = ("run", "raw_offset_mv", "code", "residual_mv", "ready_us")


def case(name):
    return os.path.join(CASES, name)


# ngspice logs

def test_log_takes_the_last_figure():
    figures = model_fit.read_figures(case("log_frontend.txt"), ["reset_v", "c_sp_pf", "slew_v_per_us"])
    assert figures == {"reset_v": 1.2, "c_sp_pf": 0.42, "slew_v_per_us": 4.5}


@pytest.mark.parametrize("name", ["log_missing.txt", "log_nan.txt", "no_such_log.txt"])
def test_log_without_a_figure_fails(name):
    with pytest.raises(FitError):
        model_fit.read_figures(case(name), ["reset_v", "c_sp_pf", "slew_v_per_us"])


# trim

BINARY = [1.1 * 2 ** bit for bit in range(6)]


def weights(name):
    return model_fit.weight_fit(model_fit.read_figures(case(name), model_fit.TRIM_NAMES))


def test_binary_weights_offset_and_half_of_known_thresholds():
    fit = weights("log_trim.txt")
    assert fit["weights_mv"] == pytest.approx(BINARY, abs=1e-6)
    assert fit["offset_mv"] == pytest.approx(2.0, abs=1e-6)
    assert fit["half_mv"] == pytest.approx(-0.55, abs=1e-6)


def test_planted_fault_gives_bit_4_the_weight_of_bit_5():
    fit = weights("log_trim_swapped.txt")
    assert fit["weights_mv"] == pytest.approx([1.0, 2.0, 4.0, 8.0, 32.0, 16.0], abs=1e-6)
    assert fit["offset_mv"] == pytest.approx(15.5, abs=1e-6)


def test_weight_of_zero():
    fit = weights("log_trim_zero.txt")
    assert fit["weights_mv"] == pytest.approx([1.0, 2.0, 0.0, 8.0, 16.0, 32.0], abs=1e-6)
    assert fit["offset_mv"] == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("name, expected", [("log_trim_bit1_above_bit2.txt", [1.0, 4.4, 2.2, 8.0, 16.0, 32.0]),
                                            ("log_trim_bit2_above_bit1.txt", [1.0, 2.2, 4.4, 8.0, 16.0, 32.0])])
def test_unequal_weights_keep_their_order(name, expected):
    assert weights(name)["weights_mv"] == pytest.approx(expected, abs=1e-6)


def test_falling_thresholds_give_negative_weights():
    fit = weights("log_trim_falling.txt")
    assert fit["weights_mv"] == pytest.approx([-w for w in BINARY], abs=1e-6)
    assert fit["half_mv"] == pytest.approx(0.55, abs=1e-6)


@pytest.mark.parametrize("name", ["log_trim_missing.txt", "log_trim_no_half.txt", "log_trim_text.txt",
                                  "log_trim_nan.txt", "no_such_log.txt"])
def test_trim_log_without_a_threshold_fails(name):
    with pytest.raises(FitError):
        weights(name)


def test_weight_fit_of_a_threshold_that_is_not_a_number_fails():
    figures = model_fit.read_figures(case("log_trim.txt"), model_fit.TRIM_NAMES)
    figures["thr_c36_mv"] = float("nan")
    with pytest.raises(FitError):
        model_fit.weight_fit(figures)


def test_codes_that_leave_a_bit_out_fail():
    figures = model_fit.read_figures(case("log_trim.txt"), model_fit.TRIM_NAMES)
    points = [point for point in model_fit.TRIM_POINTS if point != (40, False)] + [(33, False)]
    with pytest.raises(FitError):
        model_fit.weight_fit(figures, points)


def test_threshold_at_mid_scale_and_with_half():
    assert model_fit.threshold_mv(32, 2.0, BINARY, -0.55) == pytest.approx(-2.0)
    assert model_fit.threshold_mv(35, 2.0, BINARY, -0.55) == pytest.approx(1.3)
    assert model_fit.threshold_mv(31, 2.0, BINARY, -0.55) == pytest.approx(-3.1)
    assert model_fit.threshold_mv(32, 2.0, BINARY, -0.55, half=True) == pytest.approx(-2.55)


def test_threshold_with_swapped_weights():
    swapped = [1.0, 2.0, 4.0, 8.0, 32.0, 16.0]
    assert model_fit.threshold_mv(48, 0.0, swapped, -0.5) == pytest.approx(32.0)
    assert model_fit.threshold_mv(16, 0.0, swapped, -0.5) == pytest.approx(16.0)
    assert model_fit.threshold_mv(0, 0.0, swapped, -0.5) == pytest.approx(-16.0)


def test_step_about_mid_scale_and_over_the_array():
    swapped = [1.0, 2.0, 4.0, 8.0, 32.0, 16.0]
    assert model_fit.step_mv(2.0, BINARY, -0.55) == pytest.approx(1.1)
    assert model_fit.step_mv(2.0, BINARY, -0.55, 0, 63) == pytest.approx(1.1)
    assert model_fit.step_mv(0.0, swapped, -0.5) == pytest.approx(-15.0)
    assert model_fit.step_mv(0.0, swapped, -0.5, 0, 63) == pytest.approx(1.0)


UNIT = [2.0 ** bit for bit in range(6)]


@pytest.mark.parametrize("offset, code", [(1.4, 33), (1.6, 34), (-1.4, 31), (-1.6, 30), (0.0, 32),
                                          (0.4, 32), (-0.4, 32), (40.0, 63), (-40.0, 0)])
def test_search_rounds_with_half(offset, code):
    assert model_fit.search_code(offset, UNIT, -0.5) == code


def test_search_residual_within_half_a_step_of_either_sign():
    steps = [1.1 * w for w in UNIT]
    residuals = [model_fit.search_residual_mv(offset, steps, -0.55)[1] for offset in [0.05 * k - 20.0 for k in range(801)]]
    assert max(residuals) <= 0.55 + 1e-9
    assert min(residuals) >= -0.55 - 1e-9
    assert max(residuals) > 0.5 and min(residuals) < -0.5


def test_search_without_half_truncates():
    code, residual = model_fit.search_residual_mv(0.6, UNIT, 0.0)
    assert (code, residual) == (32, pytest.approx(0.6))


@pytest.mark.parametrize("offset, code, residual", [(20.0, 47, 5.0), (5.0, 37, 0.0), (-5.0, 11, 0.0)])
def test_search_with_swapped_weights(offset, code, residual):
    swapped = [1.0, 2.0, 4.0, 8.0, 32.0, 16.0]
    assert model_fit.search_residual_mv(offset, swapped, -0.5) == (code, pytest.approx(residual, abs=1e-9))
    assert model_fit.search_residual_mv(offset, UNIT, -0.5)[1] == pytest.approx(0.0, abs=1e-9)


# follower

def follower(name, v_reset=1.1):
    table = model_fit.read_columns(case(name), 2)
    return model_fit.follower_fit(table[:, 0], table[:, 1], v_reset)


def test_follower_gain_reset_level_and_knee():
    fit = follower("follower_knee.txt")
    assert fit["gain"] == pytest.approx(0.8, abs=1e-6)
    assert fit["col_reset_v"] == pytest.approx(1.0, abs=1e-6)
    assert fit["pd_knee_v"] == pytest.approx(0.29, abs=0.011)
    assert fit["col_min_v"] == pytest.approx(0.358, abs=0.003)


def test_follower_without_a_knee_stops_at_the_floor():
    fit = follower("follower_half_gain.txt")
    assert fit["gain"] == pytest.approx(0.4, abs=1e-6)
    assert fit["col_reset_v"] == pytest.approx(0.54, abs=1e-6)
    assert fit["pd_knee_v"] == 0.0
    assert fit["col_min_v"] == pytest.approx(0.1, abs=1e-6)


def test_follower_sweep_must_reach_the_reset_level():
    with pytest.raises(FitError):
        follower("follower_knee.txt", v_reset=1.85)


def test_falling_sweep_fails():
    table = model_fit.read_columns(case("follower_knee.txt"), 2)
    with pytest.raises(FitError):
        model_fit.follower_fit(table[::-1, 0], table[::-1, 1], 1.1)


@pytest.mark.parametrize("name", ["follower_short.txt", "follower_text.txt", "follower_three_columns.txt",
                                  "no_such_sweep.txt"])
def test_garbled_sweep_fails(name):
    with pytest.raises(FitError):
        model_fit.read_columns(case(name), 2)


# decision probability

def test_trip_and_width_of_a_known_s_curve():
    figures = model_fit.probability_figures(model_fit.read_csv(case("probability_trip_1p96.txt"), PROBABILITY))
    assert figures["trip_ua"] == pytest.approx(1.96, abs=2e-4)
    assert figures["scurve_sigma_na"] == pytest.approx(5.0, rel=0.05)
    assert figures["scurve_width_na"] == pytest.approx(12.8, rel=0.05)


def test_wider_s_curve_below():
    figures = model_fit.probability_figures(
        model_fit.read_csv(case("probability_trip_1p95_wide.txt"), PROBABILITY))
    assert figures["trip_ua"] == pytest.approx(1.95, abs=3e-4)
    assert figures["scurve_sigma_na"] == pytest.approx(10.0, rel=0.05)


@pytest.mark.parametrize("name", ["probability_falling.txt", "probability_unbracketed.txt"])
def test_s_curve_that_does_not_rise_through_the_sweep_fails(name):
    with pytest.raises(FitError):
        model_fit.probability_figures(model_fit.read_csv(case(name), PROBABILITY))


@pytest.mark.parametrize("name", ["probability_header.txt", "probability_text.txt", "no_such_record.txt"])
def test_garbled_probability_record_fails(name):
    with pytest.raises(FitError):
        model_fit.read_csv(case(name), PROBABILITY)


# bang-bang loop

def test_limit_cycle_of_a_two_frame_loop():
    figures = model_fit.loop_figures(model_fit.read_csv(case("loop_cycle.txt"), LOOP))
    assert figures["loop_settle_frames"] == 196
    assert figures["loop_mean_ua"] == pytest.approx(1.955, abs=1e-4)
    assert figures["loop_pp_ua"] == pytest.approx(0.01, abs=1e-6)
    assert figures["loop_sigma_ua"] == pytest.approx(0.005, abs=1e-4)
    assert figures["loop_period_frames"] == pytest.approx(2.0, abs=0.01)


def test_loop_that_never_reaches_the_set_point_fails():
    with pytest.raises(FitError):
        model_fit.loop_figures(model_fit.read_csv(case("loop_never.txt"), LOOP))


def test_loop_with_a_mid_rail_above_fails():
    with pytest.raises(FitError):
        model_fit.loop_figures(model_fit.read_csv(case("loop_half.txt"), LOOP))


# noisy calibrations

@pytest.mark.parametrize("name, worst, mean", [("calibration_worst_negative.txt", 2.5, -0.85 / 3),
                                               ("calibration_worst_positive.txt", 3.2, 4.05 / 4)])
def test_worst_calibration_in_either_sign(name, worst, mean):
    figures = model_fit.calibration_figures(model_fit.read_csv(case(name), CALIBRATION))
    assert figures["cal_worst_mv"] == pytest.approx(worst, abs=1e-9)
    assert figures["cal_mean_mv"] == pytest.approx(mean, abs=1e-9)
    assert figures["cal_over_3mv"] == (1 if worst > 3 else 0)


def test_calibration_without_ready_fails():
    with pytest.raises(FitError):
        model_fit.calibration_figures(model_fit.read_csv(case("calibration_no_ready.txt"), CALIBRATION))


# decks

def test_deck_keeps_its_levels_and_drops_the_cells_copies():
    cells = model_bench.subckt_names(case("deck_cells.spice"))
    text = "".join(model_bench.inline(case("deck_top.sp"), cells))
    assert ".subckt wrapper A B" in text
    assert "xc A B core" in text
    assert ".subckt core" not in text
    assert "r1 A B 1k" not in text
    assert text.startswith("deck title\n")


def test_deck_with_a_missing_include_fails():
    with pytest.raises(FitError):
        model_bench.inline(case("deck_open.sp"), set())
