#!/usr/bin/env python3
"""Bias loop stability bench"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
from drytrim import sim  # noqa: E402
from cmfb import LoopError, loop_gain, phase_margin  # noqa: E402
from ref import vcm_offset  # noqa: E402

# loop, cell, instance, terminal (1 drain, 2 gate) and the net that the probe opens
LOOPS = (("boost1", "dac", "XMA1", 2, "xn1"),
         ("boost2", "dac", "XMA2", 2, "xn2"),
         ("vgs", "ref", "XM5", 2, "x"))
INSTANCES = {"dac": "xdac", "ref": "xref"}
OUTPUT_CAP = 10e-12
OUTPUT_RES = 5e6


def insert_probe(text, cell, instance, terminal, net, name):
    """Copy of the netlist with a Tian probe between net and one terminal of one instance in cell.

    The instance's terminal moves to NET_NAME, VNAME runs from there to the net (the driving side) and
    INAME injects into the instance's side."""
    lines = text.split("\n")
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise LoopError(f"the netlist holds no subcircuit {cell}")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\.(ends|subckt)\b", lines[k], re.I)), None)
    if end is None or not re.match(r"\.ends\b", lines[end], re.I):
        raise LoopError(f"subcircuit {cell} has no .ends")
    found = [k for k in range(start, end) if lines[k].split()[:1] and lines[k].split()[0].upper() == instance.upper()]
    if len(found) != 1:
        raise LoopError(f"found {len(found)} instances named {instance} in {cell}")
    words = lines[found[0]].split()
    if len(words) <= terminal or words[terminal].lower() != net.lower():
        raise LoopError(f"terminal {terminal} of {instance} in {cell} is not on {net}")
    probe = f"{net}_{name}"
    words[terminal] = probe
    lines[found[0]] = " ".join(words)
    return "\n".join(lines[:end] + [f"V{name} {probe} {net} 0", f"I{name} 0 {probe} 0"] + lines[end:])


def deck(temp, held):
    # The DAC's outputs sit at int1's common mode. Held by sources they are an AC ground. Otherwise a
    # large inductor holds their DC level, and 10 pF with 5 Mohm, about int1's C1 and 1/G_p, loads them.
    level = f"{{vdd-{vcm_offset(temp):.4f}}}"
    if held:
        outputs = "\n".join(f"V{node} {node} 0 {level}" for node in ("o1p", "o1n", "o2p", "o2n"))
    else:
        # The inductor shorts each output to its level at DC, so the operating point is known there: the
        # nodeset gives it, as the Newton start with a 1e9 H branch fails at tt.
        outputs = "\n".join(f"V{node} {node}h 0 {level}\nL{node} {node}h {node} 1e9\n"
                            f"C{node} {node} 0 {OUTPUT_CAP:g}\nR{node} {node} 0 {OUTPUT_RES:g}\n"
                            f".nodeset v({node})={level}"
                            for node in ("o1p", "o1n", "o2p", "o2n"))
    return f"""VDD vdd 0 {{vdd}}
VPD pd 0 0
VCMS vcm 0 {level}
XREF vdd 0 pd vcm ib1 ib2 idac ilad bgood sgood ref
XL1 ib1 ib1 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=42.4u pd=42.4u
XL2 ib2 ib2 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=21.2u pd=21.2u
XLP vdd lada lada vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLR lada ilad 0 rppd w=2u l=200u b=0
VDH dh 0 {{vdd}}
VDL dl 0 0
{outputs}
XDAC vdd 0 pd idac dh dl o1p o1n o2p o2n dac
"""


def control(loops, prefix):
    lines = [".control", "op", "print v(xdac.xn1) v(xdac.ng1) v(xdac.xn2) v(xdac.ng2) v(xref.x) v(xref.y)"]
    for name, cell, _, _, net in loops:
        top = INSTANCES[cell]
        lines += [f"alter v.{top}.v{name} acmag=1", "ac dec 40 100 1g",
                  f"wrdata {prefix}{name}_v.txt real(v({top}.{net})) imag(v({top}.{net})) "
                  f"real(v({top}.{net}_{name})) imag(v({top}.{net}_{name}))",
                  f"alter v.{top}.v{name} acmag=0", f"alter i.{top}.i{name} acmag=1", "ac dec 40 100 1g",
                  f"wrdata {prefix}{name}_i.txt real(i(v.{top}.v{name})) imag(i(v.{top}.v{name}))",
                  f"alter i.{top}.i{name} acmag=0"]
    return "\n".join(lines + [".endc"])


def margin(prefix, name, label):
    folder = sim.workdir()
    freq, (drive_re, drive_im, load_re, load_im) = sim.table(folder / f"{prefix}{name}_v.txt", 4)
    _, (probe_re, probe_im) = sim.table(folder / f"{prefix}{name}_i.txt", 2)
    gain = loop_gain(np.array(drive_re) + 1j * np.array(drive_im), np.array(load_re) + 1j * np.array(load_im),
                     np.array(probe_re) + 1j * np.array(probe_im))
    degrees, unity = phase_margin(freq, gain)
    print(f"{label}: DC gain {20 * math.log10(abs(gain[0])):.1f} dB, unity gain at {unity / 1e6:.3f} MHz, "
          f"phase margin {degrees:.1f} deg", flush=True)
    return degrees


def main():
    corner, _, temp = sim.corner()
    print(f"loops bench at {corner}", flush=True)

    # probe each loop, each probe transparent while another is measured
    text = sim.netlist().read_text()
    for name, cell, instance, terminal, net in LOOPS:
        text = insert_probe(text, cell, instance, terminal, net, name)
    probed = sim.workdir() / "cells_probed.spice"
    probed.write_text(text)
    os.environ["SIGNOFF_NETLIST"] = str(probed)

    # measure with the DAC outputs held, then loaded by the integrator's capacitance
    margins = {}
    for held, case in ((True, "held"), (False, "loaded")):
        loops = LOOPS if held else LOOPS[:2]
        sim.run(f"loops_{case}", deck(temp, held) + control(loops, f"{case}_"))
        for name, cell, *_ in loops:
            value = margin(f"{case}_", name, f"{name} loop, DAC outputs {case}")
            margins[name] = min(margins.get(name, math.inf), value)

    print(f"dac_boost1_pm_deg = {margins['boost1']:.4g}")
    print(f"dac_boost2_pm_deg = {margins['boost2']:.4g}")
    print(f"ref_loop_pm_deg = {margins['vgs']:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, LoopError) as error:
        print(f"loops bench failed: {error}", file=sys.stderr)
        sys.exit(1)
