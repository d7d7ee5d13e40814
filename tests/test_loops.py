"""Bias loop probe tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cmfb  # noqa: E402
import loops  # noqa: E402

NETLIST = """* cells
.subckt ref VDD VSS PD
XM5 y x VSS VSS sg13_lv_nmos w=8u l=4u
XM6 z y x VSS sg13_lv_nmos w=10u l=4u
XR2 x VSS VSS rppd w=2u l=723u
.ends ref
.subckt dac VDD VSS
XMA1 ng1 xn1 VSS VSS sg13_lv_nmos w=4u l=1u
XMNC1 sw1 ng1 xn1 VSS sg13_lv_nmos w=72u l=2u
.ends dac
"""


def subckt(text, cell):
    lines = text.split("\n")
    start = next(k for k, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    end = next(k for k in range(start, len(lines)) if lines[k].startswith(".ends"))
    return lines[start:end + 1]


def test_probe_moves_only_the_named_gate():
    print("probing the gate of M5 in ref")
    probed = loops.insert_probe(NETLIST, "ref", "XM5", 2, "x", "vgs")
    body = subckt(probed, "ref")
    assert "XM5 y x_vgs VSS VSS sg13_lv_nmos w=8u l=4u" in body
    assert "XM6 z y x VSS sg13_lv_nmos w=10u l=4u" in body
    assert "XR2 x VSS VSS rppd w=2u l=723u" in body
    # the source runs from the instance side to the driving net, the current goes into the instance side
    assert body[-3:] == ["Vvgs x_vgs x 0", "Ivgs 0 x_vgs 0", ".ends ref"]
    assert subckt(probed, "dac") == subckt(NETLIST, "dac")


def test_probes_in_two_cells():
    print("probing a gate in each cell")
    probed = loops.insert_probe(NETLIST, "dac", "XMA1", 2, "xn1", "boost1")
    probed = loops.insert_probe(probed, "ref", "XM5", 2, "x", "vgs")
    assert "XMA1 ng1 xn1_boost1 VSS VSS sg13_lv_nmos w=4u l=1u" in subckt(probed, "dac")
    assert "XMNC1 sw1 ng1 xn1 VSS sg13_lv_nmos w=72u l=2u" in subckt(probed, "dac")
    assert "Vboost1 xn1_boost1 xn1 0" in subckt(probed, "dac")
    assert "Vboost1 xn1_boost1 xn1 0" not in subckt(probed, "ref")


def test_drain_terminal():
    print("probing a drain")
    probed = loops.insert_probe(NETLIST, "ref", "XM6", 1, "z", "top")
    assert "XM6 z_top y x VSS sg13_lv_nmos w=10u l=4u" in subckt(probed, "ref")


def test_wrong_net_or_instance_fails():
    print("checking that a probe on a wrong net, instance or cell fails")
    with pytest.raises(cmfb.LoopError):
        loops.insert_probe(NETLIST, "ref", "XM5", 2, "y", "vgs")
    with pytest.raises(cmfb.LoopError):
        loops.insert_probe(NETLIST, "ref", "XMA1", 2, "xn1", "vgs")
    with pytest.raises(cmfb.LoopError):
        loops.insert_probe(NETLIST, "ladder", "XM5", 2, "x", "vgs")
    with pytest.raises(cmfb.LoopError):
        loops.insert_probe(NETLIST.replace(".ends ref", ""), "ref", "XM5", 2, "x", "vgs")
    with pytest.raises(cmfb.LoopError):
        loops.insert_probe(NETLIST, "ref", "XM5", 9, "x", "vgs")


def test_known_loop_through_the_shared_margin():
    print("a one-pole loop with a known margin through the imported loop gain")
    freq = np.logspace(2, 9, 561)
    s = 2j * np.pi * freq
    # a gm of 20 uS driving 1 pF through 1 Mohm, with a second pole at 20 MHz
    gain = 20e-6 * 1e6 / ((1 + s * 1e6 * 1e-12) * (1 + s / (2 * np.pi * 20e6)))
    margin, unity = cmfb.phase_margin(freq, gain)
    assert unity == pytest.approx(3.13e6, rel=0.02)
    first = np.degrees(np.arctan(unity * 2 * np.pi * 1e-6))
    assert margin == pytest.approx(180 - first - np.degrees(np.arctan(unity / 20e6)), abs=0.3)
    with pytest.raises(cmfb.LoopError):
        cmfb.phase_margin(freq, -gain)
