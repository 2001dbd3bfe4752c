# ----------------------------------------------------------------------------
# test_model_bench.py : tests of the SNDR measurement and code files
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "model"))
import sndr  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
SAMPLES = 4096
CYCLES = 409


def tone(cycles, amplitude=1.0, phase=0.0):
    n = numpy.arange(SAMPLES)
    return amplitude * numpy.sin(2 * math.pi * cycles * n / SAMPLES + phase)


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

def test_spur_gives_exact_ratio():
    # 20 log10(1 / 0.01) = 40 dB; a power-for-amplitude slip gives 20 or 80
    record = tone(CYCLES) + tone(3 * CYCLES % SAMPLES, 0.01, 0.4)
    assert sndr.sndr_db(record, CYCLES) == pytest.approx(40.0, abs=1e-6)


def test_offset_and_scale_do_not_count():
    record = 200.0 + 90.0 * (tone(CYCLES) + tone(17, 0.001))
    assert sndr.sndr_db(record, CYCLES) == pytest.approx(60.0, abs=1e-6)


def test_signal_bin_is_the_second_argument():
    # swapping signal and rest turns +20 dB into -20 dB
    record = tone(37) + tone(11, 0.1)
    assert sndr.sndr_db(record, 37) == pytest.approx(20.0, abs=1e-6)
    assert sndr.sndr_db(record, 11) == pytest.approx(-20.0, abs=1e-6)


def test_spur_at_nyquist_counts_once():
    # a tone at fs/2 has all its power in one bin, its rms equal to its peak
    record = tone(CYCLES) + 0.01 / math.sqrt(2) * numpy.cos(math.pi * numpy.arange(SAMPLES))
    assert sndr.sndr_db(record, CYCLES) == pytest.approx(40.0, abs=1e-6)


def test_known_noise_within_half_db():
    # sine of 1 V peak and 3 mV rms of white noise: 10 log10(0.5 / 9e-6) = 47.45 dB
    noise = numpy.random.default_rng(7).normal(0.0, 3e-3, SAMPLES)
    assert sndr.sndr_db(tone(CYCLES) + noise, CYCLES) == pytest.approx(47.45, abs=0.5)


def test_ideal_quantiser_within_half_db():
    # 8 bits at -1 dBFS: 6.02 * 8 + 1.76 - 1 = 48.9 dB
    amplitude = 0.8 * 10 ** (-1 / 20)
    codes = 128 + numpy.round(tone(CYCLES, amplitude) / (1.6 / 256))
    assert sndr.sndr_db(codes, CYCLES) == pytest.approx(48.9, abs=0.5)


def test_one_bit_less_costs_six_db():
    amplitude = 0.8 * 10 ** (-1 / 20)
    eight = sndr.sndr_db(numpy.round(tone(CYCLES, amplitude) / (1.6 / 256)), CYCLES)
    seven = sndr.sndr_db(numpy.round(tone(CYCLES, amplitude) / (1.6 / 128)), CYCLES)
    assert eight - seven == pytest.approx(6.02, abs=0.5)


def test_signal_bin_out_of_range():
    for cycles in (0, SAMPLES // 2, SAMPLES, 2.5):
        with pytest.raises(ValueError):
            sndr.sndr_db(tone(CYCLES), cycles)


# ----------------------------------------------------------------------------
# Code files
# ----------------------------------------------------------------------------

def test_good_file():
    codes = sndr.valid_codes(sndr.read_codes(os.path.join(CASES, "codes_good")), 2, 10)
    assert codes == [128, 129, 130, 126, 127, 128, 129, 130, 126, 127]


def test_garbled_file_fails():
    with pytest.raises(sndr.CodeError):
        sndr.read_codes(os.path.join(CASES, "codes_garbled"))


def test_missing_file_fails():
    with pytest.raises(sndr.CodeError):
        sndr.read_codes(os.path.join(CASES, "no_such_codes"))


def test_short_file_fails():
    with pytest.raises(sndr.CodeError):
        sndr.valid_codes(sndr.read_codes(os.path.join(CASES, "codes_short")), 2, 10)


def test_skipped_conversion_fails():
    with pytest.raises(sndr.CodeError):
        sndr.read_codes(os.path.join(CASES, "codes_skipped"))


def test_invalid_conversion_fails():
    with pytest.raises(sndr.CodeError):
        sndr.valid_codes(sndr.read_codes(os.path.join(CASES, "codes_good")), 1, 10)


def test_code_out_of_range_fails(tmp_path):
    path = tmp_path / "codes"
    path.write_text("0 128 1\n1 0 1\n")
    with pytest.raises(sndr.CodeError):
        sndr.valid_codes(sndr.read_codes(str(path)), 0, 2)
