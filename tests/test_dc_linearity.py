import pytest

from benches import dc_linearity
from ikabin import measure


def log(words, levels):
    lines = [f"decision {word} at {969.310 + 1000 * index:.3f} ns" for index, word in enumerate(words)]
    lines += [f"level {index} {value}" for index, value in enumerate(levels)]
    return "\n".join(lines) + "\n"


def test_the_lead_in_conversion_is_dropped():
    # lead-in all zeros, then mid-scale words of d11 alone and of d11 with d10
    words = ["000000000000", "100000000000", "110000000000"]
    inputs, codes = dc_linearity.measured(log(words, [-0.5, 0.5]))
    assert list(inputs) == [-0.5, 0.5]
    expected = measure.output_codes(measure.decisions(log(words[1:], []))[0])
    assert list(codes) == list(expected)
    assert codes[0] < codes[1]


def test_a_log_without_its_lead_in_fails():
    with pytest.raises(measure.MeasurementError, match="lead-in"):
        dc_linearity.measured(log(["100000000000", "110000000000"], [-0.5, 0.5]))


def test_a_log_with_one_conversion_too_many_fails():
    words = ["000000000000", "100000000000", "110000000000", "111000000000"]
    with pytest.raises(measure.MeasurementError, match="lead-in"):
        dc_linearity.measured(log(words, [-0.5, 0.5]))
