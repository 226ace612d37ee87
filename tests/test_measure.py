import math

import numpy as np
import pytest

from ikabin import measure


def word(bits):
    """A printed decision word, d11 first, from a list indexed by k."""
    return "".join(str(bits[k]) for k in range(11, -1, -1))


# design weights

def test_design_weights_sum_and_ratios():
    weights = measure.design_weights()
    assert weights.sum() == pytest.approx(1023)
    assert weights[1] / weights[0] == pytest.approx(2.0)
    assert weights[11] / weights[10] == pytest.approx(496 / 267)
    assert weights[0] == pytest.approx(1023 / 2141)


def test_design_weights_refuse_a_missing_capacitor():
    with pytest.raises(measure.MeasurementError):
        measure.design_weights((1, 2, 3))


# decision lines

def test_decisions_read_d11_first():
    bits = [1] + [0] * 10 + [0]
    rows, times = measure.decisions(f"decision {word(bits)} at 969.310 ns\n")
    assert rows.tolist() == [bits]
    assert times[0] == pytest.approx(969.31e-9)


def test_decisions_found_inside_a_progress_line():
    text = " Reference value :  5.75e-07decision 100000000000 at 969.310 ns\n"
    rows, _ = measure.decisions(text)
    assert rows[0][11] == 1 and rows[0][:11].sum() == 0


def test_decisions_missing_fail():
    with pytest.raises(measure.MeasurementError, match="no decision"):
        measure.decisions("decision 10101 at 5 ns\n")


def test_levels_in_order_and_garbled():
    assert measure.levels("level 1 0.5\nlevel 0 -0.5\n").tolist() == [-0.5, 0.5]
    with pytest.raises(measure.MeasurementError):
        measure.levels("level 0 -0.5\nlevel 2 0.5\n")
    with pytest.raises(measure.MeasurementError):
        measure.levels("level 0 abc\n")


# reconstruction

def test_reconstruct_extremes_and_msb():
    weights = measure.design_weights()
    assert measure.reconstruct(np.ones((1, 12), dtype=int))[0] == pytest.approx(1023)
    assert measure.reconstruct(np.zeros((1, 12), dtype=int))[0] == 0
    msb = np.zeros((1, 12), dtype=int)
    msb[0, 11] = 1
    assert measure.reconstruct(msb)[0] == pytest.approx(2 * 496 * 1023 / 2141)
    assert measure.output_codes(msb)[0] == round(weights[11])


def test_reconstruct_refuses_other_values():
    with pytest.raises(measure.MeasurementError):
        measure.reconstruct(np.full((1, 12), 2))
    with pytest.raises(measure.MeasurementError):
        measure.reconstruct(np.ones((1, 11), dtype=int))


# endpoint line

def test_endpoint_line_known_answer():
    inputs = np.array([-0.9, -0.54, -0.18, 0.18, 0.54, 0.9])
    slope = 1024 / 1.95
    codes = 511.5 + slope * inputs
    codes[2] += 1.5
    error, full_scale = measure.endpoint_line(inputs, codes)
    assert error == pytest.approx(1.5)
    assert full_scale == pytest.approx(1.95)


def test_endpoint_line_picks_the_larger_deviation_in_either_order():
    inputs = np.array([-0.9, -0.3, 0.3, 0.9])
    codes = 511.5 + 500 * inputs
    first, second = codes.copy(), codes.copy()
    first[1] += 0.7
    first[2] -= 1.9
    second[1] -= 1.9
    second[2] += 0.7
    assert measure.endpoint_line(inputs, first)[0] == pytest.approx(-1.9)
    assert measure.endpoint_line(inputs, second)[0] == pytest.approx(-1.9)


def test_endpoint_line_outer_inputs_in_any_position():
    inputs = np.array([0.9, -0.2, -0.9, 0.4])
    codes = 500 + 512 * inputs
    error, full_scale = measure.endpoint_line(inputs, codes)
    assert error == pytest.approx(0, abs=1e-9)
    assert full_scale == pytest.approx(2.0)


def test_endpoint_line_refuses_a_falling_transfer():
    with pytest.raises(measure.MeasurementError, match="do not rise"):
        measure.endpoint_line([-0.9, 0, 0.9], [900, 512, 100])


def test_endpoint_line_refuses_mismatched_lengths():
    with pytest.raises(measure.MeasurementError):
        measure.endpoint_line([-0.9, 0, 0.9], [100, 900])


# sine fit

def test_sinad_of_a_known_noise():
    count, cycles = 32, 13
    phase = 2 * math.pi * cycles * np.arange(count) / count
    noise = np.tile([0.1, -0.1], count // 2)
    samples = 500 + 300 * np.sin(phase + 0.4) + noise
    expected = 20 * math.log10(300 / math.sqrt(2) / 0.1)
    assert measure.sinad_db(samples, cycles) == pytest.approx(expected, abs=0.05)


def test_sinad_halves_with_double_noise():
    count, cycles = 32, 13
    phase = 2 * math.pi * cycles * np.arange(count) / count
    noise = np.tile([0.1, -0.1], count // 2)
    once = measure.sinad_db(300 * np.sin(phase) + noise, cycles)
    twice = measure.sinad_db(300 * np.sin(phase) + 2 * noise, cycles)
    assert once - twice == pytest.approx(20 * math.log10(2), abs=0.05)


def test_sinad_wrong_frequency_is_poor():
    count = 32
    samples = 300 * np.sin(2 * math.pi * 13 * np.arange(count) / count) + np.tile([0.1, -0.1], count // 2)
    assert measure.sinad_db(samples, 11) < 10


def test_sinad_refuses_a_short_record():
    with pytest.raises(measure.MeasurementError):
        measure.sinad_db([1, 2, 3], 1)


# power

def test_power_known_answer():
    assert measure.power_uw(20e-6, 1.2, 10e-6, 1.0) == pytest.approx(34.0)


def test_power_refuses_a_source_that_gives_current():
    with pytest.raises(measure.MeasurementError):
        measure.power_uw(-20e-6, 1.2, 10e-6, 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.power_uw(20e-6, 1.2, float("nan"), 1.0)


def test_figure_takes_the_last_value_and_refuses_garbage():
    text = "supply_amps = 1.0e-05\nsupply_amps          =  2.5e-05 from= 1e-06 to= 3.2e-05\n"
    assert measure.figure(text, "supply_amps") == pytest.approx(2.5e-5)
    with pytest.raises(measure.MeasurementError):
        measure.figure(text, "reference_amps")
    with pytest.raises(measure.MeasurementError):
        measure.figure("reference_amps = failed\n", "reference_amps")


def test_record_line_and_its_absence():
    assert measure.record("x\n record 32 13 \n") == (32, 13)
    with pytest.raises(measure.MeasurementError, match="no record"):
        measure.record("recorded 32 13\n")


def test_endpoint_deviation_is_zero_at_the_ends():
    deviation, slope = measure.endpoint_deviation([0.9, -0.3, -0.9], [980, 350, 40])
    assert deviation[0] == pytest.approx(0) and deviation[2] == pytest.approx(0)
    assert deviation[1] == pytest.approx(350 - (40 + 0.6 * slope))
    assert slope == pytest.approx(940 / 1.8)
