"""Crossings table"""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import crossings  # noqa: E402

CASES = os.path.join(HERE, "cases", "crossings")
CONFIG = os.path.join(CASES, "corners.toml")
RUNS = os.path.join(CASES, "runs")


def read(name, benches=("follower", "whole"), corners=("hot", "cold")):
    with open(os.path.join(CASES, name)) as handle:
        return crossings.read_log(handle.read(), list(benches), list(corners))


def run(tmp_path, log="sim.log", benches="follower whole", corners="hot,cold"):
    output = tmp_path / "table.md"
    status = crossings.main([os.path.join(CASES, log), "--config", CONFIG, "--corners", corners,
                             "--benches", benches, "--runs", RUNS, "-o", str(output)])
    return status, output.read_text() if output.exists() else None


def test_figures_by_bench_and_corner():
    results, rows = read("sim.log")
    assert results[("follower", "hot")]["figures"]["gain"] == "0.85097"
    assert results[("follower", "cold")]["figures"]["gain"] == "0.84001"
    assert results[("whole", "hot")]["figures"]["trim_code"] == "33"
    assert len(rows) == 2 and rows[0].startswith("row follower_gain")


def test_loop_values_are_left_out():
    results, _ = read("sim.log")
    figures = results[("whole", "hot")]["figures"]
    assert "apost" not in figures and "bpost" not in figures
    assert figures["startup_us"] == "3.3108"


def test_failed_run_keeps_its_reason():
    results, _ = read("sim.log")
    reason = results[("whole", "cold")]["reason"]
    assert reason == "the measure vb found nothing, and other figures rest on it"


def test_run_missing_from_the_log():
    results, _ = read("sim.log", benches=("follower", "trim"))
    assert results[("trim", "hot")]["missing"]
    assert "gain" in results[("follower", "cold")]["figures"]


def test_duplicate_result_fails():
    with pytest.raises(crossings.CrossingError):
        read("sim_duplicate.log")


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        read("sim_garbled.log")


def test_corners_from_the_configuration():
    corners = crossings.read_corners(CONFIG, ["cold", "hot"])
    assert list(corners) == ["cold", "hot"]
    assert corners["hot"]["temp"] == 85 and corners["cold"]["temp"] == -40


@pytest.mark.parametrize("names", [["hot", "warm"], ["tt"]])
def test_unknown_corner_fails(names):
    with pytest.raises(crossings.CrossingError):
        crossings.read_corners(CONFIG, names)


def test_missing_configuration_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_corners(os.path.join(CASES, "missing.toml"), ["hot"])


def test_whole_trip_from_frames():
    figures, reason = crossings.whole_trip(RUNS, "hot", 1.62)
    assert reason is None
    assert figures["trip_ua"] == pytest.approx(2.003125, abs=1e-9)
    assert figures["offset_signed_mv"] == pytest.approx(0.25, abs=1e-6)


def test_whole_trip_without_frames_gives_the_reason():
    figures, reason = crossings.whole_trip(RUNS, "cold", 1.62)
    assert figures is None
    assert "no frame table" in reason


def test_table_columns_follow_the_corners(tmp_path):
    status, text = run(tmp_path)
    assert status == 0
    assert "| follower | gain | 0.85097 | 0.84001 |" in text
    assert "| whole | trip_ua | 2.0031 | none |" in text
    assert "| whole | cold | the measure vb found nothing, and other figures rest on it |" in text
    status, text = run(tmp_path, corners="cold,hot")
    assert "| follower | gain | 0.84001 | 0.85097 |" in text


def test_table_fails_on_a_run_without_result(tmp_path):
    status, text = run(tmp_path, benches="follower trim")
    assert status == 1
    assert "| trim | | did not finish | did not finish |" in text


def test_missing_log_fails(tmp_path):
    status, text = run(tmp_path, log="missing.log")
    assert status == 1
    assert text is None


def test_cut_summary_reads_the_run_log():
    with open(os.path.join(CASES, "sim_cut.log")) as handle:
        results, _ = crossings.read_log(handle.read(), ["trim"], ["hot", "cold"], RUNS)
    hot = results[("trim", "hot")]["figures"]
    assert hot["range_neg_mv"] == "26.079" and hot["step_mid_mv"] == "0.825"
    assert hot["thr_c0_mv"] == "-26.08"
    assert "thr_mv" not in hot
    assert results[("trim", "cold")]["figures"] == {"vcm_v": "0.79", "range_neg_mv": "26.0"}


def test_cut_summary_without_its_run_log_fails():
    with open(os.path.join(CASES, "sim_cut.log")) as handle:
        text = handle.read().replace("trim hot", "trim warm")
    with pytest.raises(crossings.CrossingError):
        crossings.read_log(text, ["trim"], ["warm", "cold"], RUNS)
    with pytest.raises(crossings.CrossingError):
        crossings.read_log(text, ["trim"], ["warm", "cold"])


def test_summary_cut_after_a_range_reads_the_run_log():
    with open(os.path.join(CASES, "sim_cut_range.log")) as handle:
        text = handle.read()
    hot_only = "\n".join(line for line in text.splitlines() if not line.startswith("trim cold"))
    results, _ = crossings.read_log(hot_only, ["trim"], ["hot"], RUNS)
    hot = results[("trim", "hot")]["figures"]
    assert hot["vcm_v"] == "0.97"
    assert hot["range_neg_mv"] == "26.079" and hot["step_mid_mv"] == "0.825"
    assert "thr_mv" not in hot


def test_range_cut_in_mid_summary_fails():
    with open(os.path.join(CASES, "sim_cut_range.log")) as handle:
        text = handle.read()
    with pytest.raises(crossings.CrossingError):
        crossings.read_log(text, ["trim"], ["hot", "cold"], RUNS)
