#!/usr/bin/env python3
"""Enable sources of the sampling and dac_settling benches"""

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


def settling():
    """Code 127 three times: history, one cycle a trial, and four cycles a trial.

    quiet keeps the comparator's strobe off while sampling and in the first three cycles of each held
    trial, so every pass strobes once a trial and the floating top_replica carries the same kickback.
    """
    trials = [("10000", 0), ("01000", 0), ("01100", 0), ("01110", 0), ("01111", 0), ("01111", 4), ("01111", 6), ("01111", 7)]
    keys = ["sample", "top_en", "sub_en", "quiet"] + [f"ref{bit}" for bit in range(5)] + [f"gnd{bit}" for bit in range(5)]
    keys += [f"tap{tap}" for tap in (0, 4, 6, 7)]
    signals = {key: [] for key in keys}
    releases = []

    def cycle(bits=None, tap=0, held=False, **levels):
        levels["quiet"] = levels.get("sample", 0) or held
        if bits is not None:
            for bit in range(5):
                levels[f"ref{bit}"] = bits[4 - bit] == "1"
                levels[f"gnd{bit}"] = bits[4 - bit] == "0"
            levels["sub_en"] = 1
        levels[f"tap{tap}"] = 1
        for key in keys:
            signals[key].append(int(bool(levels.get(key, 0))))

    cycle(sample=1, top_en=1)
    for hold in [1, 1, 4]:
        start = len(signals["sample"])
        cycle(sample=1, top_en=1)
        cycle(sample=1, top_en=1)
        releases.append(f"{start + 1.5}*tclk")
        for bits, tap in trials:
            for repeat in range(hold):
                cycle(bits, tap, held=repeat < hold - 1)
    cycle(sample=1, top_en=1)
    return "ven_", signals, {"top_en": [(moment, 0) for moment in releases]}


def blocks(bench):
    prefix, signals, edges = {"sampling": sampling, "dac_settling": settling}[bench]()
    return [pwl(prefix + key, f"{key}_source", levels, edges.get(key, ())) for key, levels in signals.items()]


if __name__ == "__main__":
    print("\n\n".join(blocks(sys.argv[1])))
