"""Tests of the whole-circuit stimulus"""

import pytest

from drytrim import top


def test_steps_hold_each_level_for_its_length():
    points = top.steps([0.0, 0.5], start=1e-6, length=2e-6, initial=-0.5, edge=1e-9)
    assert points == [(0.0, -0.5), (1e-6, -0.5), (1e-6 + 1e-9, 0.0), (3e-6, 0.0), (3e-6 + 1e-9, 0.5)]


def test_pwl_rejects_time_running_backwards():
    with pytest.raises(ValueError):
        top.pwl([(0, 0), (2e-6, 1), (1e-6, 0)])


def test_deck_splits_the_input_about_the_common_mode():
    text = top.deck(5, supply=[(0, 1.2)], pd=[(0, 0)], levels=[(0, 0.1)])
    assert "VINP inp_src 0 PWL(0 0.75)" in text
    assert "VINN inn_src 0 PWL(0 0.65)" in text


def test_deck_sets_the_trim_bits_lsb_first():
    text = top.deck(5, supply=[(0, 1.2)], pd=[(0, 0)])
    assert "VT0 trim0_src 0 {vdd}" in text
    assert "VT1 trim1_src 0 0" in text
    assert "VT2 trim2_src 0 {vdd}" in text
    assert "VT3 trim3_src 0 0" in text


GATES = """module drytrim_seq(clk, pd, bias_good, supply_good, q, int_reset, ready, dout);
  input clk;
  input pd;
  input bias_good;
  input supply_good;
  input q;
  output int_reset;
  output ready;
  output dout;
endmodule
"""

NETLIST = """.subckt sg13g2_inv_1 Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt drytrim_seq clk pd bias_good supply_good q int_reset ready dout VDD VSS
X_1_ dout clk q n_1 VDD VSS sg13g2_dfrbpq_1
.ends
.subckt drytrim VDD VSS PD
XPDI pd_n PD VDD VSS sg13g2_inv_1 ; always on
XMH vdd_seq pd_a VDD VDD sg13_lv_pmos w=8u l=0.5u
XCH VSS vdd_seq VSS VSS sg13_lv_nmos w=10u l=10u
XREF VDD VSS pd_a ref
.ends drytrim
"""


def test_transient_prints_finely_and_steps_coarsely():
    assert top.transient(2e-6) == "set xtrtol=7\ntran 5e-10 2e-06 0 1e-09 uic"
    assert top.transient(2e-6, 0.5e-9).split("\n")[-1] == "tran 5e-10 2e-06 0 5e-10 uic"


def test_sequencer_pins_keep_the_port_order():
    inputs, outputs = top.sequencer_pins(GATES)
    assert inputs == ["clk", "pd", "bias_good", "supply_good", "q"]
    assert outputs == ["int_reset", "ready", "dout"]


def test_cosim_maps_the_pins_in_order():
    text = top.cosim_sequencer("/build/seq/drytrim_seq.vvp", GATES)
    assert text.startswith(".subckt drytrim_seq clk pd bias_good supply_good q int_reset ready dout VDD VSS")
    assert "ASEQIN [clk pd bias_good supply_good q] [d_clk d_pd d_bias_good d_supply_good d_q] seq_in" in text
    assert "ASEQOUT [d_int_reset d_ready d_dout] [int_reset ready dout] seq_out" in text
    assert 'simulation="ivlng" sim_args=["/build/seq/drytrim_seq.vvp"]' in text


def test_cosim_rejects_a_changed_port_order():
    swapped = GATES.replace("(clk, pd,", "(pd, clk,")
    with pytest.raises(top.NetlistError):
        top.cosim_sequencer("x.vvp", swapped)
    with pytest.raises(top.NetlistError):
        top.cosim_sequencer("x.vvp", GATES.replace("  output dout;\n", ""))
    with pytest.raises(top.NetlistError):
        top.cosim_sequencer("x.vvp", "module other(a); input a; endmodule")


def test_swap_replaces_only_the_sequencer():
    swapped = top.swap_sequencer(NETLIST, ".subckt drytrim_seq NEW\n.ends")
    assert "sg13g2_dfrbpq_1" not in swapped
    assert ".subckt drytrim_seq NEW\n.ends\n.subckt drytrim VDD VSS PD" in swapped
    assert swapped.startswith(".subckt sg13g2_inv_1")
    with pytest.raises(top.NetlistError):
        top.swap_sequencer(NETLIST.replace("drytrim_seq", "other"), "x")
    with pytest.raises(top.NetlistError):
        top.swap_sequencer(NETLIST + NETLIST, "x")


def test_split_supply_feeds_each_group_through_its_source():
    groups = {"ref": ("XREF",), "sequencer": ("XMH",), "always_on": ("XPDI",)}
    text = top.split_supply(NETLIST, groups)
    assert "XPDI pd_n PD vsh_always_on VSS sg13g2_inv_1" in text
    assert "XMH vdd_seq pd_a vsh_sequencer vsh_sequencer sg13_lv_pmos" in text
    assert "XCH VSS vdd_seq VSS VSS" in text
    assert "XREF vsh_ref VSS pd_a ref" in text
    assert "VSH_ref VDD vsh_ref 0\nVSH_sequencer VDD vsh_sequencer 0\nVSH_always_on VDD vsh_always_on 0\n.ends drytrim" in text
    # the kit cell's own VDD stays
    assert "XP Y A VDD VDD sg13_lv_pmos" in text


def test_split_supply_rejects_an_unassigned_or_missing_instance():
    with pytest.raises(top.NetlistError):
        top.split_supply(NETLIST, {"ref": ("XREF",), "sequencer": ("XMH",)})
    with pytest.raises(top.NetlistError):
        top.split_supply(NETLIST, {"ref": ("XREF",), "sequencer": ("XMH",), "always_on": ("XPDI", "XDAC")})
    with pytest.raises(top.NetlistError):
        top.split_supply(NETLIST.replace("pd_a ref", "vsh_ref ref"),
                         {"ref": ("XREF",), "sequencer": ("XMH",), "always_on": ("XPDI",)})


def test_whole_circuit_run_retries_a_stopped_ramp_with_half_the_step(monkeypatch):
    print("whole-circuit run with a stopped ramp")
    calls = []

    def fake_run(name, body, cells=None):
        calls.append(body)
        if len(calls) == 1:
            raise top.sim.SimulationError(f"{name}: ngspice failed (Timestep too small)")
        return "done"

    monkeypatch.setattr(top.sim, "run", fake_run)
    assert top.run("case", lambda largest: f"step {largest:g}") == "done"
    assert calls == ["step 1e-09", "step 5e-10"]


def test_whole_circuit_run_passes_other_failures_on(monkeypatch):
    print("whole-circuit run with another failure")

    def fake_run(name, body, cells=None):
        raise top.sim.SimulationError(f"{name}: ngspice failed (singular matrix)")

    monkeypatch.setattr(top.sim, "run", fake_run)
    with pytest.raises(top.sim.SimulationError):
        top.run("case", lambda largest: "deck")
