"""Block parameters of one mismatch draw"""

import math
import os
import re
import sys
from pathlib import Path

from . import spice

DECK = Path(__file__).resolve().parents[1] / "benches" / "block_parameters.sp"
CLOCK_PERIOD = 1 / 30e6
TRIALS = range(7, -1, -1)
CAPACITORS = ["c16", "c8", "c4", "c2", "c1"]
TAPS = [f"tap{tap}" for tap in range(8)]
BENDS = range(8)
TRIM_BITS = range(6)

# Names of the parameter file, in the order written
NAMES = (["vref", "vcm", "temp"] + CAPACITORS + ["csub", "ctop", "creplica", "alpha"] + TAPS
         + ["offset", "noise"] + [f"error{trial}" for trial in TRIALS]
         + [f"slope{trial}" for trial in TRIALS] + ["droop"]
         + [f"bend_delta{step}" for step in BENDS] + [f"bend{step}" for step in BENDS]
         + [f"trim_weight{bit}" for bit in TRIM_BITS] + ["release_error", "release_slope"])

# Figures that the deck prints
FIGURES = (["vref", "vcm", "temp"] + CAPACITORS + ["csub", "ctop", "creplica", "alpha"] + TAPS
           + ["offset", "noise", "droop", "vin_low", "vin_high", "code_low", "code_high"]
           + [f"diff_{side}_{trial}" for side in ("low", "high") for trial in TRIALS]
           + ["vin_top", "vin_bottom"] + [f"bend_{kind}_{step}" for kind in ("code", "plate") for step in BENDS]
           + ["imbalance_converter", "imbalance_alone"]
           + [f"trim_weight{bit}" for bit in TRIM_BITS] + ["release_low", "release_high"])

# The comparator built alone in the deck must hold the converter comparator's mismatch draw. Its
# preamplifier imbalance at equal inputs differs by a few nV between the two circuits' loads, and
# by millivolts between two draws.
IMBALANCE_TOLERANCE = 10e-6

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class ParameterError(ValueError):
    """A value that is missing, repeated, unknown, garbled or not finite, or a failed run."""


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{name} = '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ParameterError(f"{name} = {text} is not finite")
    return value


def read_figures(text):
    """Deck figures from ngspice's output, each exactly once. Other 'x = y' lines are ngspice's own."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name = match.group(1)
        if name in figures:
            raise ParameterError(f"{name} is printed more than once")
        figures[name] = number(name, match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ParameterError(f"the deck printed no {', '.join(missing)}")
    return figures


def check_draw(figures):
    converter, alone = figures["imbalance_converter"], figures["imbalance_alone"]
    if abs(converter - alone) > IMBALANCE_TOLERANCE:
        raise ParameterError(f"the comparator alone holds another mismatch draw: preamplifier imbalance "
                             f"{alone * 1e3:.4f} mV against {converter * 1e3:.4f} mV in the converter")


def lsb_at_comparator(values):
    """One LSB of input referred to the comparator's input, through a (1 - alpha)."""
    array = sum(values[name] for name in CAPACITORS + ["csub"])
    return (1 - values["alpha"]) * array / values["ctop"] * values["vref"] / 256


def top_step(figures, code, vin):
    """Top-plate step of the charge equation for a trial code and input."""
    bits = [(code >> (3 + bit)) & 1 for bit in range(4, -1, -1)]
    charge = sum(figures[name] * (bit * figures["vref"] - vin) for name, bit in zip(CAPACITORS, bits))
    charge += figures["csub"] * (figures[f"tap{code & 7}"] - vin)
    return charge / figures["ctop"]


def switch_errors(figures):
    """(error, slope) of each trial, from the residues at the strobes of both conversions."""
    inputs = {}
    for side in ("low", "high"):
        code, vin = figures[f"code_{side}"], figures[f"vin_{side}"]
        if code != round(code) or not 0 <= code <= 255:
            raise ParameterError(f"code_{side} = {code} is no 8-bit code")
        step = (1 - figures["alpha"]) * top_step(figures, int(code), vin)
        inputs[side] = (vin, step)
    span = inputs["high"][0] - inputs["low"][0]
    if span <= 0:
        raise ParameterError(f"vin_high ({inputs['high'][0]} V) must lie above vin_low ({inputs['low'][0]} V)")

    errors, slopes = {}, {}
    for trial in TRIALS:
        drift = figures["droop"] * (8 - trial) * CLOCK_PERIOD
        low, high = (figures[f"diff_{side}_{trial}"] - inputs[side][1] - drift for side in ("low", "high"))
        slopes[trial] = (high - low) / span
        errors[trial] = low - slopes[trial] * inputs["low"][0]
    return errors, slopes


def release(figures):
    """(error, slope) of a calibration release, from the plates one cycle after it at both inputs.

    The droop of that cycle is taken out, as it is from trial 7's error.
    """
    span = figures["vin_high"] - figures["vin_low"]
    if span <= 0:
        raise ParameterError(f"vin_high ({figures['vin_high']} V) must lie above vin_low ({figures['vin_low']} V)")
    drift = figures["droop"] * CLOCK_PERIOD
    low, high = (figures[f"release_{side}"] - drift for side in ("low", "high"))
    slope = (high - low) / span
    return low - slope * figures["vin_low"], slope


def trim_weights(figures):
    """Shift of top_replica against the top plate for each magnitude bit, in V, which must be positive."""
    weights = {}
    for bit in TRIM_BITS:
        weight = figures[f"trim_weight{bit}"]
        if weight <= 0:
            raise ParameterError(f"trim_weight{bit} = {weight} V, where the trim must raise top_replica")
        weights[f"trim_weight{bit}"] = weight
    return weights


def bends(figures, errors, slopes):
    """(delta, bend) of each step of the bend pass: the plates against the linear model, in V.

    Steps 0 to 3 are trials B7 to B4 of the top input and steps 4 to 7 those of the bottom input,
    so each takes its trial's switch error, slope and droop.
    """
    found = []
    for step in BENDS:
        code = figures[f"bend_code_{step}"]
        if code != round(code) or not 0 <= code <= 255:
            raise ParameterError(f"bend_code_{step} = {code} is no 8-bit code")
        trial = 7 - step % 4
        vin = figures["vin_top"] if step < 4 else figures["vin_bottom"]
        delta = top_step(figures, int(code), vin)
        linear = ((1 - figures["alpha"]) * delta + errors[trial] + slopes[trial] * vin
                  + figures["droop"] * (8 - trial) * CLOCK_PERIOD)
        found.append((delta, figures[f"bend_plate_{step}"] - linear))
    deltas = [delta for delta, _ in found]
    if min(deltas) >= 0 or max(deltas) <= 0 or len(set(deltas)) != len(deltas):
        raise ParameterError("the bend pass must step to distinct residues of both signs")
    return found


def parameters(figures):
    """The parameter file's values, in its order."""
    check_draw(figures)
    errors, slopes = switch_errors(figures)
    values = {name: figures[name] for name in NAMES if name in figures}
    values.update({f"error{trial}": errors[trial] for trial in TRIALS})
    values.update({f"slope{trial}": slopes[trial] for trial in TRIALS})
    for step, (delta, bend) in enumerate(bends(figures, errors, slopes)):
        values[f"bend_delta{step}"] = delta
        values[f"bend{step}"] = bend
    values.update(trim_weights(figures))
    values["release_error"], values["release_slope"] = release(figures)
    return {name: values[name] for name in NAMES}


def write(path, values, source=""):
    lines = ["# Block parameters of one mismatch draw, SI units and degrees Celsius"]
    if source:
        lines.append(f"# from {source}")
    lines.append("# noise is an estimate of one decision from .noise of the preamplifier")
    lines += [f"{name} {values[name]:.10g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """A parameter file, every name exactly once."""
    values = {}
    for count, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise ParameterError(f"{path}:{count}: '{line}' is not 'name value'")
        name, text = words
        if name not in NAMES:
            raise ParameterError(f"{path}:{count}: unknown name {name}")
        if name in values:
            raise ParameterError(f"{path}:{count}: {name} is given again")
        values[name] = number(name, text)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path} has no {', '.join(missing)}")
    return {name: values[name] for name in NAMES}


def run_deck(folder, header, netlist):
    """ngspice's output of the deck, run once in folder."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist, DECK):
        if not path.is_file():
            raise ParameterError(f"{path} is missing")

    # Include the corner's models and the cells below the title
    title, _, body = DECK.read_text().partition("\n")
    deck = f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'
    try:
        return spice.run(deck, folder, "block_parameters", [f"header={header}", f"netlist={netlist}"])
    except spice.SpiceError as problem:
        raise ParameterError(str(problem)) from None


def characterise(folder, header, netlist):
    """Parameters of the draw in header and netlist, also written to folder/parameters.txt."""
    values = parameters(read_figures(run_deck(folder, header, netlist)))
    write(Path(folder) / "parameters.txt", values, source=str(header))
    print(f"wrote {Path(folder) / 'parameters.txt'}", flush=True)
    return values


def report(values):
    """Figures for signoff, in readable units."""
    sums = sum(values[name] for name in CAPACITORS + ["csub"])
    lines = [f"vref_v = {values['vref']:.6g}", f"vcm_v = {values['vcm']:.6g}", f"temp_c = {values['temp']:.6g}"]
    lines += [f"{name}_ff = {values[name] * 1e15:.6g}" for name in CAPACITORS + ["csub", "ctop", "creplica"]]
    lines += [f"attenuation = {sums / values['ctop']:.6g}", f"alpha = {values['alpha']:.6g}"]
    lines += [f"{name}_mv = {values[name] * 1e3:.6g}" for name in TAPS]
    lines += [f"offset_mv = {values['offset'] * 1e3:.6g}", f"noise_estimate_uv_rms = {values['noise'] * 1e6:.6g}"]
    lines += [f"error{trial}_uv = {values[f'error{trial}'] * 1e6:.6g}" for trial in TRIALS]
    lines += [f"slope{trial}_uv_per_v = {values[f'slope{trial}'] * 1e6:.6g}" for trial in TRIALS]
    lines.append(f"droop_v_per_s = {values['droop']:.6g}")
    lines += [f"bend_delta{step}_mv = {values[f'bend_delta{step}'] * 1e3:.6g}" for step in BENDS]
    lines += [f"bend{step}_mv = {values[f'bend{step}'] * 1e3:.6g}" for step in BENDS]
    lines += [f"trim_weight{bit}_uv = {values[f'trim_weight{bit}'] * 1e6:.6g}" for bit in TRIM_BITS]
    lines += [f"release_error_uv = {values['release_error'] * 1e6:.6g}",
              f"release_slope_uv_per_v = {values['release_slope'] * 1e6:.6g}"]
    return lines


def main():
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(key)]
    if missing:
        print(f"error: {', '.join(missing)} not set")
        return 1
    try:
        values = characterise(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (ParameterError, OSError) as problem:
        print(f"error: {problem}")
        return 1
    print("\n".join(report(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
