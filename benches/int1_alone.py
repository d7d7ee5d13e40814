#!/usr/bin/env python3
"""int1 alone bench"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from drytrim import sim, trim  # noqa: E402

IB = 5e-6
IB_RESISTANCE = "20meg"
VA_RESISTANCE = "50k"
TARGET_R = trim.TARGET
VA_SPAN = 0.8
COARSE_POINTS = 81
FINE_POINTS = 41
LEAK_SPAN = 0.005
# nodes that a source of the bench circuit drives, where a nodeset would fight the source
DRIVEN = {"vdd", "pd", "rst", "vas", "sp", "sn"}


class BenchError(RuntimeError):
    pass


def circuit(vdd, va):
    # The bias current comes from a source with a mirror-like output resistance, and VA
    # through the ladder's output resistance, so int1 sees no ideal bias pin.
    return f"""
.option itl1=1000 itl2=1000
VDD vdd 0 {vdd}
VPD pd 0 0
VRST rst 0 0
IIB vdd ib {IB}
RIB vdd ib {IB_RESISTANCE}
VVA vas 0 {va}
RVA vas va {VA_RESISTANCE}
VIP sp 0 0.7
VIN sn 0 0.7
RIP sp inp 1k
RIN sn inn 1k
XINT vdd 0 pd rst ib va vcm inp inn outp outn int1
VOD outp outn 0
"""


def start(name, head, vdd, va):
    """An include of .nodeset cards at int1's operating point at one VA, solved on int1's schematic.

    From zero, each operating point of the extracted cell took one to two minutes of gmin stepping. The cards only
    start Newton, and every deck still solves the extracted cell. Cards taken at another VA did not start Newton
    where the NRL is near its target strength."""
    path = trim.schematic_start(name, circuit(vdd, va) + trim.QUICK_START, head, driven=DRIVEN)
    return f'.include "{path}"\n'


def leak_sweep(head, vdd, first, last, points, name, begin=""):
    """G_net at evenly spaced VA from first to last, from a forced sweep of the output at each VA.

    One nested DC sweep (VA inside, the output outside) follows each operating point from
    the last, which is far quicker on the extracted netlist than a fresh operating point a VA.
    """
    step = (last - first) / (points - 1)
    control = [".control", f"dc VVA {first} {last} {step} VOD {-LEAK_SPAN} {LEAK_SPAN} {LEAK_SPAN}",
               f"wrdata {name}.txt i(VOD)", ".endc"]
    sim.run(name, begin + circuit(vdd, first) + "\n".join(control), head=head)
    va, (current,) = sim.table(sim.workdir() / f"{name}.txt", 1)
    return leaks_from_nested(va, current, points)


def leaks_from_nested(va, current, points):
    """Split a nested sweep of three output levels into VA and G_net = -d i / d vod at each VA."""
    va = np.asarray(va, dtype=float)
    current = np.asarray(current, dtype=float)
    if va.size != 3 * points or current.size != va.size:
        raise BenchError(f"the nested sweep holds {va.size} points, not {3 * points}")
    levels = current.reshape(3, points)
    grid = va.reshape(3, points)
    if not np.allclose(grid, grid[0]):
        raise BenchError("the nested sweep does not repeat its VA steps")
    vod = np.array([-LEAK_SPAN, 0.0, LEAK_SPAN])
    return grid[0], np.array([trim.leak_slope(vod, levels[:, k]) for k in range(points)])


def crossing(x, y, target):
    """The x where y first passes through target, by linear interpolation between samples."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.size < 2 or y.shape != x.shape or not np.all(np.isfinite(y)):
        raise BenchError("a crossing needs at least two matching finite samples")
    above = y >= target
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if changes.size == 0:
        raise BenchError(f"the samples never pass through {target}")
    k = changes[0]
    return float(x[k] + (target - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])), int(k)


def excess_phase(freq, gm, admittance, conductance):
    """Lag beyond 90 degrees of Gm/(Y_out - G_dc) where |Gm/Y_out| is one, and that frequency."""
    freq = np.asarray(freq, dtype=float)
    gm = np.asarray(gm, dtype=complex)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or gm.shape != freq.shape or admittance.shape != freq.shape:
        raise BenchError("the AC sweeps need at least three matching points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gm)) and np.all(np.isfinite(admittance))):
        raise BenchError("an AC sweep holds a value that is not a number")
    if not np.all(np.diff(freq) > 0):
        raise BenchError("the AC frequencies do not rise")
    if gm[0].real <= 0:
        raise BenchError("Gm is not positive at the lowest frequency, so a sign is swapped")
    if admittance[0].imag <= 0:
        raise BenchError("Y_out is not capacitive at the lowest frequency, so a sign is swapped")

    # find where |Gm/Y_out| falls through one
    magnitude = np.abs(gm / admittance)
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossing.size == 0:
        raise BenchError("|Gm/Y_out| never falls through one in the AC sweep")
    k = crossing[0]
    fraction = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    unity = float(freq[k] * (freq[k + 1] / freq[k]) ** fraction)

    # take the phase there with the DC conductance removed
    transfer = gm / (admittance - conductance)
    phase = np.unwrap(np.angle(transfer))
    angle = math.degrees(phase[k] + fraction * (phase[k + 1] - phase[k]))
    return -(angle + 90.0), unity


def ac(head, vdd, va, begin=""):
    """Gm(jw) and Y_out(jw) of int1 with its outputs forced."""
    control = [".control", "alter VIP ac=0.5", "alter VIN ac=-0.5",
               "ac dec 40 1k 100meg", "wrdata alone_gm.txt real(i(VOD)) imag(i(VOD))",
               "alter VIP ac=0", "alter VIN ac=0", "alter VOD ac=1",
               "ac dec 40 1k 100meg", "wrdata alone_y.txt real(i(VOD)) imag(i(VOD))", ".endc"]
    sim.run("alone_ac", begin + circuit(vdd, va) + "\n".join(control), head=head)
    folder = sim.workdir()
    freq, (gre, gim) = sim.table(folder / "alone_gm.txt", 2)
    freq_y, (yre, yim) = sim.table(folder / "alone_y.txt", 2)
    if len(freq) != len(freq_y) or not np.allclose(freq, freq_y):
        raise BenchError("the two AC sweeps do not share their frequencies")
    return np.asarray(freq), np.asarray(gre) + 1j * np.asarray(gim), -(np.asarray(yre) + 1j * np.asarray(yim))


def main():
    corner, vdd, temp = sim.corner()
    print(f"int1 alone bench at {corner}, {vdd} V, {temp} C", flush=True)
    head = sim.header()

    # sweep VA coarsely from the NRL held off, so G_p is the first point
    begin = start("alone_start_coarse", head, vdd, vdd)
    va, gnet = leak_sweep(head, vdd, vdd, vdd - VA_SPAN, COARSE_POINTS, "alone_coarse", begin)
    gp = gnet[0]
    if gp <= 0:
        raise BenchError(f"G_p is {gp * 1e9:.1f} nS with the NRL off")
    ratio = 1 - gnet / gp
    print(f"G_p {gp * 1e9:.2f} nS, r from {ratio.min():.3f} to {ratio.max():.3f} over VA", flush=True)

    # refine VA for the target r inside the bracketing step
    _, k = crossing(va, ratio, TARGET_R)
    begin = start("alone_start_fine", head, vdd, va[k])
    va_fine, gnet_fine = leak_sweep(head, vdd, va[k], va[k + 1], FINE_POINTS, "alone_fine", begin)
    ratio_fine = 1 - gnet_fine / gp
    va_set, _ = crossing(va_fine, ratio_fine, TARGET_R)
    gnet = float(np.interp(va_set, va_fine[::-1], gnet_fine[::-1]))
    r = 1 - gnet / gp

    # excess phase at the unity-gain frequency
    begin = start("alone_start_ac", head, vdd, va_set)
    freq, gm, admittance = ac(head, vdd, va_set, begin)
    lag, unity = excess_phase(freq, gm, admittance, gnet)
    print(f"VA {va_set:.5f} V, r {r:.4f}, Gm {gm[0].real * 1e6:.2f} uS, unity-gain frequency {unity / 1e6:.4f} MHz, "
          f"signed excess phase {lag:.4f} deg", flush=True)

    figures = {
        "excess_phase_deg": abs(lag),
        "unity_mhz": unity / 1e6,
        "gp_ns": gp * 1e9,
        "gnet_ns": gnet * 1e9,
        "r_ratio": r,
        "va_drop_v": vdd - va_set,
        "gm_us": gm[0].real * 1e6,
    }
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, trim.TrimError, BenchError) as error:
        print(f"int1 alone bench failed: {error}", file=sys.stderr)
        sys.exit(1)
