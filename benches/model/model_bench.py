#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py : model SNDR with the parameters of the simulated blocks
# ----------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import linearity  # noqa: E402
import sndr  # noqa: E402

SAMPLES    = 4096
CYCLES     = 409
WARM       = 4
FULL_SCALE = 0.8
AMPLITUDE  = FULL_SCALE * 10 ** (-1 / 20)
RATE       = {"fast": 250e3, "slow": 25e3}
CODE_MID   = 128
RAMP_HITS  = 32


def sine():
    return [0.0] * WARM + [AMPLITUDE * math.sin(2 * math.pi * CYCLES * n / SAMPLES) for n in range(SAMPLES)]


def write_spectrum(codes, mode):
    # 0 dBFS is a sine of 128 codes peak
    level = sndr.spectrum_dbfs(codes, CODE_MID)
    path = os.path.join(blocks.folder(), f"spectrum_{mode}.dat")
    with open(path, "w") as out:
        out.write("# frequency_hz dbfs\n")
        for index, dbfs in enumerate(level, 1):
            out.write(f"{index * RATE[mode] / len(codes):.6e} {dbfs:.4f}\n")


def write_linearity(dnl, inl, mode):
    path = os.path.join(blocks.folder(), f"linearity_{mode}.dat")
    with open(path, "w") as out:
        out.write("# code dnl_lsb inl_lsb\n")
        for code, (step, bow) in enumerate(zip(dnl, inl), linearity.CODE_MIN + 1):
            out.write(f"{code} {step:.4f} {bow:.4f}\n")


def ramp_linearity(image, found, mode, lsb):
    """DNL, INL and missing codes of the model on a slow ramp, noise included."""
    levels = linearity.ramp(RAMP_HITS, lsb)
    arguments = blocks.plusargs(found, found[f"noise_{mode}_uv"])
    path = blocks.run_model(image, f"ramp_{mode}", [0.0] * WARM + levels, arguments, slow=mode == "slow")
    codes = sndr.valid_codes(sndr.read_codes(path), WARM, len(levels))
    dnl, inl, missing = linearity.code_density(codes)
    write_linearity(dnl, inl, mode)
    return linearity.worst(dnl), linearity.worst(inl), missing


def main():
    try:
        found = blocks.measure_blocks()
        image = blocks.compile_model()
        lsb = (float(blocks.environment("SIGNOFF_VREFP")) - float(blocks.environment("SIGNOFF_VREFN"))) / CODE_MID
        result = {}
        ramp = {}
        for mode in ("fast", "slow"):
            arguments = blocks.plusargs(found, found[f"noise_{mode}_uv"])
            path = blocks.run_model(image, f"sine_{mode}", sine(), arguments, slow=mode == "slow")
            codes = sndr.valid_codes(sndr.read_codes(path), WARM, SAMPLES)
            result[mode] = sndr.sndr_db(codes, CYCLES)
            write_spectrum(codes, mode)
            ramp[mode] = ramp_linearity(image, found, mode, lsb)
    except (blocks.BenchError, sndr.CodeError, linearity.LinearityError, OSError) as error:
        return blocks.fail(error)

    for mode in ("fast", "slow"):
        blocks.show(f"sndr_{mode}_db", result[mode])
    for mode in ("fast", "slow"):
        dnl, inl, missing = ramp[mode]
        blocks.show(f"dnl_{mode}_lsb", dnl)
        blocks.show(f"inl_{mode}_lsb", inl)
        blocks.show(f"missing_codes_{mode}", missing)
    for name, value in found.items():
        blocks.show(name, round(value, 4) + 0.0 if name == "vos_mv" else value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
