#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# conv_codes.py : code error of a DC conversion bench
# ----------------------------------------------------------------------------
"""Reads the conv_sample lines that a conversion deck writes into its log and
prints the worst code error in LSB."""

import os
import sys

CODE_MIN = 1
CODE_MAX = 255


LEVEL_LIMIT = 160


class SampleError(Exception):
    pass


def ideal_code(level_lsb):
    code = 128 + int(round(level_lsb))
    return min(max(code, CODE_MIN), CODE_MAX)


def parse(lines):
    expected = None
    samples = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "conv_expect":
            if len(words) != 2:
                raise SampleError(f"line {number}: garbled conv_expect: {line.strip()}")
            expected = int(words[1])
        elif words[0] == "conv_sample":
            if len(words) != 5:
                raise SampleError(f"line {number}: garbled conv_sample: {line.strip()}")
            try:
                index = int(float(words[1]))
                level = float(words[2])
                code = float(words[3])
                valid = float(words[4])
            except ValueError:
                raise SampleError(f"line {number}: garbled conv_sample: {line.strip()}")
            samples.append((index, level, code, valid))
    if expected is None:
        raise SampleError("no conv_expect line: the deck did not run to its end")
    if len(samples) != expected:
        raise SampleError(f"{len(samples)} samples where {expected} were expected")
    return samples


def worst_error(samples):
    worst = None
    for index, level, code, valid in samples:
        if not abs(level) < LEVEL_LIMIT:
            raise SampleError(f"sample {index}: level {level} LSB was not measured")
        if valid != 1:
            raise SampleError(f"sample {index}: DVALID was not high")
        if code != int(code) or not CODE_MIN <= code <= CODE_MAX:
            raise SampleError(f"sample {index}: code {code} is not a converter output")
        error = abs(int(code) - ideal_code(level))
        if worst is None or error > worst:
            worst = error
    return worst


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            samples = parse(log)
        worst = worst_error(samples)
    except (OSError, SampleError) as error:
        print(f"conv_codes: {error}", file=sys.stderr)
        return 1
    for index, level, code, valid in samples:
        print(f"level {level:8.2f} LSB  code {int(code):3d}  ideal {ideal_code(level):3d}")
    print(f"code_error_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
