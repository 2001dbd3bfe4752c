# ----------------------------------------------------------------------------
# test_residues.py : tests of the residue comparison against a reference
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import residues  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "residues.py")
CASES = os.path.join(os.path.dirname(__file__), "cases", "residues")
HELD = [15.2, 30.2, 60.1, 119.9, 239.6, -319.8, 159.6]


def log(samples, shifts=None, expected=None):
    shifts = shifts or {}
    lines = ["Circuit: * conv_edges", "idd_ua = 83.3"]
    for index, (level, code) in enumerate(samples):
        lines.append(f"conv_sample {index} {level} {code} 1")
        lines += [f"conv_residue {index} {cycle} {value + shifts.get((index, cycle), 0.0)}"
                  for cycle, value in enumerate(HELD)]
    lines.append(f"conv_expect {len(samples) if expected is None else expected}")
    return lines


LEVELS = [(2.4, 130), (-31.65, 96)]


def test_known_difference_and_sign():
    reference = residues.parse(log(LEVELS))
    candidate = residues.parse(log(LEVELS, {(1, 4): -0.3, (0, 6): 0.1}))
    differing, worst = residues.compare(reference, candidate)
    assert differing == []
    assert worst[0] == pytest.approx(-0.3)
    assert worst[1:] == (1, 4)


def test_worst_in_both_orders():
    small = {(0, 2): 0.05}
    large = {(1, 5): 0.4}
    one = residues.compare(residues.parse(log(LEVELS, small)), residues.parse(log(LEVELS, large)))
    other = residues.compare(residues.parse(log(LEVELS, large)), residues.parse(log(LEVELS, small)))
    assert one[1][0] == pytest.approx(0.4)
    assert one[1][1:] == (1, 5)
    assert other[1][0] == pytest.approx(-0.4)
    assert other[1][1:] == (1, 5)


def test_differing_code_is_named():
    reference = residues.parse(log(LEVELS))
    candidate = residues.parse(log([(2.4, 130), (-31.65, 97)]))
    assert residues.compare(reference, candidate)[0] == [1]


def test_unlike_levels_fail():
    with pytest.raises(residues.ResidueError):
        residues.compare(residues.parse(log(LEVELS)), residues.parse(log([(2.4, 130), (-31.0, 97)])))


def test_missing_cycle_fails():
    lines = [line for line in log(LEVELS) if not line.startswith("conv_residue 1 6 ")]
    with pytest.raises(residues.ResidueError):
        residues.parse(lines)


@pytest.mark.parametrize("good, bad", [
    ("conv_residue 0 3 119.9", "conv_residue 0 3 l19.9"),
    ("conv_residue 0 3 119.9", "conv_residue 0 3 1e+12"),
    ("conv_sample 1 -31.65 96 1", "conv_sample 1 -31.65 9x 1"),
])
def test_garbled_or_sentinel_line_fails(good, bad):
    lines = [line.replace(good, bad) for line in log(LEVELS)]
    assert lines != log(LEVELS)
    with pytest.raises(residues.ResidueError):
        residues.parse(lines)


def test_unfinished_run_fails():
    with pytest.raises(residues.ResidueError):
        residues.parse(log(LEVELS)[:-1])


def test_script_on_case_folders():
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "reference"), os.path.join(CASES, "candidate"),
                             "--corners", "tt,ff_hot"], capture_output=True, text=True)
    summary = [line for line in result.stdout.splitlines() if "codes differing" in line]
    assert result.returncode == 1
    assert summary[0].split()[0] == "tt" and "+0.150 mV" in summary[0] and summary[0].endswith(" converged")
    assert summary[1].split()[0] == "ff_hot" and "-0.350 mV" in summary[1] and "NOT converged" in summary[1]


def test_script_on_converged_corner():
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "reference"), os.path.join(CASES, "candidate"),
                             "--corners", "tt"], capture_output=True, text=True)
    assert result.returncode == 0


def test_script_without_candidate_corner_fails():
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "reference"), os.path.join(CASES, "candidate"),
                             "--corners", "tt,ss_cold"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ss_cold" in result.stderr
