import dataclasses
import math

import numpy as np
import pytest

from benches import calibration_sets
from ikabin import calibration, measure, model


def test_true_weights_of_the_design_are_the_design_weights():
    weights = calibration_sets.true_weights(model.nominal_parameters())
    assert weights == pytest.approx(measure.design_weights() * 64, rel=1e-9)
    assert weights[0] == pytest.approx(weights[1] / 2)


def test_true_weights_follow_a_larger_capacitor():
    parameters = model.nominal_parameters()
    scale = np.ones(2 * model.HALF_UNITS)
    first_unit_of_c11 = sum(measure.UNITS[:10])
    scale[first_unit_of_c11:first_unit_of_c11 + measure.UNITS[10]] = 1.1
    weights = calibration_sets.true_weights(model.scaled(parameters, scale))
    design = measure.design_weights() * 64
    assert weights[11] > design[11] * 1.02
    assert weights[:11] == pytest.approx(design[:11] * weights[:11].sum() / design[:11].sum(), rel=1e-9)


def test_true_weights_count_the_other_half_drift():
    parameters = model.nominal_parameters()
    unit = parameters.step[0, 0, 0]
    drift = parameters.drift.copy()
    drift[1, :, 0] = 0.5 * unit
    weights = calibration_sets.true_weights(dataclasses.replace(parameters, drift=drift))
    design = measure.design_weights() * 64
    raw = np.array([1, 2, 4, 6, 12, 24, 44, 82, 154, 286, 534, 992], dtype=float)
    raw[1] += 0.5
    raw[0] = raw[1] / 2
    assert weights == pytest.approx(raw * design.sum() / raw.sum(), rel=1e-9)


def test_real_codes_round_as_the_logic():
    words = np.array([0x000, 0xfff, 0x800, 0x7ff, 0x155])
    weights = calibration.design_weights()
    assert list(calibration_sets.real_codes(words, weights)) == list(calibration.codes(words, weights))


def quantized_sine(bits):
    half = (2 ** bits - 1) / 2
    phase = 2 * math.pi * calibration_sets.SINE_CYCLES * np.arange(4096) / 4096 + 0.3
    return np.round(half + half * 10 ** (-1 / 20) * np.sin(phase)) * 2 ** (10 - bits)


def test_enob_of_an_ideal_quantizer():
    # a -1 dBFS sine quantized to 10 bits gives about 9.8 bits, and to 9 bits one less
    assert calibration_sets.enob_bits(quantized_sine(10)) == pytest.approx(9.83, abs=0.05)
    assert calibration_sets.enob_bits(quantized_sine(9)) == pytest.approx(8.85, abs=0.05)


@pytest.mark.parametrize("codes", [np.append(quantized_sine(10)[:-1], np.nan), quantized_sine(10)[:4000]])
def test_enob_refuses_a_garbled_record(codes):
    with pytest.raises(measure.MeasurementError):
        calibration_sets.enob_bits(codes)
