#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# agree_bench.py : model codes against transistor codes on conv_fast
# ----------------------------------------------------------------------------

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, ".."))
import blocks  # noqa: E402
import conv_codes  # noqa: E402
import sndr  # noqa: E402

DECK = os.path.join(blocks.ROOT, "benches", "conv_fast.sp")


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
    output = blocks.run_spice("conv_fast", body, "conv_fast, whole circuit")
    return conv_codes.parse(output.split("\n"))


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
        path = blocks.run_model(image, "levels_fast", [level * lsb for level in levels],
                                blocks.plusargs(found, 0.0))
        model = sndr.valid_codes(sndr.read_codes(path), warm, count)

        samples = transistor_run(lines)
        transistor_error = conv_codes.worst_error(samples)
    except (blocks.BenchError, sndr.CodeError, conv_codes.SampleError, OSError) as error:
        return blocks.fail(error)

    worst = 0
    for (index, level, code, _), model_code, want in zip(samples, model, levels[warm:]):
        if abs(level - want) > 0.01:
            return blocks.fail(f"sample {index} read {level:.2f} LSB where the deck steps to {want:g}")
        worst = max(worst, abs(model_code - int(code)))
        print(f"level {level:8.2f} LSB  transistor {int(code):3d}  model {model_code:3d}")

    blocks.show("code_diff_lsb", worst)
    blocks.show("transistor_error_lsb", transistor_error)
    for name, value in found.items():
        if not name.startswith("noise") and not name.startswith("ota_noise") and name != "ktc_uv":
            blocks.show(name, round(value, 4) + 0.0 if name == "vos_mv" else value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
