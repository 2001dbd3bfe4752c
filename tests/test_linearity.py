# ----------------------------------------------------------------------------
# test_linearity.py : tests of the code-density DNL and INL
# ----------------------------------------------------------------------------

import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "model"))
import linearity  # noqa: E402

LSB = 6.25e-3
HITS = 32


def quantise(levels, edges=None):
    """Ideal converter, or one with the given upper transitions of codes 1 to 254 in LSB."""
    lsb_levels = numpy.asarray(levels) / LSB
    if edges is None:
        codes = numpy.round(lsb_levels) + 128
    else:
        codes = numpy.searchsorted(edges, lsb_levels, side="right") + 1
    return numpy.clip(codes, 1, 255).astype(int)


def ideal_edges():
    return numpy.arange(1, 255) - 128 + 0.5


# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------

def test_ramp_spans_every_code_with_its_hits():
    levels = linearity.ramp(HITS, LSB)
    assert len(levels) == 257 * HITS
    assert levels[0] < -127.5 * LSB and levels[-1] > 127.5 * LSB
    counts = numpy.bincount(quantise(levels), minlength=256)
    assert counts[0] == 0
    assert numpy.all(counts[2:255] == HITS)


def test_ramp_needs_whole_hits():
    with pytest.raises(ValueError):
        linearity.ramp(2.5, LSB)


# ----------------------------------------------------------------------------
# Code density
# ----------------------------------------------------------------------------

def test_ideal_converter_is_flat():
    dnl, inl, missing = linearity.code_density(quantise(linearity.ramp(HITS, LSB)))
    assert len(dnl) == 253
    assert numpy.max(numpy.abs(dnl)) < 1e-12
    assert numpy.max(numpy.abs(inl)) < 1e-12
    assert missing == 0


def test_wide_and_narrow_code_have_known_dnl_and_sign():
    # code 100 widened by 0.5 LSB at the cost of code 101: +0.5 and -0.5, INL +0.5 at 100 only
    edges = ideal_edges()
    edges[100 - 1] += 0.5
    dnl, inl, missing = linearity.code_density(quantise(linearity.ramp(HITS, LSB), edges))
    assert dnl[100 - 2] == pytest.approx(0.5, abs=1e-9)
    assert dnl[101 - 2] == pytest.approx(-0.5, abs=1e-9)
    assert inl[100 - 2] == pytest.approx(0.5, abs=1e-9)
    assert inl[101 - 2] == pytest.approx(0.0, abs=1e-9)
    assert missing == 0


def test_missing_code_is_counted():
    edges = ideal_edges()
    edges[60 - 1] = edges[59 - 1]
    dnl, _, missing = linearity.code_density(quantise(linearity.ramp(HITS, LSB), edges))
    assert missing == 1
    assert dnl[60 - 2] == pytest.approx(-1.0, abs=1e-9)


def test_bow_gives_end_point_inl():
    # a 1 LSB bow at mid-scale, zero at the ends
    edges = ideal_edges()
    span = edges[-1] - edges[0]
    edges = edges + 1.0 * numpy.sin(numpy.pi * (edges - edges[0]) / span)
    _, inl, _ = linearity.code_density(quantise(linearity.ramp(HITS, LSB), edges))
    assert linearity.worst(inl) == pytest.approx(1.0, abs=0.05)


def test_gain_error_is_not_inl():
    edges = ideal_edges() * 0.98
    dnl, inl, _ = linearity.code_density(quantise(linearity.ramp(HITS, LSB), edges))
    assert numpy.max(numpy.abs(inl)) < 0.1
    assert numpy.max(numpy.abs(dnl)) < 0.1


def test_too_few_hits_fail():
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(quantise(linearity.ramp(8, LSB)))


@pytest.mark.parametrize("codes", [[], [0, 5, 6], [7, 256]])
def test_garbled_codes_fail(codes):
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(codes)


# ----------------------------------------------------------------------------
# Worst value
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, want", [([0.2, -0.4, 0.3], -0.4), ([-0.4, 0.2, 0.45], 0.45),
                                          ([0.45, -0.2, -0.4], 0.45), ([-0.1, -0.3], -0.3)])
def test_worst_keeps_sign_in_either_order(values, want):
    assert linearity.worst(values) == want
    assert linearity.worst(values[::-1]) == want


def test_worst_of_nothing_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.worst([])
