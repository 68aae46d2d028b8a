"""Tests of the model runs and the linearity bench's stimulus"""

import math
from pathlib import Path

import numpy as np
import pytest

from kompensation import linearity, model, model_linearity

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "ideal_parameters.txt"
VREF = 0.8
ADC_DC_CODES = [128, 127, 252, 3, 223, 31, 192, 32, 159, 63, 100, 64]


def ideal_parameters():
    values = {}
    for line in IDEAL.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    print("compiling the model")
    return model.compile_model(tmp_path_factory.mktemp("model"))


# Known answers

def test_model_converts_code_centres(image):
    print("model with ideal parameters on the adc_dc inputs")
    volts = (np.array(ADC_DC_CODES) + 0.5) * VREF / 256
    assert list(model.convert(image, IDEAL, volts, 1, noise=False)) == ADC_DC_CODES


def test_model_moves_with_a_short_group(image, tmp_path):
    print("model with the 16-unit group 2 % short")
    text = IDEAL.read_text().replace("c16 5.504e-13", f"c16 {5.504e-13 * 0.98:.6e}")
    short = tmp_path / "short.txt"
    short.write_text(text)
    volts = (np.arange(120, 136) + 0.5) * VREF / 256
    found = model.convert(image, short, volts, 1, noise=False)
    assert list(found) != list(range(120, 136))
    assert 127 not in found


def test_ramp_of_ideal_model_has_no_dnl(image):
    print("code density of the ideal model, 64 conversions a code")
    codes = model.convert(image, IDEAL, model_linearity.ramp(VREF, 64), 1, noise=False)
    dnl, inl = linearity.code_density(codes)
    assert np.max(np.abs(dnl)) < 0.05 and np.max(np.abs(inl)) < 0.05


def test_noise_estimate_of_ideal_parameters():
    print("noise estimate of the ideal parameters")
    parameters = ideal_parameters()
    sigma, parts = model_linearity.noise_lsb(parameters)
    kelvin = 300.15
    top = math.sqrt(1.380649e-23 * kelvin / 1.32626506e-12)
    replica = math.sqrt(1.380649e-23 * kelvin / 9.632e-13)
    lsb = 0.83 * VREF / 256
    assert parts["top_ktc"] == pytest.approx(top, rel=1e-6)
    assert sigma == pytest.approx(math.hypot(top, replica) / lsb, rel=1e-3)


def test_hits_grow_with_noise():
    print("conversions a code against noise")
    assert model_linearity.hits_per_code(0.05) == 64
    assert model_linearity.hits_per_code(0.1) == 64
    assert model_linearity.hits_per_code(0.2) == 128
    assert model_linearity.hits_per_code(0.3) > model_linearity.hits_per_code(0.25)


def test_stimulus_overdrives_and_is_coherent():
    print("ramp ends and sine coherence")
    volts = model_linearity.ramp(VREF, 64)
    assert volts.min() < 0 and volts.max() > VREF
    assert volts.size == 260 * 64
    sine, cycles = model_linearity.sine(VREF, 4096)
    assert math.gcd(cycles, 4096) == 1
    assert sine.min() > VREF / 256 and sine.max() < VREF - VREF / 256


# Inputs that must fail

def test_model_refuses_a_missing_parameter(image, tmp_path):
    print("parameter file without droop")
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(line for line in IDEAL.read_text().splitlines() if not line.startswith("droop")))
    with pytest.raises(model.ModelError):
        model.convert(image, broken, [0.4], 1, noise=False)


def test_model_refuses_a_garbled_parameter(image, tmp_path):
    print("parameter file with a garbled value")
    broken = tmp_path / "garbled.txt"
    broken.write_text(IDEAL.read_text().replace("alpha 0", "alpha 0.0x"))
    with pytest.raises(model.ModelError):
        model.convert(image, broken, [0.4], 1, noise=False)


def test_model_refuses_nan_inputs(image):
    print("NaN input to the model")
    with pytest.raises(model.ModelError):
        model.convert(image, IDEAL, [0.4, float("nan")], 1, noise=False)


def test_model_adds_the_bend_at_its_points(image, tmp_path):
    print("model with a bend of -2 mV at the residue of B7 for an input at the centre of code 0")
    vin = 0.5 * VREF / 256
    attenuation = 1.1008e-12 / 1.32626506e-12
    delta = attenuation * (VREF / 2 - vin)
    text = IDEAL.read_text().replace("bend_delta0 0.33", f"bend_delta0 {delta:.12g}").replace("bend0 0", "bend0 -0.002")
    bent = tmp_path / "bent.txt"
    bent.write_text(text)
    _, plain = model.convert(image, IDEAL, [vin], 1, noise=False, strobes=True)
    _, shifted = model.convert(image, bent, [vin], 1, noise=False, strobes=True)
    assert plain[0, 0] == pytest.approx(delta, rel=1e-6)
    assert shifted[0, 0] - plain[0, 0] == pytest.approx(-0.002, abs=1e-9)
    assert np.all(np.abs(shifted[0, 4:] - plain[0, 4:]) < 1e-9)


def test_strobe_log_reads_and_refuses_bad_logs(tmp_path):
    print("strobe logs: a good one, one cut short and one out of order")
    trials = list(range(7, -1, -1)) * 3
    good = tmp_path / "good.strobes"
    good.write_text("".join(f"{trial} {0.001 * index:.6e}\n" for index, trial in enumerate(trials)))
    table = model.read_strobes(good, 2)
    assert table.shape == (2, 8) and table[0, 0] == pytest.approx(0.008) and table[1, 7] == pytest.approx(0.023)
    short = tmp_path / "short.strobes"
    short.write_text("".join(good.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(model.ModelError, match="23 strobes"):
        model.read_strobes(short, 2)
    swapped = tmp_path / "swapped.strobes"
    lines = good.read_text().splitlines(keepends=True)
    lines[9], lines[10] = lines[10], lines[9]
    swapped.write_text("".join(lines))
    with pytest.raises(model.ModelError, match="B7 to B0"):
        model.read_strobes(swapped, 2)
