"""Tests of the bit-stream measurements"""

import math

import numpy as np
import pytest

from drytrim import measure


def test_sinc2_mean_of_a_known_pattern():
    # a pattern of three ones and one minus one has mean 0.5
    bits = np.tile([1.0, 1.0, 1.0, -1.0], 40)
    assert measure.sinc2_mean(bits, 80) == pytest.approx(0.5, abs=0.01)
    assert measure.sinc2_mean(-bits, 80) == pytest.approx(-0.5, abs=0.01)


def test_sinc2_mean_uses_only_the_last_samples():
    bits = np.concatenate([np.full(100, -1.0), np.full(80, 1.0)])
    assert measure.sinc2_mean(bits, 80) == pytest.approx(1.0)


def test_sinc2_weights_are_triangular():
    weights = measure.sinc2_weights(80)
    assert len(weights) == 80
    assert weights[0] == 1 and weights[-1] == 1 and weights.max() == 40
    assert np.all(weights == weights[::-1])


def test_sinc2_mean_rejects_bad_streams():
    with pytest.raises(measure.MeasureError):
        measure.sinc2_mean(np.ones(10), 80)
    with pytest.raises(measure.MeasureError):
        measure.sinc2_mean(np.full(80, 0.5), 80)
    with pytest.raises(measure.MeasureError):
        measure.sinc2_mean([1.0] * 79 + [float("nan")], 80)
    with pytest.raises(measure.MeasureError):
        measure.sinc2_mean([], 80)


def test_sample_bits_reads_the_level_at_each_edge():
    # the waveform is high in the first half of each 10 ns period, low in the second
    times = np.arange(0, 100.01, 0.5) * 1e-9
    volts = np.where((times * 1e9) % 10 < 5, 1.2, 0.0)
    early = measure.sample_bits(times, volts, np.arange(10) * 10e-9 + 2e-9, 0.6)
    late = measure.sample_bits(times, volts, np.arange(10) * 10e-9 + 7e-9, 0.6)
    assert np.all(early == 1) and np.all(late == -1)


def test_sample_bits_rejects_edges_outside_the_record():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.sample_bits(times, np.zeros(11), [2e-6], 0.6)
    with pytest.raises(measure.MeasureError):
        measure.sample_bits(times, np.zeros(10), [0.5e-6], 0.6)


def test_ideal_error_is_in_percent_of_full_scale():
    # 0.02 in m is 1% of FS, whichever the sign
    assert measure.ideal_errors_pct([0.5, -0.5], [0.52, -0.48]) == pytest.approx([1.0, 1.0])
    assert measure.ideal_errors_pct([0.0], [-0.04]) == pytest.approx([2.0])


def test_line_error_ignores_gain_and_offset():
    levels = [-0.5, 0.0, 0.5]
    means = [0.9 * level + 0.03 for level in levels]
    assert max(measure.line_errors_pct(levels, means)) == pytest.approx(0.0, abs=1e-9)


def test_line_error_finds_a_bowed_middle_step():
    # the middle step 0.03 above the line through the ends: the fit spreads it 2 to 1
    errors = measure.line_errors_pct([-0.5, 0.0, 0.5], [-0.5, 0.03, 0.5])
    assert errors == pytest.approx([0.5, 1.0, 0.5])
    errors = measure.line_errors_pct([0.5, 0.0, -0.5], [0.5, 0.03, -0.5])
    assert errors == pytest.approx([0.5, 1.0, 0.5])


def test_line_error_needs_two_levels():
    with pytest.raises(measure.MeasureError):
        measure.line_errors_pct([0.5, 0.5], [0.5, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.line_errors_pct([0.5, 0.0], [0.5])


def test_crossing_time_finds_the_edge_in_its_direction():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert measure.crossing_time(times, volts, 0.6, rising=True) == pytest.approx(0.5)
    assert measure.crossing_time(times, volts, 0.6, rising=False) == pytest.approx(2.5)
    assert measure.crossing_time(times, volts, 0.6, rising=True, after=1.0) is None


def test_time_average_weights_uneven_steps():
    # 1 for the first microsecond and 3 for the second, sampled unevenly
    times = np.array([0.0, 0.1, 0.999, 1.0, 1.001, 2.0]) * 1e-6
    values = np.array([1.0, 1.0, 1.0, 2.0, 3.0, 3.0])
    assert measure.time_average(times, values, 0, 2e-6) == pytest.approx(2.0, abs=0.01)
    assert measure.time_average(times, values, 1.001e-6, 2e-6) == pytest.approx(3.0)


def test_time_average_rejects_a_window_outside_the_record():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.time_average(times, np.ones(11), 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.time_average(times, np.ones(11), 0.8e-6, 0.2e-6)


def test_settle_time_takes_the_latest_of_all_deviations():
    times = np.arange(10.0)
    early = np.array([5, 5, 0, 0, 0, 0, 0, 0, 0, 0.0])
    late = np.array([0, 0, 0, 0, 0, 5, 0, 0, 0, 0.0])
    assert measure.settle_time(times, [early, late], [1, 1], 0) == 6
    assert measure.settle_time(times, [late, early], [1, 1], 0) == 6
    assert measure.settle_time(times, [early], [1], 0) == 2


def test_settle_time_fails_when_never_settled():
    times = np.arange(5.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, [np.array([0, 0, 0, 0, 2.0])], [1], 0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, [np.zeros(4)], [1], 0)


def test_decision_delays_follow_each_edge_and_direction():
    # output rises 0.3 ns after the edge at 10 ns and falls 0.7 ns after the edge at 30 ns
    times = np.arange(0, 50.001, 0.01) * 1e-9
    volts = np.where((times > 10.3e-9) & (times < 30.7e-9), 1.2, 0.0)
    delays = measure.decision_delays(times, volts, [10e-9, 30e-9], [1, -1], 0.6, 5e-9)
    assert delays == pytest.approx([0.3e-9, 0.7e-9], abs=0.02e-9)


def test_decision_delays_reject_a_wrong_or_missing_decision():
    times = np.arange(0, 50.001, 0.01) * 1e-9
    volts = np.where((times > 10.3e-9) & (times < 30.7e-9), 1.2, 0.0)
    # a swapped direction
    with pytest.raises(measure.MeasureError):
        measure.decision_delays(times, volts, [10e-9, 30e-9], [-1, 1], 0.6, 5e-9)
    # a decision later than the window
    with pytest.raises(measure.MeasureError):
        measure.decision_delays(times, volts, [10e-9], [1], 0.6, 0.2e-9)
    # a window past the record, and garbled input
    with pytest.raises(measure.MeasureError):
        measure.decision_delays(times, volts, [48e-9], [1], 0.6, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.decision_delays(times, volts, [10e-9], [0.5], 0.6, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.decision_delays(times, volts[:-1], [10e-9], [1], 0.6, 5e-9)


def test_edge_error_of_a_known_spread():
    # 0.5 ns of 78.125 ns is 1/156.25 of full scale; over sqrt(128) in band against a -6 dBFS sine of
    # rms 0.5/sqrt(2) the ratio is exactly 625
    assert measure.edge_error_db(0.5e-9, 1 / 12.8e6, 128) == pytest.approx(20 * math.log10(625), abs=1e-9)
    # a spread five times smaller gains 14 dB, and a full-scale sine 6 dB more
    assert measure.edge_error_db(0.1e-9, 1 / 12.8e6, 128) == pytest.approx(55.918 + 13.979, abs=0.01)
    assert measure.edge_error_db(0.1e-9, 1 / 12.8e6, 128, 1.0) == pytest.approx(55.918 + 13.979 + 6.021, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.edge_error_db(-0.1e-9, 1 / 12.8e6, 128)


def test_sndr_cost_of_an_error_floor():
    # an error floor 5.87 dB under 62 dB costs 1 dB, an equal one 3 dB
    assert measure.sndr_cost_db(62, 67.87) == pytest.approx(1.0, abs=0.01)
    assert measure.sndr_cost_db(62, 62) == pytest.approx(3.01, abs=0.01)
    assert measure.sndr_cost_db(62, 80) < measure.sndr_cost_db(62, 70)
