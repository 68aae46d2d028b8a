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


def read_codes(plot, data, ready, vdd, settle=2e-9):
    """One Conversion for each ready pulse. data lists the output bits, most significant first.

    Each bit must be at a clean logic level, and the same one, at every point from settle after
    ready rises until ready falls.
    """
    time = plot["time"]
    flag = plot[ready]
    bits = np.array([plot[name] for name in data])
    for name, values in [("time", time), (ready, flag), *zip(data, bits)]:
        if not np.all(np.isfinite(values)):
            raise WaveformError(f"{name} holds {np.count_nonzero(~np.isfinite(values))} values that are NaN or infinite")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError("the time axis is too short or not increasing")
    rises = crossings(time, flag, vdd / 2, True)
    falls = crossings(time, flag, vdd / 2, False)
    weights = 1 << np.arange(len(data) - 1, -1, -1)
    found = []
    for start in rises:
        later = falls[falls > start]
        if not len(later):
            raise WaveformError(f"the ready pulse at {start * 1e9:.2f} ns never ends: the waveform is cut short")
        end = later[0]
        if end - start <= settle:
            raise WaveformError(f"the ready pulse at {start * 1e9:.2f} ns lasts only {(end - start) * 1e9:.2f} ns")

        # Start the check settle after ready rises. The bits and ready load on the same clock edge,
        # so a bit can still be finishing its edge as ready crosses half supply, and interpolation
        # over a 1 ns time step can carry that edge up to 1 ns further.
        inside = (time > start + settle) & (time < end)
        moments = np.concatenate([[start + settle], time[inside], [end]])
        levels = np.array([np.interp(moments, time, values) for values in bits])

        # Compare every point with the first
        high = levels > vdd / 2
        changed = np.flatnonzero(np.any(high != high[:, :1], axis=0))
        if changed.size:
            raise WaveformError(f"data change while ready is high at {moments[changed[0]] * 1e9:.2f} ns, "
                                f"in the pulse that starts at {start * 1e9:.2f} ns")
        unclear = np.argwhere((levels > 0.2 * vdd) & (levels < 0.8 * vdd))
        if unclear.size:
            place, point = unclear[0]
            raise WaveformError(f"{data[place]} is between logic levels while ready is high at "
                                f"{moments[point] * 1e9:.2f} ns")
        found.append(Conversion(float(start), float(end), int(weights @ high[:, 0])))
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
