import numpy as np
import pytest

from drytrim.startup import NEVER, crossing, ramp_startup, settle_time, supply_reached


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


def ramp(start, final=5e-6, tau=100e-9, top=1.2, length=100e-6, stop=104e-6):
    time = np.linspace(0, stop, 20801)
    vdd = np.minimum(time / length, 1.0) * top
    current = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, vdd, current


def test_supply_reached_on_the_ramp():
    print("checking when a 100 us ramp to 1.2 V reaches 1.08 V")
    time, vdd, _ = ramp(0)
    assert supply_reached(time, vdd, 1.08, tolerance=0) == pytest.approx(90e-6, rel=1e-4)
    assert supply_reached(time, vdd, 0.6, tolerance=0) == pytest.approx(50e-6, rel=1e-4)


def test_supply_ending_at_the_level_counts():
    print("checking a ramp that ends at exactly 1.08 V")
    time, vdd, _ = ramp(0, top=1.08)
    assert supply_reached(time, vdd) == pytest.approx(100e-6, rel=0.002)


def test_late_reference_is_timed_from_the_low_supply():
    print("checking a reference that starts 5 us after the supply passes 1.08 V")
    time, vdd, current = ramp(95e-6)
    taken = ramp_startup(time, vdd, current, 5e-6)
    reached = 1.079 / 1.2 * 100e-6
    assert taken == pytest.approx(95e-6 - reached + 100e-9 * np.log(50), rel=0.005)
    later = ramp_startup(*ramp(97e-6), 5e-6)
    assert later == pytest.approx(taken + 2e-6, rel=0.01)


def test_reference_settled_during_the_ramp_gives_zero():
    print("checking a reference that settles before the supply reaches 1.08 V")
    assert ramp_startup(*ramp(50e-6), 5e-6) == 0.0


def test_reference_that_never_starts_gives_never():
    print("checking a reference that never starts on the ramp")
    assert ramp_startup(*ramp(0, final=2e-9), 5e-6) == NEVER


def test_supply_short_of_the_level_fails():
    print("checking a supply that stalls below 1.08 V")
    time, vdd, current = ramp(0, top=0.8)
    with pytest.raises(ValueError):
        ramp_startup(time, vdd, current, 5e-6)
    bad = vdd.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        supply_reached(time, bad)
    with pytest.raises(ValueError):
        supply_reached(time[:-1], vdd)
