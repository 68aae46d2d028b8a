"""Offset at both ends of the temperature range after calibrating at 27 C, on the model"""

import math
import os
import re
import sys
import time
from pathlib import Path

from . import block_parameters, model, model_linearity, spice

ROOM = 27
ENDS = (-40, 85)
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.M | re.I)


class DriftError(RuntimeError):
    """A header that cannot be moved in temperature, or a run that gave no figure."""


def header_at(text, temp):
    """The corner's header with only its one .temp line changed, so the mismatch draw stays."""
    found = TEMP_LINE.findall(text)
    if len(found) != 1:
        raise DriftError(f"the header holds {len(found)} .temp lines, and one was expected")
    return TEMP_LINE.sub(f".temp {temp:g}", text)


def header_temp(text):
    """The temperature of a header, in C."""
    found = TEMP_LINE.findall(text)
    if len(found) != 1:
        raise DriftError(f"the header holds {len(found)} .temp lines, and one was expected")
    try:
        return float(found[0])
    except ValueError:
        raise DriftError(f".temp {found[0]} is not a number") from None


def worst(offsets):
    """The largest absolute offset of a temperature-to-offset map, with its temperature."""
    if not offsets:
        raise DriftError("no offsets to judge")
    if not all(math.isfinite(value) for value in offsets.values()):
        raise DriftError(f"an offset is not finite: {offsets}")
    temp = max(offsets, key=lambda key: abs(offsets[key]))
    return temp, abs(offsets[temp])


def drift(image, room_path, end_paths, seed, noise=True):
    """Trim found on the room-temperature parameters and the offset at each end with that trim.

    end_paths maps each temperature to its parameter file. Returns the trim and a map of each
    end's signed offset at the input, in LSB.
    """
    room = read_parameters(room_path)
    trim, room_offset = model_linearity.calibrated_offset(image, room_path, room, seed, "calibration_room", noise)
    print(f"trim {trim:+d} at {room['temp']:g} C leaves {room_offset:+.4f} LSB there")
    offsets = {}
    for temp, path in end_paths.items():
        values = read_parameters(path)
        if abs(values["temp"] - temp) > 1e-6:
            raise DriftError(f"{path} holds temp {values['temp']:g} C, and {temp:g} C was expected")
        offsets[temp] = model.offset_at_input_lsb(values, trim, 0.0)
        print(f"with that trim at {temp:g} C: {offsets[temp]:+.4f} LSB "
              f"({model.offset_at_input_lsb(values, 0, 0.0):+.4f} LSB untrimmed)")
    return trim, offsets


def read_parameters(path):
    """A parameter file's values, each name exactly once; the model itself requires the full set."""
    values = {}
    for count, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise DriftError(f"{path}:{count}: '{line}' is not 'name value'")
        if words[0] in values:
            raise DriftError(f"{path}:{count}: {words[0]} is given again")
        values[words[0]] = block_parameters.number(words[0], words[1])
    return values


def main():
    started = time.perf_counter()
    try:
        folder, header, netlist = spice.environment()
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        text = header.read_text()
        if header_temp(text) != ROOM:
            raise DriftError(f"the corner's header is at {header_temp(text):g} C, and calibration runs at {ROOM} C")

        # Characterise the draw at 27 C and at both ends, only .temp changed
        paths = {}
        for temp in (ROOM,) + ENDS:
            place = folder / f"temp_{temp:+d}"
            place.mkdir(exist_ok=True)
            moved = place / "header.spice"
            moved.write_text(header_at(text, temp))
            print(f"characterising draw {seed} at {temp} C")
            block_parameters.characterise(place, moved, netlist)
            paths[temp] = place / "parameters.txt"

        # Calibrate at 27 C with the noise on, then judge both ends
        image = model.compile_model(folder)
        trim, offsets = drift(image, paths[ROOM], {temp: paths[temp] for temp in ENDS}, 2 * seed + 5)
        temp, figure = worst(offsets)
    except (spice.SpiceError, block_parameters.ParameterError, model.ModelError, DriftError, KeyError,
            OSError, ValueError) as problem:
        print(f"error: {problem}")
        return 1

    print(f"worst end {temp:g} C, trim {trim:+d}, draw took {time.perf_counter() - started:.1f} s")
    print(f"drift_offset_lsb = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
