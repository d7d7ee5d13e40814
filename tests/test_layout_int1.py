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


def centroid(order, letter, power=1):
    return sum(index ** power for index, each in enumerate(order) if each == letter) / order.count(letter)


def test_common_centroid_orders():
    assert int1.common_centroid(2) == "ABBA"
    assert int1.common_centroid(4) == "ABBABAAB"
    for count in (2, 4, 6, 8):
        order = int1.common_centroid(count)
        assert order.count("A") == order.count("B") == count
        assert centroid(order, "A") == pytest.approx(centroid(order, "B"))
        # a nested order keeps both centroids on one centre
        wrapped = int1.nest("XYZ", order)
        assert centroid(wrapped, "A") == pytest.approx(centroid(wrapped, "B")) == pytest.approx((len(wrapped) - 1) / 2)
    # a multiple of four also equalises the second moments, which cancels a quadratic gradient
    assert centroid("ABBABAAB", "A", 2) == pytest.approx(centroid("ABBABAAB", "B", 2))
    # an odd count comes as close as one unit allows
    assert int1.common_centroid(1) == "AB"
    odd = int1.common_centroid(3)
    assert abs(centroid(odd, "A") - centroid(odd, "B")) <= 1 / 3 + 1e-9


def test_twins_split_into_equal_units():
    assert int1.pair_units(40.0, 2.0, 8) == [(10.0, 2)] * 4
    assert int1.pair_units(160.0, 4.0, 32) == [(40.0, 8)] * 4
    assert int1.pair_units(1.5, 16.0, 3) == [(0.5, 1)] * 3
    assert int1.pair_units(12.0, 1.0, 6) == [(6.0, 3)] * 2
    assert int1.segments(31.0, even=True) == [15.5, 15.5]
    assert len(int1.segments(246.0, even=True)) == 4


GROUPED = """* matched groups
.subckt int1 VDD VSS INP INN DN DP SP SN TAP
XM1 DN INP SP VSS sg13_lv_nmos w=20u l=1u ng=4
XM2 DP INN SN VSS sg13_lv_nmos w=20u l=1u ng=4
XRD1 SP TAP VSS rppd w=1u l=40u b=0
XRD2 TAP SN VSS rppd w=1u l=40u b=0
XMF1 DN VSS VDD VDD sg13_lv_pmos w=20u l=2u ng=4
XMF2 DP VSS VDD VDD sg13_lv_pmos w=20u l=2u ng=4
XMX TAP TAP VSS VSS sg13_lv_nmos w=2u l=1u ng=1
.ends int1
"""


def test_group_entries_interleave_a_resistor_pair(tmp_path):
    _, devices = int1.read_subckt(write(tmp_path, GROUPED), "int1")
    used = set()
    tagged = int1.group_entries([("XRD1", "XRD2")], devices, used)
    assert used == {"XRD1", "XRD2"}
    assert [name for name, _ in tagged] == ["XRD1", "XRD2", "XRD2", "XRD1"]
    # each half's segments run in series from its plus to its minus end through nets of its own
    assert [entry[1][:2] for _, entry in tagged] == [["SP", "XRD1_1"], ["TAP", "XRD2_1"], ["XRD2_1", "SN"],
                                                    ["XRD1_1", "TAP"]]
    assert all(entry[2] == (1.0, 20.0) for _, entry in tagged)
    pair = int1.group_entries([("XM1", "XM2")], devices, used)
    assert [name for name, _ in pair] == ["XM1", "XM2", "XM2", "XM1", "XM2", "XM1", "XM1", "XM2"]
    assert int1.twin_gaps([("XM1", "XM2")], pair)["XM1/XM2"] == pytest.approx(0.0, abs=1e-9)


def test_odd_twins_come_as_close_as_their_units_allow():
    def twin(name, fingers):
        return (name, "pmos", ["D", "G", "H", "VDD"], {"w": f"{fingers * 0.5}u", "l": "16u", "ng": str(fingers)})
    devices = [twin("XM5", 1), twin("XM6", 1), twin("XM7", 3), twin("XM8", 3)]
    group = [("XM5", "XM6"), ("XM7", "XM8")]
    tagged = int1.group_entries(group, devices, set())
    pitch = int1.footprint("pmos", (0.5, 16.0, 1))[0] + int1.GAP["pmos"]
    gaps = int1.twin_gaps(group, tagged)
    print("order", [name for name, _ in tagged], "gaps", gaps)
    # one unit apart is the least for single units; three units each can come within a third of a unit
    assert gaps["XM5/XM6"] == pytest.approx(pitch)
    assert gaps["XM7/XM8"] == pytest.approx(pitch / 3)
    # and both pairs stay about the middle of the row
    middle = 4 * pitch
    for name in ("XM5", "XM6", "XM7", "XM8"):
        assert abs(int1.centroid(tagged, name) - middle) <= pitch / 2 + 1e-9


def draw_deck(tmp_path, text):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not installed"
    gds = tmp_path / "int1.gds"
    environment = dict(os.environ, KLAYOUT_PATH=os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout")
    done = subprocess.run([klayout, "-zz", "-r", str(ROOT / "layout" / "int1.py"),
                           "-rd", f"netlist={write(tmp_path, text)}", "-rd", f"gds={gds}"],
                          capture_output=True, text=True, env=environment, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    return kit_rules.load(gds)


def test_guard_rings_enclose_their_groups(tmp_path):
    layout, cell = draw_deck(tmp_path, GROUPED)
    db = kit_rules.db
    metal1 = kit_rules.region(layout, cell, kit_rules.METALS["Metal1"])
    nwell = kit_rules.region(layout, cell, kit_rules.NWELL)
    gates = kit_rules.region(layout, cell, kit_rules.ACTIV) & kit_rules.region(layout, cell, (5, 0))
    # the inside of every closed Metal1 frame, the cell's outer ring being the largest
    insides = sorted((db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon) for polygon in metal1.each()
                      if polygon.holes() > 0), key=lambda inside: inside.area())
    outer, rings = insides[-1], insides[:-1]
    print("ring areas", [ring.area() for ring in rings])
    assert len(rings) == 3  # the NMOS pair, the resistor pair and the PMOS pair
    assert (gates - outer).is_empty()
    # four one-finger units of each twin sit in one ring a pair; the lone NMOS sits in none
    inside = [gates & ring for ring in rings]
    assert sorted(region.count() for region in inside) == [0, 8, 8]
    assert (gates - rings[0] - rings[1] - rings[2]).count() == 1
    # the PMOS pair's ring lies wholly in one well
    wells = [ring for ring, region in zip(rings, inside) if not region.is_empty() and (region - nwell).is_empty()]
    assert len(wells) == 1 and (wells[0] - nwell).is_empty()
    assert kit_rules.tie_distance(layout, cell) <= kit_rules.TIE_DISTANCE_UM


def test_every_strap_lands_on_a_contact(tmp_path):
    # a narrow resistor segment's top strap stands beside its head, and must still reach it on Metal1
    layout, cell = draw_deck(tmp_path, GROUPED)
    metal1 = kit_rules.region(layout, cell, kit_rules.METALS["Metal1"])
    via1 = kit_rules.region(layout, cell, (19, 0))
    contacts = kit_rules.region(layout, cell, (6, 0))
    floating = metal1.interacting(via1).not_interacting(contacts)
    assert floating.is_empty(), f"Metal1 under a Via1 reaches no contact at {floating.bbox()}"
