#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py : datasheet tables from finished sign-off runs
# ----------------------------------------------------------------------------

import argparse
import csv
import glob
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIGURATIONS = ["aticyc", "ota", "cmfb", "caparray"]
COLUMNS = ["row", "where", "value", "unit", "netlist"]
LAYOUT_CHECKS = ["drc", "lvs", "pex"]
STATUS_WORDS = {"pass": "met", "fail": "not met"}
CHECK_WORDS = {"pass": "passed", "fail": "failed"}
SOURCE_WORDS = {"layout": "extracted layout", "schematic": "schematic"}
MODEL_CORNERS = ["tt", "ss_cold", "ff_hot"]
MODEL_FIGURES = [
    ("a_fast_db",      "OTA gain, fast mode (dB)"),
    ("a_slow_db",      "OTA gain, slow mode (dB)"),
    ("beta",           "feedback factor, amplify"),
    ("beta_hold",      "feedback factor, hold"),
    ("fcl_fast_mhz",   "closed-loop bandwidth, fast mode (MHz)"),
    ("fcl_slow_mhz",   "closed-loop bandwidth, slow mode (MHz)"),
    ("dac_delay_ns",   "DAC step after the rising edge (ns)"),
    ("vos_mv",         "OTA offset (mV)"),
    ("c_ratio_a",      "Cs/Cf, pair A"),
    ("c_ratio_b",      "Cs/Cf, pair B"),
    ("thr_hi_mv",      "upper threshold in the core (mV)"),
    ("thr_lo_mv",      "lower threshold in the core (mV)"),
    ("cmp_delay_ns",   "comparator output after the rising edge (ns)"),
    ("float_mv",       "floating-input loss at zero output (mV)"),
    ("float_mv_per_v", "floating-input loss per volt of output (mV/V)"),
    ("float_digit_mv", "floating-input loss per unit of digit (mV)"),
    ("noise_fast_uv",  "noise of a sampled value, fast mode (uV rms)"),
    ("noise_slow_uv",  "noise of a sampled value, slow mode (uV rms)"),
    ("swing_v",        "output swing, differential (V)"),
]
POWER_MODES = [("fast", "conv_fast", 250e3, "sndr_fast"), ("slow", "conv_slow", 25e3, "sndr_slow")]
BENCH_SOURCES = {"model": "model", "agree": "model and transistors", "logic": "RTL", "flow": "routed layout"}


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration and limits
# ----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as text:
            return tomllib.load(text)
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_configuration(path):
    """Corners, rows and bench names of a configuration, the included limits first."""
    project = os.path.dirname(os.path.dirname(os.path.abspath(path)))
    merged = {"corner": [], "spec": [], "bench": []}

    def load(name, seen):
        if name in seen:
            raise TableError(f"{name}: included twice")
        seen.add(name)
        data = read_toml(name)
        included = data.get("include", [])
        for item in [included] if isinstance(included, str) else included:
            load(os.path.join(project, item), seen)
        for key in merged:
            merged[key] += data.get(key, [])

    load(path, set())
    if not merged["corner"]:
        raise TableError(f"{path}: no [[corner]] in the configuration or its includes")
    if not merged["spec"]:
        raise TableError(f"{path}: no [[spec]] in the configuration or its includes")
    return merged


def number(value):
    return f"{value:g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = "none"
    if "statistic" in spec:
        text = f"{spec['statistic']} {text}"
    if spec.get("stretch"):
        text += ", stretch"
    return text


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def read_report(folder):
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as text:
            report = json.load(text)
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    for key in ("verdict", "checks"):
        if key not in report:
            raise TableError(f"{path}: no '{key}'")
    return report


def read_values(folder, corners, rows):
    """Figures as {(row, condition): {corner: (value, netlist)}}, with the unit of each row."""
    path = os.path.join(folder, "spec", "values.csv")
    figures = {}
    units = {}
    try:
        with open(path, newline="") as text:
            lines = list(csv.reader(text))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    if not lines:
        raise TableError(f"{path}: empty")
    missing = [column for column in COLUMNS if column not in lines[0]]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    index = {column: lines[0].index(column) for column in COLUMNS}

    for line_number, line in enumerate(lines[1:], 2):
        if len(line) != len(lines[0]):
            raise TableError(f"{path} line {line_number}: unparsed: {','.join(line)}")
        field = {column: line[index[column]].strip() for column in COLUMNS}
        words = field["where"].split(None, 1)
        if words and words[0].endswith(","):
            words[0] = words[0][:-1]
        try:
            value = float(field["value"])
        except ValueError:
            raise TableError(f"{path} line {line_number}: unparsed value: {','.join(line)}") from None
        if not words or words[0] not in corners:
            raise TableError(f"{path} line {line_number}: unknown corner: {','.join(line)}")
        if field["row"] not in rows:
            raise TableError(f"{path} line {line_number}: row not in the configuration: {','.join(line)}")
        if not field["netlist"]:
            raise TableError(f"{path} line {line_number}: no netlist: {','.join(line)}")
        key = (field["row"], words[1] if len(words) > 1 else "")
        cell = figures.setdefault(key, {})

        # a statistic about the mean gives its two ends under one condition
        if words[0] in cell:
            first = cell[words[0]][0]
            if "sigma" not in key[1] or isinstance(first, tuple):
                raise TableError(f"{path} line {line_number}: second figure for {field['row']} at {field['where']}")
            cell[words[0]] = ((min(first, value), max(first, value)), field["netlist"])
            continue
        cell[words[0]] = (value, field["netlist"])
        units[field["row"]] = field["unit"]
    return figures, units


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def condition_order(condition):
    # nominal first, then samples by number, then named conditions
    found = re.fullmatch(r"sample (\d+)", condition)
    if not condition:
        return (0, 0, "")
    if found:
        return (1, int(found.group(1)), "")
    return (2, 0, condition)


def rst_table(header, body):
    widths = [max(len(str(line[column])) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in body:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    lines.append(rule)
    return lines


def spec_status(report):
    check = report["checks"].get("spec", {})
    return {item["name"]: item["status"] for item in check.get("items", [])}


def extracted_cells(folder, bench):
    """Cells that the first run of a bench took from a layout, or None without a cells file."""
    found = sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "cells.spice")))
    if not found:
        return None
    names = []
    with open(found[0]) as text:
        for line in text:
            heading = re.fullmatch(r"\* (\w+), extracted by .*", line.strip())
            if heading:
                names.append(heading.group(1))
    return names


def source_of(spec, netlists, folder="."):
    bench = spec.get("figure", "").split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]

    # signoff names the whole netlist; the cells file says which cells came from a layout
    extracted = extracted_cells(folder, bench)
    if extracted:
        return f"extracted {', '.join(extracted)}, the rest schematic"
    return ", ".join(SOURCE_WORDS.get(name, name) for name in sorted(netlists))


def configuration_table(name, configuration, report, figures, units, folder="."):
    corners = [corner["name"] for corner in configuration["corner"]]
    status = spec_status(report)
    header = ["Row", "Condition"] + corners + ["Unit", "Limit", "Source", "Status"]
    body = []
    for spec in configuration["spec"]:
        row = spec["name"]
        applies = spec.get("corners", corners)
        conditions = sorted({condition for key, condition in figures if key == row}, key=condition_order)
        for line, condition in enumerate(conditions or [""]):
            found = figures.get((row, condition), {})
            cells = []
            for corner in corners:
                if corner in found and isinstance(found[corner][0], tuple):
                    cells.append("{:.4g} to {:.4g}".format(*found[corner][0]))
                elif corner in found:
                    cells.append(f"{found[corner][0]:.4g}")
                elif corner in applies:
                    cells.append("not run")
                else:
                    cells.append("..")
            netlists = {netlist for _, netlist in found.values()}
            verdict = status.get(row)
            body.append([row, condition or "nominal"] + cells + [
                units.get(row, spec.get("unit", "")) or "..",
                limit_text(spec),
                source_of(spec, netlists, folder) if found else "..",
                ".." if line else STATUS_WORDS.get(verdict, verdict) if verdict else "not judged",
            ])
    return header, body


def layout_table(report):
    body = []
    for check in LAYOUT_CHECKS:
        for item in report["checks"].get(check, {}).get("items", []):
            body.append([check.upper(), item["name"], CHECK_WORDS.get(item["status"], item["status"]), item["text"]])
    for figure, value in sorted(report.get("figures", {}).items()):
        cell, _, kind = figure.partition(".")
        if kind == "area_um2":
            body.append(["Area", cell, "..", f"{value:.0f} um2"])
    return ["Check", "Cell", "Status", "Result"], body


# ----------------------------------------------------------------------------
# Power and figures of merit
# ----------------------------------------------------------------------------

def log_figures(path, names):
    """Figures 'name = number' of a run log, each printed exactly once."""
    found = {}
    try:
        with open(path) as text:
            for line in text:
                match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
                if not match or match.group(1) not in names:
                    continue
                if match.group(1) in found:
                    raise TableError(f"{path}: {match.group(1)} printed twice")
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise TableError(f"{path}: unparsed: {line.strip()}") from None
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return found


def figures_of_merit(power_w, sndr_db, rate_hz):
    """ENOB, Walden figure in fJ per conversion step and Schreier figure in dB."""
    if power_w <= 0 or rate_hz <= 0:
        raise TableError(f"power {power_w} W and rate {rate_hz} Hz must be positive")
    enob = (sndr_db - 1.76) / 6.02
    walden_fj = power_w / (2 ** enob * rate_hz) * 1e15
    schreier_db = sndr_db + 10 * math.log10(rate_hz / 2 / power_w)
    return enob, walden_fj, schreier_db


def power_table(folder, figures, vdd, corner="tt"):
    header = ["Mode", "Analog (uW)", "Reference (uW)", "Total (uW)", "SNDR (dB)", "Walden (fJ/step)",
              "Schreier (dB)"]
    body = []
    for mode, bench, rate, row in POWER_MODES:
        log = os.path.join(folder, "spec", bench, corner, "run.log")
        found = log_figures(log, ["idd_ua", "pref_uw"])
        model_log = os.path.join(folder, "spec", "model", corner, "command.log")
        sndr = log_figures(model_log, [f"{row}_db"])[f"{row}_db"]
        analog = vdd * found["idd_ua"]
        total = analog + found["pref_uw"]
        _, walden, schreier = figures_of_merit(total * 1e-6, sndr, rate)
        body.append([mode, f"{analog:.1f}", f"{found['pref_uw']:.1f}", f"{total:.1f}", f"{sndr:.2f}",
                     f"{walden:.0f}", f"{schreier:.1f}"])
    return header, body


def model_table(folder):
    names = [name for name, _ in MODEL_FIGURES]
    found = {corner: log_figures(os.path.join(folder, "spec", "model", corner, "command.log"), names)
             for corner in MODEL_CORNERS}
    body = [[text] + [f"{found[corner][name]:.4g}" for corner in MODEL_CORNERS] for name, text in MODEL_FIGURES]
    return ["Parameter"] + MODEL_CORNERS, body


def title(text, mark):
    return [text, mark * len(text), ""]


def render(runs, signoff, names, command, converter=None):
    lines = [
        ".. " + "-" * 76,
        ".. datasheet_figures.rst : figures of every row by corner",
        ".. " + "-" * 76,
        "",
        f".. Generated by: {command}",
        f".. From the runs: {', '.join(os.path.join(runs, name) for name in names)}",
        "",
    ]
    for name in names:
        configuration = read_configuration(os.path.join(signoff, f"{name}.toml"))
        folder = os.path.join(runs, name)
        if not os.path.isdir(folder):
            raise TableError(f"{folder}: no such run folder")
        report = read_report(folder)
        rows = {spec["name"] for spec in configuration["spec"]}
        corners = {corner["name"] for corner in configuration["corner"]}
        figures, units = read_values(folder, corners, rows)

        lines += title(f"Configuration {name}", "-")
        lines += [f"The rows of {name} at each corner are listed in the following table. "
                  f"The run {folder} ended with the verdict {report['verdict']}.", ""]
        lines += rst_table(*configuration_table(name, configuration, report, figures, units, folder))
        lines.append("")
        header, body = layout_table(report)
        if body:
            lines += [f"The layout checks of {name} in the same run are listed in the following table.", ""]
            lines += rst_table(header, body)
            lines.append("")
        if name == converter:
            vdd = next(corner["vdd"] for corner in configuration["corner"] if corner["name"] == "tt")
            lines += [f"The power of {name} at tt is listed in the following table. Analog power is VDDA "
                      f"times the supply current of conv_fast and conv_slow, reference power is that drawn "
                      f"from VREFP, VREFN and VCM in the same runs, and SNDR is that of the model at tt "
                      f"in the same CI run. The sequencer's power is not included.", ""]
            lines += rst_table(*power_table(folder, figures, vdd))
            lines.append("")
            lines += [f"The parameters that the model bench of {name} measured on the blocks at each corner "
                      f"of the same run and passed to the model are listed in the following table.", ""]
            lines += rst_table(*model_table(folder))
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables from sign-off runs")
    parser.add_argument("--runs", default=os.path.join("build", "signoff"), help="folder of the run folders")
    parser.add_argument("--signoff", default="signoff", help="folder of the configurations")
    parser.add_argument("--out", default=os.path.join("doc", "datasheet_figures.rst"))
    parser.add_argument("--converter", help="configuration whose runs give the power and model tables")
    parser.add_argument("names", nargs="*", default=CONFIGURATIONS)
    options = parser.parse_args(argv)

    command = "python3 doc/datasheet_tables.py " + " ".join(
        [f"--runs {options.runs}", f"--signoff {options.signoff}", f"--out {options.out}"]
        + ([f"--converter {options.converter}"] if options.converter else []) + options.names)
    try:
        text = render(options.runs, options.signoff, options.names, command, options.converter)
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1

    # whole text first, then one rename, so a failed run leaves the old file
    partial = options.out + ".part"
    with open(partial, "w") as out:
        out.write(text)
    os.replace(partial, options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
