#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# residues.py : codes and held residues of a run against a reference
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import conv_codes  # noqa: E402

CYCLES = 7
RESIDUE_LIMIT_MV = 2000


class ResidueError(Exception):
    pass


def parse(lines):
    """Samples and held residues of one log: ([(index, level, code, valid)], {(index, cycle): mV})."""
    lines = list(lines)
    try:
        samples = conv_codes.parse(lines)
        conv_codes.worst_error(samples)
    except conv_codes.SampleError as error:
        raise ResidueError(str(error))

    residues = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != "conv_residue":
            continue
        if len(words) != 4:
            raise ResidueError(f"line {number}: garbled conv_residue: {line.strip()}")
        try:
            index = int(float(words[1]))
            cycle = int(float(words[2]))
            value = float(words[3])
        except ValueError:
            raise ResidueError(f"line {number}: garbled conv_residue: {line.strip()}")
        if not math.isfinite(value) or abs(value) > RESIDUE_LIMIT_MV:
            raise ResidueError(f"line {number}: residue {value} mV was not measured")
        if (index, cycle) in residues:
            raise ResidueError(f"line {number}: residue of sample {index} cycle {cycle} given twice")
        residues[index, cycle] = value

    # every converted level needs every cycle, and nothing else may appear
    wanted = {(index, cycle) for index, _, _, _ in samples for cycle in range(CYCLES)}
    if set(residues) != wanted:
        missing = sorted(wanted - set(residues))
        extra = sorted(set(residues) - wanted)
        raise ResidueError(f"residues missing {missing[:3]} or unexpected {extra[:3]}")
    return samples, residues


def compare(reference, candidate):
    """Codes that differ, and the largest residue difference as (mV, index, cycle)."""
    reference_samples, reference_residues = reference
    candidate_samples, candidate_residues = candidate
    if len(reference_samples) != len(candidate_samples):
        raise ResidueError(f"{len(candidate_samples)} samples against {len(reference_samples)} in the reference")

    differing = []
    for (index, level, code, _), (_, other_level, other_code, _) in zip(reference_samples, candidate_samples):
        if abs(level - other_level) > 0.01:
            raise ResidueError(f"sample {index}: level {other_level} LSB against {level} in the reference")
        if code != other_code:
            differing.append(index)

    worst = None
    for key in sorted(reference_residues):
        if key not in candidate_residues:
            raise ResidueError(f"candidate lacks the residue of sample {key[0]} cycle {key[1]}")
        difference = candidate_residues[key] - reference_residues[key]
        if worst is None or abs(difference) > abs(worst[0]):
            worst = (difference, *key)
    return differing, worst


def read(folder, bench, corner):
    path = os.path.join(folder, "spec", bench, corner, "run.log")
    try:
        with open(path, errors="replace") as log:
            return parse(log)
    except OSError as error:
        raise ResidueError(f"{path}: {error.strerror}")
    except ResidueError as error:
        raise ResidueError(f"{path}: {error}")


def main(argv):
    parser = argparse.ArgumentParser(description="compare a conversion run with its reference, corner by corner")
    parser.add_argument("reference", help="signoff sim output folder of the reference")
    parser.add_argument("candidate", help="signoff sim output folder of the run under test")
    parser.add_argument("--bench", default="conv_edges")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--limit-mv", type=float, default=0.2)
    options = parser.parse_args(argv[1:])

    failed = False
    for corner in options.corners.split(","):
        try:
            reference = read(options.reference, options.bench, corner)
            candidate = read(options.candidate, options.bench, corner)
            differing, worst = compare(reference, candidate)
        except ResidueError as error:
            print(f"residues: {corner}: {error}", file=sys.stderr)
            failed = True
            continue

        for (index, level, code, _), (_, _, other, _) in zip(reference[0], candidate[0]):
            largest = max(abs(candidate[1][index, cycle] - reference[1][index, cycle]) for cycle in range(CYCLES))
            print(f"{corner:8s} sample {index:2d}  level {level:8.2f} LSB  code {int(code):3d} {int(other):3d}"
                  f"  largest {largest:8.3f} mV")
        difference, index, cycle = worst
        verdict = "converged" if not differing and abs(difference) <= options.limit_mv else "NOT converged"
        print(f"{corner:8s} codes differing {len(differing)}  largest residue difference {difference:+.3f} mV"
              f" (sample {index} cycle {cycle})  {verdict}")
        failed = failed or verdict != "converged"
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
