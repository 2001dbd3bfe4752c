# ----------------------------------------------------------------------------
# sndr.py : SNDR of a coherent record and the model's code files
# ----------------------------------------------------------------------------

import numpy

CODE_MIN = 1
CODE_MAX = 255


class CodeError(Exception):
    pass


def sndr_db(record, cycles):
    """SNDR of a coherently sampled sine that completes `cycles` periods in the record."""
    values = numpy.asarray(record, dtype=float)
    count = len(values)
    if values.ndim != 1 or count < 8:
        raise ValueError("the record needs at least 8 samples in one dimension")
    if not 0 < cycles < count / 2 or int(cycles) != cycles:
        raise ValueError(f"signal bin {cycles} is outside 1 to {count // 2 - 1}")

    # two-sided power spectrum, DC bin dropped
    power = numpy.abs(numpy.fft.fft(values - values.mean())) ** 2
    signal = power[int(cycles)] + power[count - int(cycles)]
    rest = power[1:].sum() - signal
    if rest <= 0:
        return float("inf")
    return 10.0 * numpy.log10(signal / rest)


def spectrum_dbfs(record, full_scale):
    """One-sided amplitude spectrum of bins 1 and up, 0 dB being a sine of peak `full_scale`."""
    values = numpy.asarray(record, dtype=float)
    amplitude = 2 * numpy.abs(numpy.fft.rfft(values - values.mean())) / len(values)
    return 20 * numpy.log10(numpy.maximum(amplitude[1:], 1e-12) / full_scale)


def read_codes(path):
    """Lines 'index code dvalid' of model_tb, in order from 0."""
    codes = []
    try:
        with open(path) as lines:
            for number, line in enumerate(lines, 1):
                words = line.split()
                if not words:
                    continue
                try:
                    index, code, valid = (int(word) for word in words)
                except ValueError:
                    raise CodeError(f"{path} line {number}: garbled: {line.strip()}") from None
                if index != len(codes):
                    raise CodeError(f"{path} line {number}: conversion {index} where {len(codes)} was due")
                codes.append((code, valid))
    except OSError as error:
        raise CodeError(f"{path}: {error.strerror}") from None
    return codes


def valid_codes(codes, first, count):
    """The `count` codes from conversion `first` on, every one valid and in range."""
    if len(codes) < first + count:
        raise CodeError(f"{len(codes)} conversions where {first + count} were due")
    taken = codes[first:first + count]
    for offset, (code, valid) in enumerate(taken):
        if valid != 1:
            raise CodeError(f"conversion {first + offset}: DVALID was not high")
        if not CODE_MIN <= code <= CODE_MAX:
            raise CodeError(f"conversion {first + offset}: code {code} is not a converter output")
    return [code for code, _ in taken]
