"""DNL, INL and spectra of a converter's codes"""

import numpy as np


def code_density(codes, bits=8):
    """DNL and INL, in LSB, of codes from a ramp that overdrives both ends.

    The end codes collect the overdrive, so they are left out.
    """
    codes = np.asarray(codes, int)
    if codes.size == 0 or codes.min() < 0 or codes.max() > 2**bits - 1:
        raise ValueError("codes are empty or outside the code range")
    hits = np.bincount(codes, minlength=2**bits)[1:-1].astype(float)
    if hits.sum() == 0:
        raise ValueError("no code between the two end codes")
    dnl = hits / hits.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    return dnl, inl


def transitions(levels, vref, bits=8):
    """DNL and INL, in LSB, from the 2^bits - 1 transition voltages, with an end-point fit."""
    levels = np.asarray(levels, float)
    if levels.size != 2**bits - 1 or np.any(np.diff(levels) < 0):
        raise ValueError(f"{levels.size} transition levels, not {2**bits - 1} in rising order")
    widths = np.diff(levels)
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    dnl = widths / step - 1
    inl = (levels - levels[0]) / step - np.arange(levels.size)
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


def sndr(codes, cycles):
    """SNDR in dB of a coherently sampled sine that spans cycles periods of the record."""
    codes = np.asarray(codes, float)
    if codes.size < 8 or not 0 < cycles < codes.size // 2:
        raise ValueError(f"{cycles} cycles do not fit a record of {codes.size} samples")
    if np.gcd(int(cycles), codes.size) != 1:
        raise ValueError(f"{cycles} cycles and {codes.size} samples share a factor, so codes repeat")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ValueError("no noise or distortion at all: the record cannot be a converter's")
    return float(10 * np.log10(signal / rest))
