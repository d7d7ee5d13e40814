"""Trim rule tests"""

import numpy as np
import pytest

from drytrim import trim


def leaks_for(gp, g0, q):
    return [gp - g0 * q ** code for code in range(16)]


def test_slope_recovers_conductance():
    print("slope of a known leak")
    vod = np.linspace(-0.005, 0.005, 5)
    assert trim.leak_slope(vod, -150e-9 * vod) == pytest.approx(150e-9, rel=1e-9)


def test_planted_input_offset_does_not_move_slope():
    print("2 mV input offset at Gm 20 uS")
    vod = np.linspace(-0.005, 0.005, 5)
    offset_current = 20e-6 * 2e-3
    assert trim.leak_slope(vod, offset_current - 150e-9 * vod) == pytest.approx(150e-9, rel=1e-9)


def test_slope_sign():
    print("a negative leak stays negative")
    vod = np.linspace(-0.005, 0.005, 5)
    assert trim.leak_slope(vod, 40e-9 * vod) == pytest.approx(-40e-9, rel=1e-9)


@pytest.mark.parametrize("vod, current", [([0.0, 0.001], [0.0, 1e-9]), ([0.0, 0.0, 0.0], [1.0, 2.0, 3.0]),
                                          ([0.0, 0.001, float("nan")], [0.0, 1e-9, 2e-9]), ([0, 1, 2], [0, 1])])
def test_garbled_sweep_fails(vod, current):
    print("garbled sweep")
    with pytest.raises(trim.TrimError):
        trim.leak_slope(vod, current)


def head_law(gp, g0, q, bend=0.0):
    """Leaks from a known G_p and a head whose step shrinks by the factor bend per code (moderate inversion)."""
    codes = np.arange(16)
    strength = g0 * q ** codes * np.exp(-bend * codes ** 2)
    return list(gp - strength)


def test_free_fit_recovers_known_values():
    print("free fit of 16 exact leaks")
    gp, g0, q, residual = trim.fit_free(leaks_for(288e-9, 121e-9, 1.075))
    assert gp == pytest.approx(288e-9, rel=1e-3)
    assert g0 == pytest.approx(121e-9, rel=1e-3)
    assert q == pytest.approx(1.075, rel=1e-4)
    assert residual < 1e-12


def test_heads_off_fit_recovers_head_law():
    print("fit with the heads-off G_p of 31.7 nS")
    g0, q, residual = trim.fit(head_law(31.7e-9, 11e-9, 1.07), 31.7e-9)
    assert g0 == pytest.approx(11e-9, rel=1e-6)
    assert q == pytest.approx(1.07, rel=1e-6)
    assert residual < 1e-15


def test_free_fit_overstates_bent_head_but_measured_ratio_does_not():
    print("a head that bends into moderate inversion")
    leaks = head_law(31.7e-9, 11e-9, 1.09, bend=0.0008)
    free_gp, _, _, free_residual = trim.fit_free(leaks)
    # the free fit moves G_p, the heads-off ratio stays exact
    assert free_gp > 1.05 * 31.7e-9
    ratios = trim.measured_ratios(leaks, 31.7e-9)
    expected = 11e-9 * 1.09 ** 4 * np.exp(-0.0008 * 16) / 31.7e-9
    assert ratios[4] == pytest.approx(expected, rel=1e-9)
    _, _, residual = trim.fit(leaks, 31.7e-9)
    assert residual > 1e-12 and free_residual > 1e-12


def test_fit_rejects_missing_or_garbled_leaks():
    print("short and garbled leak lists")
    with pytest.raises(trim.TrimError):
        trim.fit(leaks_for(28e-9, 11e-9, 1.075)[:15], 28e-9)
    broken = leaks_for(28e-9, 11e-9, 1.075)
    broken[4] = float("nan")
    with pytest.raises(trim.TrimError):
        trim.fit(broken, 28e-9)
    with pytest.raises(trim.TrimError):
        trim.fit([10e-9] * 16, 28e-9)
    with pytest.raises(trim.TrimError):
        trim.fit(leaks_for(28e-9, 11e-9, 1.075), 0.0)
    with pytest.raises(trim.TrimError):
        trim.fit_free([10e-9] * 16)


def test_leak_above_heads_off_gp_fails():
    print("a leak larger than the heads-off G_p")
    leaks = leaks_for(28e-9, 11e-9, 1.075)
    with pytest.raises(trim.TrimError):
        trim.fit(leaks, 10e-9)


def test_measured_ratio_and_pick():
    print("r from the leaks, both orders around the target")
    gp = 30e-9
    assert trim.pick(trim.measured_ratios([gp * (1 - r) for r in [0.5, 0.61, 0.64] + [0.7] * 13], gp)) == 1
    assert trim.pick(trim.measured_ratios([gp * (1 - r) for r in [0.5, 0.60, 0.63] + [0.7] * 13], gp)) == 2
    with pytest.raises(trim.TrimError):
        trim.pick([0.7] * 16)


def test_step_check():
    print("code steps")
    assert trim.steps([0.4 * 1.08 ** k for k in range(16)]) == pytest.approx(0.08, rel=1e-9)
    flat = [0.4 * 1.08 ** k for k in range(16)]
    flat[4] = flat[3]
    assert trim.step_extremes(flat) == (pytest.approx(1.08 ** 2 - 1, rel=1e-9), pytest.approx(0.0, abs=1e-12))
    falling = list(flat)
    falling[4] = flat[3] * 0.95
    assert trim.step_extremes(falling)[1] == pytest.approx(-0.05, rel=1e-9)
    values = [0.4 * 1.08 ** k for k in range(16)]
    values[7], values[8] = values[8], values[7]
    with pytest.raises(trim.TrimError):
        trim.steps(values)
    with pytest.raises(trim.TrimError):
        trim.steps(values[:15])


NETLIST = """.subckt int1 VDD VSS VA OUTP OUTN
XM9A H9A VA VDD VDD sg13_lv_pmos w=5u l=1u
XM9B H VA H9A VDD sg13_lv_pmos w=5u l=1u
XM5 OUTP OUTP H H sg13_lv_pmos w=0.5u l=16u
.ends int1
.subckt int2 VDD VSS VA OUTP OUTN
XM9A1 H VA VDD VDD sg13_lv_pmos w=5u l=1u
.ends int2
"""


def test_heads_off_moves_only_the_heads_of_one_cell():
    print("heads-off netlist copy")
    copy = trim.heads_off(NETLIST, "int1")
    first, second = copy.split(".ends int1")
    assert "XM9A H9A VDD VDD VDD" in first and "XM9B H VDD H9A VDD" in first
    assert "XM5 OUTP OUTP H H" in first
    assert second == NETLIST.split(".ends int1")[1]
    assert "XM9A1 H VDD VDD VDD" in trim.heads_off(NETLIST, "int2")
    with pytest.raises(trim.TrimError):
        trim.heads_off(NETLIST, "int3")
    with pytest.raises(trim.TrimError):
        trim.heads_off(NETLIST.replace(" VA ", " VX "), "int1")


def test_subcircuit_swapped_for_the_schematic():
    print("int1 swapped for another netlist's int1")
    schematic = "* schematic\n.subckt int1 VDD VSS\nXS1 VDD VSS r1\n.ends int1\n"
    copy = trim.with_subcircuit(NETLIST, schematic)
    assert "XS1 VDD VSS r1" in copy and "XM5 OUTP OUTP H H" not in copy
    assert copy.count(".subckt int1") == 1 and "* schematic" not in copy
    assert copy.split(".ends int1")[1] == NETLIST.split(".ends int1")[1]
    assert copy.split(".subckt int1")[0] == NETLIST.split(".subckt int1")[0]
    with pytest.raises(trim.TrimError):
        trim.with_subcircuit(NETLIST, "* nothing here\n")
    with pytest.raises(trim.TrimError):
        trim.with_subcircuit(NETLIST, ".subckt int1 VDD VSS\nXS1 VDD VSS r1\n")


def test_choice_nearest_target_below_ceiling():
    print("code choice")
    # r = 0.4 * 1.1^code: code 4 gives 0.586, code 5 gives 0.644 (nearer 0.62, below 0.65)
    assert trim.choose(1.0, 0.4, 1.1) == 5
    # code 5 gives 0.6573 above the ceiling, so code 4 (0.5975) is taken
    assert trim.choose(1.0, 0.4081, 1.1) == 4


def test_choice_both_orders():
    print("nearest from either side")
    # r(code) = 0.61 at code 3 against 0.64 at code 4: code 3 is nearer
    assert trim.choose(1.0, 0.61 / 1.05 ** 3, 1.05) == 3
    # r(code) = 0.612 at code 2 against 0.6426 at code 3: code 2 is nearer
    assert trim.choose(1.0, 0.612 / 1.05 ** 2, 1.05) == 2


def test_choice_fails_when_every_code_is_too_strong():
    print("no code below the ceiling")
    with pytest.raises(trim.TrimError):
        trim.choose(1.0, 0.7, 1.05)


def test_nodesets_from_a_printed_operating_point():
    print("node voltages become nodesets; driven nodes, branch currents and internal nodes do not")
    text = "\n".join(["xint1.outp = 6.4776059485e-01", "vcm = 0.65", "vdd = 1.2", "vip#branch = -1.0e-06",
                      "n.xint1.xm1.nsg13_lv_nmos#gp = 0.3", "Note: Simulation executed from .control section",
                      "xint1.h = -2.5e-3"])
    cards = trim.nodesets(text).split("\n")
    assert cards[:3] == [".nodeset v(xint1.outp)=6.4776059485e-01", ".nodeset v(vcm)=0.65",
                         ".nodeset v(xint1.h)=-2.5e-3"]
    assert cards[3:] == [""]

    # another circuit names its own driven nodes
    cards = trim.nodesets(text, driven={"vcm"}).split("\n")
    assert ".nodeset v(vcm)=0.65" not in cards and ".nodeset v(vdd)=1.2" in cards


def test_nodesets_fail_on_a_print_without_nodes():
    print("a log with no node voltage, and a garbled value")
    with pytest.raises(trim.TrimError):
        trim.nodesets("Note: no simulations run!\nvdd = 1.2\n")
    with pytest.raises(trim.TrimError):
        trim.nodesets("xint1.outp = 0.6.5\n")


MACRO = """* macro
.subckt drytrim VDD VSS INP INN CLK PD TRIM0 TRIM1 TRIM2 TRIM3 DOUT READY
XREF VDD VSS pd_a vcm ib1 ib2 idac ilad bias_good supply_good ref
XLAD VDD VSS ilad TRIM0 TRIM1 TRIM2 TRIM3 va ladder
XRST int_reset int_reset_s pd_a VDD VSS sg13g2_or2_1 ; comment names q
XINT1 VDD VSS pd_a int_reset ib1 va vcm INP INN x1p x1n int1
XINT2 VDD VSS pd_a int_reset ib2 va vcm x1p x1n x2p x2n int2
XCMP VDD VSS clk_cmp_n x2p x2n q qb cmp
.ends drytrim
"""


def test_macro_nets_of_the_die_circuit():
    print("every net that the die circuit reaches is in the macro; a renamed one fails")
    trim.check_macro_nets(MACRO)
    with pytest.raises(trim.TrimError, match="int_reset"):
        trim.check_macro_nets(MACRO.replace("int_reset ", "int_rst "))
    # a net named only in a comment is not in the macro
    with pytest.raises(trim.TrimError, match="qb"):
        trim.check_macro_nets(MACRO.replace(" q qb cmp", " q qbar cmp ; qb"))
    with pytest.raises(trim.TrimError):
        trim.check_macro_nets(MACRO.replace("drytrim", "other"))


def test_die_names_and_cards():
    print("the separate circuit's nodes under the macro's names, driven nodes dropped")
    assert trim.die_name("xint1.outp") == "xdut.xint1.outp"
    assert trim.die_name("bgood") == "xdut.bias_good" and trim.die_name("sgood") == "xdut.supply_good"
    assert trim.die_name("inp") == "inp" and trim.die_name("x1n") == "xdut.x1n" and trim.die_name("rst") == "xdut.int_reset"
    cards = ".nodeset v(vcm)=0.65\n.nodeset v(xint1.h)=-2.5e-3\n.nodeset v(sp)=0.7\n"
    assert trim.renamed_cards(cards, trim.die_name) == ".nodeset v(xdut.vcm)=0.65\n.nodeset v(xdut.xint1.h)=-2.5e-3\n"
    assert ".nodeset v(xdut.q)" not in trim.renamed_cards(cards + ".nodeset v(q)=0\n", trim.die_name)
    with pytest.raises(trim.TrimError):
        trim.renamed_cards("* no cards\n", trim.die_name)


def test_mismatch_header(tmp_path):
    print("a sample's header selects a _mismatch library section; a corner's does not")
    lib = "/pdk/models/cornerMOSlv.lib"
    sample = tmp_path / "sample.spice"
    sample.write_text(f"* tt sample 2\n.lib {lib} mos_tt_mismatch\n.option seed=2\n")
    corner = tmp_path / "corner.spice"
    corner.write_text(f"* tt\n.lib {lib} mos_tt\n* mos_tt_mismatch is not selected here\n")
    assert trim.has_mismatch(sample) and not trim.has_mismatch(corner)
    with pytest.raises(FileNotFoundError):
        trim.has_mismatch(tmp_path / "missing.spice")
