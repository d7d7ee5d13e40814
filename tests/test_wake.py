"""Tests of the wake-up bench's settling check"""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from drytrim import measure

spec = importlib.util.spec_from_file_location("wake", Path(__file__).resolve().parent.parent / "benches/wake.py")
wake = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake)

VDD = 1.2
RELEASE = 1e-6
READY_AT = 4e-6


def record(excess_until, excess=0.03, swing=0.075, end=7e-6):
    """A release record with READY rising at 4 us: x1 runs at its swing, lifted by an excess that holds until a
    given moment and then decays in 0.1 us."""
    times = np.linspace(0, end, 14001)
    ready = np.where(times > READY_AT, VDD, 0.0)
    running = swing * np.sin(2 * np.pi * 1.6e6 * times)
    lift = excess * np.exp(-np.clip(times - excess_until, 0, None) / 0.1e-6)
    x1 = running + lift
    x2 = 0.9 * running
    common = np.zeros_like(times)
    bias = np.full_like(times, 0.5)
    return times, ready, times, [x1, x2, common, bias]


def margin(capsys, result):
    bounds = wake.running_bounds([result, record(excess_until=0, swing=0.05)], VDD)
    wake.judge("test", RELEASE, result, VDD, bounds)
    found = re.findall(r"^settle_margin_us = (\S+)$", capsys.readouterr().out, re.M)
    assert len(found) == 1
    return float(found[0]), bounds


def test_settled_x1_gives_a_positive_margin(capsys):
    # the excess has decayed by 3 us, well before READY
    value, bounds = margin(capsys, record(excess_until=3e-6))
    assert bounds[0] == pytest.approx(1.1 * 0.075, rel=0.01)
    assert bounds[1] == pytest.approx(1.1 * 0.9 * 0.075, rel=0.01)
    assert 1.0 < value < 3.0


def test_unsettled_x1_gives_a_negative_margin(capsys):
    # 30 mV of excess holds until 4.5 us, after READY, and lifts x1 outside its running swing
    value, _ = margin(capsys, record(excess_until=4.5e-6))
    assert -0.8 < value < -0.4


def test_railed_x1_is_not_taken_as_a_swing():
    result = record(excess_until=0, excess=0.0, swing=0.0)
    result[3][0][:] = 0.4
    with pytest.raises(measure.MeasureError):
        wake.running_bounds([record(excess_until=3e-6), result], VDD)


def test_ready_that_never_rose_is_judged_as_never(capsys):
    times, ready, state_times, states = record(excess_until=3e-6)
    result = (times, np.zeros_like(ready), state_times, states)
    assert wake.running_bounds([result, record(excess_until=3e-6)], VDD) is None
    wake.judge("test", RELEASE, result, VDD, None)
    assert "ready_us = 99.0" in capsys.readouterr().out


def test_peak_takes_the_magnitude_inside_the_window():
    times = np.arange(10.0)
    values = np.array([9, 0, 1, -3, 2, 0, 0, 0, 0, 5.0])
    assert measure.peak(times, values, 1, 8) == 3
    assert measure.peak(times, -values, 1, 8) == 3
    with pytest.raises(measure.MeasureError):
        measure.peak(times, values, 5, 12)
    with pytest.raises(measure.MeasureError):
        measure.peak(times, values[:-1], 1, 8)
    with pytest.raises(measure.MeasureError):
        measure.peak(times, [0, 1, 2, float("nan"), 4, 5, 6, 7, 8, 9], 1, 8)


def test_bound_takes_the_larger_swing_of_the_cases(capsys):
    small, large = record(excess_until=3e-6, swing=0.05), record(excess_until=3e-6)
    assert wake.running_bounds([small, large], VDD)[0] == pytest.approx(1.1 * 0.075, rel=0.01)
    assert wake.running_bounds([large, small], VDD)[0] == pytest.approx(1.1 * 0.075, rel=0.01)
