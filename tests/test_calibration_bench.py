"""Tests of the calibration bench's reading"""

from pathlib import Path

import pytest

from kompensation import calibration

CASE = Path(__file__).parent / "cases" / "calibration_log.txt"

# The case's search takes sign 1 at zero and keeps 16, 4 and 1, so the code is -21; its
# bisection closes on an input trip between -0.53125 and -0.5 mV, an offset of +0.165 LSB at
# vref = 0.8 V.


def log():
    return CASE.read_text()


def replaced(text, start, line):
    return "\n".join(line if entry.startswith(start) else entry for entry in text.splitlines())


def negated(text):
    """The same run with the trip mirrored to +0.5 mV and every bisection decision inverted."""
    lines = []
    for line in text.splitlines():
        if line.startswith("bisection step"):
            head, _, tail = line.partition(": trial ")
            trial, _, rest = tail.partition(" V gives comp ")
            lines.append(f"{head}: trial {-float(trial):.10g} V gives comp {1 - int(rest)}")
        elif line.startswith("trip between"):
            match = calibration.TRIP_LINE.match(line)
            lines.append(f"trip between {-float(match.group(2)):.10g} V and {-float(match.group(1)):.10g} V, vref 0.8 V")
        else:
            lines.append(line)
    return "\n".join(lines)


# Known answers

def test_known_answer_of_the_case():
    print("reading the case: code -21 and an offset of 0.165 LSB")
    figures = calibration.evaluate(log())
    assert figures["calibration_code"] == -21
    assert figures["calibration_sign"] == 1
    assert figures["calibrated_offset_signed_lsb"] == pytest.approx(0.000515625 / (0.8 / 256), rel=1e-9)
    assert figures["calibrated_offset_lsb"] == pytest.approx(0.165, abs=1e-6)


def test_negative_trip_keeps_its_sign():
    print("the mirrored trip must read -0.165 LSB signed and 0.165 LSB in magnitude")
    figures = calibration.evaluate(negated(log()))
    assert figures["calibrated_offset_signed_lsb"] == pytest.approx(-0.165, abs=1e-6)
    assert figures["calibrated_offset_lsb"] == pytest.approx(0.165, abs=1e-6)


def test_search_rule_both_signs():
    print("comp high at zero gives sign 0, and each bit is kept where comp differs from the sign")
    assert calibration.search([1, 1, 0, 0, 0, 0, 1]) == (0, 32 + 1)
    assert calibration.search([0, 0, 1, 1, 1, 1, 0]) == (1, 32 + 1)
    assert calibration.search([1, 0, 0, 0, 0, 0, 0]) == (0, 0)
    assert calibration.search([0, 1, 1, 1, 1, 1, 1]) == (1, 0)


# Runs that must fail

def test_step_off_the_rule_fails():
    print("a step that tried a magnitude the rule would not try must fail")
    text = replaced(log(), "calibration step 3:", "calibration step 3: sign 1 magnitude 40 comp 1")
    with pytest.raises(calibration.CalibrationError, match="step 3 tried magnitude 40"):
        calibration.evaluate(text)


def test_swapped_sign_fails():
    print("a search that ran on with the other sign must fail")
    text = replaced(log(), "calibration step 2:", "calibration step 2: sign 0 magnitude 16 comp 0")
    with pytest.raises(calibration.CalibrationError, match="sign 0"):
        calibration.evaluate(text)


def test_converted_code_other_than_the_search_fails():
    print("a bisection run with a code the decisions do not give must fail")
    text = replaced(log(), "calibration code:", "calibration code: sign 0 magnitude 21")
    with pytest.raises(calibration.CalibrationError, match="converted with code"):
        calibration.evaluate(text)


def test_truncated_log_fails():
    print("a log cut after bisection step 6 must fail")
    lines = log().splitlines()
    cut = next(index for index, line in enumerate(lines) if line.startswith("bisection step 7"))
    with pytest.raises(calibration.CalibrationError, match="bisection steps"):
        calibration.evaluate("\n".join(lines[:cut]))


def test_garbled_comp_fails():
    print("a comp of 0.5 must fail")
    text = replaced(log(), "calibration step 4:", "calibration step 4: sign 1 magnitude 20 comp 0.5")
    with pytest.raises(calibration.CalibrationError, match="comp of step 4"):
        calibration.evaluate(text)


def test_trip_at_the_edge_fails():
    print("a trip that never left the bottom of the bisection must fail")
    lines = []
    low, high = -0.016, 0.016
    for step in range(10):
        middle = (low + high) / 2
        lines.append(f"bisection step {step}: trial {middle:.10g} V gives comp 0")
        high = middle
    lines.append(f"trip between {low:.10g} V and {high:.10g} V, vref 0.8 V")
    head = [line for line in log().splitlines() if not line.startswith(("bisection", "trip"))]
    with pytest.raises(calibration.CalibrationError, match="outside"):
        calibration.evaluate("\n".join(head + lines))


def test_bad_source_impedance_fails(monkeypatch):
    print("a source impedance of '1 kohm' must fail, and none gives 1k")
    monkeypatch.setenv("SIGNOFF_SOURCE", "1 kohm")
    with pytest.raises(calibration.CalibrationError, match="source impedance"):
        calibration.source_impedance()
    monkeypatch.setenv("SIGNOFF_SOURCE", "390")
    assert calibration.source_impedance() == "390"
    monkeypatch.delenv("SIGNOFF_SOURCE")
    assert calibration.source_impedance() == "1k"


def test_missing_deck_input_fails(tmp_path):
    print("a run without its header must fail before ngspice starts")
    with pytest.raises(calibration.CalibrationError, match="missing"):
        calibration.deck(tmp_path / "header.spice", tmp_path / "cells.spice", "1k")
