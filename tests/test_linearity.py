"""Linear range measurement"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import linearity  # noqa: E402

CASES = os.path.join(HERE, "cases")


def range_of(name):
    iph, time, node, out = linearity.read_ramp(os.path.join(CASES, name))
    return linearity.linear_range(iph * (time - time[0]), node, out)


def test_straight_ramp_is_linear_throughout():
    assert range_of("ramp_straight.txt") == pytest.approx(0.7, abs=0.002)


def test_bend_gives_known_range():
    assert range_of("ramp_bend_035.txt") == pytest.approx(0.350, abs=0.003)


def test_tolerance_follows_output_swing():
    # half the gain and half the bend: the same share of the output swing
    assert range_of("ramp_bend_035_gain_04.txt") == pytest.approx(0.350, abs=0.003)


def test_tighter_tolerance_shrinks_range():
    iph, time, node, out = linearity.read_ramp(os.path.join(CASES, "ramp_bend_035.txt"))
    charge = iph * (time - time[0])
    wide = linearity.linear_range(charge, node, out, tolerance=0.02)
    narrow = linearity.linear_range(charge, node, out, tolerance=0.01)
    assert narrow < 0.6 * wide


@pytest.mark.parametrize("name", ["ramp_no_iph.txt", "ramp_text.txt", "ramp_short.txt",
                                  "ramp_time_falls.txt", "missing.txt"])
def test_garbled_ramp_fails(name):
    with pytest.raises(linearity.RampError):
        linearity.read_ramp(os.path.join(CASES, name))


def test_command():
    script = os.path.join(HERE, "..", "scripts", "linearity.py")
    good = subprocess.run([sys.executable, script, os.path.join(CASES, "ramp_bend_035.txt")],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.startswith("range_v = 0.35")
    bad = subprocess.run([sys.executable, script, os.path.join(CASES, "ramp_text.txt")],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""


def test_samples_before_tstart_are_dropped():
    assert range_of("ramp_bend_035_prefix.txt") == pytest.approx(0.350, abs=0.003)
