"""Tests of the int1 layout generator"""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import kit_rules  # noqa: E402

# Load the generator under its own name, because the int1 bench is also a module called int1.
_spec = importlib.util.spec_from_file_location("layout_int1", ROOT / "layout" / "int1.py")
int1 = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(int1)

DECK = """* test deck
.subckt other A B
XR A B VSS rppd w=2u l=10u b=0
.ends other
.subckt int1 VDD VSS OUTP
* a comment
XM1 OUTP G VSS VSS sg13_lv_nmos w=4u l=1u
+ ng=2 ; continued
XR1 VDD G VSS rppd w=2u l=250u b=0
XC1 OUTP VSS cap_cmim w=10u l=10u
.include wires/int1.spice
.ends int1
"""


def write(tmp_path, text, name="deck.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_only_the_named_subcircuit(tmp_path):
    ports, devices = int1.read_subckt(write(tmp_path, DECK), "int1")
    print("ports", ports)
    assert ports == ["VDD", "VSS", "OUTP"]
    assert [device[0] for device in devices] == ["XM1", "XR1", "XC1"]
    name, kind, nets, parameters = devices[0]
    assert (kind, nets) == ("nmos", ["OUTP", "G", "VSS", "VSS"])
    assert parameters == {"w": "4u", "l": "1u", "ng": "2"}
    assert devices[2][1:3] == ("cmim", ["OUTP", "VSS"])


def test_numbers_and_their_scales():
    assert int1.value("0.13u") == pytest.approx(0.13e-6)
    assert int1.value("2meg") == pytest.approx(2e6)
    assert int1.value("5") == pytest.approx(5.0)
    with pytest.raises(int1.NetlistError):
        int1.value("2x")


def test_missing_or_garbled_netlists_fail(tmp_path):
    with pytest.raises(int1.NetlistError):
        int1.read_subckt(tmp_path / "none.spice", "int1")
    with pytest.raises(int1.NetlistError):
        int1.read_subckt(write(tmp_path, DECK), "int9")
    for bad in ["XM1 OUTP G VSS sg13_lv_nmos w=4u l=1u ng=2",     # three nets
                "XM1 OUTP G VSS VSS sg13_lv_nmos w=4u ng=2",      # no l
                "XQ1 OUTP G VSS npn13G2 Nx=1",                    # no kit device drawn here
                "R1 OUTP VSS 1k"]:                                # ideal element
        text = DECK.replace("XC1 OUTP VSS cap_cmim w=10u l=10u", bad)
        with pytest.raises(int1.NetlistError):
            int1.read_subckt(write(tmp_path, text), "int1")
    with pytest.raises(int1.NetlistError):
        int1.read_subckt(write(tmp_path, DECK.replace(".ends int1", "")), "int1")


def test_resistor_segments_add_up_on_the_grid():
    for length in (31.0, 174.0, 338.0, 985.0, 100.0):
        parts = int1.segments(length)
        assert sum(parts) == pytest.approx(length, abs=1e-6)
        assert max(parts) <= int1.SEGMENT_MAX + int1.GRID
        assert all(abs(part / int1.GRID - round(part / int1.GRID)) < 1e-6 for part in parts)
    assert len(int1.segments(985.0)) == 10
    assert int1.segments(31.0) == [31.0]
    with pytest.raises(int1.NetlistError):
        int1.segments(0.0)


def test_wide_transistors_split_into_equal_units():
    pieces = int1.units(48.0, 16.0, 96)
    assert len(pieces) == 8
    assert sum(width for width, _ in pieces) == pytest.approx(48.0)
    assert sum(fingers for _, fingers in pieces) == 96
    assert int1.units(40.0, 2.0, 8) == [(40.0, 8)]


def test_drawn_cell_has_its_ports_and_ties(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not installed"
    gds = tmp_path / "int1.gds"
    environment = dict(os.environ, KLAYOUT_PATH=os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout")
    print("drawing int1 from cells/int1.spice")
    done = subprocess.run([klayout, "-zz", "-r", str(ROOT / "layout" / "int1.py"),
                           "-rd", f"netlist={ROOT / 'cells' / 'int1.spice'}", "-rd", f"gds={gds}"],
                          capture_output=True, text=True, env=environment, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    layout, cell = kit_rules.load(gds)
    labels = {shape.text.string for shape in cell.shapes(layout.find_layer(50, 25)).each() if shape.is_text()}
    ports, _ = int1.read_subckt(ROOT / "cells" / "int1.spice", "int1")
    assert labels == set(ports)
    assert kit_rules.tie_distance(layout, cell) <= kit_rules.TIE_DISTANCE_UM


def test_matched_pairs_are_placed_abba():
    items = [("XM1", "nmos", ["DN", "INP", "SP", "VSS"], {"w": "40u", "l": "2u", "ng": "8"}),
             ("XMB", "nmos", ["IB", "IB", "SB", "VSS"], {"w": "20u", "l": "4u", "ng": "4"}),
             ("XM2", "nmos", ["DP", "INN", "SN", "VSS"], {"w": "40u", "l": "2u", "ng": "8"}),
             ("XM7", "pmos", ["OUTP", "OUTN", "H", "H"], {"w": "1.5u", "l": "16u", "ng": "3"}),
             ("XM8", "pmos", ["OUTN", "OUTP", "H", "H"], {"w": "1.5u", "l": "16u", "ng": "3"})]
    order = int1.interleave(items)
    drains = [nets[0] for _, _, _, nets in order]
    print("placement", drains)
    assert drains == ["DN", "DP", "DP", "DN", "IB", "OUTP", "OUTN"]
    assert all(fingers == 4 and width == 20.0 for width, _, fingers, nets in order[:4])
    assert order[5][2] == 3


def test_unequal_twins_are_not_paired():
    items = [("XM1", "nmos", ["A", "G", "S", "VSS"], {"w": "40u", "l": "2u", "ng": "8"}),
             ("XM2", "nmos", ["B", "G", "S", "VSS"], {"w": "20u", "l": "2u", "ng": "8"})]
    assert [nets[0] for *_, nets in int1.interleave(items)] == ["A", "B"]
    assert [nets[0] for *_, nets in int1.interleave(items[::-1])] == ["B", "A"]
    assert int1.partner("XMSP") == "XMSN" and int1.partner("XM6") == "XM5" and int1.partner("XMB") is None
