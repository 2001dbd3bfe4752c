#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# agree_bench.py : model codes against transistor codes on conv_fast
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, ".."))
import blocks  # noqa: E402
import conv_codes  # noqa: E402
import residues  # noqa: E402
import sndr  # noqa: E402

DECK = os.path.join(blocks.ROOT, "benches", "conv_fast.sp")
COMPARED_CYCLES = 4


class ResidueFileError(Exception):
    pass


def deck_levels(lines):
    """Input of every conversion in LSB, from the steps of the vdiff source."""
    text = " ".join(line.lstrip("+") for line in lines if re.match(r"(?i)\s*(vdiff\b|\+)", line))
    steps = [float(value) for value in re.findall(r"\{\s*(-?[\d.]+)\s*\*\s*lsb\s*\}", text)]
    if len(steps) < 3 or len(steps) % 2 != 1:
        raise blocks.BenchError("the vdiff source of conv_fast is not a list of level steps")
    return [steps[0], *steps[2::2]]


def deck_parameter(lines, name):
    for line in lines:
        match = re.match(rf"(?i)\s*\.param\s+{name}\s*=\s*(\S+)\s*$", line)
        if match:
            return int(match[1])
    raise blocks.BenchError(f"conv_fast sets no .param {name}")


def transistor_run(lines):
    """conv_fast on the whole circuit, with the sequencer image linked into the run folder."""
    work = blocks.folder()
    image = os.path.join(blocks.ROOT, "build", "rtl", "aticyc_seq.vvp")
    if not os.path.exists(image):
        raise blocks.BenchError(f"{image} is missing: make rtl")

    # ngspice lowers the case of a path in sim_args, so the image is given by a local name
    link = os.path.join(work, "sequencer.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(image, link)
    body = [re.sub(r'(sim_args\s*=\s*\[\s*")[^"]*aticyc_seq\.vvp', r"\1./sequencer.vvp", line)
            for line in lines[1:] if line.strip().lower() != ".end"]
    blocks.run_spice("conv_fast", body, "conv_fast, whole circuit")
    return os.path.join(work, "conv_fast.log")


# ----------------------------------------------------------------------------
# Held residues
# ----------------------------------------------------------------------------

def read_transistor(path):
    """Samples and held residues (mV, by sample and cycle) of a conv_fast log."""
    try:
        with open(path, errors="replace") as log:
            return residues.parse(log)
    except OSError as error:
        raise ResidueFileError(f"{path}: {error.strerror}") from None
    except residues.ResidueError as error:
        raise ResidueFileError(f"{path}: {error}") from None


def read_model(path, conversions):
    """Held output (mV, by conversion and cycle) of model_tb's residue file."""
    held = {}
    try:
        with open(path) as lines:
            for number, line in enumerate(lines, 1):
                words = line.split()
                if not words:
                    continue
                try:
                    if len(words) != 3:
                        raise ValueError
                    conversion, cycle, value = int(words[0]), int(words[1]), float(words[2])
                except ValueError:
                    raise ResidueFileError(f"{path} line {number}: garbled: {line.strip()}") from None
                if not math.isfinite(value) or abs(value) > residues.RESIDUE_LIMIT_MV:
                    raise ResidueFileError(f"{path} line {number}: held output {value} mV is out of range")
                if (conversion, cycle) in held:
                    raise ResidueFileError(f"{path} line {number}: conversion {conversion} cycle {cycle} given twice")
                held[conversion, cycle] = value
    except OSError as error:
        raise ResidueFileError(f"{path}: {error.strerror}") from None

    wanted = {(conversion, cycle) for conversion in range(conversions) for cycle in range(residues.CYCLES)}
    if set(held) != wanted:
        missing = sorted(wanted - set(held))
        extra = sorted(set(held) - wanted)
        raise ResidueFileError(f"{path}: held outputs missing {missing[:3]} or unexpected {extra[:3]}")
    return held


def digit(before_mv, after_mv, vref_mv):
    """Digit of the transfer from before_mv to after_mv, from r = 2 r' - d Vref."""
    return max(-1, min(1, round((2 * before_mv - after_mv) / vref_mv)))


def residue_rows(samples, transistor, model, warm, vref_mv):
    """(sample, level, cycle, transistor mV, model mV) for cycles 0 to 3 of every sample, and the
    (sample, level, cycle) where the digits first differ.

    Sample k of conv_fast is conversion warm + k of the model. Where the two
    take different digits, as a residue within the threshold error of a
    comparator can, the residues after that transfer differ by a reference
    step by design, so the level is compared only up to it.
    """
    rows = []
    differing = []
    for index, level, _, _ in samples:
        for cycle in range(COMPARED_CYCLES):
            if (index, cycle) not in transistor or (warm + index, cycle) not in model:
                raise ResidueFileError(f"no held output of sample {index} cycle {cycle}")
            if cycle > 0:
                taken = digit(transistor[index, cycle - 1], transistor[index, cycle], vref_mv)
                modelled = digit(model[warm + index, cycle - 1], model[warm + index, cycle], vref_mv)
                if taken != modelled:
                    differing.append((index, level, cycle))
                    break
            rows.append((index, level, cycle, transistor[index, cycle], model[warm + index, cycle]))
    return rows, differing


def worst_row(rows):
    """The row of the largest |transistor - model|, the first of equals."""
    worst = None
    for row in rows:
        if worst is None or abs(row[3] - row[4]) > abs(worst[3] - worst[4]):
            worst = row
    if worst is None:
        raise ResidueFileError("no held output to compare")
    return worst


def residue_agreement(log_path, held_path, conversions, warm, vref_mv):
    """Samples of the transistor log, the rows and digit differences of residue_rows, and the worst row."""
    samples, transistor = read_transistor(log_path)
    model = read_model(held_path, conversions)
    rows, differing = residue_rows(samples, transistor, model, warm, vref_mv)
    return samples, rows, differing, worst_row(rows)


def main():
    try:
        lines = blocks.inline(DECK)
        levels = deck_levels(lines)
        warm = deck_parameter(lines, "nwarm")
        count = deck_parameter(lines, "nlev")
        lsb = (float(blocks.environment("SIGNOFF_VREFP")) - float(blocks.environment("SIGNOFF_VREFN"))) / 128
        if len(levels) != warm + count:
            raise blocks.BenchError(f"conv_fast steps through {len(levels)} levels, not {warm} + {count}")

        # the model without noise, as the transistor transient has none
        found = blocks.measure_blocks()
        image = blocks.compile_model()
        held_file = os.path.join(blocks.folder(), "levels_fast.residues")
        if os.path.exists(held_file):
            os.remove(held_file)
        path = blocks.run_model(image, "levels_fast", [level * lsb for level in levels],
                                [*blocks.plusargs(found, 0.0), f"+residues={held_file}"])
        model = sndr.valid_codes(sndr.read_codes(path), warm, count)

        log = transistor_run(lines)
        samples, rows, differing, worst = residue_agreement(log, held_file, len(levels), warm, 128 * lsb * 1e3)
        transistor_error = conv_codes.worst_error(samples)
    except (blocks.BenchError, sndr.CodeError, conv_codes.SampleError, ResidueFileError, OSError) as error:
        return blocks.fail(error)

    code_diff = 0
    for (index, level, _, _), want in zip(samples, levels[warm:]):
        if abs(level - want) > 0.01:
            return blocks.fail(f"sample {index} read {level:.2f} LSB where the deck steps to {want:g}")
    for (index, level, code, _), model_code in zip(samples, model):
        code_diff = max(code_diff, abs(model_code - int(code)))
        print(f"level {level:8.2f} LSB  transistor {int(code):3d}  model {model_code:3d}")

    # held output before the strobe that ends each cycle, outp - outn
    print(f"{'level':>14s}  cycle  {'transistor':>11s}  {'model':>11s}  {'difference':>11s}")
    for _, level, cycle, transistor_mv, model_mv in rows:
        print(f"{level:10.2f} LSB  {cycle:5d}  {transistor_mv:8.3f} mV  {model_mv:8.3f} mV"
              f"  {transistor_mv - model_mv:+8.3f} mV")
    for _, level, cycle in differing:
        print(f"{level:10.2f} LSB  digit {cycle} differs, so cycles {cycle} to {COMPARED_CYCLES - 1} are not compared")
    _, level, cycle, transistor_mv, model_mv = worst
    print(f"largest residue difference at {level:.2f} LSB, cycle {cycle}")

    blocks.show("code_diff_lsb", code_diff)
    blocks.show("residue_agree_mv", round(abs(transistor_mv - model_mv), 4))
    blocks.show("residue_digit_differences", len(differing))
    blocks.show("transistor_error_lsb", transistor_error)
    for name, value in found.items():
        if not name.startswith("noise") and not name.startswith("ota_noise") and name != "ktc_uv":
            blocks.show(name, round(value, 4) + 0.0 if name == "vos_mv" else value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
