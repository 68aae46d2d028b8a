"""Codes and power of the adc_dc bench"""

import os
import sys
from pathlib import Path

import numpy as np

from . import codes, raw

DATA = [f"v(d{bit})" for bit in range(7, -1, -1)]
SOURCES = [("v(vdd)", "i(vdd)"), ("v(vref_source)", "i(vref)"), ("v(vcm_source)", "i(vcm)"),
           ("v(clk_source)", "i(vclk)"), ("v(rst_source)", "i(vrst)")]
CONVERSIONS = 12
CYCLES = 10
# The input is read in the middle of S1, eight and a half cycles before ready rises.
SAMPLE_CYCLES = 8.5


def evaluate(plot, vdd, vref):
    """(rows of input volts, code and ideal code; largest code error; power in uW; power of each source in uW)."""
    found = codes.read_codes(plot, DATA, "v(ready)", vdd)
    if len(found) != CONVERSIONS + 1:
        raise codes.WaveformError(f"{len(found)} conversions finished, and {CONVERSIONS + 1} were expected")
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vref = float(os.environ.get("SIGNOFF_VDD", "1.8")), float(os.environ.get("SIGNOFF_VREF", "0.8"))
    print(f"reading {folder / 'adc_dc.raw'}")
    try:
        rows, error, power, shares = evaluate(raw.read_one(folder / "adc_dc.raw"), vdd, vref)
    except (raw.RawFileError, codes.WaveformError, KeyError) as problem:
        print(f"error: {problem}")
        return 1
    print("| Conversion | Input (mV) | Code | Ideal |")
    print("|---|---|---|---|")
    for number, (volts, code, ideal) in enumerate(rows, start=1):
        print(f"| {number} | {volts * 1e3:.3f} | {code} | {ideal} |")
    print(f"code_error_lsb = {error}")
    print(f"power_uw = {power:.3f}")
    print("| Source | Power (uW) |")
    print("|---|---|")
    for source, share in shares.items():
        print(f"| {source} | {share:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
