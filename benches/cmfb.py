#!/usr/bin/env python3
"""CMFB loop bench"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from drytrim import devices, sim, trim  # noqa: E402

GATE_NET = "PC"
PROBE_NET = "PCLOOP"
# CM load gates on PC, by cell
LOADS = {"int1": ("XMG1", "XMG2"), "int2": ("XMG1", "XMG2")}


class LoopError(RuntimeError):
    pass


def loads_of(text, cell):
    """The transistors of the netlist that stand for one cell's CM load devices, drawn or extracted."""
    try:
        found = devices.matching(text, cell, LOADS[cell])
    except devices.DeviceError as error:
        raise LoopError(str(error)) from None
    return tuple(instance for name in LOADS[cell] for instance in found[name])


def insert_probe(text, cell, loads=None):
    """Copy of the netlist with a loop probe between the CMFB diode and the CM load gates of one cell."""
    lines = text.split("\n")
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise LoopError(f"the netlist holds no subcircuit {cell}")
    end = next((k for k in range(start, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise LoopError(f"subcircuit {cell} has no .ends")
    loads = loads or LOADS[cell]
    moved = 0
    for k in range(start, end):
        words = lines[k].split()
        if words and words[0].upper() in loads and len(words) > 2 and words[2].upper() == GATE_NET:
            words[2] = PROBE_NET
            lines[k] = " ".join(words)
            moved += 1
    if moved != len(loads):
        raise LoopError(f"found {moved} of the {len(loads)} CM load gates on {GATE_NET} in {cell}")
    probe = [f"VLOOP {PROBE_NET} {GATE_NET} 0", f"ILOOP 0 {PROBE_NET} 0"]
    return "\n".join(lines[:end] + probe + lines[end:])


def loop_gain(v_drive, v_load, i_probe):
    """Loop gain by Tian's method from the voltage-injection run (node voltages on each side of the
    probe) and the current-injection run (probe branch current for a unit injected current)."""
    v_drive, v_load, i_probe = (np.asarray(x, dtype=complex) for x in (v_drive, v_load, i_probe))
    if not (v_drive.shape == v_load.shape == i_probe.shape) or v_drive.ndim != 1 or v_drive.size < 2:
        raise LoopError("the probe runs do not hold matching frequency points")
    if not (np.all(np.isfinite(v_drive)) and np.all(np.isfinite(v_load)) and np.all(np.isfinite(i_probe))):
        raise LoopError("a probe run holds a value that is not a number")
    if np.any(v_load == 0) or np.any(i_probe == 1):
        raise LoopError("a probe run is degenerate")
    voltage = -v_drive / v_load
    current = i_probe / (1 - i_probe)
    return (voltage * current - 1) / (voltage + current + 2)


def phase_margin(freq, gain):
    """Phase margin in degrees and unity-gain frequency of a negative-feedback loop gain."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise LoopError("the loop gain needs rising frequencies, one a point")
    if gain[0].real <= 0:
        raise LoopError("the low-frequency loop gain is not negative feedback")
    magnitude = np.abs(gain)
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or crossing.size == 0:
        raise LoopError("the loop gain does not cross unity inside the sweep")
    k = crossing[0]
    fraction = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    angle = phase[k] + fraction * (phase[k + 1] - phase[k])
    return 180.0 + angle, float(freq[k] * (freq[k + 1] / freq[k]) ** fraction)


def measure(cell, instance, head, vdd, code):
    probe = f"xint{instance}"
    control = [".control", trim.set_code(code, vdd),
               f"alter v.{probe}.vloop acmag=1", "ac dec 40 100 1g",
               f"wrdata cmfb{instance}_v.txt real(v({probe}.pc)) imag(v({probe}.pc)) "
               f"real(v({probe}.pcloop)) imag(v({probe}.pcloop))",
               f"alter v.{probe}.vloop acmag=0", f"alter i.{probe}.iloop acmag=1", "ac dec 40 100 1g",
               f"wrdata cmfb{instance}_i.txt real(i(v.{probe}.vloop)) imag(i(v.{probe}.vloop))",
               f"alter i.{probe}.iloop acmag=0", ".endc"]
    sim.run(f"cmfb{instance}", trim.guess(head, vdd, code) + trim.circuit(vdd) + "\n".join(control), head=head)
    folder = sim.workdir()
    freq, (drive_re, drive_im, load_re, load_im) = sim.table(folder / f"cmfb{instance}_v.txt", 4)
    _, (probe_re, probe_im) = sim.table(folder / f"cmfb{instance}_i.txt", 2)
    gain = loop_gain(np.array(drive_re) + 1j * np.array(drive_im), np.array(load_re) + 1j * np.array(load_im),
                     np.array(probe_re) + 1j * np.array(probe_im))
    margin, unity = phase_margin(freq, gain)
    print(f"{cell} CM loop: DC gain {20 * math.log10(abs(gain[0])):.1f} dB, unity gain at {unity / 1e6:.3f} MHz, "
          f"phase margin {margin:.1f} deg", flush=True)
    return margin


def main():
    corner, vdd, _ = sim.corner()
    print(f"cmfb bench at {corner}", flush=True)

    # trimmed code, as in the integrator benches
    code, _ = trim.choose_code()

    # probes in both CMFB loops, each transparent while the other is measured
    # The probed copy replaces the netlist for the loop runs only, so that the trim search
    # above ran on the cells exactly as drawn.
    text = sim.netlist().read_text()
    for cell in LOADS:
        text = insert_probe(text, cell, loads_of(sim.netlist().read_text(), cell))
    probed = sim.workdir() / "cells_probed.spice"
    probed.write_text(text)
    os.environ["SIGNOFF_NETLIST"] = str(probed)

    head = sim.header()
    figures = {"int1_pm_deg": measure("int1", 1, head, vdd, code),
               "int2_pm_deg": measure("int2", 2, head, vdd, code)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, trim.TrimError, LoopError) as error:
        print(f"cmfb bench failed: {error}", file=sys.stderr)
        sys.exit(1)
