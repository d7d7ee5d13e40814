import numpy as np
import pytest

from drytrim.startup import NEVER, crossing, settle_time


def step(tau=100e-9, final=5e-6, start=1e-6, stop=5e-6):
    time = np.linspace(0, stop, 5001)
    current = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, current


def test_exponential_settles_at_ln50_tau():
    print("checking an exponential start-up")
    time, current = step()
    assert settle_time(time, current, 1e-6, 5e-6) == pytest.approx(100e-9 * np.log(50), rel=0.03)


def test_slower_start_takes_longer():
    print("checking that a slower start gives a longer time")
    fast = settle_time(*step(tau=100e-9), 1e-6, 5e-6)
    slow = settle_time(*step(tau=300e-9), 1e-6, 5e-6)
    assert slow == pytest.approx(3 * fast, rel=0.05)


def test_overshoot_is_counted():
    print("checking that an overshoot counts until it has decayed")
    time = np.linspace(0, 5e-6, 5001)
    current = 5e-6 * (1 + 4 * np.exp(-np.clip(time - 1e-6, 0, None) / 200e-9))
    current[time < 1e-6] = 0
    assert settle_time(time, current, 1e-6, 5e-6) == pytest.approx(200e-9 * np.log(200), rel=0.03)


def test_leakage_gives_never():
    print("checking that leakage alone reads as never started")
    time, current = step(final=1e-9)
    assert settle_time(time, current, 1e-6, 5e-6) == NEVER


def test_just_below_half_gives_never():
    time, current = step(final=2.4e-6)
    assert settle_time(time, current, 1e-6, 5e-6) == NEVER
    time, current = step(final=2.6e-6)
    assert settle_time(time, current, 1e-6, 5e-6) < 1e-6


def test_settled_before_start_gives_zero():
    time = np.linspace(0, 5e-6, 501)
    assert settle_time(time, np.full(501, 4e-6), 1e-6, 4e-6) == 0.0


def test_garbled_records_fail():
    print("checking that a garbled record fails")
    time, current = step()
    with pytest.raises(ValueError):
        settle_time(time[::-1], current, 1e-6, 5e-6)
    with pytest.raises(ValueError):
        settle_time(time, current[:-1], 1e-6, 5e-6)
    bad = current.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        settle_time(time, bad, 1e-6, 5e-6)
    with pytest.raises(ValueError):
        settle_time(time, current, 6e-6, 5e-6)
    with pytest.raises(ValueError):
        settle_time([], [], 0, 5e-6)


def test_crossing_both_edges():
    print("checking edge crossings")
    time = np.linspace(0, 1, 101)
    assert crossing(time, 1 - time, 0.25) == pytest.approx(0.75)
    assert crossing(time, time, 0.25) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        crossing(time, time, 2)
