"""Tests of the int1 alone measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import int1_alone  # noqa: E402

GM = 20e-6
G_DC = 12e-9
C = 10e-12


def integrator(pole_hz, freq=None):
    """Gm with one pole, and Y_out = G + jwC, of an integrator with a known excess phase."""
    freq = np.logspace(3, 8, 201) if freq is None else freq
    s = 2j * np.pi * freq
    return freq, GM / (1 + s / (2 * np.pi * pole_hz)), G_DC + s * C


def test_excess_phase_of_a_known_pole():
    unity = GM / (2 * math.pi * C)
    for ratio in (5.0, 20.0):
        freq, gm, admittance = integrator(ratio * unity)
        lag, found = int1_alone.excess_phase(freq, gm, admittance, G_DC)
        # |Gm/Y| = 1 sits a little below GM/(2 pi C) because of the pole
        expected_unity = unity / math.sqrt(1 + 1 / ratio ** 2)
        print(f"pole at {ratio} f_u: lag {lag:.3f} deg at {found / 1e6:.4f} MHz")
        assert found == pytest.approx(expected_unity, rel=0.02)
        assert lag == pytest.approx(math.degrees(math.atan(found / (ratio * unity))), abs=0.05)


def test_dc_conductance_is_taken_out():
    freq, gm, admittance = integrator(1e12)
    leaky = admittance + 2e-6
    lag, _ = int1_alone.excess_phase(freq, gm, leaky, G_DC + 2e-6)
    assert abs(lag) < 0.01
    # a 2 uS conductance left in reads as a lead near 5.7 degrees
    lead, _ = int1_alone.excess_phase(freq, gm, leaky, 0.0)
    assert lead == pytest.approx(-5.7, abs=0.2)


def test_swapped_signs_and_garbled_sweeps_fail():
    freq, gm, admittance = integrator(5e6)
    with pytest.raises(int1_alone.BenchError):
        int1_alone.excess_phase(freq, -gm, admittance, G_DC)
    with pytest.raises(int1_alone.BenchError):
        int1_alone.excess_phase(freq, gm, -admittance, G_DC)
    with pytest.raises(int1_alone.BenchError):
        int1_alone.excess_phase(freq[::-1], gm, admittance, G_DC)
    with pytest.raises(int1_alone.BenchError):
        int1_alone.excess_phase(freq[:100], gm, admittance, G_DC)
    broken = gm.copy()
    broken[7] = np.nan
    with pytest.raises(int1_alone.BenchError):
        int1_alone.excess_phase(freq, broken, admittance, G_DC)
    # a sweep that stops short of the unity-gain frequency
    low = freq < 1e4
    with pytest.raises(int1_alone.BenchError):
        int1_alone.excess_phase(freq[low], gm[low], admittance[low], G_DC)


def test_crossing_in_both_directions():
    x = np.linspace(1.2, 0.4, 9)
    rising = np.linspace(0.0, 1.6, 9)
    value, k = int1_alone.crossing(x, rising, 0.62)
    assert value == pytest.approx(1.2 - 0.62 / 1.6 * 0.8)
    assert k == 3
    value, k = int1_alone.crossing(x, rising[::-1], 0.62)
    assert value == pytest.approx(0.4 + 0.62 / 1.6 * 0.8)
    with pytest.raises(int1_alone.BenchError):
        int1_alone.crossing(x, rising * 0.1, 0.62)
    with pytest.raises(int1_alone.BenchError):
        int1_alone.crossing(x, rising[:5], 0.62)


def test_nested_sweep_gives_each_leak():
    va = np.linspace(1.2, 0.9, 4)
    leaks = np.array([30e-9, 25e-9, 15e-9, -5e-9])
    vod = np.array([-1, 0, 1]) * int1_alone.LEAK_SPAN
    current = np.concatenate([-leaks * level + 1e-9 for level in vod])
    grid, found = int1_alone.leaks_from_nested(np.tile(va, 3), current, 4)
    assert np.allclose(grid, va)
    assert np.allclose(found, leaks, rtol=1e-9)
    with pytest.raises(int1_alone.BenchError):
        int1_alone.leaks_from_nested(np.tile(va, 3)[:-1], current[:-1], 4)
    with pytest.raises(int1_alone.BenchError):
        int1_alone.leaks_from_nested(np.concatenate([va, va + 0.1, va]), current, 4)
