# ----------------------------------------------------------------------------
# test_agree.py : tests of the held residue agreement
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "agree"))
import agree_bench  # noqa: E402
import blocks  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "agree")
LOG = os.path.join(CASES, "conv_fast.log")
HELD = os.path.join(CASES, "model.residues")
VREF_MV = 800.0


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_known_worst():
    # Only sample 1 cycle 2 differs by 0.85 mV. A factor of 2 or a sign on
    # either side, a shifted cycle or conversion, or a cycle past 3 (60 mV in
    # sample 0 cycle 5) gives tens of mV or more.
    samples, rows, differing, worst = agree_bench.residue_agreement(LOG, HELD, 3, 1, VREF_MV)
    assert differing == []
    assert len(samples) == 2
    assert len(rows) == 8
    index, level, cycle, transistor_mv, model_mv = worst
    assert (index, level, cycle) == (1, -35, 2)
    assert transistor_mv == pytest.approx(-75.30)
    assert model_mv == pytest.approx(-74.45)
    assert abs(transistor_mv - model_mv) == pytest.approx(0.85, abs=1e-9)


def test_rows_pair_sample_with_conversion_after_warm_up():
    _, rows, _, _ = agree_bench.residue_agreement(LOG, HELD, 3, 1, VREF_MV)
    assert rows[0] == (0, 16, 0, pytest.approx(99.91), pytest.approx(99.96))
    assert rows[7] == (1, -35, 3, pytest.approx(-150.50), pytest.approx(-150.0))
    assert [row[2] for row in rows] == [0, 1, 2, 3, 0, 1, 2, 3]


def test_differing_digit_ends_the_comparison_of_its_level(tmp_path):
    # digit 0 in place of +1 after cycle 0 of sample 1 moves cycle 1 by 800 mV;
    # cycle 0 is still compared, cycles 1 to 3 of that sample are not
    text = open(HELD).read().replace("2 1 362.000000", "2 1 -437.600000")
    path = tmp_path / "digit.residues"
    path.write_text(text)
    _, rows, differing, worst = agree_bench.residue_agreement(LOG, str(path), 3, 1, VREF_MV)
    assert differing == [(1, -35, 1)]
    assert [(row[0], row[2]) for row in rows] == [(0, 0), (0, 1), (0, 2), (0, 3), (1, 0)]
    assert abs(worst[3] - worst[4]) < 1


@pytest.mark.parametrize("before, after, want", [(100.0, 200.0, 0), (300.0, -200.0, 1), (-300.0, 200.0, -1),
                                                 (199.9, 399.8, 0), (200.1, -399.8, 1), (1000.0, 1000.0, 1)])
def test_digit_of_a_transfer(before, after, want):
    assert agree_bench.digit(before, after, VREF_MV) == want
    assert agree_bench.digit(-before, -after, VREF_MV) == -want


def test_worst_in_both_orders():
    small = (0, 16.0, 0, 10.0, 9.0)
    large = (1, -35.0, 2, -75.0, -72.5)
    assert agree_bench.worst_row([small, large]) == large
    assert agree_bench.worst_row([large, small]) == large
    positive = (0, 16.0, 3, 4.0, 1.0)
    negative = (1, -35.0, 1, 1.0, 3.5)
    assert agree_bench.worst_row([positive, negative]) == positive
    assert agree_bench.worst_row([negative, positive]) == positive


def test_no_rows_fail():
    with pytest.raises(agree_bench.ResidueFileError):
        agree_bench.worst_row([])


# ----------------------------------------------------------------------------
# Missing, short or garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("log, held", [
    ("no_such.log", "model.residues"),
    ("conv_fast.log", "no_such.residues"),
    ("conv_fast_short.log", "model.residues"),
    ("conv_fast_garbled.log", "model.residues"),
    ("conv_fast.log", "model_short.residues"),
    ("conv_fast.log", "model_garbled.residues"),
])
def test_bad_input_fails(log, held):
    with pytest.raises(agree_bench.ResidueFileError):
        agree_bench.residue_agreement(case(log), case(held), 3, 1, VREF_MV)


def test_model_file_for_fewer_conversions_fails():
    with pytest.raises(agree_bench.ResidueFileError):
        agree_bench.residue_agreement(LOG, HELD, 4, 1, VREF_MV)


@pytest.mark.parametrize("line", ["2 7 1.0", "2 1 362.0", "2 1 nan", "2 1 1e9", "2 x 1.0", "2 1 1.0 mV"])
def test_bad_model_line_fails(tmp_path, line):
    path = tmp_path / "held.residues"
    path.write_text(open(HELD).read() + line + "\n")
    with pytest.raises(agree_bench.ResidueFileError):
        agree_bench.read_model(str(path), 3)


def test_unmeasured_transistor_residue_fails(tmp_path):
    # a failed measure leaves the 1e9 V sentinel
    path = tmp_path / "conv_fast.log"
    path.write_text(open(LOG).read().replace("conv_residue 0 3 -0.95", "conv_residue 0 3 1e12"))
    with pytest.raises(agree_bench.ResidueFileError):
        agree_bench.read_transistor(str(path))


# ----------------------------------------------------------------------------
# Model testbench
# ----------------------------------------------------------------------------

def test_model_writes_held_output_per_cycle(tmp_path):
    # With an OTA gain of 200 dB every step is exact.
    # 90 mV: 90, 180, 360 (+1), -80, -160, -320 (-1), 160
    # -60 mV: -60, -120, -240 (-1), 320 (+1), -160, -320 (-1), 160
    image = tmp_path / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *blocks.MODEL_SOURCES], cwd=blocks.ROOT, check=True)
    levels = tmp_path / "levels"
    levels.write_text("0.0\n0.09\n-0.06\n")
    codes = tmp_path / "codes"
    held = tmp_path / "held.residues"
    subprocess.run(["vvp", "-n", str(image), f"+levels={levels}", f"+codes={codes}", f"+residues={held}",
                    "+noise_rms_mv=0", "+gain_fast_db=200"], cwd=tmp_path, check=True, stdout=subprocess.DEVNULL)

    found = agree_bench.read_model(str(held), 3)
    expected = {1: [90, 180, 360, -80, -160, -320, 160], 2: [-60, -120, -240, 320, -160, -320, 160]}
    for conversion, values in expected.items():
        for cycle, value in enumerate(values):
            assert found[conversion, cycle] == pytest.approx(value, abs=0.01), (conversion, cycle)


# ----------------------------------------------------------------------------
# Whole bench on prepared files
# ----------------------------------------------------------------------------

def ideal_residues(volts):
    held = [volts * 1e3]
    for _ in range(agree_bench.residues.CYCLES - 1):
        digit = (held[-1] > 200) - (held[-1] < -200)
        held.append(min(max(2 * held[-1] - 800 * digit, -1000), 1000))
    return held


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """agree_bench.main on the levels of conv_fast, with every simulation replaced by prepared files."""
    lines = blocks.inline(agree_bench.DECK)
    levels = agree_bench.deck_levels(lines)
    warm = agree_bench.deck_parameter(lines, "nwarm")
    lsb = 0.8 / 128
    prepared = {"model": {}, "transistor": {}}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREFP", "1.2")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.4")
    monkeypatch.setattr(blocks, "measure_blocks", lambda: {"vos_mv": 0.0})
    monkeypatch.setattr(blocks, "compile_model", lambda: "model_tb.vvp")
    monkeypatch.setattr(blocks, "plusargs", lambda found, noise: [])

    def run_model(image, name, volts, arguments, slow=False):
        codes = tmp_path / f"{name}.codes"
        codes.write_text("".join(f"{index} {128 + round(level)} {int(index >= warm)}\n"
                                 for index, level in enumerate(levels)))
        held_path = next(argument.split("=", 1)[1] for argument in arguments if argument.startswith("+residues="))
        text = "".join(f"{index} {cycle} {value + prepared['model'].get((index, cycle), 0.0):.6f}\n"
                       for index, level in enumerate(volts)
                       for cycle, value in enumerate(ideal_residues(level)))
        with open(held_path, "w") as out:
            out.write(prepared.get("model_text", text))
        return str(codes)

    def transistor_run(deck_lines):
        log = ["conv_fast"]
        for index, level in enumerate(levels[warm:]):
            log.append(f"conv_sample {index} {level} {128 + round(level)} 1")
            log += [f"conv_residue {index} {cycle} {value + prepared['transistor'].get((index, cycle), 0.0):.6f}"
                    for cycle, value in enumerate(ideal_residues(level * lsb))]
        log.append(f"conv_expect {len(levels) - warm}")
        path = tmp_path / "conv_fast.log"
        path.write_text(prepared.get("transistor_text", "\n".join(log) + "\n"))
        return str(path)

    monkeypatch.setattr(blocks, "run_model", run_model)
    monkeypatch.setattr(agree_bench, "transistor_run", transistor_run)
    return prepared


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_bench_prints_known_figure(bench, capsys):
    # sample 3 is conversion 5 of the model; cycle 4 and the warm-up are not compared
    bench["transistor"] = {(3, 2): 0.75, (5, 4): 9.0}
    bench["model"] = {(5, 2): -0.5, (1, 0): 50.0}
    assert agree_bench.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["residue_agree_mv"] == pytest.approx(1.25)
    assert found["code_diff_lsb"] == 0


@pytest.mark.parametrize("side", ["model_text", "transistor_text"])
@pytest.mark.parametrize("text", ["", "0 0 1.0\n", "garbled\n"])
def test_bench_fails_without_figure(bench, capsys, side, text):
    bench[side] = text
    assert agree_bench.main() == 1
    assert "residue_agree_mv" not in capsys.readouterr().out
