"""Stimulus for the whole-circuit benches"""

import re

from drytrim import sim

PERIOD = 1 / 12.8e6
EDGE = 0.2e-9
# Print every 0.5 ns but let ngspice step up to 1 ns. With the folded int1 and the room-checking supply_good, a
# largest step of 2 ns stopped with "Timestep too small" on the board supply node at slow and fast, 0.3 to 0.5 us
# after PD fell.
TRAN_STEP = 0.5e-9
TRAN_MAX = 1e-9

# Every whole-circuit run starts from zero with uic and ramps the supply, because the operating point of the
# powered-down macro did not converge at slow.
RISE = 0.1e-6
V_CM_IN = 0.7
V_FS = 0.2


def pwl(points):
    """A PWL value list from (time, value) pairs; time must not run backwards."""
    times = [time for time, _ in points]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL time runs backwards")
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def steps(levels, start, length, initial, edge=10e-9):
    """PWL points of a staircase: the initial value, then each level from start on, one every length seconds."""
    points = [(0.0, initial)]
    value = initial
    for k, level in enumerate(levels):
        time = start + k * length
        points += [(time, value), (time + edge, level)]
        value = level
    return points


def power_up(vdd, pd_fall, rise=RISE):
    """Supply and PD points of a power-up with PD high, PD falling at pd_fall."""
    return [(0.0, 0.0), (rise, vdd)], [(0.0, 0.0), (rise, vdd), (pd_fall, vdd), (pd_fall + 1e-9, 0.0)]


def deck(code, supply, pd, levels=((0.0, 0.0),), clock_start=0.0):
    """Sources and the macro. supply and pd are PWL points; levels are (time, differential input in V) pairs."""
    lines = ["* KLU halves the time of each sparse solve",
             ".options klu",
             "",
             "* supply with the board's bypass capacitor, then the macro's pin current through VPIN",
             f"VSUP vdd_src 0 {pwl(supply)}",
             "RSUP vdd_src vdd_board 0.5",
             "CSUP vdd_board 0 100p",
             "VPIN vdd_board vdd 0",
             "",
             "* clock, power-down and trim through their drivers",
             f"VCLK clk_src 0 PULSE(0 {{vdd}} {clock_start + PERIOD / 2:.6g} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
             "RCLK clk_src clk 50",
             f"VPD pd_src 0 {pwl(pd)}",
             "RPD pd_src pd 50"]
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"VT{bit} trim{bit}_src 0 {level}", f"RT{bit} trim{bit}_src trim{bit} 1k"]
    inp = [(time, V_CM_IN + value / 2) for time, value in levels]
    inn = [(time, V_CM_IN - value / 2) for time, value in levels]
    lines += ["",
              "* analog input, 1 kohm a side",
              f"VINP inp_src 0 {pwl(inp)}",
              "RINP inp_src inp 1k",
              f"VINN inn_src 0 {pwl(inn)}",
              "RINN inn_src inn 1k",
              "",
              "* output loads of the next stage",
              "CDOUT dout 0 20f",
              "CREADY ready 0 20f",
              "",
              "XDUT vdd 0 inp inn clk pd trim0 trim1 trim2 trim3 dout ready drytrim"]
    return "\n".join(lines)


# ngspice lowers trtol from its default of 7 to 1 once a deck holds XSPICE devices, as the staircase does with
# its d_cosim sequencer, unless xtrtol is set. The default holds in every whole-circuit deck: with trtol at 1 the
# staircase at slow took 132763 time points and 973 s, against 80812 and 617 s at 7, with equal step means at
# -0.5 FS and 0 and one end weight of the sinc2 window (0.061 %FS) apart at +0.5 FS (doc/simulation-time.md).
TRTOL = 7


def transient(stop, largest=TRAN_MAX):
    """The control lines of a whole-circuit run from zero."""
    return f"set xtrtol={TRTOL}\ntran {TRAN_STEP:.3g} {stop:.6g} 0 {largest:.3g} uic"


def run(name, body, cells=None):
    """Run a whole-circuit deck built by body(largest step), with half that step where the supply ramp stops it.

    At slow, and at tt with the supply at 1.08 V, the wake bench's ramp stopped with "Timestep too small" on the
    board supply node with a 1 ns largest step, and ran through with 0.5 ns. A deck that runs with 1 ns is not
    rerun, so its figures do not change."""
    try:
        return sim.run(name, body(TRAN_MAX), cells=cells)
    except sim.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    print(f"{name}: timestep too small with a {TRAN_MAX * 1e9:g} ns largest step, rerun with {TRAN_MAX * 0.5e9:g} ns",
          flush=True)
    return sim.run(name, body(TRAN_MAX / 2), cells=cells)


# Sequencer as its gate netlist in Icarus
SEQUENCER = "drytrim_seq"
SEQUENCER_INPUTS = ("clk", "pd", "bias_good", "supply_good", "q")
SEQUENCER_OUTPUTS = ("int_reset", "ready", "dout")
BRIDGE_DELAY = 0.1e-9


class NetlistError(ValueError):
    pass


def sequencer_pins(verilog):
    """Inputs and outputs of the synthesised sequencer, each in the order of the module's port list."""
    header = re.search(rf"\bmodule\s+{SEQUENCER}\s*\(([^)]*)\)\s*;", verilog)
    if not header:
        raise NetlistError(f"the gate netlist holds no module {SEQUENCER}")
    ports = [port.strip() for port in header[1].split(",")]
    direction = {name: kind for kind, name in re.findall(r"^\s*(input|output)\s+(\w+)\s*;", verilog, re.M)}
    if set(direction) != set(ports):
        raise NetlistError("the sequencer's port list and its input and output declarations differ")
    return ([port for port in ports if direction[port] == "input"],
            [port for port in ports if direction[port] == "output"])


def cosim_sequencer(vvp, verilog):
    """A drytrim_seq subcircuit that runs the compiled gate netlist in Icarus through d_cosim.

    d_cosim maps its input and output vectors onto the module's inputs and outputs in port order, so the
    order is checked against the gate netlist. The bridges switch at half the supply."""
    inputs, outputs = sequencer_pins(verilog)
    if tuple(inputs) != SEQUENCER_INPUTS or tuple(outputs) != SEQUENCER_OUTPUTS:
        raise NetlistError(f"the sequencer's pins are {inputs} and {outputs}, not {SEQUENCER_INPUTS} and {SEQUENCER_OUTPUTS}")
    analog_in = " ".join(SEQUENCER_INPUTS)
    digital_in = " ".join(f"d_{name}" for name in SEQUENCER_INPUTS)
    digital_out = " ".join(f"d_{name}" for name in SEQUENCER_OUTPUTS)
    analog_out = " ".join(SEQUENCER_OUTPUTS)
    delay = f"{BRIDGE_DELAY:.3g}"
    return "\n".join([
        f".subckt {SEQUENCER} {analog_in} {analog_out} VDD VSS",
        f"ASEQIN [{analog_in}] [{digital_in}] seq_in",
        f"ASEQ [{digital_in}] [{digital_out}] seq_gates",
        f"ASEQOUT [{digital_out}] [{analog_out}] seq_out",
        f".model seq_in adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay={delay} fall_delay={delay}",
        f'.model seq_gates d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={delay}',
        f".model seq_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise={delay} t_fall={delay}",
        ".ends"])


def swap_sequencer(netlist, replacement):
    """The netlist with its one transistor-level drytrim_seq subcircuit replaced."""
    block = re.compile(rf"^\.subckt\s+{SEQUENCER}\b.*?^\.ends\b[^\n]*$", re.M | re.S | re.I)
    found = block.findall(netlist)
    if len(found) != 1:
        raise NetlistError(f"the netlist holds {len(found)} definitions of {SEQUENCER}, not one")
    return block.sub(lambda _: replacement, netlist)


# Supply of each block in the power-down current split
SUPPLY_GROUPS = {
    "ref": ("XREF",),
    "ladder": ("XLAD",),
    "int1": ("XINT1",),
    "int2": ("XINT2",),
    "cmp": ("XCMP",),
    "dac": ("XDAC",),
    "sequencer": ("XMH",),
    "always_on": ("XPDI", "XPDB", "XCKG", "XRUN", "XCKC", "XDOG", "XRDG", "XRST"),
}


def split_supply(netlist, groups=SUPPLY_GROUPS, cell="drytrim"):
    """The netlist with each group's VDD pins in the top cell fed through a 0 V source of its own, VSH_<group>,
    from a node vsh_<group>.

    Every instance of the top cell that touches VDD must belong to exactly one group, so that the
    sources' currents add up to the pin current."""
    block = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*$", netlist, re.M | re.S | re.I)
    if not block:
        raise NetlistError(f"the netlist holds no subcircuit {cell}")
    owner = {name.upper(): group for group, names in groups.items() for name in names}
    taken = [group for group in groups if re.search(rf"\bvsh_{group}\b", block[0], re.I)]
    if taken:
        raise NetlistError(f"{cell} already holds a node vsh_{taken[0]}")
    seen = set()
    lines = block[0].split("\n")
    for index, line in enumerate(lines[1:-1], start=1):
        words = re.split(r"\s[;$]", line, maxsplit=1)[0].split()
        if not words or words[0][0] in "*.+;$":
            continue
        if "VDD" not in (word.upper() for word in words[1:]):
            continue
        group = owner.get(words[0].upper())
        if group is None:
            raise NetlistError(f"{words[0]} takes VDD but belongs to no supply group")
        seen.add(words[0].upper())
        words[1:] = [f"vsh_{group}" if word.upper() == "VDD" else word for word in words[1:]]
        lines[index] = " ".join(words)
    missing = sorted(set(owner) - seen)
    if missing:
        raise NetlistError(f"{', '.join(missing)} take no VDD in {cell}")
    sources = [f"VSH_{group} VDD vsh_{group} 0" for group in groups]
    lines[-1:-1] = ["* supply of each block through its own 0 V source", *sources]
    return netlist[:block.start()] + "\n".join(lines) + netlist[block.end():]
