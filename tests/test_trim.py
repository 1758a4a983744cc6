import numpy as np
import pytest

from lna import MeasurementError, choose_code, choose_gain_code, search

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


# amplifier gain in dB against code: rising, and on a die whose o2 runs out of room,
# rising to a peak at code 4 and falling back through the target above it
GAIN_RISING = [6.4, 9.4, 11.8, 13.7, 15.2, 16.4, 17.3, 17.8]
GAIN_PEAKED = [13.8, 15.9, 17.5, 18.6, 19.1, 19.0, 17.8, 15.5]


def test_gain_code_nearest_on_the_rising_branch():
    choice = choose_gain_code(GAIN_RISING, 15.24)
    assert (choice.code, choice.at_end) == (4, False)
    assert choice.residual == pytest.approx(-0.04)
    assert choose_gain_code(GAIN_RISING, 14.0).code == 3
    assert choose_gain_code(GAIN_RISING, 14.6).code == 4


def test_gain_code_ignores_the_falling_branch():
    # code 7 reads 15.5 dB, nearer 15.24 than code 1's 15.9, but lies past the peak
    choice = choose_gain_code(GAIN_PEAKED, 15.24)
    assert choice.code == 1
    assert choice.residual == pytest.approx(0.66)
    assert choose_gain_code(GAIN_PEAKED, 25.0).code == 4
    assert choose_gain_code(GAIN_PEAKED, 25.0).at_end


def test_gain_code_tie_takes_lower_code():
    figures = [0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75]
    assert choose_gain_code(figures, 0.625).code == 2
    assert choose_gain_code(figures, 0.875).code == 3


def test_gain_code_range_ends_are_flagged():
    high = choose_gain_code(GAIN_RISING, 19.0)
    assert (high.code, high.at_end) == (7, True)
    assert high.residual == pytest.approx(-1.2)
    low = choose_gain_code(GAIN_RISING, 3.0)
    assert (low.code, low.at_end) == (0, True)


def test_gain_code_bad_input_fails():
    with pytest.raises(MeasurementError):
        choose_gain_code(GAIN_RISING[:7], 15.0)
    with pytest.raises(MeasurementError):
        choose_gain_code(GAIN_RISING[:2] + [np.inf] + GAIN_RISING[3:], 15.0)
    with pytest.raises(MeasurementError):
        choose_gain_code(GAIN_RISING, np.nan)


def test_gain_code_empty_input_fails():
    with pytest.raises(MeasurementError):
        choose_gain_code([], 15.0)


def sweep_record(folder, references):
    rows = [f"{i:.6e} {0.69 + i * 1e3:.6e} {i:.6e} {7.4e-3 + i * 100:.6e}" for i in references]
    (folder / "sweep_0.txt").write_text("\n".join(rows) + "\n")


def test_operating_point_is_read_at_the_reference_current(tmp_path):
    references = [search.IREF * (1 + step / 40) for step in range(-12, 13)]
    sweep_record(tmp_path, references)
    figures = search.code_figures(tmp_path, "match_0 = 2.2\ngain_0 = 15.1\n", 0)
    assert figures.va == pytest.approx(0.69 + search.IREF * 1e3, abs=1e-6)
    assert figures.im1 == pytest.approx(7.4e-3 + search.IREF * 100, rel=1e-6)


def test_sweep_that_misses_the_reference_current_fails(tmp_path):
    references = [search.IREF * (1 + step / 40) + 0.25e-6 for step in range(-12, 13)]
    sweep_record(tmp_path, references)
    with pytest.raises(MeasurementError, match="does not pass through I_REF"):
        search.code_figures(tmp_path, "match_0 = 2.2\ngain_0 = 15.1\n", 0)
