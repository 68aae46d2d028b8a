"""Offset calibration of the transistor front end"""

import os
import re
import sys
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "calibration.sp"
LOADS = ROOT / "build" / "sar_logic_loads.spice"
MAGNITUDE_BITS = 6
SEARCH_STEPS = MAGNITUDE_BITS + 1
BISECTION_STEPS = 10
# The bisection spans +-16 mV at the input. A trip within 0.1 mV of either end lies outside it.
SEARCH_SPAN = 0.016
EDGE = 1e-4
DEFAULT_SOURCE = "1k"

STEP_LINE = re.compile(r"^calibration step (\d+): sign (\S+) magnitude (\S+) comp (\S+)\s*$")
CODE_LINE = re.compile(r"^calibration code: sign (\S+) magnitude (\S+)\s*$")
BISECTION_LINE = re.compile(r"^bisection step (\d+): trial (\S+) V gives comp (\S+)\s*$")
TRIP_LINE = re.compile(r"^trip between (\S+) V and (\S+) V, vref (\S+) V\s*$")
SOURCE_VALUE = re.compile(r"^\d+(\.\d+)?(e[+-]?\d+)?(k|meg)?$", re.I)


class CalibrationError(ValueError):
    """A run whose log is missing, garbled or inconsistent with the search."""


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise CalibrationError(f"{what} '{text}' is not a number") from None


def whole(text, what, allowed):
    value = number(text, what)
    if value != round(value) or int(value) not in allowed:
        raise CalibrationError(f"{what} {text} is not one of {min(allowed)} to {max(allowed)}")
    return int(value)


def next_trial(step, sign, magnitude):
    """Magnitude tried at a search step: zero first, then the kept bits with the next bit set."""
    if step == 0:
        return 0
    return magnitude + (1 << (MAGNITUDE_BITS - step))


def search(decisions):
    """(sign, magnitude) that the controller's rule reaches from the decisions of the seven steps.

    comp = 1 at trim zero means the trim must raise top_replica (sign 0), and a magnitude bit is
    kept when comp differs from the sign.
    """
    if len(decisions) != SEARCH_STEPS:
        raise CalibrationError(f"{len(decisions)} decisions, and the search takes {SEARCH_STEPS}")
    return partial_search(decisions)


def read_search(text):
    """Decisions of the search, each step checked against the code the rule had reached."""
    steps = [STEP_LINE.match(line.strip()) for line in text.splitlines()]
    steps = [match for match in steps if match]
    if len(steps) != SEARCH_STEPS:
        raise CalibrationError(f"the log holds {len(steps)} calibration steps, and the search takes {SEARCH_STEPS}")
    decisions = []
    for expected_step, match in enumerate(steps):
        step = whole(match.group(1), "step", range(SEARCH_STEPS))
        if step != expected_step:
            raise CalibrationError(f"calibration step {step} came where step {expected_step} was due")
        sign = whole(match.group(2), f"the sign of step {step}", (0, 1))
        trial = whole(match.group(3), f"the magnitude of step {step}", range(1 << MAGNITUDE_BITS))
        comp = whole(match.group(4), f"comp of step {step}", (0, 1))
        reached_sign, reached = partial_search(decisions)
        if step > 0 and sign != reached_sign:
            raise CalibrationError(f"step {step} ran with sign {sign}, and the decisions before it give {reached_sign}")
        if trial != next_trial(step, reached_sign, reached):
            raise CalibrationError(f"step {step} tried magnitude {trial}, and the rule tries "
                                   f"{next_trial(step, reached_sign, reached)}")
        decisions.append(comp)
    return decisions


def partial_search(decisions):
    """(sign, magnitude) reached after the given first decisions."""
    sign, magnitude = 0, 0
    for step, comp in enumerate(decisions):
        if step == 0:
            sign = 1 - comp
        elif comp != sign:
            magnitude = next_trial(step, sign, magnitude)
    return sign, magnitude


def read_code(text):
    matches = [CODE_LINE.match(line.strip()) for line in text.splitlines()]
    matches = [match for match in matches if match]
    if len(matches) != 1:
        raise CalibrationError(f"the log holds {len(matches)} calibration codes, and one was expected")
    sign = whole(matches[0].group(1), "the code's sign", (0, 1))
    magnitude = whole(matches[0].group(2), "the code's magnitude", range(1 << MAGNITUDE_BITS))
    return sign, magnitude


def read_trip(text):
    """(low, high, vref) of the bisection, in V, checked against its own steps."""
    steps = [BISECTION_LINE.match(line.strip()) for line in text.splitlines()]
    steps = [match for match in steps if match]
    if len(steps) != BISECTION_STEPS:
        raise CalibrationError(f"the log holds {len(steps)} bisection steps, and {BISECTION_STEPS} were expected")
    low, high = -SEARCH_SPAN, SEARCH_SPAN
    for expected_step, match in enumerate(steps):
        step = whole(match.group(1), "bisection step", range(BISECTION_STEPS))
        if step != expected_step:
            raise CalibrationError(f"bisection step {step} came where step {expected_step} was due")
        trial = number(match.group(2), f"the trial of bisection step {step}")
        if abs(trial - (low + high) / 2) > 1e-9:
            raise CalibrationError(f"bisection step {step} tried {trial} V, off the middle of {low} V and {high} V")
        # comp is high while the input lies below the trip
        if whole(match.group(3), f"comp of bisection step {step}", (0, 1)):
            low = trial
        else:
            high = trial
    trips = [TRIP_LINE.match(line.strip()) for line in text.splitlines()]
    trips = [match for match in trips if match]
    if len(trips) != 1:
        raise CalibrationError(f"the log holds {len(trips)} trip lines, and one was expected")
    printed = [number(trips[0].group(index), "the trip line") for index in (1, 2, 3)]
    if abs(printed[0] - low) > 1e-9 or abs(printed[1] - high) > 1e-9:
        raise CalibrationError(f"the trip line gives {printed[0]} V to {printed[1]} V, and the steps {low} V to {high} V")
    if printed[2] <= 0:
        raise CalibrationError(f"vref read back as {printed[2]} V")
    if low < -SEARCH_SPAN + EDGE or high > SEARCH_SPAN - EDGE:
        raise CalibrationError(f"the trimmed trip lies outside the +-{SEARCH_SPAN * 1e3:.0f} mV bisection")
    return low, high, printed[2]


def evaluate(text):
    """Figures of one run: the signed trim code and the trimmed offset at the input in LSB."""
    decisions = read_search(text)
    sign, magnitude = search(decisions)
    if (sign, magnitude) != read_code(text):
        raise CalibrationError(f"the run converted with code {read_code(text)}, and its decisions give {(sign, magnitude)}")
    low, high, vref = read_trip(text)

    # The trial grounds every plate, so an input trip at x reads as an offset of -x, the sign
    # that front_end_offset gives.
    offset = -(low + high) / 2 / (vref / 256)
    signed_code = -magnitude if sign else magnitude
    return {"calibration_code": signed_code, "calibration_sign": sign, "calibrated_offset_signed_lsb": offset,
            "calibrated_offset_lsb": abs(offset)}


def source_impedance():
    """The column's source impedance, from the row's 'at' or the specification's 1 kohm."""
    value = os.environ.get("SIGNOFF_SOURCE", DEFAULT_SOURCE).strip()
    if not SOURCE_VALUE.match(value):
        raise CalibrationError(f"source impedance '{value}' is not a resistance such as 100 or 1.2k")
    return value


def deck(header, netlist, source):
    """The calibration deck with the corner's models, the cells and the source impedance."""
    for path in (header, netlist, DECK, LOADS):
        if not Path(path).is_file():
            raise CalibrationError(f"{path} is missing")
    title, _, body = DECK.read_text().partition("\n")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{LOADS}"',
                      f".param source={source}", body])


def main():
    try:
        folder, header, netlist = spice.environment()
        source = source_impedance()
        print(f"calibrating behind {source} ohm", flush=True)
        text = spice.run(deck(header, netlist, source), folder, "calibration")
        figures = evaluate(text)
    except (spice.SpiceError, CalibrationError, OSError) as problem:
        print(f"error: {problem}")
        return 1
    print(f"calibration_sign = {figures['calibration_sign']}")
    print(f"calibration_code = {figures['calibration_code']}")
    print(f"calibrated_offset_signed_lsb = {figures['calibrated_offset_signed_lsb']:.6g}")
    print(f"calibrated_offset_lsb = {figures['calibrated_offset_lsb']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
