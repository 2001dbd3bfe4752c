# ----------------------------------------------------------------------------
# test_model_blocks.py : tests of the model parameters from the block decks
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "model"))
import blocks  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def stage_figures(**changes):
    found = {
        "a_fast_amp_db": 81.5, "a_slow_amp_db": 75.6, "beta_fast_amp": 0.17, "beta_fast_hold": 0.27,
        "fcl_fast_amp_mhz": 6.0, "fcl_slow_amp_mhz": 0.78, "vos_fast_amp_mv": 0.4,
        "noise_fast_uv": 400.0, "noise_slow_uv": 380.0, "swing_pos_v": 1.51, "swing_neg_v": -1.49,
    }
    found.update(changes)
    return found


def caps_figures():
    found = {f"c_{plate}{pair}{side}_ff": 200.0 for plate in "sf" for pair in "ab" for side in "pn"}
    found["c_sap_ff"] = 202.0
    return found


def core_figures(**changes):
    found = {"thr_hi_mv": 198.4, "thr_lo_mv": -198.7, "t_s7_ns": 20.6, "t_stb_ns": 1.15, "delay_ns": 2.36}
    found.update(changes)
    return found


def plane_rows(offset, slope, step):
    levels = [0.6, -0.6, 0.2, -0.2, 0.19, -0.19, 0.21, -0.18]
    digits = [1, -1, 1, -1, 0, 0, 0, 0]
    return [(level, digit, offset + slope * level + step * digit) for level, digit in zip(levels, digits)]


def figures(**changes):
    return blocks.model_figures(stage_figures(**changes.get("stage", {})), caps_figures(),
                                core_figures(**changes.get("core", {})), plane_rows(0.03, 0.66, -0.2), 27.0)


# ----------------------------------------------------------------------------
# Floating-input fit
# ----------------------------------------------------------------------------

def test_fit_gives_plane_back():
    offset, slope, step, worst = blocks.float_fit(plane_rows(0.03, 0.66, -0.2))
    assert offset == pytest.approx(0.03, abs=1e-9)
    assert slope == pytest.approx(0.66, abs=1e-9)
    assert step == pytest.approx(-0.2, abs=1e-9)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_fit_keeps_level_and_digit_apart():
    # a slope with no digit term must not leak into the digit term, nor the reverse
    assert blocks.float_fit(plane_rows(0.0, 1.0, 0.0))[1:3] == pytest.approx((1.0, 0.0), abs=1e-9)
    assert blocks.float_fit(plane_rows(0.0, 0.0, 1.0))[1:3] == pytest.approx((0.0, 1.0), abs=1e-9)


def test_fit_reports_worst_residual_of_either_sign():
    rows = plane_rows(0.0, 0.5, 0.1)
    for bump in (0.3, -0.3):
        bent = list(rows)
        level, digit, loss = bent[3]
        bent[3] = (level, digit, loss + bump)
        worst = blocks.float_fit(bent)[3]
        assert 0.1 < worst < 0.3


def test_fit_needs_enough_rows():
    with pytest.raises(blocks.BenchError):
        blocks.float_fit(plane_rows(0.0, 0.5, 0.1)[:3])


def test_fit_needs_two_digits():
    rows = [(level, 0, 0.5 * level) for level in (0.6, -0.6, 0.2, -0.2)]
    with pytest.raises(blocks.BenchError):
        blocks.float_fit(rows)


def test_boundary_lines_are_read_in_volts():
    rows = blocks.float_rows("core_float: 600.25 1 0.25\nthr_hi_mv = 198\ncore_float: -199.4 -1 -0.1\n")
    assert rows == [(pytest.approx(0.60025), 1, 0.25), (pytest.approx(-0.1994), -1, -0.1)]


def test_boundary_file_of_a_run_is_read():
    with open(os.path.join(CASES, "core_good.log")) as log:
        rows = blocks.float_rows(log.read())
    assert len(rows) == 7
    assert {digit for _, digit, _ in rows} == {-1, 0, 1}


@pytest.mark.parametrize("line", ["core_float: 600.25 1", "core_float: 600.25 one 0.2",
                                  "core_float: 600.25 2 0.2", "core_float: nan 0 0.2"])
def test_garbled_boundary_line_fails(line):
    with pytest.raises(blocks.BenchError):
        blocks.float_rows(line)


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def test_threshold_offsets_keep_their_signs():
    # the upper threshold 1.6 mV inside +200 mV and the lower 1.3 mV inside -200 mV
    found = figures()
    assert found["cmp_hi_offset_mv"] == pytest.approx(-1.6, abs=1e-9)
    assert found["cmp_lo_offset_mv"] == pytest.approx(1.3, abs=1e-9)


def test_delays_from_their_edges():
    found = figures()
    assert found["dac_delay_ns"] == pytest.approx(20.6, abs=1e-9)
    assert found["cmp_delay_ns"] == pytest.approx(1.15 + 2.36, abs=1e-9)


def test_swing_is_nearer_edge_in_both_orders():
    assert figures(stage={"swing_pos_v": 1.51, "swing_neg_v": -1.49})["swing_v"] == pytest.approx(1.49)
    assert figures(stage={"swing_pos_v": 1.47, "swing_neg_v": -1.52})["swing_v"] == pytest.approx(1.47)


def test_swing_edges_on_wrong_sides_fail():
    with pytest.raises(blocks.BenchError):
        figures(stage={"swing_pos_v": -1.5, "swing_neg_v": 1.5})


def test_swapped_thresholds_fail():
    with pytest.raises(blocks.BenchError):
        figures(core={"thr_hi_mv": -198.7, "thr_lo_mv": 198.4})


@pytest.mark.parametrize("name", ["thr_hi_mv", "t_s7_ns", "t_stb_ns", "delay_ns"])
def test_missing_core_figure_fails(name):
    core = core_figures()
    del core[name]
    with pytest.raises(blocks.BenchError):
        blocks.model_figures(stage_figures(), caps_figures(), core, plane_rows(0.03, 0.66, -0.2), 27.0)


def test_zero_delay_or_missing_swing_fails():
    with pytest.raises(blocks.BenchError):
        figures(core={"delay_ns": 0.0})
    stage = stage_figures()
    del stage["swing_neg_v"]
    with pytest.raises(blocks.BenchError):
        blocks.model_figures(stage, caps_figures(), core_figures(), plane_rows(0.03, 0.66, -0.2), 27.0)


def test_pair_ratio_from_its_own_plates():
    found = figures()
    assert found["c_ratio_a"] == pytest.approx((202.0 / 200.0 + 1.0) / 2)
    assert found["c_ratio_b"] == pytest.approx(1.0)


def test_every_parameter_is_passed_to_the_model():
    given = dict(argument[1:].split("=") for argument in blocks.plusargs(figures(), 430.0))
    assert float(given["cmp_hi_offset_mv"]) == pytest.approx(-1.6)
    assert float(given["cmp_lo_offset_mv"]) == pytest.approx(1.3)
    assert float(given["dac_delay_ns"]) == pytest.approx(20.6)
    assert float(given["swing_v"]) == pytest.approx(1.49)
    assert float(given["float_mv"]) == pytest.approx(0.03)
    assert float(given["float_mv_per_v"]) == pytest.approx(0.66)
    assert float(given["float_digit_mv"]) == pytest.approx(-0.2)
    assert float(given["noise_rms_mv"]) == pytest.approx(0.43)


# ----------------------------------------------------------------------------
# Floating-input term in the model
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *blocks.MODEL_SOURCES], cwd=blocks.ROOT, check=True)
    return image


def convert(image, folder, level, *arguments):
    levels = folder / "levels"
    codes = folder / "codes"
    levels.write_text("".join(f"{value}\n" for value in [0.0] * 4 + [level] * 3))
    subprocess.run(["vvp", "-n", str(image), f"+levels={levels}", f"+codes={codes}", "+noise_rms_mv=0",
                    *arguments], cwd=folder, check=True, capture_output=True)
    return [int(line.split()[1]) for line in codes.read_text().split("\n") if line.strip()][-1]


def test_float_offset_known_answer(model_image, tmp_path):
    # 20 mV on Cpi adds 20 * (1 / 0.31 - 2) = 24.5 mV to every residue from r2
    # on, 24.5 * (1/4 + 1/8 + 1/16 + 1/32 + 1/64) = 11.9 mV or 1.9 LSB at the input
    assert convert(model_image, tmp_path, 0.0) == 128
    assert convert(model_image, tmp_path, 0.0, "+float_mv=20") == 130
    assert convert(model_image, tmp_path, 0.0, "+float_mv=-20") == 126
    assert convert(model_image, tmp_path, 0.0, "+float_mv=40") == 132


def test_float_level_and_digit_terms_follow_the_input_sign(model_image, tmp_path):
    # at 0 V every residue and digit is 0, so neither term acts
    assert convert(model_image, tmp_path, 0.0, "+float_mv_per_v=200", "+float_digit_mv=50") == 128

    # at +-0.55 V the residues and digits change sign with the input, and so
    # does the code shift of each term
    for level, nominal in ((0.55, 216), (-0.55, 40)):
        sign = 1 if level > 0 else -1
        assert convert(model_image, tmp_path, level) == nominal
        assert convert(model_image, tmp_path, level, "+float_mv_per_v=200") == nominal + 2 * sign
        assert convert(model_image, tmp_path, level, "+float_mv_per_v=-200") == nominal - 2 * sign
        assert convert(model_image, tmp_path, level, "+float_digit_mv=50") == nominal + 2 * sign
        assert convert(model_image, tmp_path, level, "+float_digit_mv=-50") == nominal - 2 * sign
