#!/usr/bin/env python3
"""Supply current bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from drytrim import measure, sim, top, trim

PD_FALL = 2e-6
ACTIVE_FROM = 6.5e-6
STOP = 8e-6
INPUT_FS = 0.25


def main():
    name, vdd, temp = sim.corner()
    print(f"supply at {name}: {vdd} V, {temp} C", flush=True)
    code, _ = trim.choose_code()
    print(f"code = {code}", flush=True)

    # feed each block's supply through its own 0 V source
    cells = sim.workdir() / "cells_split.spice"
    cells.write_text(top.split_supply(sim.netlist().read_text()))
    groups = list(top.SUPPLY_GROUPS)
    shares = " ".join(f"i(v.xdut.vsh_{group})" for group in groups)

    # power-down with CLK running, then active after READY
    supply, pd = top.power_up(vdd, PD_FALL)
    def body(largest):
        return top.deck(code, supply=supply, pd=pd, levels=[(0.0, INPUT_FS * top.V_FS)]) + f"""

.control
save v(ready) i(vpin) {" ".join(f"i(v.xdut.vsh_{group})" for group in groups)}
{top.transient(STOP, largest)}
let supply_current = i(vpin)
wrdata supply.dat v(ready) supply_current
wrdata supply_blocks.dat {shares}
.endc
"""

    top.run("supply", body, cells=cells)
    times, (ready, current) = sim.table(sim.workdir() / "supply.dat", 2)
    times, ready, current = map(np.asarray, (times, ready, current))
    block_times, block_currents = sim.table(sim.workdir() / "supply_blocks.dat", len(groups))

    rise = measure.crossing_time(times, ready, vdd / 2, rising=True, after=PD_FALL)
    if rise is None or rise > ACTIVE_FROM:
        raise measure.MeasureError("READY did not rise before the active window")

    # average each window over time, since the steps are uneven
    pd_current = measure.time_average(times, current, PD_FALL - 1e-6, PD_FALL)
    active_current = measure.time_average(times, current, ACTIVE_FROM, STOP)
    if pd_current < -0.1e-9:
        raise measure.MeasureError(f"the power-down current averages {pd_current * 1e9:.3f} nA, flowing out of the pin")
    if active_current <= 0:
        raise measure.MeasureError(f"the active supply current averages {active_current * 1e3:.4f} mA, not above zero")

    # split the power-down current by block; the shares must add up to the pin current
    pd_shares = {group: measure.time_average(block_times, share, PD_FALL - 1e-6, PD_FALL)
                 for group, share in zip(groups, block_currents)}
    for group, share in pd_shares.items():
        print(f"pd_{group}_na = {share * 1e9:.3f}", flush=True)
    if abs(sum(pd_shares.values()) - pd_current) > 0.01 * abs(pd_current) + 1e-12:
        raise measure.MeasureError(f"the blocks' power-down currents add up to {sum(pd_shares.values()) * 1e9:.3f} nA, "
                                   f"not the pin's {pd_current * 1e9:.3f} nA")

    # print magnitudes, since a leakage average can come out a small fraction of a nA below zero
    print(f"pd_ua = {abs(pd_current) * 1e6:.5f}", flush=True)
    print(f"active_ma = {active_current * 1e3:.5f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasureError, top.NetlistError) as error:
        print(f"supply failed: {error}", flush=True)
        sys.exit(1)
