"""Output codes from a converter's waveforms"""

import dataclasses

import numpy as np


class WaveformError(ValueError):
    """A waveform from which no trustworthy code can be read."""


@dataclasses.dataclass
class Conversion:
    start: float
    end: float
    code: int


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation."""
    above = values > level
    steps = np.flatnonzero(above[1:] != above[:-1]) if len(values) > 1 else np.array([], int)
    steps = steps[above[steps + 1] == rising]
    fraction = (level - values[steps]) / (values[steps + 1] - values[steps])
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def read_codes(plot, data, ready, vdd, checks=(0.2, 0.4, 0.6, 0.8)):
    """One Conversion for each ready pulse. data lists the output bits, most significant first.

    Each bit is read at several points inside the pulse, and must be at a clean logic level and
    the same at each of them.
    """
    time = plot["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError("the time axis is too short or not increasing")
    flag = plot[ready]
    rises = crossings(time, flag, vdd / 2, True)
    falls = crossings(time, flag, vdd / 2, False)
    found = []
    for start in rises:
        later = falls[falls > start]
        if not len(later):
            raise WaveformError(f"the ready pulse at {start * 1e9:.2f} ns never ends: the waveform is cut short")
        end = later[0]
        readings = []
        for share in checks:
            moment = start + share * (end - start)
            bits = [float(np.interp(moment, time, plot[name])) for name in data]
            if any(0.2 * vdd < level < 0.8 * vdd for level in bits):
                raise WaveformError(f"a data bit is between logic levels at {moment * 1e9:.2f} ns")
            readings.append(sum(int(level > vdd / 2) << (len(data) - 1 - place) for place, level in enumerate(bits)))
        if len(set(readings)) != 1:
            raise WaveformError(f"data change while ready is high at {start * 1e9:.2f} ns (read {readings})")
        found.append(Conversion(float(start), float(end), readings[0]))
    return found


def ideal_code(volts, vref, bits=8):
    """floor(2^bits v / vref), clamped to the code range."""
    return int(np.clip(np.floor(2**bits * volts / vref), 0, 2**bits - 1))


def worst_error(codes, ideal):
    """Largest distance between codes and their ideal codes, in LSB."""
    if len(codes) != len(ideal) or not len(codes):
        raise ValueError(f"{len(codes)} codes against {len(ideal)} ideal codes")
    return max(abs(int(code) - int(want)) for code, want in zip(codes, ideal))


def average_power(plot, sources, start, end):
    """Mean power delivered by (voltage vector, current vector) pairs between start and end, in W."""
    time = plot["time"]
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"the power window {start * 1e9:.1f} to {end * 1e9:.1f} ns is outside the run")
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    total = 0.0
    for volts, amps in sources:
        power = -np.interp(grid, time, plot[volts]) * np.interp(grid, time, plot[amps])
        total += np.trapezoid(power, grid)
    return total / (end - start)
