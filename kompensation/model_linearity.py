"""DNL, INL and SNDR of one mismatch draw on the real-number model"""

import json
import math
import os
import sys
import time

import numpy as np

from . import block_parameters, linearity, model, spice

BOLTZMANN = 1.380649e-23
BITS = 8
CODES = 2**BITS
LEAST_HITS = 64
# The code-density ramp runs from 2 LSB below zero to 2 LSB above full scale, so both end codes
# collect overdrive.
OVERDRIVE_LSB = 2
SINE_SAMPLES = 4096
SINE_SHARE = 1021 / 4096
SINE_MARGIN_LSB = 2
# Calibration runs at the centre of code 128, a still input at mid-scale
CALIBRATION_CODE = 128


def noise_lsb(parameters):
    """Estimated noise of one decision, referred to the input in LSB, and its parts in V rms.

    The comparator's part is an estimate from .noise, and both plates' kT/C parts are estimates too.
    """
    kelvin = parameters["temp"] + 273.15
    top = math.sqrt(BOLTZMANN * kelvin / parameters["ctop"])
    replica = math.sqrt(BOLTZMANN * kelvin / parameters["creplica"])
    comparator = parameters["noise"]
    lsb = block_parameters.lsb_at_comparator(parameters)
    total = math.sqrt(top**2 + replica**2 + comparator**2)
    return total / lsb, {"top_ktc": top, "replica_ktc": replica, "comparator": comparator, "lsb_at_comparator": lsb}


def hits_per_code(sigma_lsb):
    """Conversions a code: 64, and more in proportion where the noise exceeds 0.1 LSB rms.

    The spread of a transition level found by code density grows as sigma / hits, so the hits
    grow with sigma to hold the estimator error of the worst DNL near 0.2 LSB.
    """
    return max(LEAST_HITS, math.ceil(LEAST_HITS * sigma_lsb / 0.1))


def ramp(vref, hits):
    """A slow ramp that overdrives both ends, hits conversions a code, offset by half a step."""
    lsb = vref / CODES
    count = (CODES + 2 * OVERDRIVE_LSB) * hits
    return -OVERDRIVE_LSB * lsb + (np.arange(count) + 0.5) * lsb / hits


def sine(vref, samples):
    """A coherent sine of an odd number of cycles, 2 LSB inside both ends."""
    cycles = int(round(samples * SINE_SHARE)) | 1
    lsb = vref / CODES
    amplitude = vref / 2 - SINE_MARGIN_LSB * lsb
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.3
    return vref / 2 + amplitude * np.sin(phase), cycles


def still_input(vref):
    """The still input that calibration runs at, in V."""
    return (CALIBRATION_CODE + 0.5) * vref / CODES


def calibrated_offset(image, path, parameters, seed, name="calibration", noise=True):
    """Trim that the controller finds on the model, and B7's offset at the input after it.

    The offset is the trip referred to zero input. B7's switch error grows with the input (slope7)
    while a release with the plates on the input does not show that part, so it stays after
    calibration as a gain error of the transfer curve, which no offset trim removes.
    """
    still = still_input(parameters["vref"])
    trim, _ = model.calibrate(image, path, [still], seed, noise, name)
    return trim, model.offset_at_input_lsb(parameters, trim, 0.0)


def main():
    folder, header, netlist = spice.environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    samples = int(os.environ.get("MODEL_SINE_SAMPLES") or SINE_SAMPLES)
    started = time.perf_counter()
    try:
        # Characterise this draw's blocks
        print(f"characterising the blocks of draw {seed} at {os.environ.get('SIGNOFF_CORNER', '?')}")
        parameters = block_parameters.characterise(folder, header, netlist)
        characterised = time.perf_counter()
        print(f"characterisation took {characterised - started:.1f} s")

        # Size the ramp from the estimated noise
        sigma, parts = noise_lsb(parameters)
        hits = hits_per_code(sigma)
        print(f"estimated noise of a decision (kT/C of both plates and comparator .noise): {sigma:.3f} LSB rms "
              f"(top {parts['top_ktc'] * 1e6:.0f} uV, replica {parts['replica_ktc'] * 1e6:.0f} uV, "
              f"comparator {parts['comparator'] * 1e6:.0f} uV), so {hits} conversions a code")

        # Run the ramp and the sine on the model
        image = model.compile_model(folder)
        vref = parameters["vref"]
        ramp_codes = model.convert(image, folder / "parameters.txt", ramp(vref, hits), 2 * seed + 1, True, "ramp")
        dnl, inl = linearity.code_density(ramp_codes, BITS)
        volts, cycles = sine(vref, samples)
        sine_codes = model.convert(image, folder / "parameters.txt", volts, 2 * seed + 2, True, "sine")
        sndr = linearity.sndr(sine_codes, cycles, BITS)

        # Calibrate once from reset and refer the trip to the input
        print(f"calibrating on a still input at the centre of code {CALIBRATION_CODE}, noise on")
        trim, calibrated = calibrated_offset(image, folder / "parameters.txt", parameters, 2 * seed + 3)
        untrimmed = model.offset_at_input_lsb(parameters, 0, 0.0)
        at_still = model.offset_at_input_lsb(parameters, trim, still_input(vref))
    except (spice.SpiceError, block_parameters.ParameterError, model.ModelError, KeyError, ValueError) as problem:
        print(f"error: {problem}")
        return 1
    elapsed = time.perf_counter() - started

    # Keep the curves for the datasheet
    worst_dnl, worst_inl = linearity.worst(dnl), linearity.worst(inl)
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": seed, "hits_per_code": hits,
              "noise_lsb": sigma, "noise_parts": parts, "parameters": parameters,
              "dnl": dnl.tolist(), "inl": inl.tolist(), "worst_dnl": worst_dnl, "worst_inl": worst_inl,
              "sndr_db": sndr, "sine_samples": samples, "sine_cycles": cycles,
              "trim": trim, "calibrated_offset_lsb": calibrated, "untrimmed_offset_lsb": untrimmed,
              "calibrated_trip_at_still_input_lsb": at_still,
              "characterisation_s": characterised - started, "draw_s": elapsed}
    (folder / "linearity.json").write_text(json.dumps(record))
    np.save(folder / "sine_codes.npy", sine_codes)

    print(f"worst DNL {worst_dnl:+.3f} LSB at the transition into code {int(np.argmax(np.abs(dnl))) + 1}")
    print(f"worst INL {worst_inl:+.3f} LSB at transition {int(np.argmax(np.abs(inl))) + 1}")
    print(f"SNDR over {samples} samples, {cycles} cycles")
    print(f"trim {trim:+d}: B7 offset at the input {untrimmed:+.4f} LSB untrimmed, {calibrated:+.4f} LSB calibrated, "
          f"B7 trip at the still input {at_still:+.4f} LSB calibrated")
    print(f"draw took {elapsed:.1f} s")
    print(f"dnl_lsb = {abs(worst_dnl):.4f}")
    print(f"inl_lsb = {abs(worst_inl):.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"calibrated_offset_lsb = {abs(calibrated):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
