#!/usr/bin/env python3
"""Comparator timing bench"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from drytrim import measure, sim, top

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
V_CM = 0.6
MAGNITUDES = (0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3, 30e-3, 100e-3)
LARGE = 100e-3
WARM_UP = (LARGE, -LARGE)
I_DAC_BIAS = 4e-6
OVERSAMPLING = 128
TARGET_SNDR = 62.0

# The magnitudes run in three decks side by side, each after its own warm-up, so that the bench takes about half
# the time of one deck of all 30 clocks; its 20 ps largest step resolves spreads of a few ps.
GROUPS = (MAGNITUDES[:3], MAGNITUDES[3:5], MAGNITUDES[5:])


def sequence(magnitudes=MAGNITUDES):
    """Differential input of each clock and the clocks that are measured, with their expected decisions.

    Each measured input follows a large one of the other sign, so that every measured decision moves the latch."""
    levels, measured = list(WARM_UP), []
    for magnitude in magnitudes:
        for sign in (1, -1):
            levels += [-sign * LARGE, sign * magnitude]
            measured.append((len(levels) - 1, sign, magnitude))
    return levels, measured


def deck(levels, vdd, name="cmp"):
    period = top.PERIOD
    first_edge = period / 2
    inp, inn = [], []
    for k, level in enumerate(levels):
        change = first_edge + k * period - period / 2
        if k == 0:
            inp.append((0.0, V_CM + level / 2))
            inn.append((0.0, V_CM - level / 2))
            continue
        inp += [(change, V_CM + levels[k - 1] / 2), (change + 1e-9, V_CM + level / 2)]
        inn += [(change, V_CM - levels[k - 1] / 2), (change + 1e-9, V_CM - level / 2)]
    stop = first_edge + len(levels) * period
    return f"""
.include "{KIT_CELLS}"

VDD vdd 0 {{vdd}}
VCMPS vdd vdd_cmp 0

* clock at the pin, then the macro's clock gate with the run enable high
VCLK clk_src 0 PULSE(0 {{vdd}} {first_edge - top.EDGE / 2:.6g} {top.EDGE} {top.EDGE} {period / 2 - top.EDGE:.6g} {period:.6g})
RCLK clk_src clk 50
XCKC clk_cmp_n clk vdd vdd 0 sg13g2_nand2_1
XCKG clk_n clk 0 vdd 0 sg13g2_nor2_1
XCW1 clk_cmp_n 0 cparasitic c=10f
XCW2 clk_n 0 cparasitic c=30f

* second integrator's outputs, held by about C2 and driven through 1 kohm
VINP inp_src 0 {top.pwl(inp)}
RINP inp_src x2p 1k
CINP x2p 0 1.5p
VINN inn_src 0 {top.pwl(inn)}
RINN inn_src x2n 1k
CINN x2n 0 1.5p

* comparator
XCMP vdd_cmp 0 clk_cmp_n x2p x2n q qb cmp

* start the bistable SR and retiming latches in one state
* With no start state the operating point failed at ss, -40 C, 1.32 V. The warm-up clocks set the state that the
* measured clocks start from.
.nodeset v(xcmp.sr)=0 v(xcmp.srb)={vdd:.6g} v(q)=0 v(qb)={vdd:.6g}

* its load: the DAC's switches with the integrators at their common mode, the retiming flip-flop and wires
IDAC vdd idac {I_DAC_BIAS:.3g}
XDAC vdd 0 0 idac q qb o1p o1n o2p o2n dac
VO1P o1p 0 {V_CM}
VO1N o1n 0 {V_CM}
VO2P o2p 0 {V_CM}
VO2N o2n 0 {V_CM}
XFF dout clk_n q vdd vdd 0 sg13g2_dfrbpq_1
XCW3 q 0 cparasitic c=15f
XCW4 qb 0 cparasitic c=10f
CDOUT dout 0 5f

.control
save v(clk) v(q) i(vcmps)
tran 10p {stop:.6g} 0 20p
wrdata {name}_out.dat v(clk) v(q) i(vcmps)
.endc
""", stop


def run_group(name, magnitudes, vdd):
    """Decision delays of one deck's measured clocks, and its comparator current averaged over them."""
    levels, measured = sequence(magnitudes)
    body, stop = deck(levels, vdd, name)
    sim.run(name, body)
    times, (clock, q, current) = sim.table(sim.workdir() / f"{name}_out.dat", 3)
    times, clock, q, current = map(np.asarray, (times, clock, q, current))

    # clock edges at the pin, then the latch output's crossing for each measured decision
    period = top.PERIOD
    edges = []
    for index, _, _ in measured:
        nominal = period / 2 + index * period
        edge = measure.crossing_time(times, clock, vdd / 2, rising=True, after=nominal - period / 4)
        if edge is None or edge > nominal + period / 4:
            raise measure.MeasureError(f"{name}: no clock edge near {nominal:.4g} s")
        edges.append(edge)
    signs = [sign for _, sign, _ in measured]
    delays = measure.decision_delays(times, q, edges, signs, vdd / 2, period / 2)

    # comparator supply current, latch and DAC switch gates included, over the measured clocks
    start = period / 2 + len(WARM_UP) * period
    average = measure.time_average(times, current, start, times[-1])
    return measured, delays, average, times[-1] - start


def main():
    name, vdd, temp = sim.corner()
    print(f"cmp at {name}: {vdd} V, {temp} C", flush=True)
    with ThreadPoolExecutor(len(GROUPS)) as pool:
        futures = [pool.submit(run_group, f"cmp{k}", group, vdd) for k, group in enumerate(GROUPS)]
        results = [future.result() for future in futures]

    delays, charge, span = [], 0.0, 0.0
    for measured, group_delays, average, length in results:
        for (_, sign, magnitude), delay in zip(measured, group_delays):
            print(f"{sign * magnitude * 1e3:+8.1f} mV: DAC edge {delay * 1e9:.3f} ns after CLK", flush=True)
        delays += group_delays
        charge += average * length
        span += length

    # spread, latest decision and the error floor that the spread alone sets
    spread = max(delays) - min(delays)
    floor = measure.edge_error_db(spread, top.PERIOD, OVERSAMPLING)
    print(f"dac_edge_spread_ns = {spread * 1e9:.4f}", flush=True)
    print(f"dac_edge_late_ns = {max(delays) * 1e9:.4f}", flush=True)
    print(f"edge_error_db = {floor:.2f}", flush=True)
    print(f"edge_cost_at_62db = {measure.sndr_cost_db(TARGET_SNDR, floor):.3f}", flush=True)

    # comparator supply current over the measured clocks of all three decks
    average = charge / span
    if average <= 0:
        raise measure.MeasureError(f"the comparator's supply current averages {average * 1e6:.3f} uA, not above zero")
    print(f"cmp_current_ua = {average * 1e6:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"cmp failed: {error}", flush=True)
        sys.exit(1)
