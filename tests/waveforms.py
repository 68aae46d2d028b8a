"""Synthetic converter waveforms for the tests"""

import numpy as np

VDD = 1.8
PERIOD = 1 / 30e6
EDGE = 0.5e-9
DATA = [f"v(d{bit})" for bit in range(7, -1, -1)]


def steps(time, changes):
    """A logic waveform in volts from (moment, level) changes, with EDGE-long ramps."""
    corners = [(0.0, 0.0)]
    for moment, level in sorted(changes):
        corners += [(moment - EDGE / 2, corners[-1][1]), (moment + EDGE / 2, level)]
    moments, levels = zip(*corners)
    return np.interp(time, moments, levels) * VDD


def converter(codes, data_delay=0.0, msb_first=True, step=1e-9, cycles=10, late=None):
    """(names, data) of a converter whose data and ready load together at the edge that ends each conversion.

    data_delay moves the data load away from that edge, for example to the falling clock edge.
    late=(place, share) loads the bit at that place of DATA a further share of the ready pulse later.
    """
    time = np.arange(0, (cycles * (len(codes) + 1) + 2) * PERIOD, step)
    loads = [cycles * (number + 1) * PERIOD for number in range(len(codes))]
    ready = steps(time, [(load, 1) for load in loads] + [(load + PERIOD, 0) for load in loads])
    bits = []
    for place in range(8):
        shift = 7 - place if msb_first else place
        delay = data_delay + (late[1] * PERIOD if late and late[0] == place else 0.0)
        bits.append(steps(time, [(load + delay, code >> shift & 1) for load, code in zip(loads, codes)]))
    return ["time", "v(ready)"] + DATA, np.column_stack([time, ready, *bits])
