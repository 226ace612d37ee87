import numpy as np
import pytest

from benches.supply_ripple import middle_of_step
from ikabin import measure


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


def test_middle_of_the_step_needs_two_transitions():
    with pytest.raises(measure.MeasurementError, match="fewer than two"):
        middle_of_step(np.arange(4) * 1.0, [7, 7, 8, 8])
