# ----------------------------------------------------------------------------
# blocks.py : block decks and model runs shared by the model benches
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
HERE = os.path.dirname(os.path.abspath(__file__))
BOLTZMANN = 1.380649e-23

MODEL_SOURCES = [
    "benches/model/model_tb.sv",
    "model/aticyc_stage_model.sv",
    "model/aticyc_model.sv",
    "rtl/aticyc_seq.sv",
]

# ngspice goes on after most of these, so its exit code alone is not enough
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|"
                         r"Timestep too small|no such command|^Undefined parameter|Unable to open|"
                         r"^Too (few|many) parameters")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run the bench through signoff")
    return value


def folder():
    return environment("SIGNOFF_DIR")


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def inline(path, seen=()):
    """A deck's text with every project include read in, since ngspice does not expand $ROOT."""
    lines = []
    with open(path) as deck:
        for line in deck:
            match = re.match(r"""\s*\.include\s+['"]?(\$ROOT/[^'"\s]+)""", line, re.I)
            if match:
                other = match[1].replace("$ROOT", ROOT)
                if other in seen:
                    raise BenchError(f"{path} includes {other} twice")
                lines += inline(other, (*seen, other))
            else:
                lines.append(line.rstrip("\n").replace("$ROOT", ROOT))
    return lines


def run_spice(name, deck_lines, title):
    """Run a deck body after the corner's header and the bench's cells, and give its log."""
    work = folder()
    deck = os.path.join(work, f"{name}.sp")
    log = os.path.join(work, f"{name}.log")
    text = [f"* {title} at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}",
            f'.include "{environment("SIGNOFF_HEADER")}"',
            f'.include "{environment("SIGNOFF_NETLIST")}"',
            *deck_lines, ".end"]
    with open(deck, "w") as out:
        out.write("\n".join(text) + "\n")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=out, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as text_in:
        output = text_in.read()
    errors = [line.strip() for line in output.split("\n") if SPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name}: {errors[0] if errors else f'exit code {done.returncode}'}; see {log}")
    return output


def figures(output):
    found = {}
    for line in output.split("\n"):
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return found


def deck_body(path):
    """A block deck without its title line and .end."""
    lines = inline(path)
    return [line for line in lines[1:] if line.strip().lower() != ".end"]


# ----------------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------------

THRESHOLD_MV  = 200.0
FLOAT_LINE    = re.compile(r"^\s*core_float:(.*)$")
STAGE_WANTED  = ["a_fast_amp_db", "a_slow_amp_db", "beta_fast_amp", "beta_fast_hold", "fcl_fast_amp_mhz",
                 "fcl_slow_amp_mhz", "vos_fast_amp_mv", "noise_fast_uv", "noise_slow_uv",
                 "swing_pos_v", "swing_neg_v"]
CAPS_WANTED   = [f"c_{plate}{pair}{side}_ff" for plate in "sf" for pair in "ab" for side in "pn"]
CORE_WANTED   = ["thr_hi_mv", "thr_lo_mv", "t_s7_ns", "t_stb_ns"]
DELAY_WANTED  = ["delay_ns"]


def float_rows(output):
    """Boundaries of the core deck: output level (V), digit of its strobe, input step (mV)."""
    rows = []
    for line in output.split("\n"):
        match = FLOAT_LINE.match(line)
        if not match:
            continue
        fields = match[1].split()
        try:
            level_mv, digit, loss_mv = (float(field) for field in fields)
        except ValueError:
            raise BenchError(f"garbled boundary line: {line.strip()}") from None
        if digit not in (-1, 0, 1) or not all(map(math.isfinite, (level_mv, loss_mv))):
            raise BenchError(f"garbled boundary line: {line.strip()}")
        rows.append((level_mv * 1e-3, int(digit), loss_mv))
    return rows


def float_fit(rows):
    """Least-squares plane loss = offset + slope * level + step * digit, with its worst residual."""
    if len(rows) < 4:
        raise BenchError(f"{len(rows)} boundaries, at least 4 are needed for the floating-input fit")
    if len({digit for _, digit, _ in rows}) < 2 or max(abs(level) for level, _, _ in rows) < 0.1:
        raise BenchError("the boundaries do not separate the level from the digit")

    # normal equations, solved by Cramer's rule
    columns = [[1.0] * len(rows), [level for level, _, _ in rows], [float(digit) for _, digit, _ in rows]]
    losses = [loss for _, _, loss in rows]
    gram = [[sum(x * y for x, y in zip(first, second)) for second in columns] for first in columns]
    right = [sum(x * y for x, y in zip(column, losses)) for column in columns]
    det = determinant(gram)
    if abs(det) < 1e-9 * max(abs(value) for row in gram for value in row) ** 3:
        raise BenchError("the floating-input fit is singular")
    terms = []
    for index in range(3):
        swapped = [row[:index] + [right[number]] + row[index + 1:] for number, row in enumerate(gram)]
        terms.append(determinant(swapped) / det)
    offset, slope, step = terms
    worst = max(abs(loss - offset - slope * level - step * digit) for level, digit, loss in rows)
    return offset, slope, step, worst


def determinant(matrix):
    (a, b, c), (d, e, f), (g, h, i) = matrix
    return a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g)


def missing(found, wanted, positive=False):
    return [name for name in wanted
            if not math.isfinite(found.get(name, math.nan)) or (positive and not found[name] > 0)]


def model_figures(stage, caps, core, rows, temp_c):
    """Model parameters and their sources from the figures of the block decks."""
    absent = missing(stage, STAGE_WANTED) + missing(caps, CAPS_WANTED, positive=True)
    absent += missing(core, CORE_WANTED) + missing(core, DELAY_WANTED, positive=True)
    if absent:
        raise BenchError(f"no value for {', '.join(absent)}")

    # ratio of each pair, both sides averaged as the differential signal sees them
    ratio = {pair: sum(caps[f"c_s{pair}{side}_ff"] / caps[f"c_f{pair}{side}_ff"] for side in "pn") / 2
             for pair in "ab"}

    # kT/C of Cs + Cf on each side, both sides in the differential sample
    sampled_ff = min(caps[f"c_s{pair}{side}_ff"] + caps[f"c_f{pair}{side}_ff"] for pair in "ab" for side in "pn")
    ktc_uv = math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / (sampled_ff * 1e-15)) * 1e6

    # swing edges: positive above, negative below, the nearer one counts
    if not stage["swing_pos_v"] > 0 > stage["swing_neg_v"]:
        raise BenchError(f"swing edges {stage['swing_pos_v']} V and {stage['swing_neg_v']} V are not on their sides")
    swing_v = min(stage["swing_pos_v"], -stage["swing_neg_v"])

    # thresholds: the upper one near +Vref/4, the lower one near -Vref/4
    if not core["thr_hi_mv"] > 0 > core["thr_lo_mv"]:
        raise BenchError(f"thresholds {core['thr_hi_mv']} mV and {core['thr_lo_mv']} mV are not on their sides")

    offset_mv, slope_mv_v, digit_mv, fit_error_mv = float_fit(rows)

    return {
        "a_fast_db":         stage["a_fast_amp_db"],
        "a_slow_db":         stage["a_slow_amp_db"],
        "beta":              stage["beta_fast_amp"],
        "beta_hold":         stage["beta_fast_hold"],
        "fcl_fast_mhz":      stage["fcl_fast_amp_mhz"],
        "fcl_slow_mhz":      stage["fcl_slow_amp_mhz"],
        "vos_mv":            stage["vos_fast_amp_mv"],
        "c_ratio_a":         ratio["a"],
        "c_ratio_b":         ratio["b"],
        "c_sampled_ff":      sampled_ff,
        "ktc_uv":            ktc_uv,
        "ota_noise_fast_uv": stage["noise_fast_uv"],
        "ota_noise_slow_uv": stage["noise_slow_uv"],
        "noise_fast_uv":     math.hypot(stage["noise_fast_uv"], ktc_uv),
        "noise_slow_uv":     math.hypot(stage["noise_slow_uv"], ktc_uv),
        "swing_v":           swing_v,
        "thr_hi_mv":         core["thr_hi_mv"],
        "thr_lo_mv":         core["thr_lo_mv"],
        "cmp_hi_offset_mv":  core["thr_hi_mv"] - THRESHOLD_MV,
        "cmp_lo_offset_mv":  core["thr_lo_mv"] + THRESHOLD_MV,
        "dac_delay_ns":      core["t_s7_ns"],
        "cmp_delay_ns":      core["t_stb_ns"] + core["delay_ns"],
        "float_mv":          offset_mv,
        "float_mv_per_v":    slope_mv_v,
        "float_digit_mv":    digit_mv,
        "float_fit_mv":      fit_error_mv,
    }


def measure_blocks():
    """Model parameters of this corner and sample from the stage, array and core decks."""
    decks = {
        "caps":  ("capacitor array", os.path.join(HERE, "caps.sp")),
        "stage": ("stage in hold and amplify", os.path.join(HERE, "stage.sp")),
        "core":  ("thresholds, steps and floating inputs in the core", os.path.join(HERE, "core.sp")),
    }
    found = {}
    outputs = {}
    for name, (title, path) in decks.items():
        outputs[name] = run_spice(name, deck_body(path), title)
        found[name] = figures(outputs[name])
    for name in decks:
        if found[name].get(f"{name}_done") != 1:
            raise BenchError(f"the {name} deck did not run to its end; see {folder()}/{name}.log")

    return model_figures(found["stage"], found["caps"], found["core"], float_rows(outputs["core"]),
                         float(environment("SIGNOFF_TEMP")))


def plusargs(blocks, noise_uv):
    """The model's plusargs for one run, noise given per mode."""
    given = {
        "gain_fast_db":     blocks["a_fast_db"],
        "gain_slow_db":     blocks["a_slow_db"],
        "beta":             blocks["beta"],
        "beta_hold":        blocks["beta_hold"],
        "fcl_fast_mhz":     blocks["fcl_fast_mhz"],
        "fcl_slow_mhz":     blocks["fcl_slow_mhz"],
        "dac_delay_ns":     blocks["dac_delay_ns"],
        "vos_mv":           blocks["vos_mv"],
        "cap_error_a":      blocks["c_ratio_a"] - 1,
        "cap_error_b":      blocks["c_ratio_b"] - 1,
        "cmp_hi_offset_mv": blocks["cmp_hi_offset_mv"],
        "cmp_lo_offset_mv": blocks["cmp_lo_offset_mv"],
        "cmp_delay_ns":     blocks["cmp_delay_ns"],
        "float_mv":         blocks["float_mv"],
        "float_mv_per_v":   blocks["float_mv_per_v"],
        "float_digit_mv":   blocks["float_digit_mv"],
        "noise_rms_mv":     noise_uv * 1e-3,
        "swing_v":          blocks["swing_v"],
    }
    return [f"+{name}={value:.9g}" for name, value in given.items()]


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def compile_model():
    work = folder()
    image = os.path.join(work, "model_tb.vvp")
    log = os.path.join(work, "model_tb.compile.log")
    with open(log, "w") as out:
        done = subprocess.run(["iverilog", "-g2012", "-o", image, *MODEL_SOURCES], cwd=ROOT,
                              stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"the model does not compile; see {log}")
    return image


def run_model(image, name, levels, arguments, slow=False):
    """Convert one level per conversion (volts) and give the code file's path."""
    work = folder()
    level_file = os.path.join(work, f"{name}.levels")
    code_file = os.path.join(work, f"{name}.codes")
    log = os.path.join(work, f"{name}.log")
    with open(level_file, "w") as out:
        out.write("".join(f"{level:.9f}\n" for level in levels))
    if os.path.exists(code_file):
        os.remove(code_file)
    with open(log, "w") as out:
        done = subprocess.run(["vvp", "-n", image, f"+levels={level_file}", f"+codes={code_file}",
                               f"+slow={int(slow)}", "+model_seed=1", *arguments],
                              cwd=work, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as text_in:
        finished = f"model_tb: {len(levels)} conversions" in text_in.read()
    if done.returncode != 0 or not finished:
        raise BenchError(f"the model run {name} stopped before its end; see {log}")
    return code_file


def show(name, value):
    print(f"{name} = {value:.6g}")


def fail(error):
    print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
    return 1
