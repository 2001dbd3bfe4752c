# ----------------------------------------------------------------------------
# linearity.py : DNL and INL by code density on a ramp
# ----------------------------------------------------------------------------

import numpy

CODE_MID = 128
CODE_MIN = 1
CODE_MAX = 255


class LinearityError(Exception):
    pass


def ramp(hits, lsb, overrange=1.0):
    """Levels in volts rising evenly from below code 1 to above code 255, `hits` per LSB."""
    if hits < 1 or int(hits) != hits:
        raise ValueError(f"hits per LSB must be a whole number, not {hits}")
    low = CODE_MIN - CODE_MID - 0.5 - overrange
    high = CODE_MAX - CODE_MID + 0.5 + overrange
    count = int(round((high - low) * hits))
    return [(low + (index + 0.5) / hits) * lsb for index in range(count)]


def code_density(codes, first=CODE_MIN + 1, last=CODE_MAX - 1):
    """DNL and end-point INL in LSB of codes first..last from the histogram of a ramp.

    The end codes take the over-range and are left out. The mean count of the
    inner codes is one LSB, and INL[k] is the upper transition of code k
    against the line through the lower transition of `first` and the upper
    transition of `last`.
    """
    values = numpy.asarray(codes, dtype=int)
    if values.ndim != 1 or len(values) == 0:
        raise LinearityError("no codes")
    if values.min() < CODE_MIN or values.max() > CODE_MAX:
        raise LinearityError(f"a code outside {CODE_MIN} to {CODE_MAX}")

    counts = numpy.bincount(values, minlength=CODE_MAX + 1)[first:last + 1].astype(float)
    mean = counts.mean()
    if mean < 16:
        raise LinearityError(f"{mean:.1f} hits per code, at least 16 are needed")
    dnl = counts / mean - 1
    inl = numpy.cumsum(dnl)
    missing = int(numpy.count_nonzero(counts == 0))
    return dnl, inl, missing


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0:
        raise LinearityError("no values")
    return float(values[numpy.argmax(numpy.abs(values))])
