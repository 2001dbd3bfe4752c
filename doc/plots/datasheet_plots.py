#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py : datasheet plots from a run folder
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import conv_codes  # noqa: E402
CORNERS = ["tt", "ss_cold", "ff_hot"]
PLOTS = ["conv", "spectrum", "loop", "linearity"]
LINEARITY_SAMPLES = [f"ss_cold_sample_{index}" for index in range(1, 6)]
SIZE = (6.0, 4.0)
DPI = 100


class PlotError(Exception):
    pass


def need(path):
    if not os.path.isfile(path):
        raise PlotError(f"no {path}")
    return path


def save(figure, name, out, root):
    path = os.path.join(out, name)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, f"run {os.path.normpath(root)}", fontsize=7, color="0.4")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


# ----------------------------------------------------------------------------
# Code error of conv_fast
# ----------------------------------------------------------------------------

def code_errors(folder):
    """(level, code error) of every conv_sample line in the run log, checked by conv_codes."""
    try:
        with open(need(os.path.join(folder, "run.log"))) as log:
            samples = conv_codes.parse(log)
        conv_codes.worst_error(samples)
    except conv_codes.SampleError as error:
        raise PlotError(f"{folder}: {error}") from None
    return sorted((level, int(code) - conv_codes.ideal_code(level)) for _, level, code, _ in samples)


def plot_code_error(root, corners, out):
    figure, axis = plt.subplots(figsize=SIZE)
    largest = 2
    for offset, corner in enumerate(corners):
        folder = os.path.join(root, "spec", "conv_fast", corner)
        if not os.path.isdir(folder):
            raise PlotError(f"no {folder}")
        errors = code_errors(folder)
        largest = max([largest] + [abs(error) for _, error in errors])

        # small offsets keep equal errors of the corners apart
        shift = (offset - (len(corners) - 1) / 2) * 0.08
        axis.plot([level for level, _ in errors], [error + shift for _, error in errors],
                  "o-", markersize=4, linewidth=1, label=corner)
    axis.axhspan(-1, 1, color="0.9", zorder=0, label="limit at tt")
    for bound in (-2, 2):
        axis.axhline(bound, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input level (LSB from mid-scale)")
    axis.set_ylabel("code error (LSB), dashed: limit at corners")
    axis.set_ylim(-largest - 1, largest + 1)
    axis.set_title("conv_fast, 16 DC levels, fast mode")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "conv_fast_error.png", out, root)


# ----------------------------------------------------------------------------
# Model spectrum
# ----------------------------------------------------------------------------

def read_columns(path, count):
    rows = []
    with open(need(path)) as text:
        for number, line in enumerate(text, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise PlotError(f"{path} line {number}: garbled: {line.strip()}") from None
            if len(values) != count:
                raise PlotError(f"{path} line {number}: {len(values)} columns where {count} are due")
            rows.append(values)
    if not rows:
        raise PlotError(f"{path}: no data")
    return rows


def plot_spectrum(root, corner, out):
    folder = os.path.join(root, "spec", "model", corner)
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharey=True)
    for axis, mode in zip(axes, ("fast", "slow")):
        rows = read_columns(os.path.join(folder, f"spectrum_{mode}.dat"), 2)
        axis.plot([row[0] / 1e3 for row in rows], [row[1] for row in rows], linewidth=0.6)
        axis.set_ylim(-120, 5)
        axis.set_ylabel("dBFS")
        axis.set_title(f"model output spectrum, {mode} mode, {corner}", fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("frequency (kHz)")
    save(figure, "model_spectrum.png", out, root)


# ----------------------------------------------------------------------------
# Model DNL and INL
# ----------------------------------------------------------------------------

def plot_linearity(root, runs, out):
    figure, axes = plt.subplots(2, 2, figsize=(8.0, 5.0), sharex=True, sharey="row")
    for column, mode in enumerate(("fast", "slow")):
        for run in runs:
            rows = read_columns(os.path.join(root, "spec", "model", run, f"linearity_{mode}.dat"), 3)
            codes = [row[0] for row in rows]
            axes[0][column].plot(codes, [row[1] for row in rows], linewidth=0.5, label=run)
            axes[1][column].plot(codes, [row[2] for row in rows], linewidth=0.7, label=run)
        axes[0][column].set_title(f"model, {mode} mode", fontsize=9)
        axes[1][column].set_xlabel("code")
        for row, bound in ((0, 0.5), (1, 1.0)):
            for sign in (-1, 1):
                axes[row][column].axhline(sign * bound, color="0.5", linestyle="--", linewidth=0.8)
            axes[row][column].grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("DNL (LSB)")
    axes[1][0].set_ylabel("INL (LSB)")
    axes[1][0].legend(fontsize=6)
    save(figure, "model_linearity.png", out, root)


# ----------------------------------------------------------------------------
# OTA loop gain
# ----------------------------------------------------------------------------

def plot_loop_gain(root, corner, out):
    # wrdata gives a scale column before each vector: f, |T| dB, f, phase deg
    rows = read_columns(os.path.join(root, "spec", "ota_loop", corner, "loop_gain_fast.dat"), 4)
    frequency = [row[0] for row in rows]
    figure, magnitude = plt.subplots(figsize=SIZE)
    phase = magnitude.twinx()
    magnitude.semilogx(frequency, [row[1] for row in rows], color="tab:blue", linewidth=1)
    phase.semilogx(frequency, [row[3] for row in rows], color="tab:red", linewidth=1)
    magnitude.axhline(0, color="0.5", linewidth=0.5)
    magnitude.set_xlabel("frequency (Hz)")
    magnitude.set_ylabel("loop gain (dB)", color="tab:blue")
    phase.set_ylabel("loop gain phase (deg)", color="tab:red")
    magnitude.set_title(f"differential loop, amplify of cycle 1, fast mode, {corner}")
    magnitude.grid(True, which="both", linewidth=0.3)
    save(figure, "ota_loop_gain.png", out, root)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a run folder")
    parser.add_argument("root", help="run root holding spec/BENCH/CORNER, as build/signoff/aticyc")
    parser.add_argument("--corners", nargs="+", default=CORNERS, help="corners of the code error plot")
    parser.add_argument("--model-corner", default="tt")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=PLOTS)
    options = parser.parse_args(argv)
    try:
        if "conv" in options.plots:
            plot_code_error(options.root, options.corners, options.out)
        if "spectrum" in options.plots:
            plot_spectrum(options.root, options.model_corner, options.out)
        if "loop" in options.plots:
            plot_loop_gain(options.root, "tt", options.out)
        if "linearity" in options.plots:
            plot_linearity(options.root, LINEARITY_SAMPLES, options.out)
    except (PlotError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
