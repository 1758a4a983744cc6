import json
import math

import numpy as np
import pytest

from lna import MeasurementError
from lna.model import (Stage, blocks_from_json, blocks_to_json, cascade_iip3_dbm, cascade_iip3_v,
                       cascade_nf_db, cascade_s21_db, emf_to_dbm, friis, model_figures,
                       noise_factors, split_gain)
from lna.twotone import block_two_tone
from lna.units import BOLTZMANN, T0

F1, F2 = 2.43e9, 2.45e9
SOURCE_NOISE = 4 * BOLTZMANN * T0 * 50


def cubic_iip3_v(gain, c3):
    # y = g x + c3 x^3 with two tones of amplitude a: IM3 = (3/4) c3 a^3
    return math.sqrt(4 * gain / (3 * abs(c3)))


def two_tones(time, amplitude, first=F1, second=F2):
    return amplitude * (np.cos(2 * np.pi * first * time + 0.4) + np.cos(2 * np.pi * second * time + 1.3))


def time_axis(stop=125e-9, step=2e-12):
    return np.arange(0, stop, step)


def stage(name, gain, iip3_v, noise=1e-18):
    return Stage(name, gain, noise, iip3_v)


# cascade of IIP3
def test_two_known_stages_give_textbook_cascade():
    first, second = stage("a", 10.0, 1.0), stage("b", 3.0, 5.0)

    # 1/A^2 = 1/1 + 100/25 = 5
    assert cascade_iip3_v([first, second]) == pytest.approx(1 / math.sqrt(5))


def test_cascade_of_cubic_stages_matches_two_tone():
    gains, c3s = (4.0, 2.5), (-0.8, -0.05)
    time = time_axis()
    x = two_tones(time, 0.01)
    middle = gains[0] * x + c3s[0] * x**3
    y = gains[1] * middle + c3s[1] * middle**3

    measured = block_two_tone(time, x, y, F1, F2)
    stages = [stage(f"s{index}", gain, cubic_iip3_v(gain, c3))
              for index, (gain, c3) in enumerate(zip(gains, c3s))]
    predicted = cascade_iip3_v(stages)
    for side in ("lower", "upper"):
        assert measured.iip3_v[side] == pytest.approx(predicted, rel=0.01)
        assert measured.gain[side] == pytest.approx(gains[0] * gains[1], rel=0.01)


def test_unequal_stages_in_both_orders():
    weak, strong = stage("weak", 2.0, 0.5), stage("strong", 8.0, 4.0)

    # weak first: 1/0.25 + 4/16; strong first: 1/16 + 64/0.25
    assert cascade_iip3_v([weak, strong]) == pytest.approx(1 / math.sqrt(4 + 0.25))
    assert cascade_iip3_v([strong, weak]) == pytest.approx(1 / math.sqrt(1 / 16 + 256))


def test_emf_to_dbm():
    # 0.02 V peak EMF from 50 ohm is -30 dBm available
    assert emf_to_dbm(math.sqrt(8 * 50 * 1e-6)) == pytest.approx(-30.0)


# block two-tone
@pytest.mark.parametrize("order", [(F1, F2), (F2, F1)])
def test_block_two_tone_of_cubic(order):
    gain, c3 = 3.0, -2.0
    time = time_axis()
    x = two_tones(time, 0.02, *order)
    result = block_two_tone(time, x, gain * x + c3 * x**3, *order)
    for side in ("lower", "upper"):
        assert result.iip3_v[side] == pytest.approx(cubic_iip3_v(gain, c3), rel=0.005)
        assert result.gain[side] == pytest.approx(gain, rel=0.005)
        assert result.input_v[side] == pytest.approx(0.02, rel=1e-3)


def test_block_two_tone_truncated_record_fails():
    time = time_axis(stop=100e-9)
    x = two_tones(time, 0.02)
    with pytest.raises(MeasurementError, match="ends"):
        block_two_tone(time, x, 3 * x - 2 * x**3, F1, F2)


# noise
def test_friis_with_known_figures():
    # F1 = 2, G1 = 10, F2 = 4, G2 = 5, F3 = 11: 2 + 3/10 + 10/50
    assert friis([2.0, 4.0, 11.0], [10.0, 5.0, 1.0]) == pytest.approx(2.5)


def test_friis_in_both_orders():
    assert friis([2.0, 4.0], [10.0, 1.0]) == pytest.approx(2.3)
    assert friis([4.0, 2.0], [1.0, 10.0]) == pytest.approx(5.0)


def test_noise_factors_from_stage_noise():
    stages = [Stage("a", 5.0, SOURCE_NOISE), Stage("b", 2.0, 25 * SOURCE_NOISE)]
    factors, gains = noise_factors(stages)
    assert factors == pytest.approx([2.0, 26.0])
    assert gains == pytest.approx([25.0, 4.0])

    # 2 + 25/25 = 3
    assert cascade_nf_db(stages) == pytest.approx(10 * math.log10(3.0))


def test_s21_of_the_cascade():
    # EMF to load gain of 0.5 is a matched 0 dB
    assert cascade_s21_db([0.5, 4.0, 0.5]) == pytest.approx(20 * math.log10(2.0))


# worst side and worst band point, in both orders
def test_model_figures_pick_the_worse_side_in_both_orders():
    good = [stage("a", 2.0, 1.0), stage("b", 2.0, 1.0)]
    bad = [stage("a", 2.0, 0.5), stage("b", 2.0, 1.0)]
    band = [[Stage("a", 2.0, 1e-18), Stage("b", 2.0, 1e-18)]] * 2
    expected = emf_to_dbm(cascade_iip3_v(bad))
    assert model_figures({"lower": bad, "upper": good}, band).iip3_dbm == pytest.approx(expected)
    assert model_figures({"lower": good, "upper": bad}, band).iip3_dbm == pytest.approx(expected)


def test_model_figures_pick_the_worst_band_point_in_both_orders():
    sides = {side: [stage("a", 2.0, 1.0), stage("b", 2.0, 1.0)] for side in ("lower", "upper")}
    quiet = [Stage("a", 2.0, SOURCE_NOISE), Stage("b", 2.0, SOURCE_NOISE)]
    noisy = [Stage("a", 1.0, 4 * SOURCE_NOISE), Stage("b", 2.0, SOURCE_NOISE)]
    for band in ([quiet, noisy], [noisy, quiet]):
        figures = model_figures(sides, band)
        assert figures.nf_db == pytest.approx(cascade_nf_db(noisy))
        assert figures.s21_db == pytest.approx(cascade_s21_db([1.0, 2.0]))


# gain split
def test_split_holds_total_gain_output_iip3_and_input_noise():
    stages = [stage("a", 4.0, 1.0, 2e-18), stage("b", 3.0, 0.5, 3e-18), stage("c", 0.5, 2.0)]
    moved = split_gain(stages, 6.0)
    ratio = 10 ** (6 / 20)
    assert moved[0].gain * moved[1].gain == pytest.approx(12.0)
    assert moved[0].gain == pytest.approx(4.0 * ratio)
    for before, after in zip(stages, moved):
        assert after.gain * after.iip3_v == pytest.approx(before.gain * before.iip3_v)
        assert after.noise == before.noise
    back = split_gain(moved, -6.0)
    assert [item.gain for item in back] == pytest.approx([item.gain for item in stages])


# block figures that are missing or garbled
def good_record():
    sides = {side: [stage("stage1", 2.5, 1.0), stage("stage2", 2.0, 0.7),
                    stage("buffer", 0.6, 2.0)] for side in ("lower", "upper")}
    band = [[Stage(name, 2.0, 1e-18) for name in ("stage1", "stage2", "buffer")]] * 3
    return json.loads(blocks_to_json(sides, band))


def test_block_record_round_trip():
    sides, band = blocks_from_json(json.dumps(good_record()))
    assert sides["upper"][1].iip3_v == 0.7
    assert len(band) == 3 and band[0][2].iip3_v is None


@pytest.mark.parametrize("garble", [
    lambda record: record["sides"]["lower"].pop("stage2"),
    lambda record: record["sides"]["upper"]["buffer"].pop("iip3_v"),
    lambda record: record["band"][1]["stage1"].pop("noise"),
    lambda record: record["sides"]["lower"]["stage1"].update(gain="2.5"),
    lambda record: record["sides"]["lower"]["stage1"].update(gain=-2.5),
    lambda record: record["band"][0]["buffer"].update(noise=None),
    lambda record: record.pop("band"),
    lambda record: record["sides"].pop("upper"),
], ids=["no stage", "no iip3", "no noise", "text", "negative", "null", "no band", "one side"])
def test_missing_or_garbled_block_figure_fails(garble):
    record = good_record()
    garble(record)
    with pytest.raises(MeasurementError):
        blocks_from_json(json.dumps(record))


def test_non_finite_and_non_json_records_fail():
    text = json.dumps(good_record()).replace("0.7", "NaN", 1)
    with pytest.raises(MeasurementError):
        blocks_from_json(text)
    with pytest.raises(MeasurementError, match="not JSON"):
        blocks_from_json("stage1 gain 2.5")


def test_empty_cascade_and_missing_iip3_fail():
    with pytest.raises(MeasurementError):
        cascade_iip3_v([])
    with pytest.raises(MeasurementError, match="no IIP3"):
        cascade_iip3_v([Stage("a", 2.0, 1e-18)])


# low gain: stage 1 from a two-tone alone, the rest from the high-gain blocks
def test_cascade_iip3_picks_the_worse_side_in_both_orders():
    weak = [Stage("stage1", 2.0, iip3_v=0.5), stage("stage2", 3.0, 4.0)]
    strong = [Stage("stage1", 2.0, iip3_v=1.0), stage("stage2", 3.0, 4.0)]
    expected = emf_to_dbm(cascade_iip3_v(weak))
    assert cascade_iip3_dbm({"lower": weak, "upper": strong}) == pytest.approx(expected)
    assert cascade_iip3_dbm({"lower": strong, "upper": weak}) == pytest.approx(expected)
    assert expected < emf_to_dbm(cascade_iip3_v(strong)) - 1


def test_stage_without_noise_has_no_noise_figure():
    stages = [Stage("stage1", 0.7, iip3_v=1.0), stage("stage2", 3.0, 4.0)]
    # 1/A^2 = 1/1 + 0.49/16
    assert cascade_iip3_v(stages) == pytest.approx(1 / math.sqrt(1 + 0.49 / 16))
    with pytest.raises(MeasurementError, match="no noise"):
        cascade_nf_db(stages)


def test_cascade_iip3_needs_both_sides():
    with pytest.raises(MeasurementError):
        cascade_iip3_dbm({"lower": [stage("stage1", 2.0, 1.0)]})
