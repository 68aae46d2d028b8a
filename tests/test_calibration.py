"""Tests of the calibrated mode on the model and of its figures"""

from pathlib import Path

import pytest

from kompensation import model, model_drift, model_linearity

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "ideal_parameters.txt"
VREF = 0.8
LSB_AT_COMPARATOR = 0.83 * VREF / 256
STEP = 0.045
DRIFT = {temp: CASES / f"drift_{name}_parameters.txt" for temp, name in ((27, "room"), (-40, "cold"), (85, "hot"))}


def ideal(**changes):
    values = model_drift.read_parameters(IDEAL)
    values.update(changes)
    return values


def with_lines(tmp_path, name, replace=None, drop=None):
    lines = IDEAL.read_text().splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    text = "\n".join(lines) + "\n"
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    print("compiling the model")
    return model.compile_model(tmp_path_factory.mktemp("calibration"))


# Known answers

def test_trim_shift_adds_the_weights_of_set_bits():
    print("trim shift of +5, -5, 0 and full scale")
    values = ideal()
    weight = [values[f"trim_weight{bit}"] for bit in range(6)]
    assert model.trim_shift(values, 5) == pytest.approx(weight[0] + weight[2], rel=1e-12)
    assert model.trim_shift(values, -5) == pytest.approx(-(weight[0] + weight[2]), rel=1e-12)
    assert model.trim_shift(values, 0) == 0
    assert model.trim_shift(values, 63) == pytest.approx(sum(weight), rel=1e-12)
    assert model.trim_shift(values, 1) == pytest.approx(STEP * LSB_AT_COMPARATOR, rel=1e-6)


def test_offset_at_input_refers_the_trip_through_a():
    print("offset at the input of 1 LSB of comparator offset, untrimmed and trimmed by -22 and +22")
    values = ideal(offset=LSB_AT_COMPARATOR)
    assert model.offset_at_input_lsb(values, 0, 0.4) == pytest.approx(1.0, rel=1e-6)
    assert model.offset_at_input_lsb(values, -22, 0.4) == pytest.approx(1.0 - 22 * STEP, abs=1e-6)
    assert model.offset_at_input_lsb(values, 22, 0.4) == pytest.approx(1.0 + 22 * STEP, abs=1e-6)


def test_offset_at_input_takes_b7_error_slope_and_droop():
    print("B7 error of +0.5 LSB, slope of 0.25 LSB a volt and droop of 0.1 LSB a cycle, each of its own sign")
    values = ideal(error7=0.5 * LSB_AT_COMPARATOR, error6=9.0, slope7=0.25 * LSB_AT_COMPARATOR,
                   droop=0.1 * LSB_AT_COMPARATOR * 30e6)
    assert model.offset_at_input_lsb(values, 0, 0.4) == pytest.approx(-0.5 - 0.1 - 0.1, abs=1e-6)
    values["alpha"] = 0.5
    assert model.offset_at_input_lsb(values, 0, 0.4) == pytest.approx(2 * (-0.5 - 0.1 - 0.1), abs=1e-6)


def test_still_input_is_the_centre_of_code_128():
    print("still input of the calibration")
    assert model_linearity.still_input(VREF) == pytest.approx(128.5 * VREF / 256)


def test_header_moves_only_its_temperature():
    print("header at -40 C and at 85 C")
    text = "* tt sample 3\n.option seed=3 chgtol=1e-16\n.temp 27\n.param vdd=1.8\n"
    assert model_drift.header_at(text, -40) == text.replace(".temp 27", ".temp -40")
    assert model_drift.header_at(text, 85) == text.replace(".temp 27", ".temp 85")
    assert model_drift.header_temp(model_drift.header_at(text, -40)) == -40


def test_worst_end_in_both_orders_and_signs():
    print("worst end of unequal offsets of both signs, in both orders")
    assert model_drift.worst({-40: -0.2, 85: 0.1}) == (-40, pytest.approx(0.2))
    assert model_drift.worst({85: 0.1, -40: -0.2}) == (-40, pytest.approx(0.2))
    assert model_drift.worst({-40: 0.05, 85: -0.3}) == (85, pytest.approx(0.3))
    assert model_drift.worst({85: -0.3, -40: 0.05}) == (85, pytest.approx(0.3))
    assert model_drift.worst({-40: 0.3, 85: -0.2}) == (-40, pytest.approx(0.3))


def test_trim_line_is_read():
    print("one calibration line")
    output = "model: noise off\nmodel run: calibrated in 63 steps, trim -12 (sign 1, magnitude 12)\nmodel run done: 1 conversions\n"
    assert model.read_trim(output) == -12
    assert model.read_trim(output.replace("trim -12 (sign 1", "trim 12 (sign 0")) == 12


def test_model_calibrates_out_known_offsets(image, tmp_path):
    print("calibration without noise on offsets of +1.0, -1.6 and +0.3 LSB and beyond the range")
    for offset_lsb in (1.0, -1.6, 0.3):
        path = with_lines(tmp_path, "offset.txt", {"\noffset 0\n": f"\noffset {offset_lsb * LSB_AT_COMPARATOR:.9e}\n"})
        trim, codes = model.calibrate(image, path, [model_linearity.still_input(VREF)], 1, False)
        left = model.offset_at_input_lsb(model_drift.read_parameters(path), trim, 0.4)
        print(f"  {offset_lsb:+.2f} LSB: trim {trim:+d}, {left:+.4f} LSB left, code {codes[0]}")
        assert (trim < 0) == (offset_lsb > 0)
        assert abs(left) <= STEP * 1.001
    for offset_lsb, full_scale in ((4.0, -63), (-4.0, 63)):
        path = with_lines(tmp_path, "far.txt", {"\noffset 0\n": f"\noffset {offset_lsb * LSB_AT_COMPARATOR:.9e}\n"})
        trim, _ = model.calibrate(image, path, [0.4], 1, False)
        assert trim == full_scale


def test_model_calibration_with_noise_meets_the_row(image, tmp_path):
    print("calibration with 0.116 LSB of decision noise on an offset of +1.3 LSB, five seeds")
    comparator = (0.111 * LSB_AT_COMPARATOR)
    path = with_lines(tmp_path, "noisy.txt", {"\noffset 0\n": f"\noffset {1.3 * LSB_AT_COMPARATOR:.9e}\n",
                                             "\nnoise 0\n": f"\nnoise {comparator:.6e}\n"})
    values = model_drift.read_parameters(path)
    for seed in range(1, 6):
        trim, left = model_linearity.calibrated_offset(image, path, values, seed, f"noisy{seed}")
        print(f"  seed {seed}: trim {trim:+d}, {left:+.4f} LSB left")
        assert abs(left) <= 0.1


def test_drift_on_case_files(image):
    print("calibration at 27 C on 1.0 LSB, judged at -40 C on 1.12 LSB and at 85 C on 0.85 LSB, noise off")
    trim, offsets = model_drift.drift(image, DRIFT[27], {-40: DRIFT[-40], 85: DRIFT[85]}, 1, noise=False)
    room = model.offset_at_input_lsb(model_drift.read_parameters(DRIFT[27]), trim, 0.4)
    assert abs(room) <= STEP * 1.001
    assert offsets[-40] == pytest.approx(0.12 + room, abs=1e-3)
    assert offsets[85] == pytest.approx(-0.15 + room, abs=1e-3)
    expected = 85 if abs(-0.15 + room) > abs(0.12 + room) else -40
    assert model_drift.worst(offsets) == (expected, pytest.approx(abs(offsets[expected])))


# Inputs that must fail

def test_model_refuses_a_missing_trim_weight(image, tmp_path):
    print("parameter file without trim_weight5")
    path = with_lines(tmp_path, "no_weight.txt", drop="trim_weight5")
    with pytest.raises(model.ModelError):
        model.calibrate(image, path, [0.4], 1, False)


def test_model_refuses_a_garbled_release_term(image, tmp_path):
    print("parameter file with a garbled release_slope")
    path = with_lines(tmp_path, "garbled.txt", {"release_slope 0": "release_slope 0,5"})
    with pytest.raises(model.ModelError):
        model.convert(image, path, [0.4], 1, False)


def test_model_refuses_a_trim_weight_of_zero(image, tmp_path):
    print("parameter file with trim_weight2 at 0")
    path = with_lines(tmp_path, "zero_weight.txt", {"trim_weight2 4.668750e-04": "trim_weight2 0"})
    with pytest.raises(model.ModelError):
        model.calibrate(image, path, [0.4], 1, False)


def test_offset_needs_every_trim_weight():
    print("offset at the input without trim_weight3")
    values = ideal()
    del values["trim_weight3"]
    with pytest.raises(KeyError):
        model.offset_at_input_lsb(values, 8, 0.4)
    with pytest.raises(model.ModelError):
        model.trim_shift(ideal(), 64)


def test_trim_line_missing_repeated_or_inconsistent_fails():
    print("no calibration line, two lines and a sign that disagrees")
    line = "model run: calibrated in 63 steps, trim -12 (sign 1, magnitude 12)\n"
    for output in ("model run done: 1 conversions\n", line + line, line.replace("sign 1", "sign 0"),
                   line.replace("magnitude 12", "magnitude 99").replace("-12", "-99")):
        with pytest.raises(model.ModelError):
            model.read_trim(output)


def test_header_without_one_temperature_fails():
    print("headers with no .temp line and with two")
    with pytest.raises(model_drift.DriftError):
        model_drift.header_at("* tt\n.option seed=1\n", 85)
    with pytest.raises(model_drift.DriftError):
        model_drift.header_at("* tt\n.temp 27\n.temp 27\n", 85)
    with pytest.raises(model_drift.DriftError):
        model_drift.header_temp("* tt\n.temp hot\n")


def test_drift_refuses_a_file_at_the_wrong_temperature(image):
    print("an end file whose temperature is not the end's")
    with pytest.raises(model_drift.DriftError):
        model_drift.drift(image, DRIFT[27], {-40: DRIFT[85]}, 1, noise=False)
    with pytest.raises(model_drift.DriftError):
        model_drift.worst({-40: float("nan"), 85: 0.1})
