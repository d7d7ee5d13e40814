#!/usr/bin/env python3
"""Wake-up bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from drytrim import measure, sim, top, trim

HOLD_LEVEL = 0.8
INPUT_FS = 0.25
CM_BOUND = 0.02
BIAS_BOUND = 0.005
NEVER = 99.0

# The states count as settled once they stay within the swing of the running loop. The swing of a 0.25 FS input
# changes by up to a third from one microsecond to the next, so the bound is the larger peak of the last 2 us of
# both cases, each with READY high, plus 10%.
RUNNING_WINDOW = 2e-6
SWING_ALLOWANCE = 1.1
X1_PLANNED_PEAK = 0.075

STATES = "v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n) (v(xdut.x1p)+v(xdut.x1n))/2-v(xdut.vcm) v(xdut.ib1)"


def run_case(name, code, supply, pd, stop):
    def body(largest):
        return top.deck(code, supply=supply, pd=pd, levels=[(0.0, INPUT_FS * top.V_FS)]) + f"""

.control
save v(ready) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm) v(xdut.ib1)
{top.transient(stop, largest)}
wrdata {name}_ready.dat v(ready)
wrdata {name}_states.dat {STATES}
.endc
"""

    top.run(name, body)
    times, (ready,) = sim.table(sim.workdir() / f"{name}_ready.dat", 1)
    state_times, states = sim.table(sim.workdir() / f"{name}_states.dat", 4)
    return np.asarray(times), np.asarray(ready), np.asarray(state_times), [np.asarray(state) for state in states]


def running_bounds(results, vdd):
    """Settling bounds for x1 and x2 from their peaks over the last part of each record with the loop running.

    None when READY never rose in a case, which judge() reports as such."""
    peaks = []
    for times, ready, state_times, states in results:
        end = state_times[-1]
        rise = measure.crossing_time(times, ready, vdd / 2, rising=True)
        if rise is None:
            return None
        if rise > end - RUNNING_WINDOW:
            raise measure.MeasureError("READY rose inside the window that sets the running swing")
        peaks.append([measure.peak(state_times, state, end - RUNNING_WINDOW, end) for state in states[:2]])
    x1_peak, x2_peak = (max(column) for column in zip(*peaks))
    print(f"x1_running_peak_mv = {x1_peak * 1e3:.2f}", flush=True)
    print(f"x2_running_peak_mv = {x2_peak * 1e3:.2f}", flush=True)

    # reject a railed loop, whose swing would be a bound that nothing exceeds
    if x1_peak > 2 * X1_PLANNED_PEAK:
        raise measure.MeasureError(f"x1 peaks at {x1_peak * 1e3:.0f} mV in the running loop, over twice the planned swing")
    return SWING_ALLOWANCE * x1_peak, SWING_ALLOWANCE * x2_peak


def judge(label, release, result, vdd, bounds):
    times, ready, state_times, states = result
    rise = measure.crossing_time(times, ready, vdd / 2, rising=True, after=release)
    if rise is None:
        # Print a time far over the limit, so that a READY that never rises is judged and not lost.
        print(f"{label}: READY never rose", flush=True)
        print(f"ready_us = {NEVER:.1f}", flush=True)
        print(f"settle_margin_us = {-NEVER:.1f}", flush=True)
        return
    if bounds is None:
        raise measure.MeasureError(f"{label}: READY rose, but a case gave no running swing to settle to")
    x1, x2, common, bias = states
    final_bias = np.mean(bias[state_times > state_times[-1] - 0.2e-6])
    settled = measure.settle_time(state_times, [x1, x2, common, bias - final_bias], [*bounds, CM_BOUND, BIAS_BOUND], release)
    print(f"{label}: READY {(rise - release) * 1e6:.3f} us, settled {(settled - release) * 1e6:.3f} us after release", flush=True)
    print(f"ready_us = {(rise - release) * 1e6:.4f}", flush=True)
    print(f"settle_margin_us = {(rise - settled) * 1e6:.4f}", flush=True)


def main():
    name, vdd, temp = sim.corner()
    print(f"wake at {name}: {vdd} V, {temp} C", flush=True)
    code, _ = trim.choose_code()
    print(f"code = {code}", flush=True)

    # PD release at full supply, and a supply that stalls at 0.8 V then ramps with PD low
    release = 1e-6
    hold_end = 5e-6
    ramp_end = 6e-6
    cases = {
        "release": (code, *top.power_up(vdd, release), release + 6e-6),
        "ramp": (code, [(0, 0), (1e-6, HOLD_LEVEL), (hold_end, HOLD_LEVEL), (ramp_end, vdd)], [(0, 0)], ramp_end + 6e-6),
    }
    with ThreadPoolExecutor(2) as pool:
        futures = {case: pool.submit(run_case, case, *arguments) for case, arguments in cases.items()}
        results = {case: future.result() for case, future in futures.items()}

    # settle to the running loop's own swing
    bounds = running_bounds([results["release"], results["ramp"]], vdd)
    judge("PD release", release, results["release"], vdd, bounds)
    judge("supply ramp", ramp_end, results["ramp"], vdd, bounds)

    # READY must stay low while the supply is held below its range
    times, ready, _, _ = results["ramp"]
    held = ready[(times > 1.5e-6) & (times < hold_end)]
    if held.size == 0:
        raise measure.MeasureError("no READY samples in the held-supply window")
    print(f"held_ready_max_v = {held.max():.4f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"wake failed: {error}", flush=True)
        sys.exit(1)
