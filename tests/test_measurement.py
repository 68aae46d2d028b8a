"""Tests of the waveform, code and linearity measurements"""

from pathlib import Path

import numpy as np
import pytest

from kompensation import adc_dc, codes, linearity, raw
from tests import waveforms


def write_converter(path, codes_in, **options):
    names, data = waveforms.converter(codes_in, **options)
    raw.write(path, names, data)
    return raw.read_one(path)


# Known-answer ramp

def test_ramp_codes_read_back(tmp_path):
    print("reading a ramp of every code")
    ramp = list(range(256))
    plot = write_converter(tmp_path / "ramp.raw", ramp)
    assert [conversion.code for conversion in codes.read_codes(plot, waveforms.DATA, "v(ready)", waveforms.VDD)] == ramp


def test_code_density_of_ideal_ramp():
    print("code density of an ideal ramp, 64 hits a code")
    levels = np.linspace(-2, 258, 260 * 64, endpoint=False)
    dnl, inl = linearity.code_density(np.clip(np.floor(levels), 0, 255).astype(int))
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9


def test_code_density_finds_wide_code():
    print("code density with code 100 twice as wide")
    edges = np.arange(257, dtype=float)
    edges[101:] += 1.0
    levels = np.linspace(-2, 259, 261 * 64, endpoint=False)
    found = np.clip(np.searchsorted(edges, levels, side="right") - 1, 0, 255)
    dnl, inl = linearity.code_density(found)
    assert dnl[99] == pytest.approx(1.0, abs=0.02)
    assert abs(linearity.worst(np.delete(dnl, 99))) < 0.02
    # The end-point fit spreads the extra LSB over the 254 inner codes, so INL peaks at 1 - 100/254.
    assert linearity.worst(inl) == pytest.approx(1 - 100 / 254, abs=0.02)


def test_transitions_of_ideal_and_bent_converter():
    print("transition-level DNL and INL")
    ideal = (np.arange(1, 256)) * 0.8 / 256
    dnl, inl = linearity.transitions(ideal, 0.8)
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9
    bent = ideal + 0.8 / 256 * 0.5 * np.sin(np.pi * np.arange(255) / 254)
    dnl, inl = linearity.transitions(bent, 0.8)
    assert linearity.worst(inl) == pytest.approx(0.5, abs=0.01)


def test_sndr_of_ideal_quantiser():
    print("SNDR of an ideal 8-bit quantiser on a coherent full-scale sine")
    samples, cycles = 4096, 127
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    full = np.clip(np.floor(128 + 127.999 * np.sin(phase + 0.1)), 0, 255)
    assert linearity.sndr(full, cycles) == pytest.approx(6.02 * 8 + 1.76, abs=0.5)
    half = np.clip(np.floor(128 + 63.999 * np.sin(phase + 0.1)), 0, 255)
    assert linearity.sndr(half, cycles) == pytest.approx(6.02 * 8 + 1.76 - 6.02, abs=0.6)


# Faults that must be caught

def test_reversed_bit_order_is_caught(tmp_path):
    print("a ramp written LSB first")
    ramp = list(range(0, 256, 5))
    plot = write_converter(tmp_path / "reversed.raw", ramp, msb_first=False)
    found = [conversion.code for conversion in codes.read_codes(plot, waveforms.DATA, "v(ready)", waveforms.VDD)]
    assert codes.worst_error(found, ramp) >= 1


def test_data_loaded_on_other_clock_edge_is_caught(tmp_path):
    print("data that change on the falling clock edge, inside the ready pulse")
    plot = write_converter(tmp_path / "swapped.raw", [3, 200, 17], data_delay=waveforms.PERIOD / 2)
    with pytest.raises(codes.WaveformError, match="change while ready"):
        codes.read_codes(plot, waveforms.DATA, "v(ready)", waveforms.VDD)


def test_data_a_cycle_late_is_caught(tmp_path):
    print("data that load one cycle after ready")
    wanted = [3, 200, 17, 90]
    plot = write_converter(tmp_path / "late.raw", wanted, data_delay=waveforms.PERIOD)
    found = [conversion.code for conversion in codes.read_codes(plot, waveforms.DATA, "v(ready)", waveforms.VDD)]
    assert codes.worst_error(found, wanted) >= 1


# Worst values in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_both_orders(order):
    print(f"worst code error, order {order}")
    found, ideal = [10, 20, 30][::order], [11, 18, 30][::order]
    assert codes.worst_error(found, ideal) == 2


@pytest.mark.parametrize("values", [[0.3, -0.45, 0.1], [0.1, -0.45, 0.3], [-0.45, 0.3, 0.1]])
def test_worst_keeps_sign_in_any_order(values):
    print(f"worst of {values}")
    assert linearity.worst(values) == -0.45


# Broken inputs

def test_truncated_raw_file_fails(tmp_path):
    print("a raw file cut short")
    names, data = waveforms.converter([5, 6])
    raw.write(tmp_path / "whole.raw", names, data)
    blob = (tmp_path / "whole.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[: len(blob) - 1000])
    with pytest.raises(raw.RawFileError, match="truncated"):
        raw.read_one(tmp_path / "cut.raw")


def test_garbled_header_fails(tmp_path):
    print("a raw file with a garbled header")
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nNo. Variables: two\nVariables:\n")
    with pytest.raises(raw.RawFileError):
        raw.read_one(tmp_path / "garbled.raw")


def test_missing_raw_file_fails(tmp_path):
    print("a raw file that is not there")
    with pytest.raises(raw.RawFileError, match="cannot read"):
        raw.read_one(tmp_path / "absent.raw")


def test_waveform_cut_inside_ready_fails(tmp_path):
    print("a waveform that ends while ready is high")
    names, data = waveforms.converter([5, 6])
    end = np.searchsorted(data[:, 0], 20.5 * waveforms.PERIOD)
    raw.write(tmp_path / "short.raw", names, data[:end])
    with pytest.raises(codes.WaveformError, match="cut short"):
        codes.read_codes(raw.read_one(tmp_path / "short.raw"), waveforms.DATA, "v(ready)", waveforms.VDD)


def test_ascii_raw_case_reads():
    print("the ASCII raw case")
    plot = raw.read_one(Path(__file__).parent / "cases" / "two_points_ascii.txt")
    assert plot.names == ["time", "v(a)", "i(vdd)"]
    assert plot["i(vdd)"].tolist() == [-1e-6, -2e-6]


# The adc_dc evaluation

def test_adc_dc_evaluation_on_synthetic_run(tmp_path):
    print("adc_dc evaluation on a synthetic converter")
    wanted = [0, 128, 127, 252, 3, 223, 31, 192, 32, 159, 63, 100, 64]
    names, data = waveforms.converter(wanted)
    time = data[:, 0]
    vin = np.zeros_like(time)
    for number, code in enumerate(wanted):
        vin[time >= (10 * number - 7) * waveforms.PERIOD] = (code + 0.5) * 0.8 / 256
    read_back = list(wanted)
    read_back[5] += 1
    names, data = waveforms.converter(read_back)
    supplies = [np.full_like(time, 1.8), np.full_like(time, -10e-6), np.full_like(time, 0.8), np.full_like(time, -2e-6)]
    quiet = [np.zeros_like(time)] * 6
    names = names + ["v(vin_source)", "v(vdd)", "i(vdd)", "v(vref_source)", "i(vref)",
                     "v(vcm_source)", "i(vcm)", "v(clk_source)", "i(vclk)", "v(rst_source)", "i(vrst)"]
    raw.write(tmp_path / "adc_dc.raw", names, np.column_stack([data, vin, *supplies, *quiet]))
    rows, error, power = adc_dc.evaluate(raw.read_one(tmp_path / "adc_dc.raw"), 1.8, 0.8)
    assert [row[2] for row in rows] == wanted[1:]
    assert error == 1
    assert power == pytest.approx(1.8 * 10 + 0.8 * 2, rel=1e-6)
