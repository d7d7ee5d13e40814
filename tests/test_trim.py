"""Trim rule tests"""

import numpy as np
import pytest

from drytrim import trim


def leaks_for(gp, g0, q):
    return [gp - g0 * q ** code for code in range(16)]


def test_slope_recovers_conductance():
    print("slope of a known leak")
    vod = np.linspace(-0.005, 0.005, 5)
    assert trim.leak_slope(vod, -150e-9 * vod) == pytest.approx(150e-9, rel=1e-9)


def test_planted_input_offset_does_not_move_slope():
    print("2 mV input offset at Gm 20 uS")
    vod = np.linspace(-0.005, 0.005, 5)
    offset_current = 20e-6 * 2e-3
    assert trim.leak_slope(vod, offset_current - 150e-9 * vod) == pytest.approx(150e-9, rel=1e-9)


def test_slope_sign():
    print("a negative leak stays negative")
    vod = np.linspace(-0.005, 0.005, 5)
    assert trim.leak_slope(vod, 40e-9 * vod) == pytest.approx(-40e-9, rel=1e-9)


@pytest.mark.parametrize("vod, current", [([0.0, 0.001], [0.0, 1e-9]), ([0.0, 0.0, 0.0], [1.0, 2.0, 3.0]),
                                          ([0.0, 0.001, float("nan")], [0.0, 1e-9, 2e-9]), ([0, 1, 2], [0, 1])])
def test_garbled_sweep_fails(vod, current):
    print("garbled sweep")
    with pytest.raises(trim.TrimError):
        trim.leak_slope(vod, current)


def test_fit_recovers_known_values():
    print("fit of 16 exact leaks")
    gp, g0, q = trim.fit(leaks_for(288e-9, 121e-9, 1.075))
    assert gp == pytest.approx(288e-9, rel=1e-3)
    assert g0 == pytest.approx(121e-9, rel=1e-3)
    assert q == pytest.approx(1.075, rel=1e-4)


def test_fit_rejects_missing_or_garbled_leaks():
    print("short and garbled leak lists")
    with pytest.raises(trim.TrimError):
        trim.fit(leaks_for(288e-9, 121e-9, 1.075)[:15])
    broken = leaks_for(288e-9, 121e-9, 1.075)
    broken[4] = float("nan")
    with pytest.raises(trim.TrimError):
        trim.fit(broken)
    with pytest.raises(trim.TrimError):
        trim.fit([100e-9] * 16)


def test_choice_nearest_target_below_ceiling():
    print("code choice")
    # r = 0.4 * 1.1^code: code 4 gives 0.586, code 5 gives 0.644 (nearer 0.62, below 0.65)
    assert trim.choose(1.0, 0.4, 1.1) == 5
    # code 5 gives 0.6573 above the ceiling, so code 4 (0.5975) is taken
    assert trim.choose(1.0, 0.4081, 1.1) == 4


def test_choice_both_orders():
    print("nearest from either side")
    # r(code) = 0.61 at code 3 against 0.64 at code 4: code 3 is nearer
    assert trim.choose(1.0, 0.61 / 1.05 ** 3, 1.05) == 3
    # r(code) = 0.612 at code 2 against 0.6426 at code 3: code 2 is nearer
    assert trim.choose(1.0, 0.612 / 1.05 ** 2, 1.05) == 2


def test_choice_fails_when_every_code_is_too_strong():
    print("no code below the ceiling")
    with pytest.raises(trim.TrimError):
        trim.choose(1.0, 0.7, 1.05)
