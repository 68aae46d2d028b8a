"""Codes of the model against the transistors on the adc_dc inputs"""

import os
import sys
import time
from pathlib import Path

import numpy as np

from . import adc_dc, block_parameters, codes, model, raw, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "adc_dc.sp"
NETLIST_INCLUDE = ".include ../netlist/sar_adc.spice"


def transistor_deck(header, netlist):
    """The adc_dc deck with the corner's header and cells in front of it."""
    lines = DECK.read_text().splitlines()
    if NETLIST_INCLUDE not in lines:
        raise spice.SpiceError(f"{DECK.name} no longer holds the line '{NETLIST_INCLUDE}'")
    body = [f".include {ROOT / 'netlist' / 'sar_adc.spice'}" if line == NETLIST_INCLUDE else line for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def main():
    folder, header, netlist = spice.environment()
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        # Convert on transistors
        print("running the adc_dc stimulus on the converter, extracted core")
        start = time.perf_counter()
        spice.run(transistor_deck(header, netlist), folder, "transistors")
        rows, _, _, _ = adc_dc.evaluate(raw.read_one(folder / "adc_dc.raw"), vdd, vref)
        print(f"transistor run took {time.perf_counter() - start:.0f} s")

        # Characterise the blocks at the same corner
        print("characterising the blocks for the model")
        start = time.perf_counter()
        block_parameters.characterise(folder, header, netlist)
        print(f"characterisation took {time.perf_counter() - start:.1f} s")

        # Convert the same inputs on the model, noise off as in the transient
        print("running the same inputs on the model, noise off")
        image = model.compile_model(folder)
        volts = np.array([row[0] for row in rows])
        found = model.convert(image, folder / "parameters.txt", volts, seed, noise=False, name="agreement")
    except (spice.SpiceError, raw.RawFileError, codes.WaveformError, block_parameters.ParameterError,
            model.ModelError, KeyError, ValueError) as problem:
        print(f"error: {problem}")
        return 1

    print("| Conversion | Input (mV) | Transistors | Model | Ideal |")
    print("|---|---|---|---|---|")
    for number, ((volts_in, code, ideal), modelled) in enumerate(zip(rows, found), start=1):
        print(f"| {number} | {volts_in * 1e3:.3f} | {code} | {modelled} | {ideal} |")
    difference = max(abs(int(code) - int(modelled)) for (_, code, _), modelled in zip(rows, found))
    print(f"code_difference_lsb = {difference}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
