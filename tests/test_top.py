"""Tests of the whole-circuit stimulus"""

import pytest

from drytrim import top


def test_steps_hold_each_level_for_its_length():
    points = top.steps([0.0, 0.5], start=1e-6, length=2e-6, initial=-0.5, edge=1e-9)
    assert points == [(0.0, -0.5), (1e-6, -0.5), (1e-6 + 1e-9, 0.0), (3e-6, 0.0), (3e-6 + 1e-9, 0.5)]


def test_pwl_rejects_time_running_backwards():
    with pytest.raises(ValueError):
        top.pwl([(0, 0), (2e-6, 1), (1e-6, 0)])


def test_deck_splits_the_input_about_the_common_mode():
    text = top.deck(5, supply=[(0, 1.2)], pd=[(0, 0)], levels=[(0, 0.1)])
    assert "VINP inp_src 0 PWL(0 0.75)" in text
    assert "VINN inn_src 0 PWL(0 0.65)" in text


def test_deck_sets_the_trim_bits_lsb_first():
    text = top.deck(5, supply=[(0, 1.2)], pd=[(0, 0)])
    assert "VT0 trim0_src 0 {vdd}" in text
    assert "VT1 trim1_src 0 0" in text
    assert "VT2 trim2_src 0 {vdd}" in text
    assert "VT3 trim3_src 0 0" in text
