"""Device matching tests"""

import pytest

from drytrim import devices, trim

SCHEMATIC = """* schematic
.subckt int1 VDD VSS INP OUTP OUTN VA
XM1 DN INP SP VSS sg13_lv_nmos w=10u l=2u ng=2 ; pair
XMK1 OUTP NCG KP VSS sg13_lv_nmos w=10u l=1u ng=2 ; cascode
XM7 OUTP OUTN H H sg13_lv_pmos w=1u l=16u ng=2 ; cross pair
XM8 OUTN OUTP H H sg13_lv_pmos w=1u l=16u ng=2 ; cross pair
XM9A H VA VDD VDD sg13_lv_pmos w=5u l=1u ng=1 ; head
XRD SP TAP VSS rppd w=2u l=10u b=0
.ends int1
"""

EXTRACTED = """* int1, extracted
.subckt int1 VDD VSS INP OUTP OUTN VA
X0 sp INP dn VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=2u
X1 kp ncg OUTP VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=1u
X2 h OUTP OUTN h sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=0.5u l=16u
X3 dn INP sp VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=2u
X4 OUTP OUTN h h sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=0.5u l=16u
X5 OUTP ncg kp VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=1u
X6 h OUTN OUTP h sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=0.5u l=16u
X7 OUTN OUTP h h sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=0.5u l=16u
X8 h VA VDD VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=1u
X9 net_1 tap VSS rppd l=10u w=2u b=0
.ends int1
"""


def test_schematic_devices_map_to_themselves():
    print("a schematic netlist against itself")
    found = devices.matching(SCHEMATIC, "int1", ["XM1", "XMK1", "XM7", "XM8"], reference=SCHEMATIC)
    assert found == {"XM1": ["XM1"], "XMK1": ["XMK1"], "XM7": ["XM7"], "XM8": ["XM8"]}


def test_extracted_fingers_are_found_by_their_nets():
    print("split fingers, drain and source swapped, net names in lower case")
    found = devices.matching(EXTRACTED, "int1", ["XM1", "XMK1", "XM7", "XM8", "XM9A"], reference=SCHEMATIC)
    assert found["XM1"] == ["X0", "X3"]
    assert found["XMK1"] == ["X1", "X5"]
    assert found["XM7"] == ["X4", "X6"]
    assert found["XM8"] == ["X2", "X7"]
    assert found["XM9A"] == ["X8"]


def test_missing_or_rewired_devices_fail():
    print("a name the schematic lacks, a gate on another net, a model that differs, a missing cell")
    with pytest.raises(devices.DeviceError):
        devices.matching(EXTRACTED, "int1", ["XM2"], reference=SCHEMATIC)
    with pytest.raises(devices.DeviceError):
        devices.matching(EXTRACTED.replace("X8 h VA", "X8 h VB"), "int1", ["XM9A"], reference=SCHEMATIC)
    with pytest.raises(devices.DeviceError):
        devices.matching(EXTRACTED.replace("X8 h VA VDD VDD sg13_lv_pmos", "X8 h VA VDD VDD sg13_lv_nmos"), "int1",
                         ["XM9A"], reference=SCHEMATIC)
    with pytest.raises(devices.DeviceError):
        devices.matching(EXTRACTED, "int2", ["XM1"], reference=SCHEMATIC)


def test_heads_off_finds_extracted_heads():
    print("heads held off in an extracted netlist")
    copy = trim.heads_off(EXTRACTED, "int1")
    assert "X8 h VDD VDD VDD" in copy
    assert copy.replace("X8 h VDD VDD VDD", "X8 h VA VDD VDD") == EXTRACTED
