from pathlib import Path

import numpy as np
import pytest

from benches import engine_bench
from ikabin import calibration
from ikabin.measure import UNITS

CASES = Path(__file__).parent / "cases"
LENGTH = 3 * calibration.CONVERSIONS

# capacitor sizes in units with a known error on five of them, each about 3 sigma of a 5% unit
SIZES = np.array(UNITS, dtype=float) * np.array([1.0, 1.0, 0.92, 1.0, 1.0, 1.03, 1.0, 0.985, 1.0, 1.009, 0.993])


def ideal_words(inputs, sizes=SIZES, noise_v=0.0, seed=0):
    """Monotonic switching on one ideal array shared by both halves, with Gaussian decision noise."""
    residue = np.asarray(inputs, dtype=float).copy()
    noise = np.random.default_rng(seed)
    words = np.zeros(len(residue), dtype=np.int64)
    for n in range(11, -1, -1):
        higher = residue + noise_v * noise.standard_normal(len(residue)) > 0
        words |= higher.astype(np.int64) << n
        if n > 0:
            residue -= np.where(higher, 1.0, -1.0) * sizes[n - 1] / sizes.sum()
    return words


def gaussian(sigma, seed=1):
    return sigma * np.random.default_rng(seed).standard_normal(LENGTH)


def true_weights(sizes=SIZES):
    raw = np.array([sizes[0], *(2 * sizes)])
    return raw * calibration.OUTPUT_SCALE / raw.sum()


@pytest.fixture(scope="module")
def clean():
    words = ideal_words(gaussian(0.3))
    return words, calibration.calibrate(words)


# weights against known capacitors

def test_weights_of_an_ideal_stream_lie_near_the_true_ones(clean):
    _, result = clean
    assert not result.error
    assert result.weights.sum() == pytest.approx(calibration.OUTPUT_SCALE, abs=6)

    # 10 in Q10.6 is 0.16 LSB, while the errors of c6 to c11 move their weights by 40 to 175
    assert np.abs(result.weights - true_weights()).max() <= 10
    assert np.abs(calibration.design_weights() - true_weights())[[6, 8, 10, 11]].min() > 40


def test_noise_leaves_the_weights_near_the_true_ones():
    words = ideal_words(gaussian(0.3, seed=2), noise_v=400e-6, seed=3)
    result = calibration.calibrate(words)
    assert not result.error
    assert np.abs(result.weights - true_weights()).max() <= 12


def test_design_weights_round_the_raw_weights():
    weights = calibration.design_weights()
    assert weights.tolist() == [31, 61, 122, 183, 367, 734, 1346, 2508, 4709, 8746, 16330, 30335]
    assert abs(weights.sum() - calibration.OUTPUT_SCALE) <= 6


def test_cycle_count_follows_the_schedule(clean):
    _, result = clean
    assert result.cycles == 16 * LENGTH + 3124


# cal_error

def test_narrow_input_raises_error_early():
    result = calibration.calibrate(ideal_words(gaussian(0.02)))
    assert result.error
    assert result.reason.startswith("no gap vector")
    assert result.weights.tolist() == calibration.design_weights().tolist()
    assert result.cycles == 16 * 2 * calibration.CONVERSIONS + 13


def test_context_on_the_top_of_the_d11_gap_raises_error():
    # errors of 3 to 9 sigma put the k = 2 context nearest mid-scale on the top edge of the d11 gap,
    # so its right vector lies inside that gap and phase two never sees it
    sizes = np.array(UNITS, dtype=float) * np.array([1.0, 1.0, 0.9, 1.0, 1.0, 1.06, 1.0, 0.96, 1.0, 1.02, 0.98])
    result = calibration.calibrate(ideal_words(gaussian(0.3), sizes=sizes))
    assert result.error
    assert result.reason == "no gap vector for k = [2]"
    assert result.left[2] == result.left[11]


def test_saturated_count_inside_a_sum_raises_error(clean):
    words, result = clean
    rested = words.copy()
    rested[2 * calibration.CONVERSIONS:][:300] = result.ends[11][0]
    again = calibration.calibrate(rested)
    assert again.error
    assert "saturated" in again.reason


def test_saturated_count_outside_every_sum_does_not_raise_error(clean):
    words, result = clean
    rested = words.copy()
    rested[2 * calibration.CONVERSIONS:][:300] = result.left[11] - calibration.WINDOW + 1
    again = calibration.calibrate(rested)
    assert calibration.COUNT_LIMIT in again.bins[11]
    assert not again.error
    assert np.abs(again.weights - result.weights).max() <= 3


def test_stray_code_in_a_gap_is_dropped_from_the_sum(clean):
    words, result = clean
    stray = words.copy()
    stray[100] = result.left[11] + 3
    again = calibration.calibrate(stray)
    assert again.left[11] == result.left[11] + 3
    assert again.ends[11] == result.ends[11]
    assert np.abs(again.weights - result.weights).max() <= 2


# picks in both orders

def test_lower_median_of_an_even_count():
    assert calibration.lower_median([5, 1, 3, 2]) == 2
    assert calibration.lower_median([2, 3, 1, 5]) == 2
    assert calibration.lower_median([4, 9, 7]) == 7


def test_peaks_take_plateaus_and_window_edges():
    left = [9, 3, 0, 4, 4, 0, 2, 5, 1, 0, 6]
    right = [1, 8, 2, 0, 0, 0, 0, 0, 3, 2, 0]
    assert calibration.peaks(left + right) == [9, 4, 4, 5, 6, 8, 3]
    assert calibration.peaks(right + left) == [8, 3, 9, 4, 4, 5, 6]


def test_left_vector_takes_the_larger_low_bits_in_either_order():
    k = 11
    low, high = 0b011101000000, 0b011101000001
    assert calibration.left_vectors(np.array([low, high]))[k] == high
    assert calibration.left_vectors(np.array([high, low]))[k] == high


def test_left_vector_tie_goes_to_the_code_nearer_mid_scale():
    k = 5
    # equal low six bits and d5 = 0, at 279 and 373 from mid-scale in units of 2 raw
    near, far = 0b100101011010, 0b011001011010
    assert calibration.distance(np.array([near]))[0] < calibration.distance(np.array([far]))[0]
    assert calibration.left_vectors(np.array([near, far]))[k] == near
    assert calibration.left_vectors(np.array([far, near]))[k] == near


def test_no_two_gap_contexts_tie_exactly():
    # the earlier-wins rule of the engine never acts with the design's raw weights
    words = np.arange(1 << calibration.BITS)
    for k in calibration.GAPS:
        chosen = words[(calibration.bit(words, k) == 0) & calibration.gap_context(words, k)]
        keys = (chosen & ((2 << k) - 1)) * 4096 + calibration.distance(chosen)
        assert len(np.unique(keys)) == len(keys)


def test_gap_context_refuses_a_run_of_four():
    k = 2
    assert calibration.gap_context(np.array([0b101001011010]), k)[0]
    # d5 to d3 at 000 would make four zeros with d2 = 0
    assert not calibration.gap_context(np.array([0b101011000010]), k)[0]
    # d5 to d3 at 111 would make four ones with d2 = 1
    assert not calibration.gap_context(np.array([0b101000111010]), k)[0]
    # a run of four above k
    assert not calibration.gap_context(np.array([0b111101011010]), k)[0]


def test_right_vector_takes_the_smaller_in_either_order():
    k = 11
    left = {k: 0b011101000000}
    small, large = 0b100010000000, 0b100010000001
    assert calibration.right_vectors(np.array([small, large]), left)[k] == small
    assert calibration.right_vectors(np.array([large, small]), left)[k] == small


def test_right_vector_keeps_the_upper_bits_of_the_left_one():
    k = 4
    left = {k: 0b101011001010}
    other = 0b101001010000
    same = 0b101011010101
    assert calibration.right_vectors(np.array([other, same]), left)[k] == same
    assert k not in calibration.right_vectors(np.array([other]), left)


def test_gap_ends_take_the_nearest_bins_above_half_the_level():
    k = 11
    left, right = 0b011101001010, 0b100010000000
    bins = [0, 0, 0, 0, 0, 0, 9, 0, 8, 3, 1] + [1, 2, 8, 0, 9, 0, 0, 0, 0, 0, 0]
    thetas = list(range(left - 10, left + 1)) + list(range(right, right + 11))
    assert calibration.gap_ends(bins, thetas, left, right, k, 10) == (8, 13)
    mirrored = bins[:11][::-1] + bins[11:][::-1]
    assert calibration.gap_ends(mirrored, thetas, left, right, k, 10) == (4, 17)


# codes

def test_codes_round_and_clip():
    weights = calibration.design_weights()
    words = np.array([0, 1 << 11, 0xfff, 0b000000000011])
    assert calibration.codes(words, weights).tolist() == [0, (30335 + 32) >> 6, 1023, (31 + 61 + 32) >> 6]
    assert calibration.codes(np.array([0xfff]), np.full(12, 65535)).tolist() == [1023]


def test_codes_refuse_weights_that_are_not_sixteen_bits():
    with pytest.raises(calibration.StreamError):
        calibration.codes(np.array([1]), np.full(12, 1 << 16))
    with pytest.raises(calibration.StreamError):
        calibration.codes(np.array([1]), np.ones(11, dtype=int))


# garbled streams

def test_wrong_length_is_refused():
    with pytest.raises(calibration.StreamError):
        calibration.calibrate(np.zeros(LENGTH - 1, dtype=int))


def test_word_over_twelve_bits_is_refused():
    words = np.zeros(LENGTH, dtype=int)
    words[7] = 1 << 12
    with pytest.raises(calibration.StreamError):
        calibration.calibrate(words)
    words[7] = -1
    with pytest.raises(calibration.StreamError):
        calibration.calibrate(words)


def test_stream_files_with_bad_lines_are_refused():
    with pytest.raises(calibration.StreamError):
        calibration.read_stream(CASES / "engine_garbled_stream.hex")
    with pytest.raises(calibration.StreamError):
        calibration.read_stream(CASES / "engine_wide_word.hex")


def test_stream_file_round_trip(tmp_path):
    words = np.array([0, 0x7ff, 0x800, 0xfff])
    calibration.write_stream(tmp_path / "stream.hex", words)
    assert (tmp_path / "stream.hex").read_text() == "000\n7ff\n800\nfff\n"
    assert calibration.read_stream(tmp_path / "stream.hex").tolist() == words.tolist()


# bench helpers

def test_harness_result_is_read():
    text = "harness read 196608 words\nresult cycles 3148852 error 0 weights " + " ".join(map(str, range(12))) + "\n"
    cycles, error, weights = engine_bench.read_result(text)
    assert (cycles, error, weights.tolist()) == (3148852, False, list(range(12)))


@pytest.mark.parametrize("text", [
    "harness error: no cal_done within 100 cycles\n",
    "result cycles 12 error 0 weights 1 2 3\n",
    "result cycles 12 error x weights " + " 1" * 12 + "\n",
    "result cycles 12 error 0 weights" + " 1" * 12 + "\nresult cycles 12 error 0 weights" + " 1" * 12 + "\n",
])
def test_garbled_harness_output_is_refused(text):
    with pytest.raises(ValueError):
        engine_bench.read_result(text)


def test_window_overlap_is_found_in_either_order():
    class Vectors:
        left = {k: 100 * k for k in calibration.GAPS}
        right = {k: 100 * k + 50 for k in calibration.GAPS}

    assert engine_bench.window_overlaps(Vectors) == []
    Vectors.left[7] = Vectors.right[3] + 10
    assert engine_bench.window_overlaps(Vectors) == [(3, "right", 7, "left")]
    Vectors.left[7], Vectors.left[3] = 700, Vectors.right[7] + 10
    assert engine_bench.window_overlaps(Vectors) == [(3, "left", 7, "right")]
