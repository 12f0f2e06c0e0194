import math

import pytest

from buckhold import model_noise
from buckhold.model_noise import NoiseError

UA = 1e-6
CARD = (".model buck_hold_fit buck_hold blanking=1 c_p1a=8.4e-15 c_p1b=8.7e-15 "
        "copy_ratio=0.1\n")


def counted(limit):
    calls = []

    def flips(amplitude):
        calls.append(amplitude)
        return amplitude >= limit

    return flips, calls


def test_threshold_finds_a_known_answer():
    flips, calls = counted(162 * UA)
    kind, value = model_noise.threshold(flips)
    assert kind == "at"
    assert value == pytest.approx(162 * UA, rel=0.01)
    assert len(calls) <= model_noise.POINTS + model_noise.STEPS


def test_threshold_tells_apart_a_factor_of_two():
    low = model_noise.threshold(counted(100 * UA)[0])[1]
    high = model_noise.threshold(counted(200 * UA)[0])[1]
    assert high / low == pytest.approx(2, rel=0.02)


def test_threshold_gives_bounds():
    assert model_noise.threshold(lambda amplitude: False) == ("above", model_noise.HIGHEST)
    assert model_noise.threshold(lambda amplitude: True) == ("below", model_noise.LOWEST)


def test_threshold_scan_finds_a_flip_that_a_larger_amplitude_loses():
    # flips only between 1 and 5 mA, as a clamp might take the rest
    kind, value = model_noise.threshold(lambda amplitude: 1e-3 <= amplitude <= 5e-3)
    assert kind == "at"
    assert value == pytest.approx(1e-3, rel=0.01)


def test_threshold_refuses_a_bad_range():
    with pytest.raises(NoiseError):
        model_noise.threshold(lambda amplitude: True, low=1e-3, high=1e-4)
    with pytest.raises(NoiseError):
        model_noise.threshold(lambda amplitude: True, low=0, high=1e-3)


def test_ratio_is_model_over_transistors():
    value, agrees = model_noise.ratio(("at", 246 * UA), ("at", 162 * UA))
    assert value == pytest.approx(246 / 162)
    assert not agrees
    value, agrees = model_noise.ratio(("at", 162 * UA), ("at", 246 * UA))
    assert value == pytest.approx(162 / 246)
    assert not agrees
    value, agrees = model_noise.ratio(("at", 110 * UA), ("at", 100 * UA))
    assert agrees
    value, agrees = model_noise.ratio(("at", 90 * UA), ("at", 100 * UA))
    assert agrees


def test_ratio_of_bounds():
    above = ("above", model_noise.HIGHEST)
    assert model_noise.ratio(above, above) == (None, True)
    assert model_noise.ratio(("at", 7e-3), above) == (None, False)
    assert model_noise.ratio(above, ("at", 7e-3)) == (None, False)
    with pytest.raises(NoiseError):
        model_noise.ratio(("at", 0), ("at", 1e-3))


def test_flipped_judges_each_held_state():
    assert model_noise.flipped({"out_before_frac": 0.0, "out_end_frac": 1.0}, 0)
    assert not model_noise.flipped({"out_before_frac": 0.0, "out_end_frac": 0.02}, 0)
    assert model_noise.flipped({"out_before_frac": 1.0, "out_end_frac": 0.0}, 1)
    assert not model_noise.flipped({"out_before_frac": 1.0, "out_end_frac": 0.98}, 1)


def test_flipped_refuses_a_state_that_was_not_held():
    with pytest.raises(NoiseError):
        model_noise.flipped({"out_before_frac": 1.0, "out_end_frac": 1.0}, 0)
    with pytest.raises(NoiseError):
        model_noise.flipped({"out_before_frac": 0.5, "out_end_frac": 0.0}, 1)


def test_flipped_refuses_missing_or_garbled_figures():
    with pytest.raises(NoiseError):
        model_noise.flipped({"out_before_frac": 0.0}, 0)
    with pytest.raises(NoiseError):
        model_noise.flipped({"out_before_frac": 0.0, "out_end_frac": math.nan}, 0)


def test_held_figures_take_the_glitch_toward_the_other_state():
    figures = {"out_min_frac": 0.7, "out_max_frac": 0.2}
    assert "glitch_frac=0.3" in model_noise.held_figures(figures, 1)
    assert "glitch_frac=0.2" in model_noise.held_figures(figures, 0)


def test_card_parameters_are_replaced_or_added():
    card = model_noise.with_parameters(CARD, c_p1b=0, copy_mismatch=0.033)
    assert model_noise.card_parameter(card, "c_p1b") == 0
    assert model_noise.card_parameter(card, "c_p1a") == pytest.approx(8.4e-15)
    assert model_noise.card_parameter(card, "copy_mismatch") == pytest.approx(0.033)
    with pytest.raises(NoiseError):
        model_noise.card_parameter(card, "i_latch")


def test_cases_share_and_place_the_current():
    found, mismatch = model_noise.cases(CARD)
    assert mismatch == pytest.approx(0.3 / 8.55)
    by_name = {(name, engine): (held, sources) for name, engine, held, sources in found}
    held, sources = by_name[("common_cp1_high", "transistors")]
    values, card = sources(1e-3)
    assert held == 1 and card is None
    assert values["noise_b"] / values["noise_a"] == pytest.approx(8.7 / 8.4)
    assert values["noise_a"] + values["noise_b"] == pytest.approx(2e-3)
    # one drain only, the one whose copy pushes the held-low node up
    values, _ = by_name[("differential_low", "transistors")][1](1e-4)
    assert values == {"noise_a": 1e-4, "noise_b": 0}
    values, _ = by_name[("differential_high", "transistors")][1](1e-4)
    assert values == {"noise_a": 0, "noise_b": 1e-4}
    # the model's pin is shared as C_P1: with side B's at zero, A gets twice the pin's current
    values, card = by_name[("differential_low", "model")][1](1e-4)
    assert values == {"noise_pin": 5e-5}
    assert model_noise.card_parameter(card, "c_p1b") == 0
    _, card = by_name[("common_equal_low", "model")][1](1e-4)
    assert model_noise.card_parameter(card, "c_p1a") == model_noise.card_parameter(card, "c_p1b")
    _, card = by_name[("common_copy_minus_high", "model")][1](1e-4)
    assert model_noise.card_parameter(card, "copy_mismatch") == pytest.approx(-mismatch, rel=1e-4)


def test_cases_refuse_a_card_without_c_p1():
    with pytest.raises(NoiseError):
        model_noise.cases(".model buck_hold_fit buck_hold copy_ratio=0.1\n")


def test_noise_parameters_keep_the_others_at_zero():
    text = model_noise.noise_parameters(1, {"noise_pin": 2e-3})
    assert text.startswith(".param ")
    assert "held_high=1 " in text and "noise_pin=0.002 " in text and "noise_a=0 " in text


def test_crossing_counts_a_glitch_that_the_latch_survives():
    low = {"out_before_frac": 0.0, "out_end_frac": 0.0, "out_max_frac": 0.98, "out_min_frac": 0.0}
    high = {"out_before_frac": 1.0, "out_end_frac": 1.0, "out_max_frac": 1.0, "out_min_frac": 0.4}
    assert model_noise.flipped(low, 0, "crossing")
    assert not model_noise.flipped(low, 0, "end")
    assert model_noise.flipped(high, 1, "crossing")
    assert not model_noise.flipped(high, 1, "end")
    # the other side's extreme does not count
    assert not model_noise.flipped(dict(low, out_max_frac=0.3, out_min_frac=-0.6), 0, "crossing")
    assert not model_noise.flipped(dict(high, out_min_frac=0.9, out_max_frac=1.6), 1, "crossing")


def test_crossing_refuses_a_missing_extreme_or_criterion():
    with pytest.raises(NoiseError):
        model_noise.flipped({"out_before_frac": 1.0, "out_end_frac": 1.0}, 1, "crossing")
    with pytest.raises(NoiseError):
        model_noise.flipped({"out_before_frac": 1.0, "out_end_frac": 1.0}, 1, "peak")
