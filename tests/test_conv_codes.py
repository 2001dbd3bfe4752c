# ----------------------------------------------------------------------------
# test_conv_codes.py : tests of the code error measurement
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import conv_codes  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "conv_codes.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def log(samples, expected=None):
    lines = ["ngspice noise", "idd_ua = 61.2"]
    lines += [f"conv_sample {i} {level} {code} {valid}" for i, (level, code, valid) in enumerate(samples)]
    lines.append(f"conv_expect {len(samples) if expected is None else expected}")
    return lines


def test_exact_codes_give_zero():
    samples = conv_codes.parse(log([(-120.0, 8, 1), (127.0, 255, 1), (-1.0, 127, 1)]))
    assert conv_codes.worst_error(samples) == 0


def test_known_error_and_sign():
    # two codes high by 2 and low by 1: worst is 2, not 1, 4 or -1
    samples = conv_codes.parse(log([(16.0, 146, 1), (33.0, 160, 1)]))
    assert conv_codes.worst_error(samples) == 2


def test_worst_in_both_orders():
    first = [(16.0, 147, 1), (33.0, 162, 1)]
    assert conv_codes.worst_error(conv_codes.parse(log(first))) == 3
    assert conv_codes.worst_error(conv_codes.parse(log(first[::-1]))) == 3


def test_level_in_lsb_not_volts():
    # a level printed as 0.1 V would round to code 128
    assert conv_codes.ideal_code(16.0) == 144
    assert conv_codes.ideal_code(-120.0) == 8


def test_clipping_at_both_ends():
    assert conv_codes.ideal_code(128.0) == 255
    assert conv_codes.ideal_code(-200.0) == 1


def test_low_dvalid_fails():
    with pytest.raises(conv_codes.SampleError):
        conv_codes.worst_error(conv_codes.parse(log([(16.0, 144, 0)])))


def test_code_zero_fails():
    with pytest.raises(conv_codes.SampleError):
        conv_codes.worst_error(conv_codes.parse(log([(-127.0, 0, 1)])))


def test_missing_sample_fails():
    with pytest.raises(conv_codes.SampleError):
        conv_codes.parse(log([(16.0, 144, 1)], expected=2))


def test_missing_end_fails():
    with pytest.raises(conv_codes.SampleError):
        conv_codes.parse(["conv_sample 0 16 144 1"])


def test_garbled_line_fails():
    with pytest.raises(conv_codes.SampleError):
        conv_codes.parse(["conv_sample 0 16 abc 1", "conv_expect 1"])


def test_script_on_case_log(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "conv_log")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.strip().splitlines()[-1] == "code_error_lsb = 1"


def test_script_without_log_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "code_error_lsb" not in result.stdout
