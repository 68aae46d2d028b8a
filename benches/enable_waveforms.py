#!/usr/bin/env python3
"""Stimulus of the sampling and dac_settling benches"""

import sys


def pwl(name, node, levels, edges=()):
    """A source that holds one logic level a clock cycle, with extra changes at given times."""
    events = [(f"{cycle}*tclk", levels[cycle]) for cycle in range(1, len(levels)) if levels[cycle] != levels[cycle - 1]]
    events += list(edges)
    events.sort(key=lambda event: float(event[0].replace("*tclk", "")))

    def volts(level):
        return "{vdd}" if level else "0"

    lines = [f"{name} {node} 0 pwl(", f"+ 0 {volts(levels[0])}"]
    state = levels[0]
    for moment, level in events:
        if level != state:
            lines.append(f"+ {{tedge+{moment}+tq-0.25n}} {volts(state)} {{tedge+{moment}+tq+0.25n}} {volts(level)}")
            state = level
    lines[-1] += ")"
    return "\n".join(lines)


def sampling():
    """Seven inputs, each sampled after the array held the far rail, then read back."""
    keys = ["sample", "top_en", "ref4", "ref2", "ref_rest", "gnd4", "gnd2", "gnd_rest", "sub_en"]
    signals = {key: [] for key in keys}
    releases = []

    def cycle(**levels):
        for key in keys:
            signals[key].append(int(bool(levels.get(key, 0))))

    # Hold the reset state before the first edge
    cycle(sample=1, top_en=1)
    for volts in [0.1, 0.7, 0.2, 0.6, 0.3, 0.5, 0.4]:
        high = volts < 0.4
        start = len(signals["sample"])
        cycle(top_en=1, sub_en=1, ref4=high, ref2=high, ref_rest=high, gnd4=not high, gnd2=not high, gnd_rest=not high)
        cycle(sample=1, top_en=1)
        cycle(sample=1, top_en=1)
        releases.append(f"{start + 2.5}*tclk")
        cycle(ref4=1, gnd2=1, gnd_rest=1, sub_en=1)
        cycle(sample=1)
        cycle(sample=1)

    # Step the bottom plates, then restore the top plate
    cycle(ref4=1, gnd2=1, gnd_rest=1, sub_en=1)
    cycle(ref4=1, ref2=1, gnd_rest=1, sub_en=1)
    cycle(top_en=1, ref4=1, ref2=1, gnd_rest=1, sub_en=1)
    return "v", *released(signals, {"top_en": [(moment, 0) for moment in releases]})


def released(signals, edges):
    """The top_en levels and edges turned into those of released, which the top_en driver inverts."""
    signals = {("released" if key == "top_en" else key): ([1 - level for level in levels] if key == "top_en" else levels)
               for key, levels in signals.items()}
    edges = {("released" if key == "top_en" else key): ([(moment, 1 - level) for moment, level in changes]
                                                       if key == "top_en" else changes)
             for key, changes in edges.items()}
    return signals, edges


REFERENCE_LEVEL = 127.5
REFERENCE_BIT = 6
PATHS = [(127.5, 8, (7, 2, 1, 0)), (191.5, 2, (6,)), (64.5, 2, (6,)), (223.5, 3, (5,)), (239.5, 4, (4,)), (247.5, 5, (3,))]


def tried_codes(level, count):
    """Codes of the first count trials of a conversion of a level in LSB."""
    code = 0
    tried = []
    for bit in range(7, 7 - count, -1):
        trial = code | 1 << bit
        tried.append(trial)
        if trial < level:
            code = trial
    return tried


def settling():
    """Each path once, up to its last judged trial, with every judged trial held for four cycles.

    The plates of a judged trial are read at the fall of its first cycle, where a conversion would
    strobe it, and at the fall of its fourth, settled, with the same history before both. quiet
    keeps the comparator's strobe off while sampling and in the first three cycles of each held
    trial, so the pass strobes once a trial as a conversion does. Path 127.5 also holds B6, whose
    settled plates give the attenuation.
    """
    taps = sorted({code & 7 for level, count, _ in PATHS for code in tried_codes(level, count)} | {0})
    keys = ["sample", "top_en", "sub_en", "quiet"] + [f"ref{bit}" for bit in range(5)] + [f"gnd{bit}" for bit in range(5)]
    keys += [f"tap{tap}" for tap in taps]
    signals = {key: [] for key in keys}
    releases = []
    inputs = []
    strobes = []

    def cycle(code=None, held=False, **levels):
        levels["quiet"] = levels.get("sample", 0) or held
        if code is not None:
            for bit in range(5):
                levels[f"ref{bit}"] = code >> 3 + bit & 1
                levels[f"gnd{bit}"] = not code >> 3 + bit & 1
            levels["sub_en"] = 1
        levels[f"tap{(code or 0) & 7}"] = 1
        for key in keys:
            signals[key].append(int(bool(levels.get(key, 0))))

    cycle(sample=1, top_en=1)
    for level, count, bits in PATHS:
        inputs.append((len(signals["sample"]), level))
        held_bits = set(bits) | ({REFERENCE_BIT} if level == REFERENCE_LEVEL else set())
        start = len(signals["sample"])
        cycle(sample=1, top_en=1)
        cycle(sample=1, top_en=1)
        releases.append(f"{start + 1.5}*tclk")
        for index, code in enumerate(tried_codes(level, count)):
            bit = 7 - index
            if bit not in held_bits:
                cycle(code)
                continue

            # Number each read as its falling clk edge, fall=k+1 in cycle k
            cycle(code, held=True)
            strobes.append((level, bit, code, "fast", len(signals["sample"])))
            cycle(code, held=True)
            cycle(code, held=True)
            cycle(code)
            strobes.append((level, bit, code, "held", len(signals["sample"])))
    cycle(sample=1, top_en=1)
    signals, edges = released(signals, {"top_en": [(moment, 0) for moment in releases]})
    return "ven_", signals, edges, inputs, strobes


def input_source(inputs):
    """The input level of each path, stepped as its history pass starts to sample."""
    lines = ["vin vin_source 0 pwl(", f"+ 0 {{{inputs[0][1]}*vref/256}}"]
    for (_, before), (start, level) in zip(inputs, inputs[1:]):
        lines.append(f"+ {{tedge+{start}*tclk+tq-0.25n}} {{{before}*vref/256}} {{tedge+{start}*tclk+tq+0.25n}} {{{level}*vref/256}}")
    lines[-1] += ")"
    return "\n".join(lines)


def strobe_measures(strobes):
    """Finds at the judging strobes, the attenuation, each judged trial's error at the input, and the largest."""
    judged = sorted(((level, bit) for level, _, bits in PATHS for bit in bits), key=lambda key: (-key[1], key[0]))
    reference = [(REFERENCE_LEVEL, 7), (REFERENCE_LEVEL, REFERENCE_BIT)]
    strobe = {(level, bit, kind): (code, fall) for level, bit, code, kind, fall in strobes}

    table = ["* trial  input, LSB  residue, LSB  fast     held"]
    finds = []
    for level, bit in judged:
        code, fast = strobe[level, bit, "fast"]
        held = strobe[level, bit, "held"][1]
        assert abs(code - level) < 4, f"B{bit} at {level} LSB leaves {code - level} LSB"
        table.append(f"* B{bit}     {level:<10}  {code - level:<+12.1f}  fall={fast:<3}  fall={held}")
    for level, bit in judged + [key for key in reference if key not in judged]:
        kinds = ["fast", "held"] if (level, bit) in judged else ["held"]
        for kind in kinds:
            for node, net in [("top", "top"), ("replica", "top_replica")]:
                finds.append(f".meas tran {node}_{kind}_b{bit}_{int(level)} find v({net}) when v(clk)=half fall={strobe[level, bit, kind][1]}")

    first, second = (f"(top_held_b{bit}_{int(level)}-replica_held_b{bit}_{int(level)})" for level, bit in reference)
    step = (strobe[reference[0] + ("held",)][0] - strobe[reference[1] + ("held",)][0]) // 8
    attenuation = [f".meas tran vref_pin find v(vref) when v(clk)=half fall={strobe[reference[0] + ('held',)][1]}",
                   f".meas tran attenuation param='({first}-{second})/(vref_pin*{step}/32)'"]

    errors = []
    for level, bit in judged:
        name = f"b{bit}_{int(level)}"
        difference = f"(top_fast_{name}-replica_fast_{name})-(top_held_{name}-replica_held_{name})"
        errors.append(f".meas tran error_{name}_lsb param='abs({difference})/attenuation/lsb'")

    largest = f"error_b{judged[0][1]}_{int(judged[0][0])}_lsb"
    for level, bit in judged[1:]:
        largest = f"max({largest}, error_b{bit}_{int(level)}_lsb)"
    measures = [table + [""] + finds, attenuation, errors, [f".meas tran settling_error_lsb param='{largest}'"]]
    return ["\n".join(lines) for lines in measures]


def blocks(bench):
    if bench == "sampling":
        prefix, signals, edges = sampling()
        return [pwl(prefix + key, f"{key}_source", levels, edges.get(key, ())) for key, levels in signals.items()]
    prefix, signals, edges, inputs, strobes = settling()
    sources = [input_source(inputs)]
    sources += [pwl(prefix + key, f"{key}_source", levels, edges.get(key, ())) for key, levels in signals.items()]
    return sources + [f".tran 0.1n {{tedge+{len(signals['sample'])}*tclk}}"] + strobe_measures(strobes)


if __name__ == "__main__":
    print("\n\n".join(blocks(sys.argv[1])))
