import numpy as np
import pytest

from benches.conversion import kept_rows
from benches.supply_ripple import code_shift, middle_of_step, split
from ikabin import measure

MID_SCALE = [0] * 11 + [1]


def word(bits):
    return "".join(str(bits[k]) for k in range(11, -1, -1))


def rows(*changes):
    """Six mid-scale decision rows, each changed in the listed (row, bit, value) places."""
    table = np.array([MID_SCALE] * 6)
    for row, bit, value in changes:
        table[row, bit] = value
    return table


def test_middle_of_the_step_nearest_mid_scale():
    levels = np.arange(-6, 7) * 0.25
    codes = [510, 510, 510, 511, 511, 511, 512, 512, 512, 512, 513, 513, 513]
    level, code = middle_of_step(levels, codes)
    assert code == 512
    assert level == pytest.approx((-0.125 + 0.875) / 2)


def test_middle_of_the_step_picks_the_nearer_step_on_either_side():
    levels = np.arange(-4.5, 5.0, 1.0)
    # transitions at -3, -1 and 2: steps centred at -2 and +0.5
    right = [5, 5, 6, 6, 7, 7, 7, 8, 8, 8]
    # mirrored: transitions at -2, 1 and 3, steps centred at -0.5 and +2
    left = [5, 5, 5, 6, 6, 6, 7, 7, 8, 8]
    assert middle_of_step(levels, right) == (pytest.approx(0.5), 7)
    assert middle_of_step(levels, left) == (pytest.approx(-0.5), 6)


def test_middle_of_the_step_refuses_a_jumping_staircase():
    codes = [329, 350, 350, 355, 350, 355, 666, 673, 673, 673, 694, 694, 673]
    with pytest.raises(measure.MeasurementError, match="jumps by 311 codes"):
        middle_of_step(np.arange(-6, 7) * 0.25, codes)


def test_middle_of_the_step_needs_two_transitions():
    with pytest.raises(measure.MeasurementError, match="fewer than two"):
        middle_of_step(np.arange(4) * 1.0, [7, 7, 8, 8])


# shift under ripple

def test_code_shift_below_half_an_lsb():
    # d0 set in three of six conversions moves the mean by half of w0, which rounding would hide
    weight = measure.design_weights()[0]
    assert code_shift(rows(), rows((0, 0, 1), (2, 0, 1), (4, 0, 1))) == pytest.approx(weight / 2)


def test_code_shift_between_one_and_one_and_a_half():
    # d1 in every conversion and d0 in one, about 1.03 LSB
    weights = measure.design_weights()
    rippled = rows(*[(row, 1, 1) for row in range(6)], (5, 0, 1))
    assert code_shift(rows(), rippled) == pytest.approx(weights[1] + weights[0] / 6)


def test_code_shift_keeps_its_sign():
    weight = measure.design_weights()[2]
    lower = rows(*[(row, 2, 1) for row in range(3)])
    assert code_shift(lower, rows()) == pytest.approx(-weight / 2)
    assert code_shift(rows(), lower) == pytest.approx(weight / 2)


def test_code_shift_is_zero_for_equal_runs():
    assert code_shift(rows((1, 3, 1)), rows((1, 3, 1))) == 0


def test_code_shift_refuses_a_missing_conversion():
    with pytest.raises(measure.MeasurementError, match="6 conversions"):
        code_shift(rows(), rows()[:5])
    with pytest.raises(measure.MeasurementError):
        code_shift(rows()[:0], rows())


def test_code_shift_refuses_a_garbled_row():
    garbled = rows()
    garbled[3, 4] = 2
    with pytest.raises(measure.MeasurementError):
        code_shift(rows(), garbled)


def test_a_garbled_decision_line_is_not_counted():
    lines = [f"decision {word(MID_SCALE)} at {index * 1000 + 969.31:.3f} ns" for index in range(4)]
    lines[2] = lines[2].replace("decision 1", "decision x")
    with pytest.raises(measure.MeasurementError, match="converted 3 times, not 4"):
        kept_rows("\n".join(lines), "quiet3", 3)
    assert kept_rows("\n".join(lines[:2] + lines[3:]), "quiet3", 2)[0].shape == (2, 12)


# split runs

def test_each_run_is_led_in_by_the_level_before_it(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    levels = [0.001 * index for index in range(13)]
    decks = split("staircase", levels, ((0, 4), (4, 7), (7, 10), (10, 13)))
    assert [count for _, _, count in decks] == [4, 3, 3, 3]
    second = decks[1][1]
    assert "vinp input_p 0 pwl(0.0000e+00 0.501500 " in second
    assert "ripple_delay=-3.0000e-06" in second
    assert "tran 10n 3.9900e-06 uic" in second


def test_ripple_keeps_its_phase_across_runs(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    first, second = split("ripple", [0.0] * 6, ((0, 3), (3, 6)), 0.03)
    assert ".param ripple=0.03 ripple_delay=1.0000e-06" in first[1]
    assert ".param ripple=0.03 ripple_delay=-2.0000e-06" in second[1]
