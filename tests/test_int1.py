"""int1 bench extraction tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import int1  # noqa: E402

FREQ = np.logspace(3, 8, 401)
S = 2j * np.pi * FREQ


def integrator(leak=100e-9, pole=None, gm=20e-6, cap=10.4e-12):
    """Gm(jw) with an optional pole and Y_out(jw) = G + jwC, for a known answer."""
    transconductance = gm / (1 + S / (2 * np.pi * pole)) if pole else gm * np.ones_like(S)
    return transconductance, leak + S * cap


def test_leak_alone_gives_no_excess_phase():
    print("a leak of 1/A with no pole")
    lag, unity = int1.excess_phase(FREQ, *integrator(leak=300e-9))
    assert abs(lag) < 0.01
    assert unity == pytest.approx(20e-6 / (2 * np.pi * 10.4e-12), rel=0.002)


def test_known_pole_gives_its_lag():
    print("a pole at 10 times the unity-gain frequency")
    unity = 20e-6 / (2 * np.pi * 10.4e-12)
    lag, _ = int1.excess_phase(FREQ, *integrator(pole=10 * unity))
    assert lag == pytest.approx(math.degrees(math.atan(0.1)), abs=0.05)


def test_lead_is_negative():
    print("a zero gives a lead")
    unity = 20e-6 / (2 * np.pi * 10.4e-12)
    gm = 20e-6 * (1 + S / (2 * np.pi * 10 * unity))
    lag, _ = int1.excess_phase(FREQ, gm, 100e-9 + S * 10.4e-12)
    assert lag == pytest.approx(-math.degrees(math.atan(0.1)), abs=0.05)


def test_garbled_ac_fails():
    print("garbled AC runs")
    gm, admittance = integrator()
    with pytest.raises(int1.BenchError):
        int1.excess_phase(FREQ[:-1], gm, admittance)
    broken = admittance.copy()
    broken[10] = np.nan
    with pytest.raises(int1.BenchError):
        int1.excess_phase(FREQ, gm, broken)
    with pytest.raises(int1.BenchError):
        int1.excess_phase(FREQ, gm * 1e-6, admittance)


def test_offset_from_forced_current_and_its_sign():
    print("planted offsets of both signs around a 4 uA DAC")
    gm = 20e-6
    for planted in (3e-3, -3e-3):
        high, low = gm * planted - 4e-6, gm * planted + 4e-6
        assert int1.input_offset(high, low, gm) == pytest.approx(planted, rel=1e-9)
        assert int1.input_offset(low, high, gm) == pytest.approx(planted, rel=1e-9)


def test_offset_guard():
    print("an offset above the guard fails, one below passes")
    gm = 20e-6
    below = int1.input_offset(gm * 15e-3 - 4e-6, gm * 15e-3 + 4e-6, gm) * 1e3
    assert int1.check_offset(below) == pytest.approx(15.0)
    for planted in (25e-3, -25e-3):
        above = int1.input_offset(gm * planted - 4e-6, gm * planted + 4e-6, gm) * 1e3
        with pytest.raises(int1.BenchError):
            int1.check_offset(above)
    with pytest.raises(int1.BenchError):
        int1.input_offset(float("nan"), 0.0, gm)
    with pytest.raises(int1.BenchError):
        int1.input_offset(1e-9, 0.0, 0.0)


def test_noise_split_known_spectrum():
    print("white 100 nV/rtHz and a 1/f corner at 5 kHz")
    freq = np.logspace(0, math.log10(50e3), 200)
    white, corner = 100e-9, 5e3
    density = np.sqrt(white ** 2 * (1 + corner / freq))
    thermal, flicker, total = int1.noise_split(freq, density)
    band = 50e3 - 1
    assert thermal == pytest.approx(white * math.sqrt(band), rel=0.01)
    assert flicker == pytest.approx(white * math.sqrt(corner * math.log(50e3)), rel=0.02)
    assert total == pytest.approx(math.hypot(thermal, flicker), rel=1e-6)


def test_noise_split_garbled():
    print("garbled noise runs")
    freq = np.logspace(0, math.log10(50e3), 50)
    with pytest.raises(int1.BenchError):
        int1.noise_split(freq[:-1], np.ones(50))
    with pytest.raises(int1.BenchError):
        int1.noise_split(freq[5:], np.ones(45))
    density = np.ones(50)
    density[3] = np.nan
    with pytest.raises(int1.BenchError):
        int1.noise_split(freq, density)
