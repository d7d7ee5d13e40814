"""CMFB loop-gain tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cmfb  # noqa: E402

NETLIST = """* cells
.subckt int1 VDD VSS OUTP OUTN
XMPC PC PC VDD VDD sg13_lv_pmos w=5u l=4u
XMG1 DN PC VDD VDD sg13_lv_pmos w=10u l=4u
XMG2 DP PC VDD VDD sg13_lv_pmos w=10u l=4u
.ends int1
.subckt int2 VDD VSS OUTP OUTN
XMC1 OUTP PC VDD VDD sg13_lv_pmos w=5u l=4u
XMC2 OUTN PC VDD VDD sg13_lv_pmos w=5u l=4u
.ends int2
"""


def probe_runs(gm, y_drive, y_load):
    """Node voltages and probe current of a one-node loop split by the probe: a transconductor gm,
    driven by the load-side voltage, pulls current out of the drive side."""
    # voltage injection: v_load = v_drive + 1, no net current leaves the probe
    v_drive = -(gm + y_load) / (y_drive + gm + y_load)
    v_load = v_drive + 1
    # current injection: both sides at one voltage, unit current into the load side
    v_node = 1 / (y_drive + gm + y_load)
    i_probe = 1 - y_load * v_node
    return v_drive, v_load, i_probe


def test_unilateral_loop_gain_is_recovered():
    print("one-node loop with a known return ratio")
    freq = np.logspace(3, 9, 241)
    s = 2j * np.pi * freq
    gm, y_drive, y_load = 50e-6, 1e-6 + s * 1e-12, s * 0.2e-12
    gain = cmfb.loop_gain(*probe_runs(gm, y_drive, y_load))
    assert gain == pytest.approx(gm / (y_drive + y_load), rel=1e-9)


def test_two_pole_phase_margin():
    print("two-pole loop, 100 dB and poles at 1 kHz and 10 MHz")
    freq = np.logspace(2, 10, 801)
    s = 2j * np.pi * freq
    gain = 1e5 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e7)))
    margin, unity = cmfb.phase_margin(freq, gain)
    # x^2 (1 + x^2) = 100 with x = f / 10 MHz puts unity at 30.84 MHz and the margin near 18 deg
    assert unity == pytest.approx(30.84e6, rel=0.005)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(3.084)), abs=0.1)


def test_phase_margin_orders():
    print("a later second pole gives the larger margin")
    freq = np.logspace(2, 10, 801)
    s = 2j * np.pi * freq
    near = 1e3 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 2e6)))
    far = 1e3 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 2e8)))
    assert cmfb.phase_margin(freq, far)[0] > cmfb.phase_margin(freq, near)[0] + 20


def test_positive_feedback_and_no_crossing_fail():
    print("positive feedback and a loop that never crosses unity")
    freq = np.logspace(2, 8, 61)
    s = 2j * np.pi * freq
    with pytest.raises(cmfb.LoopError):
        cmfb.phase_margin(freq, -100 / (1 + s / 1e4))
    with pytest.raises(cmfb.LoopError):
        cmfb.phase_margin(freq, 0.5 / (1 + s / 1e4))
    with pytest.raises(cmfb.LoopError):
        cmfb.phase_margin(freq[::-1], 100 / (1 + s / 1e4))


def test_garbled_probe_runs_fail():
    print("garbled probe runs")
    with pytest.raises(cmfb.LoopError):
        cmfb.loop_gain([1, 2], [1, 2], [0.5])
    with pytest.raises(cmfb.LoopError):
        cmfb.loop_gain([1, np.nan], [1, 2], [0.5, 0.5])


def test_probe_moves_both_load_gates_of_one_cell():
    print("probe insertion")
    probed = cmfb.insert_probe(NETLIST, "int1")
    first = probed.split(".ends int1")[0]
    assert "XMG1 DN PCLOOP VDD VDD" in first and "XMG2 DP PCLOOP VDD VDD" in first
    assert "XMPC PC PC VDD VDD" in first
    assert "VLOOP PCLOOP PC 0" in first and "ILOOP 0 PCLOOP 0" in first
    assert probed.split(".ends int1")[1] == NETLIST.split(".ends int1")[1]


def test_probe_fails_on_a_missing_cell_or_gate():
    print("probe insertion into a wrong netlist")
    with pytest.raises(cmfb.LoopError):
        cmfb.insert_probe(NETLIST, "int3")
    with pytest.raises(cmfb.LoopError):
        cmfb.insert_probe(NETLIST.replace("XMG2 DP PC", "XMG2 DP PX"), "int1")
