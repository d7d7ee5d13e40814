#!/usr/bin/env python3
"""Loop coefficient and swing check"""

import argparse

import numpy as np

FS = 12.8e6
V_FS = 0.2
C1_COEF = 0.15
C2_COEF = 0.5
DAC2_RATIO = 0.225
BAND = 50e3


def simulate(u, gain1_db=None, gain2_db=None, substeps=16, delay=0.05):
    """Integrate the CIFB loop in small steps with an NRZ DAC; u is the input in units of V_FS, one value per clock."""
    leak1 = 0.0 if gain1_db is None else C1_COEF / 10 ** (gain1_db / 20)
    leak2 = 0.0 if gain2_db is None else C2_COEF / 10 ** (gain2_db / 20)
    x1 = x2 = 0.0
    bits = np.zeros(len(u))
    peak1 = peak2 = 0.0
    y = 1.0
    delay_steps = int(round(delay * substeps))

    # step each clock in substeps, the new bit taking over after the loop delay
    for n, level in enumerate(u):
        decision = 1.0 if x2 > 0 else -1.0
        for k in range(substeps):
            if k == delay_steps:
                y = decision
            dx1 = (C1_COEF * V_FS * (level - y) - leak1 * x1) / substeps
            dx2 = (C2_COEF * x1 - DAC2_RATIO * C2_COEF * V_FS * y - leak2 * x2) / substeps
            x1 += dx1
            x2 += dx2
            peak1 = max(peak1, abs(x1))
            peak2 = max(peak2, abs(x2))
        bits[n] = decision
    return bits, peak1, peak2


def sndr_db(bits, cycles, length):
    """SNDR in the band from a Blackman-Harris FFT of the bit stream, with the tone placed on a bin."""
    window = np.blackman(length)
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    band = int(BAND / FS * length)
    signal = spectrum[cycles - 3:cycles + 4].sum()
    noise = spectrum[3:band + 1].sum() - signal
    return 10 * np.log10(signal / noise)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clocks", type=int, default=65536)
    parser.add_argument("--gain-db", type=float, default=40.0)
    args = parser.parse_args()

    # tone at -6 dBFS on an FFT bin
    cycles = int(round(12e3 / FS * args.clocks)) | 1
    n = np.arange(args.clocks)
    u = 0.5 * np.sin(2 * np.pi * cycles * n / args.clocks)
    for gain in (None, args.gain_db):
        bits, peak1, peak2 = simulate(u, gain, gain)
        label = "ideal integrators" if gain is None else f"integrator gain {gain:g} dB"
        print(f"{label}: SNDR {sndr_db(bits, cycles, args.clocks):.1f} dB, x1 peak {peak1 * 1e3:.0f} mV, "
              f"x2 peak {peak2 * 1e3:.0f} mV", flush=True)

    # check DC steps of the staircase
    for level in (-0.5, 0.0, 0.5):
        bits, peak1, peak2 = simulate(np.full(4000, level), args.gain_db, args.gain_db)
        print(f"step {level:+.1f} FS: mean {bits[1000:].mean():+.4f}, x1 peak {peak1 * 1e3:.0f} mV, "
              f"x2 peak {peak2 * 1e3:.0f} mV", flush=True)


if __name__ == "__main__":
    main()
