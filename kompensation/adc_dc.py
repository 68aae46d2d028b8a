"""Whole-converter DC bench on transistors and on the model"""

import os
import sys
import time
from pathlib import Path

import numpy as np

from . import block_parameters, codes, model, raw, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "adc_dc.sp"
NETLIST_INCLUDE = ".include ../netlist/sar_adc.spice"

DATA = [f"v(d{bit})" for bit in range(7, -1, -1)]
SOURCES = [("v(vdd)", "i(vdd)"), ("v(vref_source)", "i(vref)"), ("v(vcm_source)", "i(vcm)"),
           ("v(clk_source)", "i(vclk)"), ("v(rst_source)", "i(vrst)"), ("v(calibrate_source)", "i(vcalibrate)")]
TRIM = [f"v(xadc.trim{bit})" for bit in range(6, -1, -1)]
PLATES = ("v(xadc.top)", "v(xadc.top_replica)")
STROBE = "v(xadc.strobe)"
CONVERSIONS = 12
CYCLES = 10
TRIALS = 8
# The input is read in the middle of S1, eight and a half cycles before ready rises.
SAMPLE_CYCLES = 8.5
# The plates are read this long before the strobe falls, as the block-parameter deck reads them.
READ_AHEAD = 0.25e-9
# Strobes whose residue is within this many LSB of the input decide the code.
NEAR_LSB = 4


def transistor_deck(header, netlist, calibrate=False):
    """The adc_dc deck with the corner's header, cells and mode in front of it."""
    lines = DECK.read_text().splitlines()
    if NETLIST_INCLUDE not in lines:
        raise spice.SpiceError(f"{DECK.name} no longer holds the line '{NETLIST_INCLUDE}'")
    body = [f".include {ROOT / 'netlist' / 'sar_adc.spice'}" if line == NETLIST_INCLUDE else line for line in lines[1:]]
    mode = f".param calibrate={int(calibrate)}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", mode, *body, ""])


def calibrate_mode():
    """True where the run asks for the calibrated mode (parameter calibrate = 1), False by default."""
    value = os.environ.get("SIGNOFF_CALIBRATE", "0").strip()
    try:
        level = float(value)
    except ValueError:
        level = None
    if level not in (0.0, 1.0):
        raise ValueError(f"the parameter calibrate is {value!r}, and 0 or 1 was expected")
    return level == 1.0


def trim_code(plot, vdd):
    """The signed trim code that the controller holds at the end of the run."""
    levels = []
    for name in TRIM:
        level = float(plot[name][-1])
        if min(abs(level), abs(level - vdd)) > 0.1 * vdd:
            raise codes.WaveformError(f"{name} ends at {level:.3f} V, neither low nor high")
        levels.append(int(level > vdd / 2))
    magnitude = int("".join(str(level) for level in levels[1:]), 2)
    return -magnitude if levels[0] else magnitude


def evaluate(plot, vdd, vref):
    """(rows of input volts, code and ideal code; largest code error; power in uW; power of each source in uW)."""
    found = conversions(plot, vdd)
    period = (found[-1].start - found[0].start) / (CYCLES * CONVERSIONS)
    rows = []
    for conversion in found[1:]:
        volts = float(np.interp(conversion.start - SAMPLE_CYCLES * period, plot["time"], plot["v(vin_source)"]))
        rows.append((volts, conversion.code, codes.ideal_code(volts, vref)))
    error = codes.worst_error([row[1] for row in rows], [row[2] for row in rows])
    power = codes.average_power(plot, SOURCES, found[0].start, found[-1].start)
    shares = {volts[2:-1]: 1e6 * codes.average_power(plot, [(volts, amps)], found[0].start, found[-1].start)
              for volts, amps in SOURCES}
    return rows, error, power * 1e6, shares


def conversions(plot, vdd):
    """The warm-up conversion and the twelve measured ones."""
    found = codes.read_codes(plot, DATA, "v(ready)", vdd)
    if len(found) != CONVERSIONS + 1:
        raise codes.WaveformError(f"{len(found)} conversions finished, and {CONVERSIONS + 1} were expected")
    return found


def plates_at_strobes(plot, vdd):
    """v(top) - v(top_replica) just before each strobe of the twelve measured conversions, in V.

    One row a conversion, B7 to B0. Each conversion must hold exactly eight strobes between the
    ready pulse before it and its own.
    """
    found = conversions(plot, vdd)
    time_axis = plot["time"]
    falls = codes.crossings(time_axis, plot[STROBE], vdd / 2, False)
    plate = plot[PLATES[0]] - plot[PLATES[1]]
    if not np.all(np.isfinite(plate)):
        raise codes.WaveformError("the plates hold values that are NaN or infinite")
    rows = []
    for before, conversion in zip(found[:-1], found[1:]):
        inside = falls[(falls > before.start) & (falls < conversion.start)]
        if len(inside) != TRIALS:
            raise codes.WaveformError(f"{len(inside)} strobes in the conversion that ends at "
                                      f"{conversion.start * 1e9:.1f} ns, and {TRIALS} were expected")
        rows.append(np.interp(inside - READ_AHEAD, time_axis, plate))
    return np.array(rows)


def largest_difference(first, second):
    """The difference first - second of largest size, sign kept."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.shape != second.shape or not first.size:
        raise ValueError(f"{first.shape} values against {second.shape}")
    difference = (first - second).ravel()
    if not np.all(np.isfinite(difference)):
        raise ValueError("the values to compare are not finite")
    return float(difference[np.argmax(np.abs(difference))])


def agreement(transistor_codes, model_codes, plates, modelled, lsb):
    """Sizes of the largest differences, in LSB at the input: codes, every strobe, and the strobes
    whose modelled residue is within NEAR_LSB."""
    code_difference = largest_difference(transistor_codes, model_codes)
    strobe_difference = largest_difference(plates, modelled) / lsb
    near = np.abs(np.asarray(modelled, float)) <= NEAR_LSB * lsb
    if not np.any(near):
        raise ValueError(f"no strobe has a residue within {NEAR_LSB} LSB")
    near_difference = largest_difference(np.asarray(plates, float)[near], np.asarray(modelled, float)[near]) / lsb
    return abs(code_difference), abs(strobe_difference), abs(near_difference)


def main():
    folder, header, netlist = spice.environment()
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    try:
        # Convert on transistors
        calibrate = calibrate_mode()
        mode = "calibrated after the reset release" if calibrate else "untrimmed"
        print(f"running the twelve DC inputs on the converter, extracted core, {mode}", flush=True)
        start = time.perf_counter()
        spice.run(transistor_deck(header, netlist, calibrate), folder, "adc_dc")
        plot = raw.read_one(folder / "adc_dc.raw")
        rows, error, power, shares = evaluate(plot, vdd, vref)
        plates = plates_at_strobes(plot, vdd)
        trim = trim_code(plot, vdd)
        print(f"transistor run took {time.perf_counter() - start:.0f} s", flush=True)
        if not calibrate and trim != 0:
            raise codes.WaveformError(f"the trim ends at code {trim} with calibrate at 0")

        # Characterise the blocks at the same corner
        print("characterising the blocks for the model", flush=True)
        start = time.perf_counter()
        parameters = block_parameters.characterise(folder, header, netlist)
        print(f"characterisation took {time.perf_counter() - start:.1f} s", flush=True)

        # Convert the same inputs on the model, noise off as in the transient
        # A calibrated model run calibrates on the first input, where the transient holds 0.5 LSB,
        # so the two trims can differ by the release's slope over that span.
        print(f"running the same inputs on the model, noise off, {mode}", flush=True)
        image = model.compile_model(folder)
        volts = np.array([row[0] for row in rows])
        (found, modelled), output = model.run(image, folder / "parameters.txt", volts, 1, False, "agreement",
                                              strobes=True, calibrate=calibrate)
        model_trim = model.read_trim(output) if calibrate else 0
    except (spice.SpiceError, raw.RawFileError, codes.WaveformError, block_parameters.ParameterError,
            model.ModelError, KeyError, ValueError) as problem:
        print(f"error: {problem}")
        return 1

    # Compare codes and strobes
    lsb = block_parameters.lsb_at_comparator(parameters)
    code_difference, strobe_difference, near_difference = agreement([row[1] for row in rows], found, plates,
                                                                    modelled, lsb)

    print("| Conversion | Input (mV) | Code | Ideal | Model | Largest strobe difference (LSB) |")
    print("|---|---|---|---|---|---|")
    for number, ((volts_in, code, ideal), modelled_code) in enumerate(zip(rows, found), start=1):
        worst = largest_difference(plates[number - 1], modelled[number - 1]) / lsb
        print(f"| {number} | {volts_in * 1e3:.3f} | {code} | {ideal} | {modelled_code} | {worst:+.4f} |")
    print("| Trial | Largest strobe difference (LSB) |")
    print("|---|---|")
    for trial in range(TRIALS):
        worst = largest_difference(plates[:, trial], modelled[:, trial]) / lsb
        print(f"| B{TRIALS - 1 - trial} | {worst:+.4f} |")
    print("| Source | Power (uW) |")
    print("|---|---|")
    for source, share in shares.items():
        print(f"| {source} | {share:.3f} |")
    print(f"trim_code = {trim}")
    print(f"model_trim_code = {model_trim}")
    print(f"code_error_lsb = {error}")
    print(f"power_uw = {power:.3f}")
    print(f"code_difference_lsb = {code_difference:.0f}")
    print(f"strobe_difference_lsb = {strobe_difference:.4f}")
    print(f"strobe_difference_near_lsb = {near_difference:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
