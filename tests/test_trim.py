import numpy as np
import pytest

from lna import MeasurementError, choose_code

# c1/I_D of M1 in 1/V, falling as the code raises the overdrive
FALLING = [9.8, 9.2, 8.7, 8.3, 7.9, 7.6, 7.3, 7.0]
RISING = FALLING[::-1]


@pytest.mark.parametrize("figures", [FALLING, RISING])
def test_tie_takes_lower_code(figures):
    # halfway between the figures of codes 3 and 4, from either side
    target = (figures[3] + figures[4]) / 2
    choice = choose_code(figures, target)
    assert choice.code == 3
    assert choice.residual == pytest.approx(figures[3] - target)
    assert not choice.at_end


def test_tie_with_exact_binary_values():
    figures = [0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75]
    assert choose_code(figures, 0.625).code == 2
    assert choose_code(figures[::-1], 0.625).code == 4


@pytest.mark.parametrize("figures", [FALLING, RISING])
def test_nearest_from_either_side(figures):
    above = choose_code(figures, figures[5] + 0.05)
    below = choose_code(figures, figures[5] - 0.05)
    assert above.code == below.code == 5
    assert above.residual == pytest.approx(-0.05)
    assert below.residual == pytest.approx(0.05)


def test_unequal_values_in_both_orders():
    figures = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]
    assert choose_code(figures, 3.4).code == 2
    assert choose_code(figures, 3.6).code == 3
    assert choose_code(figures[::-1], 3.4).code == 5
    assert choose_code(figures[::-1], 3.6).code == 4


def test_range_ends_are_flagged():
    low = choose_code(FALLING, 10.5)
    assert (low.code, low.at_end) == (0, True)
    assert low.residual == pytest.approx(-0.7)

    high = choose_code(FALLING, 6.5)
    assert (high.code, high.at_end) == (7, True)
    assert high.residual == pytest.approx(0.5)

    assert choose_code(RISING, 10.5).code == 7
    assert choose_code(RISING, 6.5).code == 0


def test_bad_input_fails():
    with pytest.raises(MeasurementError):
        choose_code(FALLING[:7], 8.0)
    with pytest.raises(MeasurementError):
        choose_code(FALLING + [6.8], 8.0)
    with pytest.raises(MeasurementError):
        choose_code(FALLING[:3] + [np.nan] + FALLING[4:], 8.0)
    with pytest.raises(MeasurementError):
        choose_code(FALLING, np.nan)
