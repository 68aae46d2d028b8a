"""Datasheet from the sign-off, linearity and block runs"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
DOC = ROOT / "doc"
SHEET = DOC / "datasheet.md"
LIMITS = ROOT / "signoff" / "adc.limits.toml"
CONFIG = ROOT / "signoff" / "adc.toml"
CORNERS = ["tt", "ss_1v71_m40C", "ff_1v89_85C"]
LSB_LIMIT = 0.5
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Where each bench's figures come from
SOURCES = {
    "adc_dc": "extracted core, and the model for the agreement rows",
    "comparator_offset": "extracted comparator",
    "comparator_delay": "extracted core",
    "front_end_offset": "extracted core",
    "sampling": "extracted core",
    "dac_settling": "extracted core",
    "cap_weights": "extracted cap_dac",
    "model_linearity": "model",
    "logic_bench": "RTL and model",
    "logic_reset": "RTL",
    "logic_flow": "routed logic",
}


class DatasheetError(RuntimeError):
    """A run that the datasheet needs is missing or unreadable."""


def read_stamp(name):
    """Command, commit and exit status of a recorded run."""
    path = BUILD / "stamps" / f"{name}.txt"
    if not path.is_file():
        raise DatasheetError(f"{path.relative_to(ROOT)} is missing: run the make target that writes it")
    fields = dict(line.split(": ", 1) for line in path.read_text().splitlines() if ": " in line)
    for key in ("command", "commit", "status"):
        if key not in fields:
            raise DatasheetError(f"{path.relative_to(ROOT)} has no {key}")
    return fields


def read_values(path):
    """Rows of a values.csv, as dicts."""
    if not path.is_file():
        raise DatasheetError(f"{path.relative_to(ROOT)} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DatasheetError(f"{path.relative_to(ROOT)} holds no rows")
    return rows


def read_draws(folder):
    """Every linearity.json of a model_linearity run, by corner."""
    draws = {corner: [] for corner in CORNERS}
    for path in sorted(folder.glob("*/linearity.json")):
        record = json.loads(path.read_text())
        record["folder"] = path.parent.name
        if record["corner"] not in draws:
            raise DatasheetError(f"{path} is from corner {record['corner']}")
        draws[record["corner"]].append(record)
    if not all(draws.values()):
        raise DatasheetError(f"{folder.relative_to(ROOT)} lacks draws at {[c for c, d in draws.items() if not d]}")
    return draws


def figure(width=6.0, height=3.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    plt.figure(figsize=(width, height), dpi=110)
    return plt


def save(plt, name):
    path = DOC / f"datasheet_{name}.png"
    plt.tight_layout()
    plt.savefig(path)
    plt.close()
    print(f"wrote {path.relative_to(ROOT)}")
    return path.name


def plot_worst_draw(draws):
    """DNL and INL of the draw with the largest error of any corner."""
    every = [draw for corner in CORNERS for draw in draws[corner]]
    worst = max(every, key=lambda draw: max(abs(draw["worst_dnl"]), abs(draw["worst_inl"])))
    plt = figure(height=3.6)
    for place, key in ((1, "dnl"), (2, "inl")):
        axes = plt.subplot(2, 1, place)
        values = np.array(worst[key])
        axes.plot(np.arange(1, values.size + 1), values, lw=0.8)
        axes.axhline(LSB_LIMIT, color="r", lw=0.6)
        axes.axhline(-LSB_LIMIT, color="r", lw=0.6)
        axes.set_ylabel(f"{key.upper()} (LSB)")
        axes.grid(alpha=0.3)
    axes.set_xlabel("code (DNL) or transition (INL)")
    plt.suptitle(f"Worst draw: {worst['corner']} draw {worst['seed']} (model)")
    return save(plt, "worst_draw"), worst


def plot_histograms(draws):
    plt = figure()
    for place, key in ((1, "worst_dnl"), (2, "worst_inl")):
        axes = plt.subplot(1, 2, place)
        for corner in CORNERS:
            axes.hist([abs(draw[key]) for draw in draws[corner]], bins=30, histtype="step", label=corner)
        axes.axvline(LSB_LIMIT, color="r", lw=0.6)
        axes.set_xlabel(f"largest |{key[6:].upper()}| of a draw (LSB)")
        axes.set_ylabel("draws")
        axes.legend(fontsize=6)
    plt.suptitle("Largest DNL and INL of each draw (model)")
    return save(plt, "linearity_histograms")


def plot_spectrum(draws):
    """Spectrum of the first typical draw's sine."""
    draw = sorted(draws["tt"], key=lambda record: record["seed"])[0]
    codes = np.load(BUILD / "linearity" / "spec" / "model_linearity" / draw["folder"] / "sine_codes.npy")
    window = codes - codes.mean()
    power = np.abs(np.fft.rfft(window)) ** 2
    power[1:] *= 2
    if codes.size % 2 == 0:
        power[-1] /= 2
    decibels = 10 * np.log10(np.maximum(power, 1e-30) / power.max())
    plt = figure()
    axes = plt.gca()
    axes.plot(np.arange(power.size) / codes.size * 3.0, decibels, lw=0.5)
    axes.set_xlabel("frequency (MHz) at 3 MS/s")
    axes.set_ylabel("dB below the signal")
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3)
    plt.title(f"tt draw {draw['seed']}, {codes.size} samples, SNDR {draw['sndr_db']:.2f} dB (model)")
    return save(plt, "spectrum"), draw


def plot_power(shares):
    plt = figure(width=4.5, height=2.6)
    axes = plt.gca()
    names = list(shares)
    axes.barh(names, [shares[name] for name in names])
    axes.set_xlabel("average power (uW)")
    plt.title("Power by source at tt, 3 MS/s (extracted core)")
    return save(plt, "power")


def plot_comparator(corner_values):
    plt = figure(height=2.6)
    for place, (bench, label) in enumerate((("comparator_delay.delay_ns", "decision time (ns)"),
                                           ("front_end_offset.offset_at_input_signed_lsb", "offset at the input (LSB)")),
                                          start=1):
        axes = plt.subplot(1, 2, place)
        axes.bar(CORNERS, [corner_values[corner][bench] for corner in CORNERS])
        axes.set_ylabel(label)
        axes.tick_params(axis="x", labelsize=6)
    plt.suptitle("Comparator by corner, no mismatch (extracted core)")
    return save(plt, "comparator")


def corner_figures():
    """Figures of the block benches at each corner, from their logs."""
    found = {corner: {} for corner in CORNERS}
    folder = BUILD / "datasheet" / "corners" / "spec"
    for corner in CORNERS:
        for log in sorted(folder.glob(f"*/{corner}/*.log")):
            bench = log.parent.parent.name
            for line in log.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    try:
                        found[corner][f"{bench}.{match.group(1)}"] = float(match.group(2))
                    except ValueError:
                        continue
    return found


def power_shares():
    log = BUILD / "signoff" / "adc" / "spec" / "adc_dc" / "tt" / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{log.relative_to(ROOT)} is missing")

    # Read the rows of the power table alone, which follows its header line
    shares = {}
    inside = False
    for line in log.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells == ["Source", "Power (uW)"]:
            inside = True
        elif inside and cells != ["---", "---"]:
            if len(cells) != 2 or not line.startswith("|"):
                break
            shares[cells[0]] = float(cells[1])
    if not shares:
        raise DatasheetError(f"{log.relative_to(ROOT)} has no power table")
    return shares


def met(row, value):
    """Whether value meets the row's bounds."""
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def worst_values(values, about):
    """The worst value of each row at each corner, over its samples."""
    worst = {}
    for value in values:
        row = about.get(value["row"])
        if row is None:
            continue
        corner = value["where"].split()[0].rstrip(",")
        key = (value["row"], corner)
        number = float(value["value"])
        samples = value["where"].split(" sample ")
        entry = dict(value, where=f"{corner}, worst of the samples" if len(samples) > 1 else value["where"])
        if key not in worst:
            worst[key] = entry
        elif ("max" in row and number > float(worst[key]["value"])) or ("min" in row and number < float(worst[key]["value"])):
            worst[key] = entry
    return list(worst.values())


def spec_table(values, limits, run):
    about = {row["name"]: row for row in limits}
    lines = ["| Row | Limit | Result | Where | Status | Source | Run |", "|---|---|---|---|---|---|---|"]
    for value in worst_values(values, about):
        row = about[value["row"]]
        limit = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        bench = row["figure"].split(".")[0]
        text = f"{float(value['value']):.4g} {value['unit']}".strip()
        stretch = " (stretch)" if row.get("stretch") else ""
        status = "met" if met(row, float(value["value"])) else "missed"
        lines.append(f"| {row['about']}{stretch} | {limit} {row.get('unit', '')} | {text} | {value['where']} | "
                     f"{status} | {SOURCES.get(bench, 'see the README')} | {run} |")
    return lines


def linearity_table(draws):
    lines = ["| Corner | Draws | Largest DNL (LSB) | Median DNL | Draws over 0.5 | Largest INL (LSB) | Median INL | "
             "Draws over 0.5 | Least SNDR (dB) | Median SNDR | Time a draw on 8 busy cores (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for corner in CORNERS:
        dnl = np.array([abs(draw["worst_dnl"]) for draw in draws[corner]])
        inl = np.array([abs(draw["worst_inl"]) for draw in draws[corner]])
        sndr = np.array([draw["sndr_db"] for draw in draws[corner]])
        seconds = np.array([draw["draw_s"] for draw in draws[corner]])
        lines.append(f"| {corner} | {dnl.size} | {dnl.max():.3f} | {np.median(dnl):.3f} | {(dnl > LSB_LIMIT).sum()} | "
                     f"{inl.max():.3f} | {np.median(inl):.3f} | {(inl > LSB_LIMIT).sum()} | {sndr.min():.2f} | "
                     f"{np.median(sndr):.2f} | {np.median(seconds):.1f} |")
        misses += [f"{corner} draw {draw['seed']}: DNL {draw['worst_dnl']:+.3f}, INL {draw['worst_inl']:+.3f} LSB"
                   for draw in draws[corner] if max(abs(draw["worst_dnl"]), abs(draw["worst_inl"])) > LSB_LIMIT]
    return lines, misses


def main():
    try:
        print("reading the recorded runs")
        signoff_run, linearity_run, corners_run = read_stamp("signoff"), read_stamp("linearity"), read_stamp("corners")
        values = read_values(BUILD / "signoff" / "adc" / "spec" / "values.csv")
        draws = read_draws(BUILD / "linearity" / "spec" / "model_linearity")
        limits = tomllib.loads(LIMITS.read_text())["spec"] + tomllib.loads(CONFIG.read_text()).get("spec", [])
        shares = power_shares()
        corners = corner_figures()
        for corner in CORNERS:
            for name in ("comparator_delay.delay_ns", "front_end_offset.offset_at_input_signed_lsb"):
                if name not in corners[corner]:
                    raise DatasheetError(f"no {name} at {corner} in build/datasheet/corners")

        print("drawing the plots")
        worst_png, worst = plot_worst_draw(draws)
        histogram_png = plot_histograms(draws)
        spectrum_png, spectrum_draw = plot_spectrum(draws)
        power_png = plot_power(shares)
        comparator_png = plot_comparator(corners)
    except (DatasheetError, KeyError, ValueError, OSError) as problem:
        print(f"error: {problem}")
        return 1

    runs = {"S": signoff_run, "L": linearity_run, "C": corners_run}
    table, misses = linearity_table(draws)
    pending = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line and not line.startswith("#")]
    text = DATASHEET.format(
        runs="\n".join(f"| {key} | {run['command']} | {run['commit']} | {run['status']} |" for key, run in runs.items()),
        spec="\n".join(spec_table(values, limits, "S")),
        linearity="\n".join(table),
        misses="\n".join(f"- {miss}" for miss in misses) or "No draw missed the 0.5 LSB rows.",
        draws=len(draws["tt"]),
        worst_png=worst_png, worst=f"{worst['corner']} draw {worst['seed']}",
        worst_dnl=worst["worst_dnl"], worst_inl=worst["worst_inl"],
        histogram_png=histogram_png, spectrum_png=spectrum_png, spectrum_seed=spectrum_draw["seed"],
        samples=spectrum_draw["sine_samples"], cycles=spectrum_draw["sine_cycles"], sndr=spectrum_draw["sndr_db"],
        power_png=power_png, power="\n".join(f"| {name} | {value:.1f} |" for name, value in shares.items()),
        total=sum(shares.values()),
        comparator_png=comparator_png,
        comparator="\n".join(f"| {corner} | {corners[corner]['comparator_delay.delay_ns']:.2f} | "
                             f"{corners[corner]['front_end_offset.offset_at_input_signed_lsb']:+.3f} |" for corner in CORNERS),
        pending="\n".join(f"- {line}" for line in pending) or "None.",
    )
    SHEET.write_text(text)
    print(f"wrote {SHEET.relative_to(ROOT)}")
    return 0


DATASHEET = """# kompensation-adc datasheet

This file is generated by `make datasheet` (kompensation/datasheet.py) from the runs in the table
below. Edit the script, not this file.

The figures below are those of commit 57be042, before the calibrated mode and its trim. The
README gives this version's results, among them 128.4 uW at tt (run N).

kompensation-adc is an 8-bit, 3 MS/s successive-approximation ADC for the column read-out of an
analog in-memory-compute array on SKY130. It samples a 0 to 800 mV input, driven through 1 kohm,
on a capacitor-resistor segmented DAC and resolves one bit a cycle of a 30 MHz clock.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | input | analog input, 0 to vref, from a 1 kohm source |
| vref | input | 0.8 V reference, 50 ohm source |
| vcm | input | 0.9 V common-mode voltage, 50 ohm source |
| clk | input | 30 MHz clock, ten cycles a conversion |
| rst_n | input | asynchronous reset, active low |
| calibrate | input | high at a reset release to calibrate the comparator's offset before the first conversion (README, Calibrated mode); tie it low for the untrimmed mode |
| ibias | input | 5 uA bias current from a source tied to vdd |
| data[7:0] | output | code, valid while ready is high |
| ready | output | high for one cycle when a code is loaded |
| vdd, vss | supply | 1.71 to 1.89 V |

## Runs

Every figure below names its run. The commit is that of the working tree when the run was made.

| Run | Command | Commit | Exit status |
|---|---|---|---|
{runs}

## Characteristics

Each row is the worst case of a row's samples at one corner, as signoff reported it, and the rows
after the specification's are the design's own budgets. The source says whether a figure comes
from the model, from the transistors with the extracted core (cap_dac and comparator drawn, rdac
and bias from their schematics, the controller as extracted kit cells), or from the logic.

{spec}

## Linearity

DNL and INL come from the real-number model, with each draw's block parameters simulated on the
extracted core at that corner and mismatch seed. Code density on a slow ramp gives the 255
transition levels, and DNL and INL are taken from them as the end-point INL by transition level of
IEEE Std 1241, so a transition moved by 0.5 LSB reads 0.5 LSB of INL. The ramp has at least 64
conversions a code, more where the estimated noise exceeds 0.1 LSB. The comparator noise is an
estimate from .noise, and the kT/C noise of both plates is added. Run L, {draws} draws a corner.

{linearity}

Draws that missed a 0.5 LSB row:

{misses}

![DNL and INL of the worst draw]({worst_png})

The worst draw is {worst} (DNL {worst_dnl:+.3f} LSB, INL {worst_inl:+.3f} LSB, model, run L).

![Largest DNL and INL of each draw]({histogram_png})

## Spectrum

A coherent sine of {cycles} cycles in {samples} samples, 2 LSB inside both ends, on the model of tt
draw {spectrum_seed} gives an SNDR of {sndr:.2f} dB (model, run L). The noise in it is an estimate.

![Spectrum]({spectrum_png})

## Power

Average power of each source over the twelve conversions of adc_dc at tt (extracted core, run S).
The blocks share vdd, so the split is by source, not by block.

| Source | Power (uW) |
|---|---|
{power}
| total | {total:.1f} |

![Power by source]({power_png})

## Comparator

Decision time for 1 mV after 200 mV of opposite history, and the systematic offset of the front
end referred to the input, with no mismatch (extracted core, run C).

| Corner | Decision time (ns) | Offset at the input (LSB) |
|---|---|---|
{comparator}

![Comparator by corner]({comparator_png})

## Layout

The drawn core is cap_dac (the array in common centroid inside its dummy ring, with its switches)
and the comparator.

![cap_dac](cap_dac_layout.png) ![comparator](comparator_layout.png)

## Open items

These rows and parts are not met or not built, as listed in signoff/pending when the sheet was
written.

{pending}
"""


if __name__ == "__main__":
    sys.exit(main())
