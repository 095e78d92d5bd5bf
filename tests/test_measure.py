import math

import pytest

from dansar import measure


def test_ideal_code_at_code_centres():
    for code in (0, 64, 511, 512, 960, 1023):
        assert measure.ideal_code(measure.code_centre(code, 1.0), 1.0) == code


def test_ideal_code_scale_and_sign():
    lsb = measure.lsb_volts(1.0)
    assert lsb == pytest.approx(1.953125e-3)
    assert measure.ideal_code(10.2 * lsb, 1.0) == 522
    assert measure.ideal_code(-10.2 * lsb, 1.0) == 501
    assert measure.ideal_code(5.0, 1.0) == 1023
    assert measure.ideal_code(-5.0, 1.0) == 0


def test_code_error_picks_the_worst_in_either_order():
    assert measure.code_error([64, 195, 320], [64, 192, 321]) == 3
    assert measure.code_error([320, 195, 64], [321, 192, 64]) == 3
    assert measure.code_error([62, 192], [64, 192]) == 2


def test_code_error_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.code_error([64, 192], [64])
    with pytest.raises(ValueError):
        measure.code_error([64.5], [64])
    with pytest.raises(ValueError):
        measure.code_error([], [])
    with pytest.raises(ValueError):
        measure.code_error([float("nan")], [64])


def test_mean_shift_and_spread_known_answers():
    quiet = [512] * 8
    rippled = [512, 513, 512, 513, 512, 513, 512, 513]
    assert measure.mean_shift(quiet, rippled) == pytest.approx(0.5)
    assert measure.mean_shift(rippled, quiet) == pytest.approx(0.5)
    assert measure.rms_spread(rippled) == pytest.approx(0.5)
    assert measure.rms_spread([510, 514]) == pytest.approx(2.0)
    assert measure.rms_spread(quiet) == 0.0


def test_mean_shift_rejects_missing_codes():
    with pytest.raises(ValueError):
        measure.mean_shift([], [512])
    with pytest.raises(ValueError):
        measure.rms_spread([1024])


def test_plate_step_scale_and_sign():
    lsb = measure.lsb_volts(1.0)
    assert measure.plate_step_lsb(0.0, 0.95 * lsb * 0.5, 0.95, 1.0) == pytest.approx(0.5)
    assert measure.plate_step_lsb(0.0, -0.95 * lsb, 0.95, 1.0) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        measure.plate_step_lsb(0.0, 1.0, -0.95, 1.0)
    with pytest.raises(ValueError):
        measure.plate_step_lsb(0.0, math.nan, 0.95, 1.0)


def test_largest_magnitude_both_orders():
    assert measure.largest_magnitude([0.1, 0.3, -0.4]) == pytest.approx(0.4)
    assert measure.largest_magnitude([-0.4, 0.3, 0.1]) == pytest.approx(0.4)
    assert measure.largest_magnitude([0.5, -0.2]) == pytest.approx(0.5)
    assert measure.largest_magnitude([-0.2, 0.5]) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        measure.largest_magnitude([])


def test_code_error_offset_removed_known_answer_and_sign():
    # codes two below ideal from a +2 LSB offset, and one of them also one above from the trim
    assert measure.code_error_offset_removed([62, 190], [64, 192], 2.0) == pytest.approx(0.0)
    assert measure.code_error_offset_removed([62, 191], [64, 192], 2.0) == pytest.approx(1.0)
    assert measure.code_error_offset_removed([191, 62], [192, 64], 2.0) == pytest.approx(1.0)
    assert measure.code_error_offset_removed([62, 190], [64, 192], -2.0) == pytest.approx(4.0)


def test_code_error_offset_removed_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.code_error_offset_removed([64, 192], [64], 0.0)
    with pytest.raises(ValueError):
        measure.code_error_offset_removed([64], [64], math.nan)
    with pytest.raises(ValueError):
        measure.code_error_offset_removed([], [], 0.0)
