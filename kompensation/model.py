"""Runs of the real-number model in Icarus"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import block_parameters

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_logic.sv", ROOT / "model" / "sar_adc_model.sv", ROOT / "model" / "model_run.sv"]
TOP = "model_run"
BITS = 8
TRIM_BITS = 6
CLOCK_PERIOD = 1 / 30e6
# Trial whose trip defines the offset at the input, as in the front_end_offset bench
OFFSET_TRIAL = 7
TRIM_LINE = re.compile(r"^model run: calibrated in (\d+) steps, trim (-?\d+) \(sign ([01]), magnitude (\d+)\)$", re.M)


class ModelError(RuntimeError):
    """A model run that did not finish or wrote no usable codes."""


def compile_model(folder):
    """Compile the model once into folder, and return the path of the image."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} not found")
    image = Path(folder).resolve() / "model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "model"), "-s", TOP, "-o", str(image)]
    result = subprocess.run(command + [str(source) for source in SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog exited with {result.returncode}: {result.stderr.strip()}")
    return image


def convert(image, parameters, volts, seed, noise, name="model", strobes=False):
    """Codes of the model for each input voltage, one conversion each.

    With strobes, also the comparator input of every decision after the warm-up conversion, as an
    array of (conversion, trial) in volts.
    """
    codes, _ = run(image, parameters, volts, seed, noise, name, strobes, calibrate=False)
    return codes


def calibrate(image, parameters, volts, seed, noise, name="calibration"):
    """Signed trim code that the controller finds after one reset release, then the codes of volts.

    The input stays at volts[0] through the calibration and the warm-up conversion.
    """
    codes, output = run(image, parameters, volts, seed, noise, name, False, calibrate=True)
    return read_trim(output), codes


def read_trim(output):
    """The signed trim code from a calibrated run's output, which must report it exactly once."""
    found = TRIM_LINE.findall(output)
    if len(found) != 1:
        raise ModelError(f"the model reported {len(found)} calibrations, and one was expected")
    steps, signed, sign, magnitude = (int(value) for value in found[0])
    if magnitude >= 2**TRIM_BITS or signed != (-magnitude if sign else magnitude) or steps <= 0:
        raise ModelError(f"the model reported an inconsistent trim: {found[0]}")
    return signed


def run(image, parameters, volts, seed, noise, name, strobes, calibrate):
    """Codes of a model run and its output; see convert and calibrate."""
    image = Path(image).resolve()
    parameters = Path(parameters).resolve()
    folder = image.parent
    volts = np.asarray(volts, float)
    if volts.size == 0 or not np.all(np.isfinite(volts)):
        raise ModelError("the inputs are empty or not finite")
    inputs = folder / f"{name}.inputs"
    codes = folder / f"{name}.codes"
    log = folder / f"{name}.strobes"
    np.savetxt(inputs, volts, fmt="%.9e")
    codes.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    # Run and require the closing line
    command = ["vvp", "-n", str(image), f"+parameters={parameters}", f"+inputs={inputs}",
               f"+codes={codes}", f"+seed={int(seed)}", f"+noise={int(bool(noise))}",
               f"+calibrate={int(bool(calibrate))}"]
    if strobes:
        command.append(f"+strobes={log}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model run done" not in result.stdout:
        fatal = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.startswith("FATAL")]
        reason = f": {fatal[0]}" if fatal else ""
        raise ModelError(f"the model run {name} did not finish (vvp exit {result.returncode}){reason}, see {name}.log")

    # Read one code per input
    found = np.loadtxt(codes, dtype=float, ndmin=1)
    if found.size != volts.size or not np.all(np.isfinite(found)):
        raise ModelError(f"the model wrote {found.size} codes for {volts.size} inputs")
    if np.any(found != np.round(found)) or found.min() < 0 or found.max() > 2**BITS - 1:
        raise ModelError("the model wrote a code outside 0 to 255")
    if not strobes:
        return found.astype(int), result.stdout
    return (found.astype(int), read_strobes(log, volts.size)), result.stdout


def read_strobes(path, conversions):
    """Comparator inputs of a strobe log, one row a conversion from B7 to B0, warm-up dropped."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise ModelError(f"the strobe log {path} cannot be read: {problem}") from None
    if table.shape != ((conversions + 1) * BITS, 2) or not np.all(np.isfinite(table)):
        raise ModelError(f"the strobe log holds {table.shape[0]} strobes, and {(conversions + 1) * BITS} were expected")
    trials = np.tile(np.arange(BITS - 1, -1, -1), conversions + 1)
    if np.any(table[:, 0] != trials):
        raise ModelError("the strobe log's trials are not B7 to B0 in each conversion")
    return table[BITS:, 1].reshape(conversions, BITS)


def trim_shift(parameters, trim):
    """Offset in V that a signed trim code adds at the comparator input, from the trim weights."""
    magnitude = abs(int(trim))
    if magnitude >= 2**TRIM_BITS:
        raise ModelError(f"trim {trim} lies outside +-{2**TRIM_BITS - 1}")
    total = sum(parameters[f"trim_weight{bit}"] for bit in range(TRIM_BITS) if magnitude >> bit & 1)
    return -total if trim < 0 else total


def offset_at_input_lsb(parameters, trim, vin):
    """Signed input shift of B7's trip with the trim applied, in LSB, noise off.

    The comparator trips where its input equals its offset, so the residue at the trip is the
    offset less B7's switch error, slope and one cycle of droop, plus the trim's shift. It is
    referred to the input through a and 1 - alpha, as the front_end_offset bench refers its trip,
    and the bend is left out because it is zero at zero residue.
    """
    trial = OFFSET_TRIAL
    residue = (parameters["offset"] - parameters[f"error{trial}"] - parameters[f"slope{trial}"] * vin
               - parameters["droop"] * (8 - trial) * CLOCK_PERIOD + trim_shift(parameters, trim))
    return residue / block_parameters.lsb_at_comparator(parameters)

