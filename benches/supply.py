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

    # power-down with CLK running, then active after READY
    supply, pd = top.power_up(vdd, PD_FALL)
    body = top.deck(code, supply=supply, pd=pd, levels=[(0.0, INPUT_FS * top.V_FS)]) + f"""

.control
save v(ready) i(vsup)
tran {top.TRAN_STEP:.3g} {STOP:.6g} uic
let supply_current = -i(vsup)
wrdata supply.dat v(ready) supply_current
.endc
"""
    sim.run("supply", body, minutes=20)
    times, (ready, current) = sim.table(sim.workdir() / "supply.dat", 2)
    times, ready, current = map(np.asarray, (times, ready, current))

    rise = measure.crossing_time(times, ready, vdd / 2, rising=True, after=PD_FALL)
    if rise is None or rise > ACTIVE_FROM:
        raise measure.MeasureError("READY did not rise before the active window")

    # average each window over time, since the steps are uneven
    # print magnitudes, since a leakage average can come out a fraction of a nA below zero
    print(f"pd_ua = {abs(measure.time_average(times, current, PD_FALL - 1e-6, PD_FALL)) * 1e6:.5f}", flush=True)
    print(f"active_ma = {abs(measure.time_average(times, current, ACTIVE_FROM, STOP)) * 1e3:.5f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"supply failed: {error}", flush=True)
        sys.exit(1)
