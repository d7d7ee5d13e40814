"""Stimulus for the whole-circuit benches"""

PERIOD = 1 / 12.8e6
EDGE = 0.2e-9
# The print step is also ngspice's largest step. At 2 ns to 10 ns the whole-circuit runs stopped with
# "Timestep too small" near logic and comparator events, so it stays at 0.5 ns.
TRAN_STEP = 0.5e-9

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
    lines = ["* supply through its pin, with the board's bypass capacitor",
             f"VSUP vdd_src 0 {pwl(supply)}",
             "RSUP vdd_src vdd 0.5",
             "CSUP vdd 0 100p",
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
