#!/usr/bin/env python3
"""Staircase bench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from drytrim import measure, sim, top, trim

LEVELS = (-0.5, 0.0, 0.5)
STEP_CLOCKS = 100
MEAN_CLOCKS = 80
PD_FALL = 0.5e-6
START = PD_FALL + 5.0e-6
# The staircase keeps the relative tolerance of [spice], 1e-4. With 1e-3 its nominal decks ran 1.5 to 1.8 times
# faster by hand, but in a clean-clone CI run two of the five mismatch samples stopped with "Timestep too small" and
# the deck at slow with a time reversal in d_cosim's Icarus shim (doc/simulation-time.md).
GATES = ROOT / "build/seq/drytrim_seq.v"
COMPILED = ROOT / "build/seq/drytrim_seq.vvp"


def sequencer_cells():
    """The netlist to simulate, with the sequencer as its gate netlist in Icarus unless told otherwise.

    DRYTRIM_SEQUENCER=transistors keeps the kit's transistor-level cells, to compare the two by hand."""
    choice = os.environ.get("DRYTRIM_SEQUENCER", "icarus")
    if choice == "transistors":
        print("sequencer: transistor-level kit cells", flush=True)
        return None
    if choice != "icarus":
        raise sim.SimulationError(f"DRYTRIM_SEQUENCER is {choice!r}, not icarus or transistors")
    for path in (GATES, COMPILED):
        if not path.is_file():
            raise sim.SimulationError(f"{path} is missing: run make seq")
    print(f"sequencer: gate netlist {GATES.relative_to(ROOT)} with the kit's cell models in Icarus, through d_cosim",
          flush=True)
    cells = sim.workdir() / "cells_cosim.spice"
    replacement = top.cosim_sequencer(COMPILED, GATES.read_text())
    cells.write_text(top.swap_sequencer(sim.netlist().read_text(), replacement))
    return cells


def main():
    name, vdd, temp = sim.corner()
    print(f"stair at {name}: {vdd} V, {temp} C", flush=True)

    # trim at 27 C and 1.2 V for this process, on this die when the run is a mismatch sample
    cells = sequencer_cells()
    code, _ = trim.choose_code(cells=cells or sim.netlist())
    print(f"code = {code}", flush=True)

    # staircase after READY, the first level held through the wake-up
    length = STEP_CLOCKS * top.PERIOD
    stop = START + len(LEVELS) * length
    levels = [(point, value * top.V_FS) for point, value in top.steps(LEVELS[1:], START + length, length, LEVELS[0])]
    supply, pd = top.power_up(vdd, PD_FALL)
    def body(largest):
        return top.deck(code, supply=supply, pd=pd, levels=levels) + f"""

.control
save v(dout) v(ready) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
{top.transient(stop, largest)}
wrdata stair_out.dat v(dout) v(ready)
wrdata stair_states.dat v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n)
.endc
"""

    top.run("stair", body, cells=cells)
    times, (dout, ready) = sim.table(sim.workdir() / "stair_out.dat", 2)
    times = np.asarray(times)

    # READY must precede the staircase
    ready_time = measure.crossing_time(times, ready, vdd / 2, rising=True)
    if ready_time is None or ready_time > START:
        print("READY did not rise before the staircase began", flush=True)
        return 1
    print(f"ready_us = {(ready_time - PD_FALL) * 1e6:.4f}", flush=True)

    # sample DOUT at each rising CLK edge, half a period after its retiming edge
    means = []
    for step in range(len(LEVELS)):
        first = START + step * length
        edges = first + top.PERIOD / 2 + top.PERIOD * np.arange(STEP_CLOCKS)
        bits = measure.sample_bits(times, dout, edges, vdd / 2)
        means.append(measure.sinc2_mean(bits, MEAN_CLOCKS))
        print(f"step_mean = {means[-1]:.5f}", flush=True)

    # errors against ideal and against the best line
    for error in measure.ideal_errors_pct(LEVELS, means):
        print(f"ideal_error_pct = {error:.4f}", flush=True)
    for error in measure.line_errors_pct(LEVELS, means):
        print(f"line_error_pct = {error:.4f}", flush=True)

    # report state swings
    state_times, (x1, x2) = sim.table(sim.workdir() / "stair_states.dat", 2)
    running = np.asarray(state_times) > START
    print(f"x1_peak_mv = {np.max(np.abs(np.asarray(x1)[running])) * 1e3:.2f}", flush=True)
    print(f"x2_peak_mv = {np.max(np.abs(np.asarray(x2)[running])) * 1e3:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasureError, top.NetlistError) as error:
        print(f"stair failed: {error}", flush=True)
        sys.exit(1)
