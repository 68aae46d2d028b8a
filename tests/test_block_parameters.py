"""Tests of the block-parameter reading"""

import math
from pathlib import Path

import pytest

from kompensation import block_parameters, spice

CASE = Path(__file__).parent / "cases" / "block_parameters_printed.txt"

# Values behind the printed case: ideal 40 fF units, a = 0.8, alpha = 0.08, error k of
# 10 uV (k + 1), slope k of -100 uV/V (k + 1), a droop of 150 V/s, and a bend of -0.5 mV (j + 1)
# at step j of the bend pass, trim weights of 0.11 mV 2^k, and a release error of 20 uV with a slope
# of -50 uV/V.
TRIALS = range(8)


def printed():
    return CASE.read_text()


def replaced(text, name, line):
    return "\n".join(line if entry.startswith(f"{name} = ") else entry for entry in text.splitlines())


# Known answer

def test_known_answer_of_printed_lines():
    print("reading the printed case and solving the charge equation of both inputs")
    values = block_parameters.parameters(block_parameters.read_figures(printed()))
    assert list(values) == block_parameters.NAMES
    assert values["c16"] == pytest.approx(640e-15, rel=1e-12)
    assert values["alpha"] == pytest.approx(0.08, rel=1e-12)
    assert values["tap5"] == pytest.approx(0.5, rel=1e-12)
    assert values["offset"] == pytest.approx(0.5e-3, rel=1e-12)
    assert values["noise"] == pytest.approx(0.25e-3, rel=1e-12)
    assert values["droop"] == pytest.approx(150, rel=1e-12)
    for trial in TRIALS:
        assert values[f"error{trial}"] == pytest.approx(10e-6 * (trial + 1), abs=1e-12)
        assert values[f"slope{trial}"] == pytest.approx(-100e-6 * (trial + 1), abs=1e-11)
    for step in range(8):
        assert values[f"bend{step}"] == pytest.approx(-0.5e-3 * (step + 1), abs=1e-9)
    assert values["bend_delta0"] == pytest.approx(0.8 * (128 / 256 * 0.8 - 255.5 / 256 * 0.8), rel=1e-9)
    assert values["bend_delta7"] == pytest.approx(0.8 * (16 / 256 * 0.8 - 0.5 / 256 * 0.8), rel=1e-9)
    for bit in range(6):
        assert values[f"trim_weight{bit}"] == pytest.approx(0.11e-3 * 2**bit, rel=1e-9)
    assert values["release_error"] == pytest.approx(20e-6, abs=1e-12)
    assert values["release_slope"] == pytest.approx(-50e-6, abs=1e-11)


def test_swapped_release_inputs_change_the_sign_of_the_slope():
    print("swapping the two releases must turn the slope around")
    text = printed()
    low = next(line for line in text.splitlines() if line.startswith("release_low = "))
    high = next(line for line in text.splitlines() if line.startswith("release_high = "))
    text = replaced(text, "release_low", high.replace("high", "low"))
    text = replaced(text, "release_high", low.replace("low", "high"))
    values = block_parameters.parameters(block_parameters.read_figures(text))
    assert values["release_slope"] == pytest.approx(50e-6, abs=1e-11)


def test_trim_that_lowers_top_replica_fails():
    print("a trim bit that moves top_replica the wrong way must fail")
    text = replaced(printed(), "trim_weight3", "trim_weight3 = -8.8e-04")
    with pytest.raises(block_parameters.ParameterError, match="trim_weight3"):
        block_parameters.parameters(block_parameters.read_figures(text))


def test_missing_release_fails():
    print("a case without release_high must fail")
    text = "\n".join(line for line in printed().splitlines() if not line.startswith("release_high = "))
    with pytest.raises(block_parameters.ParameterError, match="release_high"):
        block_parameters.read_figures(text)


def test_bend_pass_on_one_side_fails():
    print("a bend pass whose residues all have one sign must fail")
    text = printed()
    for step in range(4, 8):
        text = replaced(text, f"bend_code_{step}", f"bend_code_{step} = 0")
    with pytest.raises(block_parameters.ParameterError, match="both signs"):
        block_parameters.parameters(block_parameters.read_figures(text))


def test_swapped_inputs_change_the_answer():
    print("swapping the low and high strobes must move every error")
    text = printed()
    for trial in TRIALS:
        low = next(line for line in text.splitlines() if line.startswith(f"diff_low_{trial} = "))
        high = next(line for line in text.splitlines() if line.startswith(f"diff_high_{trial} = "))
        text = replaced(text, f"diff_low_{trial}", high.replace("high", "low"))
        text = replaced(text, f"diff_high_{trial}", low.replace("low", "high"))
    values = block_parameters.parameters(block_parameters.read_figures(text))
    assert values["slope3"] == pytest.approx(400e-6, abs=1e-11)
    assert values["error3"] != pytest.approx(40e-6, abs=1e-6)


def test_top_step_of_ideal_array():
    print("the ideal array steps the top plate by a (v_dac - vin)")
    figures = block_parameters.read_figures(printed())
    step = block_parameters.top_step(figures, 218, 0.5)
    assert step == pytest.approx(0.8 * (218 / 256 * 0.8 - 0.5), rel=1e-12)


# Missing, repeated and garbled figures

def test_missing_figure_fails():
    print("a case without diff_high_3 must fail")
    text = "\n".join(line for line in printed().splitlines() if not line.startswith("diff_high_3 = "))
    with pytest.raises(block_parameters.ParameterError, match="diff_high_3"):
        block_parameters.read_figures(text)


@pytest.mark.parametrize("line", ["c16 = 6.4e-13,0", "c16 = ", "c16 = nan", "c16 = inf"])
def test_garbled_figure_fails(line):
    print(f"a case with '{line}' must fail")
    with pytest.raises(block_parameters.ParameterError, match="c16"):
        block_parameters.read_figures(replaced(printed(), "c16", line))


def test_repeated_figure_fails():
    print("a case that prints ctop twice must fail")
    with pytest.raises(block_parameters.ParameterError, match="ctop"):
        block_parameters.read_figures(printed() + "\nctop = 1.6e-12\n")


def test_other_draw_of_the_comparator_fails():
    print("a comparator alone with another mismatch draw must fail")
    text = replaced(printed(), "imbalance_alone", "imbalance_alone = 1.2e-3")
    with pytest.raises(block_parameters.ParameterError, match="mismatch draw"):
        block_parameters.parameters(block_parameters.read_figures(text))


def test_ngspice_error_fails():
    print("a log with a failed measure must fail")
    log = printed() + "\nError: measure  strobe  find(FIND) : out of interval\n"
    with pytest.raises(spice.SpiceError, match="out of interval"):
        spice.check_log(log)
    spice.check_log(printed())


# Parameter file

def write_case(tmp_path):
    values = block_parameters.parameters(block_parameters.read_figures(printed()))
    path = tmp_path / "parameters.txt"
    block_parameters.write(path, values, source="case")
    return path, values


def test_file_round_trip(tmp_path):
    print("writing and reading the parameter file")
    path, values = write_case(tmp_path)
    found = block_parameters.read(path)
    assert list(found) == block_parameters.NAMES
    for name in block_parameters.NAMES:
        assert math.isclose(found[name], values[name], rel_tol=1e-9, abs_tol=1e-18)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("slope4 ")], "slope4"),
    (lambda lines: lines + ["ctop 1.6e-12"], "ctop"),
    (lambda lines: lines + ["cunit 4e-14"], "cunit"),
    (lambda lines: [line.replace("noise 0.00025", "noise nan") for line in lines], "noise"),
    (lambda lines: [line.replace("c8 3.2e-13", "c8 3.2e-13 F") for line in lines], "name value"),
])
def test_bad_file_fails(tmp_path, change, message):
    print(f"a parameter file with a bad line ({message}) must fail")
    path, _ = write_case(tmp_path)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(block_parameters.ParameterError, match=message):
        block_parameters.read(path)


def test_missing_header_fails(tmp_path):
    print("a run without its header must fail before ngspice starts")
    with pytest.raises(block_parameters.ParameterError, match="missing"):
        block_parameters.characterise(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
