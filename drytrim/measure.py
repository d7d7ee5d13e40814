"""Bit-stream measurements"""

import math

import numpy as np

FULL_SCALE_SPAN = 2.0  # m runs from -1 to +1, so 1% of FS is 0.02 in m


class MeasureError(ValueError):
    pass


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a value that is not a finite number")
    return array


def sample_bits(times, volts, edges, threshold):
    """The logic level of a waveform at each edge time, as +1 or -1. Every edge must lie inside the waveform."""
    times = _finite(times, "time")
    volts = _finite(volts, "waveform")
    edges = _finite(edges, "edge times")
    if times.shape != volts.shape:
        raise MeasureError("time and waveform differ in length")
    if np.any(np.diff(times) < 0):
        raise MeasureError("time runs backwards")
    if edges[0] < times[0] or edges[-1] > times[-1]:
        raise MeasureError("an edge lies outside the waveform")
    levels = np.interp(edges, times, volts)
    return np.where(levels > threshold, 1.0, -1.0)


def sinc2_weights(length):
    """Triangular weights of a sinc2 filter spanning length samples: two boxcars of length/2 and length/2 + 1."""
    if length < 4:
        raise MeasureError("a sinc2 window needs at least 4 samples")
    half = length // 2
    return np.convolve(np.ones(half), np.ones(length - half + 1))


def sinc2_mean(bits, length=80):
    """The sinc2-weighted mean of the last length values of a +1/-1 bit stream."""
    bits = _finite(bits, "bit stream")
    if len(bits) < length:
        raise MeasureError(f"the bit stream holds {len(bits)} values, fewer than {length}")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise MeasureError("the bit stream holds a value other than +1 or -1")
    weights = sinc2_weights(length)
    return float(np.dot(bits[-length:], weights) / weights.sum())


def percent_fs(error_in_m):
    """An error in bit-stream mean as a share of the full-scale span, in percent."""
    return 100.0 * error_in_m / FULL_SCALE_SPAN


def ideal_errors_pct(levels, means):
    """Magnitude of each step's error against the ideal mean, in % of FS."""
    levels = _finite(levels, "step levels")
    means = _finite(means, "step means")
    if levels.shape != means.shape:
        raise MeasureError("levels and means differ in length")
    return [abs(percent_fs(mean - level)) for level, mean in zip(levels, means)]


def line_errors_pct(levels, means):
    """Magnitude of each step's distance from the least-squares straight line through all steps, in % of FS."""
    levels = _finite(levels, "step levels")
    means = _finite(means, "step means")
    if levels.shape != means.shape:
        raise MeasureError("levels and means differ in length")
    if len(set(levels.tolist())) < 2:
        raise MeasureError("a straight line needs two distinct levels")
    slope, offset = np.polyfit(levels, means, 1)
    return [abs(percent_fs(mean - (slope * level + offset))) for level, mean in zip(levels, means)]


def crossing_time(times, volts, threshold, rising=True, after=-math.inf):
    """The first time after a given moment at which a waveform crosses a threshold in the given direction."""
    times = _finite(times, "time")
    volts = _finite(volts, "waveform")
    if times.shape != volts.shape:
        raise MeasureError("time and waveform differ in length")
    above = volts > threshold
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        if (rising and above[k] and not above[k - 1]) or (not rising and above[k - 1] and not above[k]):
            fraction = (threshold - volts[k - 1]) / (volts[k] - volts[k - 1])
            return float(times[k - 1] + fraction * (times[k] - times[k - 1]))
    return None


def time_average(times, values, start, stop):
    """The time-weighted mean of a waveform between two moments, for unevenly spaced samples."""
    times = _finite(times, "time")
    values = _finite(values, "waveform")
    if times.shape != values.shape:
        raise MeasureError("time and waveform differ in length")
    if start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError("the averaging window lies outside the record")
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, times, values), grid) / (stop - start))


def settle_time(times, deviations, bounds, release):
    """The first moment after release from which every deviation stays within its bound to the end of the record."""
    times = _finite(times, "time")
    if len(deviations) != len(bounds):
        raise MeasureError("each deviation needs its bound")
    outside = np.zeros(times.shape, dtype=bool)
    for deviation, bound in zip(deviations, bounds):
        deviation = _finite(deviation, "deviation")
        if deviation.shape != times.shape:
            raise MeasureError("a deviation and time differ in length")
        outside |= np.abs(deviation) > bound
    outside &= times >= release
    if not outside.any():
        return float(release)
    last = int(np.nonzero(outside)[0][-1])
    if last == len(times) - 1:
        raise MeasureError("still out of bounds at the end of the record")
    return float(times[last + 1])


def peak(times, values, start, stop):
    """The largest magnitude of a waveform between two moments."""
    times = _finite(times, "time")
    values = _finite(values, "waveform")
    if times.shape != values.shape:
        raise MeasureError("time and waveform differ in length")
    if start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError("the window lies outside the record")
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 2:
        raise MeasureError("the window holds fewer than two samples")
    return float(np.max(np.abs(values[inside])))


def decision_delays(times, volts, edges, signs, threshold, window):
    """Delay from each clock edge to the output crossing the threshold in the direction of its expected decision.

    signs holds +1 where the output must rise and -1 where it must fall. A crossing that does not come within
    window after its edge, or an output that ends the window on the wrong side, raises MeasureError."""
    times = _finite(times, "time")
    volts = _finite(volts, "waveform")
    edges = _finite(edges, "edge times")
    signs = _finite(signs, "decisions")
    if times.shape != volts.shape:
        raise MeasureError("time and waveform differ in length")
    if edges.shape != signs.shape:
        raise MeasureError("each edge needs its decision")
    if not np.all(np.isin(signs, (-1.0, 1.0))):
        raise MeasureError("a decision is neither +1 nor -1")
    delays = []
    for edge, sign in zip(edges, signs):
        if edge < times[0] or edge + window > times[-1]:
            raise MeasureError(f"the window after the edge at {edge:.4g} s lies outside the record")
        crossing = crossing_time(times, volts, threshold, rising=sign > 0, after=edge)
        final = np.interp(edge + window, times, volts)
        if crossing is None or crossing > edge + window or (final > threshold) != (sign > 0):
            raise MeasureError(f"no {'rising' if sign > 0 else 'falling'} decision within {window:.3g} s "
                               f"of the edge at {edge:.4g} s")
        delays.append(crossing - edge)
    return delays


def edge_error_db(spread, period, oversampling, amplitude=0.5):
    """SNR limit, in dB, that a data-dependent DAC edge spread alone gives.

    Each clock's error charge is taken as I_dac times the whole spread, against I_dac times the period, so the
    error's power is (spread/period)^2 of full scale, with no noise shaping, and 1/oversampling of it falls in the
    band. The signal is a sine of the given amplitude, full scale being the DAC's +-1 (0.5 is -6 dBFS)."""
    if spread < 0 or period <= 0 or oversampling < 1 or amplitude <= 0:
        raise MeasureError("the spread must not be negative, and the period, oversampling and amplitude must be positive")
    if spread == 0:
        return math.inf
    signal_rms = amplitude / math.sqrt(2)
    error_rms = spread / period / math.sqrt(oversampling)
    return 20 * math.log10(signal_rms / error_rms)


def sndr_cost_db(sndr_db, limit_db):
    """How far an independent error at limit_db lowers an SNDR of sndr_db."""
    return 10 * math.log10(1 + 10 ** ((sndr_db - limit_db) / 10))
