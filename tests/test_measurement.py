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


def ramp_codes(edges, per_code, overdrive=2):
    """Codes of a noiseless linear ramp through a converter whose code k starts at edges[k], in LSB."""
    levels = np.linspace(-overdrive, 256 + overdrive, (256 + 2 * overdrive) * per_code, endpoint=False)
    return np.clip(np.searchsorted(edges, levels, side="right") - 1, 0, 255)


# Known-answer ramp

def test_ramp_codes_read_back(tmp_path):
    print("reading a ramp of every code")
    ramp = list(range(256))
    plot = write_converter(tmp_path / "ramp.raw", ramp)
    assert [conversion.code for conversion in codes.read_codes(plot, waveforms.DATA, "v(ready)", waveforms.VDD)] == ramp


def test_bit_settling_just_after_ready_reads_back(tmp_path):
    print("a ramp whose MSB loads 1 ns after ready, inside the settling time")
    ramp = list(range(0, 256, 3))
    plot = write_converter(tmp_path / "settling.raw", ramp, late=(0, 1e-9 / waveforms.PERIOD))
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
    assert dnl.size == 254 and inl.size == 255

    # The line through transitions 1 and 255 rises 255/254 LSB a code. In its steps code 100 is
    # 2 x 254/255 wide, transition 100 lies 99/255 early and transition 101 lies 1 - 101/255 late.
    assert dnl[99] == pytest.approx(253 / 255, abs=0.005)
    assert np.allclose(np.delete(dnl, 99), -1 / 255, atol=0.005)
    assert inl[99] == pytest.approx(-99 / 255, abs=0.005)
    assert inl[100] == pytest.approx(1 - 101 / 255, abs=0.005)
    assert linearity.worst(inl) == pytest.approx(1 - 101 / 255, abs=0.005)
    assert inl[0] == pytest.approx(0, abs=1e-9) and inl[-1] == pytest.approx(0, abs=1e-9)


def test_code_density_and_transitions_agree():
    print("one transition 0.5 LSB late, by code density and by transition levels")
    edges = np.arange(257, dtype=float)
    edges[100] += 0.5
    dnl, inl = linearity.code_density(ramp_codes(edges, 256))
    print(f"code density: worst DNL {linearity.worst(dnl):.3f}, worst INL {linearity.worst(inl):.3f} LSB")
    assert linearity.worst(inl) == pytest.approx(0.5, abs=0.02)
    levels = edges[1:256] * 0.8 / 256
    dnl_levels, inl_levels = linearity.transitions(levels, 0.8)
    print(f"transitions: worst DNL {linearity.worst(dnl_levels):.3f}, worst INL {linearity.worst(inl_levels):.3f} LSB")
    assert linearity.worst(inl_levels) == pytest.approx(0.5, abs=0.02)
    assert np.allclose(dnl, dnl_levels, atol=0.02) and np.allclose(inl, inl_levels, atol=0.02)


def test_code_density_with_seeded_noise():
    print("code density of an ideal converter with 0.1 LSB rms noise, 64 hits a code")
    generator = np.random.default_rng(20241)
    levels = np.linspace(-2, 258, 260 * 64, endpoint=False)
    noisy = levels + generator.normal(0, 0.1, levels.size)
    dnl, inl = linearity.code_density(np.clip(np.floor(noisy), 0, 255).astype(int))
    print(f"worst DNL {linearity.worst(dnl):.3f}, worst INL {linearity.worst(inl):.3f} LSB")
    assert np.max(np.abs(dnl)) < 0.2 and np.max(np.abs(inl)) < 0.2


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


def test_sndr_with_error_at_half_the_sample_rate():
    print("SNDR of an exact sine with 1 LSB alternating dither")
    samples, cycles = 4096, 127
    sine = 128 + 100 * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + 0.1)
    dithered = sine + (-1.0) ** np.arange(samples)
    # The sine carries 100^2 / 2 and the dither 1, all of it in the bin at half the sample rate.
    expected = 10 * np.log10(100**2 / 2)
    found = linearity.sndr(dithered, cycles)
    print(f"SNDR {found:.3f} dB against {expected:.3f} dB")
    assert found == pytest.approx(expected, abs=0.01)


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
    print("data that load as ready falls, one cycle after it rose")
    plot = write_converter(tmp_path / "late.raw", [3, 200, 17, 90], data_delay=waveforms.PERIOD)
    with pytest.raises(codes.WaveformError, match="while ready is high"):
        codes.read_codes(plot, waveforms.DATA, "v(ready)", waveforms.VDD)


def test_data_after_ready_falls_is_caught(tmp_path):
    print("data that load 2 ns after ready falls")
    wanted = [3, 200, 17, 90]
    plot = write_converter(tmp_path / "later.raw", wanted, data_delay=waveforms.PERIOD + 2e-9)
    found = [conversion.code for conversion in codes.read_codes(plot, waveforms.DATA, "v(ready)", waveforms.VDD)]
    assert codes.worst_error(found, wanted) >= 1


def test_bit_changing_late_in_ready_is_caught(tmp_path):
    print("an MSB that loads at 90 % of the ready pulse")
    plot = write_converter(tmp_path / "late_bit.raw", [3, 200, 17], late=(0, 0.9))
    with pytest.raises(codes.WaveformError, match="change while ready"):
        codes.read_codes(plot, waveforms.DATA, "v(ready)", waveforms.VDD)


# Worst values in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_both_orders(order):
    print(f"worst code error, order {order}")
    found, ideal = [10, 20, 30][::order], [11, 18, 30][::order]
    assert codes.worst_error(found, ideal) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_below_the_ideal_code_in_both_orders(order):
    print(f"worst code error below the ideal code, order {order}")
    found, ideal = [10, 20, 30][::order], [9, 23, 30][::order]
    assert codes.worst_error(found, ideal) == 3


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_with_model_below_transistors_in_both_orders(order):
    print(f"model against transistors, model codes and strobes below, order {order}")
    transistors, modelled = [100, 50, 7][::order], [99, 53, 7][::order]
    plates = np.array([[20e-3, -0.2e-3], [0.4e-3, 0.0]])[::order]
    model_plates = np.array([[21e-3, 0.4e-3], [0.5e-3, 0.1e-3]])[::order]
    codes_apart, strobes_apart, near_apart = adc_dc.agreement(transistors, modelled, plates, model_plates, 2e-3)
    assert codes_apart == 3
    assert strobes_apart == pytest.approx(0.5)
    assert near_apart == pytest.approx(0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_keeps_sign_in_both_orders(order):
    print(f"largest difference, order {order}")
    assert adc_dc.largest_difference([0.5, -0.2, 1.0][::order], [0.3, 0.4, 1.0][::order]) == pytest.approx(-0.6)


def test_agreement_near_strobes_exclude_large_residues():
    print("strobes near zero residue, one large residue far off")
    plates = np.array([[0.5, 1e-3, -1e-3]])
    model_plates = np.array([[0.45, 1.2e-3, -1.1e-3]])
    _, strobes_apart, near_apart = adc_dc.agreement([1], [1], plates, model_plates, 1e-3)
    assert strobes_apart == pytest.approx(50)
    assert near_apart == pytest.approx(0.2)


def test_agreement_refuses_unequal_lengths():
    print("model against transistors, twelve codes against eleven")
    with pytest.raises(ValueError):
        adc_dc.agreement(list(range(12)), list(range(11)), np.zeros((12, 8)), np.zeros((12, 8)), 2e-3)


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


@pytest.mark.parametrize("name", ["v(d3)", "v(ready)"])
def test_waveform_with_nan_fails(name):
    print(f"NaN in {name} during the first ready pulse")
    names, data = waveforms.converter([5, 200, 6])
    time = data[:, 0]
    inside = (time > 10.2 * waveforms.PERIOD) & (time < 10.8 * waveforms.PERIOD)
    data[inside, names.index(name)] = np.nan
    with pytest.raises(codes.WaveformError, match="NaN"):
        codes.read_codes(raw.Plot("", "", names, data), waveforms.DATA, "v(ready)", waveforms.VDD)


@pytest.mark.parametrize("start, stop", [(-2, 200), (40, 258), (-2, 255.01)])
def test_code_density_refuses_ramp_short_of_an_end(start, stop):
    print(f"code density of a ramp from {start} to {stop} LSB")
    levels = np.linspace(start, stop, 64 * 256)
    with pytest.raises(ValueError, match="does not overdrive"):
        linearity.code_density(np.clip(np.floor(levels), 0, 255).astype(int))


def test_nan_code_density_fails():
    print("code density of codes with a NaN")
    found = np.clip(np.floor(np.linspace(-2, 258, 260 * 64, endpoint=False)), 0, 255)
    found[1000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        linearity.code_density(found)


def test_nan_transition_level_fails():
    print("transition levels with a NaN")
    levels = np.arange(1, 256) * 0.8 / 256
    levels[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        linearity.transitions(levels, 0.8)


def sine_codes(samples=4096, cycles=127):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.clip(np.floor(128 + 100 * np.sin(phase + 0.1)), 0, 255)


@pytest.mark.parametrize("value, message", [(256, "outside 0 to 255"), (-1, "outside 0 to 255"), (np.nan, "NaN")])
def test_sndr_refuses_bad_code(value, message):
    print(f"SNDR of a record holding code {value}")
    found = sine_codes()
    found[77] = value
    with pytest.raises(ValueError, match=message):
        linearity.sndr(found, 127)


def test_sndr_refuses_fractional_cycles():
    print("SNDR with 127.5 cycles")
    with pytest.raises(ValueError, match="whole number"):
        linearity.sndr(sine_codes(), 127.5)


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
    quiet = [np.zeros_like(time)] * 8
    names = names + ["v(vin_source)", "v(vdd)", "i(vdd)", "v(vref_source)", "i(vref)",
                     "v(vcm_source)", "i(vcm)", "v(clk_source)", "i(vclk)", "v(rst_source)", "i(vrst)",
                     "v(calibrate_source)", "i(vcalibrate)"]
    raw.write(tmp_path / "adc_dc.raw", names, np.column_stack([data, vin, *supplies, *quiet]))
    rows, error, power, shares = adc_dc.evaluate(raw.read_one(tmp_path / "adc_dc.raw"), 1.8, 0.8)
    assert [row[2] for row in rows] == wanted[1:]
    assert error == 1
    assert power == pytest.approx(1.8 * 10 + 0.8 * 2, rel=1e-6)
    assert shares["vdd"] == pytest.approx(18, rel=1e-6) and shares["vref_source"] == pytest.approx(1.6, rel=1e-6)
    assert shares["vcm_source"] == 0


# Trim code at the end of a run

def trim_plot(levels):
    """A two-point plot whose trim lines, sign first, end at the given levels in volts."""
    names = ["time"] + adc_dc.TRIM
    return raw.Plot("synthetic", "tran", names, np.array([[0.0] + [0.0] * 7, [1e-6] + list(levels)]))


def test_trim_code_reads_sign_and_magnitude():
    print("trim codes of both signs")
    high, low = waveforms.VDD, 0.0
    assert adc_dc.trim_code(trim_plot([low, high, low, low, low, low, high]), waveforms.VDD) == 33
    assert adc_dc.trim_code(trim_plot([high, low, low, low, low, high, low]), waveforms.VDD) == -2
    assert adc_dc.trim_code(trim_plot([high] + [low] * 6), waveforms.VDD) == 0


def test_trim_line_between_levels_fails():
    print("a trim line stuck half way")
    with pytest.raises(codes.WaveformError, match="neither low nor high"):
        adc_dc.trim_code(trim_plot([0.0, 0.9, 0.0, 0.0, 0.0, 0.0, 0.0]), waveforms.VDD)


def test_calibrate_parameter_is_checked(monkeypatch):
    print("the calibrate parameter")
    monkeypatch.delenv("SIGNOFF_CALIBRATE", raising=False)
    assert adc_dc.calibrate_mode() is False
    monkeypatch.setenv("SIGNOFF_CALIBRATE", "1")
    assert adc_dc.calibrate_mode() is True
    monkeypatch.setenv("SIGNOFF_CALIBRATE", "0.5")
    with pytest.raises(ValueError, match="0 or 1"):
        adc_dc.calibrate_mode()


# Plates at the strobes

def strobed_converter(strobes_per_conversion=8, plate_nan=False):
    """A synthetic adc_dc run whose strobe falls in the second half of the last eight cycles of each
    conversion, with top at 1 mV per ns of time and top_replica at 0.9 V."""
    wanted = [0, 128, 127, 252, 3, 223, 31, 192, 32, 159, 63, 100, 64]
    names, data = waveforms.converter(wanted, step=0.1e-9)
    time = data[:, 0]
    falls = []
    for number in range(len(wanted)):
        load = 10 * (number + 1) * waveforms.PERIOD
        falls += [load - (trial + 0.5) * waveforms.PERIOD for trial in range(strobes_per_conversion)]
    strobe = waveforms.steps(time, [(fall, 0) for fall in falls] + [(fall + waveforms.PERIOD / 2, 1) for fall in falls]
                             + [(0.1e-9, 1)])
    top = 0.9 + 1e6 * time
    if plate_nan:
        top[len(top) // 2] = np.nan
    replica = np.full_like(time, 0.9)
    names = names + list(adc_dc.PLATES) + [adc_dc.STROBE]
    return raw.Plot("synthetic", "tran", names, np.column_stack([data, top, replica, strobe])), falls


def test_plates_read_before_each_strobe():
    print("plates at the strobes of a synthetic converter")
    plot, falls = strobed_converter()
    plates = adc_dc.plates_at_strobes(plot, waveforms.VDD)
    assert plates.shape == (12, 8)
    first = sorted(falls)[8:16]
    assert plates[0] == pytest.approx([1e6 * (fall - adc_dc.READ_AHEAD) for fall in first], abs=1e-6)


def test_missing_strobe_fails():
    print("seven strobes a conversion")
    plot, _ = strobed_converter(strobes_per_conversion=7)
    with pytest.raises(codes.WaveformError, match="7 strobes"):
        adc_dc.plates_at_strobes(plot, waveforms.VDD)


def test_plates_with_nan_fail():
    print("a NaN on the top plate")
    plot, _ = strobed_converter(plate_nan=True)
    with pytest.raises(codes.WaveformError, match="NaN"):
        adc_dc.plates_at_strobes(plot, waveforms.VDD)
