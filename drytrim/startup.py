"""Reference start-up time"""

import numpy as np

NEVER = 99.0
LOW_SUPPLY = 1.08


def settle_time(time, current, start, expected, band=0.02, final_window=0.2e-6):
    """Seconds from start until current stays within band of its final value.

    The final value is the mean over the last final_window of the record. NEVER is
    returned when that value is below half of expected, so a reference that never
    started cannot pass on its leakage."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 10:
        raise ValueError("time and current must be equal 1-D records of at least 10 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    if expected <= 0:
        raise ValueError("the expected current must be positive")
    if not time[0] <= start < time[-1] - final_window:
        raise ValueError("the start lies outside the record or inside its final window")

    # take the final value
    tail = time >= time[-1] - final_window
    final = current[tail].mean()
    if final < 0.5 * expected:
        return NEVER

    # find the last sample outside the band
    after = time >= start
    outside = np.abs(current[after] - final) > band * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[after][last] - start)


def crossing(time, signal, level):
    """First time that signal rises or falls through level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    change = np.nonzero(np.sign(signal[:-1]) != np.sign(signal[1:]))[0]
    if change.size == 0:
        raise ValueError(f"the signal never crosses {level}")
    k = change[0]
    return float(time[k] + (time[k + 1] - time[k]) * signal[k] / (signal[k] - signal[k + 1]))


def supply_reached(time, vdd, level=LOW_SUPPLY, tolerance=1e-3):
    """First time that a rising supply reaches level, by linear interpolation.

    A supply that ends exactly at level (the slow corner's 1.08 V) counts once it is within tolerance."""
    time = np.asarray(time, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    if time.ndim != 1 or time.shape != vdd.shape or time.size < 2:
        raise ValueError("time and supply must be equal 1-D records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vdd))):
        raise ValueError("the supply record holds a value that is not finite")
    target = level - tolerance
    above = np.nonzero(vdd >= target)[0]
    if above.size == 0:
        raise ValueError(f"the supply never reaches {level} V")
    k = above[0]
    if k == 0:
        raise ValueError(f"the supply is already at {level} V when the record starts")
    return float(time[k - 1] + (time[k] - time[k - 1]) * (target - vdd[k - 1]) / (vdd[k] - vdd[k - 1]))


def ramp_startup(time, vdd, current, expected, level=LOW_SUPPLY):
    """Seconds from the supply reaching level until current settles, or NEVER.

    A reference that settles while the supply is still below level gives 0."""
    return settle_time(time, current, supply_reached(time, vdd, level), expected)
