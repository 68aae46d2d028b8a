"""DNL, INL and spectra of a converter's codes"""

import numpy as np


def checked_codes(codes, bits):
    """codes as a float array, refused if any is not finite or lies outside 0 to 2^bits - 1."""
    codes = np.asarray(codes, float)
    if codes.size == 0:
        raise ValueError("no codes")
    if not np.all(np.isfinite(codes)):
        raise ValueError(f"{np.count_nonzero(~np.isfinite(codes))} codes are NaN or infinite")
    outside = codes[(codes < 0) | (codes > 2**bits - 1)]
    if outside.size:
        raise ValueError(f"code {outside[0]:g} is outside 0 to {2**bits - 1}")
    return codes


def end_point(levels):
    """(DNL, INL) in LSB from rising transition levels, against the line through the first and last."""
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if not step > 0:
        raise ValueError("the first and last transition levels coincide")
    dnl = np.diff(levels) / step - 1
    inl = (levels - levels[0]) / step - np.arange(levels.size)
    return dnl, inl


def code_density(codes, bits=8):
    """DNL and INL, in LSB, of codes from a linear ramp that overdrives both ends.

    The transition levels are taken from the cumulative histogram and fitted as in transitions().
    DNL has 2^bits - 2 values, for codes 1 to 2^bits - 2. INL has 2^bits - 1 values, for
    transitions 1 to 2^bits - 1, and is zero at both ends.
    """
    codes = checked_codes(codes, bits)
    if np.any(codes != np.round(codes)):
        raise ValueError("codes are not whole numbers")
    hits = np.bincount(codes.astype(int), minlength=2**bits)
    inner = hits[1:-1].sum()
    if inner == 0:
        raise ValueError("no code between the two end codes")

    # Ask each end code for at least half an average code's hits, not just one. A ramp that
    # stops near the first or last transition loses part of the next code's hits to noise, and
    # that would read as DNL of code 1 or 2^bits - 2.
    least = 0.5 * inner / (2**bits - 2)
    for code in (0, 2**bits - 1):
        if hits[code] < least:
            raise ValueError(f"end code {code} holds {hits[code]} hits, fewer than {least:.1f}: "
                             "the ramp does not overdrive that end")

    # Count the samples below each transition
    levels = np.cumsum(hits)[:-1].astype(float)
    return end_point(levels)


def transitions(levels, vref, bits=8):
    """DNL and INL, in LSB, from the 2^bits - 1 transition voltages, with an end-point fit.

    DNL has 2^bits - 2 values, for codes 1 to 2^bits - 2. INL has 2^bits - 1 values, one a
    transition, and is zero at both ends. Both are in steps of the fitted line, so vref does not
    enter them.
    """
    levels = np.asarray(levels, float)
    if not np.all(np.isfinite(levels)):
        raise ValueError(f"{np.count_nonzero(~np.isfinite(levels))} transition levels are NaN or infinite")
    if levels.size != 2**bits - 1 or np.any(np.diff(levels) < 0):
        raise ValueError(f"{levels.size} transition levels, not {2**bits - 1} in rising order")
    return end_point(levels)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


def sndr(codes, cycles, bits=8):
    """SNDR in dB of a coherently sampled sine that spans cycles periods of the record.

    Every bin other than DC and the signal's own counts as noise or distortion.
    """
    codes = checked_codes(codes, bits)
    if not np.isfinite(cycles) or cycles != int(cycles):
        raise ValueError(f"{cycles} cycles is not a whole number")
    cycles = int(cycles)
    if codes.size < 8 or not 0 < cycles < codes.size // 2:
        raise ValueError(f"{cycles} cycles do not fit a record of {codes.size} samples")
    if np.gcd(cycles, codes.size) != 1:
        raise ValueError(f"{cycles} cycles and {codes.size} samples share a factor, so codes repeat")

    # Fold the spectrum to one side. The bin at half the sample rate has no mirror image, so it
    # keeps half the weight of the others.
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:] *= 2
    if codes.size % 2 == 0:
        power[-1] /= 2

    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ValueError("no noise or distortion at all: the record cannot be a converter's")
    return float(10 * np.log10(signal / rest))
